// Reset test of the wake-up sequencer: no output may be unknown (x or z) once pd has been applied.
// One copy of the sequencer runs for each pair of a pd start and a ph_raw start. pd is driven high at
// time zero, raised at 5 ns from 0, x or z, or held high from time zero with no edge at all, as a
// tied input would be. While pd is high the raw phases move through 0, 1, x and z, except in the
// last ph_raw start, which holds the comparators' power-down state (ph_raw2 and ph_raw3 high) as the
// whole circuit does. After the release they run at 2 MHz through a whole wake-up, and every copy
// is sampled after every change.

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int N = 32;
    localparam int PdStarts = 5;
    localparam int RawStarts = 6;
    localparam realtime Period = 500ns;
    localparam realtime Settle = 1ps;

    // pd starts: driven high at time zero, raised from 0, x or z, and held high with no edge
    // pd_tied is set by its declaration, which gives no event at time zero.
    logic  pd[PdStarts];
    logic  pd_tied = 1'b1;
    bit    reset_seen[PdStarts];
    string pd_names[PdStarts];

    logic [3:0] raw[RawStarts];
    logic [3:0] levels[6];

    logic [3:0] ph[PdStarts][RawStarts];
    logic       clk_good[PdStarts][RawStarts];

    initial begin
        pd[1] = 1'b0;
        pd[2] = 1'bx;
        pd[3] = 1'bz;
        reset_seen[PdStarts - 1] = 1'b1;
        pd_names[0] = "pd driven high at 0 ns";
        pd_names[1] = "pd raised from 0";
        pd_names[2] = "pd raised from x";
        pd_names[3] = "pd raised from z";
        pd_names[4] = "pd high from 0 ns with no edge";

        raw[0] = 4'b0000;
        raw[1] = 4'b1111;
        raw[2] = 4'bxxxx;
        raw[3] = 4'bzzzz;
        raw[4] = 4'b01xz;
        raw[5] = 4'b1100;
        levels[0] = 4'bxxxx;
        levels[1] = 4'bzzzz;
        levels[2] = 4'b0000;
        levels[3] = 4'b1111;
        levels[4] = 4'bx1z0;
        levels[5] = 4'b10zx;
    end

    wire pd_in[PdStarts];

    for (genvar p = 0; p < PdStarts - 1; p++) begin : pd_driven
        assign pd_in[p] = pd[p];
    end
    assign pd_in[PdStarts - 1] = pd_tied;

    for (genvar p = 0; p < PdStarts; p++) begin : pd_start
        for (genvar r = 0; r < RawStarts; r++) begin : raw_start
            sequencer #(.N(N)) dut (
                .ph_raw  (raw[r]),
                .pd      (pd_in[p]),
                .ph      (ph[p][r]),
                .clk_good(clk_good[p][r])
            );
        end
    end

    int checks;
    int unknowns;

    task automatic sample(input string where);
        #(Settle);
        for (int p = 0; p < PdStarts; p++) begin
            for (int r = 0; r < RawStarts && reset_seen[p]; r++) begin
                checks++;
                if ((^{ph[p][r], clk_good[p][r]}) === 1'bx) begin
                    unknowns++;
                    if (unknowns <= 20)
                        $display("UNKNOWN at %0.3f ns, %s: %s, ph_raw %b: ph=%b clk_good=%b",
                                 $realtime, where, pd_names[p], raw[r], ph[p][r], clk_good[p][r]);
                end
            end
        end
    endtask

    task automatic set_raw(input logic [3:0] value);
        for (int r = 0; r < RawStarts; r++)
            raw[r] = value;
    endtask

    initial begin
        checks = 0;
        unknowns = 0;

        // reset
        // pd[0] rises one delta after time zero, so that every copy's counter already waits on it.
        #0;
        pd[0] = 1'b1;
        reset_seen[0] = 1'b1;
        sample("time zero");
        #(5ns - $realtime);
        for (int p = 1; p < 4; p++) begin
            pd[p] = 1'b1;
            reset_seen[p] = 1'b1;
        end
        sample("pd raised");

        // raw phases in every state while pd is high
        for (int step = 0; step < 12; step++) begin
            #(10ns);
            for (int r = 0; r < RawStarts - 1; r++)
                raw[r] = levels[(r + step) % 6];
            sample($sformatf("ph_raw step %0d under pd", step));
        end

        // comparator outputs in their power-down state, then the release
        #(10ns);
        set_raw(4'b1100);
        sample("ph_raw settled under pd");
        #(10ns);
        for (int p = 0; p < PdStarts; p++)
            pd[p] = 1'b0;
        pd_tied = 1'b0;
        sample("release");

        // wake-up at 2 MHz
        repeat (N + 4) begin
            #(Period / 4 - Settle) set_raw(4'b1001);
            sample("ph_raw0 rise");
            #(Period / 4 - Settle) set_raw(4'b0011);
            sample("ph_raw1 rise");
            #(Period / 4 - Settle) set_raw(4'b0110);
            sample("ph_raw0 fall");
            #(Period / 4 - Settle) set_raw(4'b1100);
            sample("ph_raw1 fall");
        end

        $display("sequencer_reset checks = %0d", checks);
        $display("sequencer_reset unknowns = %0d", unknowns);
        $finish;
    end

endmodule
