// Wake-up sequencer for the four clock phases.
// After pd falls we count rising edges of ph_raw[0], and once N of them have
// arrived clk_good is asserted and the four clock gates are allowed to open.
// Each gate is a latch that is transparent only while its own raw phase is low,
// so a phase can never start with a partial pulse. pd clears everything at once.

`timescale 1ns / 1ps

// The counter and the gate latches. Their outputs change once per wake-up.
module sequencer_control #(
    parameter int N = 32
) (
    input  logic [3:0] ph_raw,
    input  logic       pd,
    output logic [3:0] enable,
    output logic       clk_good
);

    localparam int Width = $clog2(N + 1);

    logic [Width-1:0] count;
    logic             reset;

    // An always_comb runs once at time zero, after the flops wait for their edges, so a pd that is
    // high from the start still reaches them as a rising edge. A plain pd misses that in simulation.
    always_comb reset = pd;

    // edge counter
    always_ff @(posedge ph_raw[0] or posedge reset) begin
        if (reset) begin
            count    <= '0;
            clk_good <= 1'b0;
        end else if (!clk_good) begin
            count    <= count + 1'b1;
            clk_good <= (count == Width'(N - 1));
        end
    end

    // gate latches
    always_latch begin
        for (int k = 0; k < 4; k++) begin
            if (pd)
                enable[k] = 1'b0;
            else if (!ph_raw[k])
                enable[k] = clk_good;
        end
    end

endmodule

// The whole sequencer: the control and the four gating ANDs on the phase path.
module sequencer #(
    parameter int N = 32
) (
    input  logic [3:0] ph_raw,
    input  logic       pd,
    output logic [3:0] ph,
    output logic       clk_good
);

    logic [3:0] enable;

    sequencer_control #(.N(N)) control (
        .ph_raw  (ph_raw),
        .pd      (pd),
        .enable  (enable),
        .clk_good(clk_good)
    );

    assign ph = ph_raw & enable;

endmodule
