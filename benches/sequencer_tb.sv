// Self-checking testbench of the wake-up sequencer, with a behavioural source of the four raw phases.
// The source steps the phases a quarter period at a time (ph_raw2 and ph_raw3 are the complements
// of ph_raw0 and ph_raw1) and keeps its own count of the rising edges of ph_raw0 that it drives
// while pd is low. That count is the reference for clk_good. A runt is a pulse of 0.2 ns and a
// glitch a pulse of zero width, whose two edges come in the same time step one delta apart. At RTL
// both are whole edges, so a runt or glitch high on ph_raw0 counts as one rising edge, and so does
// the return of a runt or glitch low during its high phase.

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int N = 32;
    localparam realtime Runt = 0.2ns;
    localparam realtime Settle = 1ps;

    logic [3:0] ph_raw;
    logic       pd;
    logic [3:0] ph;
    logic       clk_good;

    sequencer #(.N(N)) dut (
        .ph_raw  (ph_raw),
        .pd      (pd),
        .ph      (ph),
        .clk_good(clk_good)
    );

    // source state
    // edges counts the rising edges of ph_raw0 driven since pd fell. open[k] is the state that gate
    // k must have: it opens once ph_raw[k] has been low while the count was complete.
    realtime period;
    realtime next_step;
    int      quarter;
    int      edges;
    bit      good_expected;
    bit [3:0] open;

    int checks;
    int failures;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0.3f ns: %s (ph_raw=%b pd=%b ph=%b clk_good=%b edges=%0d)",
                     $realtime, what, ph_raw, pd, ph, clk_good, edges);
        end
    endtask

    function automatic void update_gates();
        good_expected = !pd && edges >= N;
        for (int k = 0; k < 4; k++) begin
            if (pd)
                open[k] = 1'b0;
            else if (!ph_raw[k] && good_expected)
                open[k] = 1'b1;
        end
    endfunction

    // outputs against the source state, a moment after every change of the inputs
    task automatic sample(input string where);
        #(Settle);
        check(clk_good === good_expected,
              $sformatf("%s: clk_good after %0d edges", where, edges));
        if (clk_good !== 1'b1)
            check(ph === 4'b0000, $sformatf("%s: phase pulse while clk_good is low", where));
        if (pd)
            check(ph === 4'b0000 && clk_good === 1'b0, $sformatf("%s: outputs with pd high", where));
        check(ph === (ph_raw & open), $sformatf("%s: gated phases", where));
    endtask

    task automatic set_phase(input int k, input logic level);
        if (k == 0 && level && !ph_raw[0] && !pd)
            edges++;
        ph_raw[k] = level;
        update_gates();
    endtask

    // one quarter step of the source on its own time grid, which events in between leave in place
    task automatic step_edges();
        #(next_step - $realtime);
        case (quarter)
            0: begin set_phase(0, 1'b1); set_phase(2, 1'b0); end
            1: begin set_phase(1, 1'b1); set_phase(3, 1'b0); end
            2: begin set_phase(0, 1'b0); set_phase(2, 1'b1); end
            3: begin set_phase(1, 1'b0); set_phase(3, 1'b1); end
        endcase
        quarter = (quarter + 1) % 4;
        next_step += period / 4;
    endtask

    task automatic step();
        step_edges();
        sample($sformatf("quarter step to %0d", quarter));
    endtask

    task automatic cycles(input int count);
        repeat (4 * count) step();
    endtask

    // steps until the next rising edge of ph_raw0 is the given one
    task automatic run_to_edge(input int edge_number);
        while (!(edges == edge_number - 1 && quarter == 0))
            step();
    endtask

    task automatic set_pd(input logic level, input string where, input realtime delay = period / 16);
        #(delay);
        pd = level;
        if (level)
            edges = 0;
        update_gates();
        sample(where);
    endtask

    // pulses that the source adds between its quarter steps
    task automatic pulse(input int k, input realtime width, input string where);
        logic level = ph_raw[k];
        #(period / 16);
        set_phase(k, !level);
        if (width > 0)
            #(width);
        else
            #0;
        set_phase(k, level);
        sample(where);
    endtask

    // wake-up from power-down
    task automatic wake(input realtime new_period, input string where);
        period = new_period;
        set_pd(1'b0, {where, ": release"});
        cycles(N + 4);
        check(good_expected && clk_good === 1'b1, {where, ": clk_good after the wake-up"});
    endtask

    task automatic power_down(input string where);
        set_pd(1'b1, where);
        cycles(2);
    endtask

    // edge monitors
    // Each edge of ph[k] must come with the same edge of ph_raw[k] (or, falling, with pd), so that
    // every pulse on ph[k], its first one included, is as long as the raw pulse that carries it.
    realtime raw_rise[4];
    realtime raw_fall[4];
    realtime ph_rise[4];
    realtime good_rise;
    bit [3:0] first_pending;

    for (genvar k = 0; k < 4; k++) begin : monitor
        always @(posedge ph_raw[k]) raw_rise[k] = $realtime;
        always @(negedge ph_raw[k]) raw_fall[k] = $realtime;

        always @(posedge ph[k]) begin
            ph_rise[k] = $realtime;
            check(clk_good === 1'b1, $sformatf("ph%0d rises while clk_good is low", k));
            check(raw_rise[k] == $realtime && ph_raw[k] === 1'b1,
                  $sformatf("ph%0d rises without ph_raw%0d", k, k));
        end

        always @(negedge ph[k]) begin
            check(pd === 1'b1 || (raw_fall[k] == $realtime && ph_raw[k] === 1'b0),
                  $sformatf("ph%0d falls without ph_raw%0d or pd", k, k));
            if (first_pending[k] && !pd) begin
                first_pending[k] = 1'b0;
                check(ph_rise[k] > good_rise && ph_rise[k] == raw_rise[k] && $realtime == raw_fall[k],
                      $sformatf("first pulse of ph%0d is a whole raw pulse", k));
            end
        end
    end

    // clk_good rises at the edge that completes the count
    always @(posedge clk_good) begin
        good_rise = $realtime;
        first_pending = 4'b1111;
        check(!pd && edges == N && raw_rise[0] == $realtime,
              $sformatf("clk_good rises at edge %0d of ph_raw0", edges));
    end

    always @(negedge clk_good)
        check(pd === 1'b1, "clk_good falls without pd");

    always @(posedge pd)
        first_pending = 4'b0000;

    // scenarios
    int      count_points[3];
    realtime widths[2];
    string   name;

    initial begin
        checks = 0;
        failures = 0;
        period = 500ns;
        next_step = period / 4;
        quarter = 0;
        edges = 0;
        open = 4'b0000;
        first_pending = 4'b0000;
        count_points[0] = 1;
        count_points[1] = 10;
        count_points[2] = 31;
        widths[0] = Runt;
        widths[1] = 0.0ns;

        // power-up with pd high and the phases stopped, comparator outputs in their power-down state
        ph_raw = 4'b1100;
        pd = 1'b1;
        update_gates();
        sample("power-up");

        // nominal frequency and the ends of the tuning range
        wake(500ns, "2 MHz");
        cycles(8);
        power_down("2 MHz: power-down after clk_good");
        wake(1000ns, "1 MHz");
        power_down("1 MHz: power-down after clk_good");
        wake(232.558ns, "4.3 MHz");
        power_down("4.3 MHz: power-down after clk_good");

        // phases running through power-down, released in each quarter
        period = 500ns;
        for (int q = 0; q < 4; q++) begin
            cycles(3);
            while (quarter != q)
                step();
            wake(500ns, $sformatf("release in quarter %0d", q));
            power_down($sformatf("release in quarter %0d: power-down", q));
        end

        // pd in each state of the count
        foreach (count_points[i]) begin
            set_pd(1'b0, "release");
            run_to_edge(count_points[i] + 1);
            step();
            power_down($sformatf("power-down after edge %0d", count_points[i]));
            wake(500ns, $sformatf("wake-up after a power-down at edge %0d", count_points[i]));
            power_down("settled");
        end

        // just before the count
        set_pd(1'b0, "release");
        run_to_edge(N);
        set_pd(1'b1, "power-down 0.1 ns before the count", next_step - $realtime - 0.1ns);
        cycles(2);
        wake(500ns, "wake-up after a power-down before the count");
        power_down("settled");

        // at the count, in the time step of its edge
        // pd is driven one delta ahead of the edge. In the other order the counter's clock and reset
        // race at RTL, and clk_good shows a pulse of zero width.
        set_pd(1'b0, "release");
        run_to_edge(N);
        #(next_step - $realtime);
        pd = 1'b1;
        edges = 0;
        update_gates();
        step_edges();
        sample("power-down in the time step of the count");
        cycles(2);
        wake(500ns, "wake-up after a power-down at the count");
        power_down("settled");

        // just after the count
        set_pd(1'b0, "release");
        run_to_edge(N);
        step_edges();
        set_pd(1'b1, "power-down 0.1 ns after the count", 0.1ns);
        cycles(2);
        wake(500ns, "wake-up after a power-down just after the count");

        // after clk_good, in each quarter, so during each phase's high and low
        for (int q = 0; q < 4; q++) begin
            power_down("settled");
            set_pd(1'b0, "release");
            run_to_edge(N);
            step();
            while (quarter != q)
                step();
            set_pd(1'b1, $sformatf("power-down after quarter step %0d after clk_good", q));
            cycles(2);
            wake(500ns, $sformatf("wake-up after a power-down after quarter step %0d", q));
        end

        // during each phase's first pulse, with the gate open and the pulse under way
        for (int k = 0; k < 4; k++) begin
            power_down("settled");
            set_pd(1'b0, "release");
            run_to_edge(N);
            step();
            while (!(ph_raw[k] && open[k]))
                step();
            set_pd(1'b1, $sformatf("power-down during the first pulse of ph%0d", k));
            cycles(2);
            wake(500ns, $sformatf("wake-up after a power-down during ph%0d", k));
        end

        // runts and glitches on ph_raw0 near the count, each an edge
        foreach (widths[i]) begin
            name = widths[i] > 0 ? "runt" : "glitch";
            for (int edge_number = N - 1; edge_number <= N + 1; edge_number++) begin
                power_down("settled");
                set_pd(1'b0, "release");
                run_to_edge(edge_number);
                repeat (3) step();
                pulse(0, widths[i], $sformatf("%s high as edge %0d", name, edge_number + 1));
                cycles(2);

                power_down("settled");
                set_pd(1'b0, "release");
                run_to_edge(edge_number);
                step();
                pulse(0, widths[i], $sformatf("%s low, its return as edge %0d", name, edge_number + 1));
                cycles(2);
            end
        end

        // runts and glitches on the other phases around the count, none an edge
        foreach (widths[i]) begin
            name = widths[i] > 0 ? "runt" : "glitch";
            for (int k = 1; k < 4; k++) begin
                for (int edge_number = N - 1; edge_number <= N + 1; edge_number++) begin
                    power_down("settled");
                    set_pd(1'b0, "release");
                    run_to_edge(edge_number);
                    repeat (4) begin
                        step();
                        pulse(k, widths[i], $sformatf("%s on ph_raw%0d after quarter step %0d, edge %0d",
                                                      name, k, quarter, edge_number));
                    end
                    cycles(2);
                end
            end
        end

        // runts and glitches while pd is high and at its release
        power_down("settled");
        pulse(0, Runt, "runt with pd high");
        step();
        pulse(0, 0.0ns, "glitch with pd high");
        step();
        set_pd(1'b0, "release");
        pulse(0, 0.0ns, "glitch just after the release");
        cycles(N + 2);
        check(clk_good === 1'b1 && edges >= N, "clk_good with a glitch after the release");

        $display("sequencer_tb checks = %0d", checks);
        $display("sequencer_tb failures = %0d", failures);
        $finish;
    end

endmodule
