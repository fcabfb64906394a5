// -----------------------------------------------------------------------------
// loop_start.sv    cosimulation wrapper started as the loop bench starts it
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Reset falls away 1 ns in and the first rising reference edge comes at 4 ns,
// as in the loop decks. The detector reads the ring fast at every edge.
module loop_start #(
    parameter int FINE_PRESET      = 256,
    parameter int BAND_PRESET      = 8,
    parameter int COARSE_PRESET    = 8,
    parameter int TRIM_FINE_PRESET = 32,
    parameter int GAIN_SHIFT       = 0,
    parameter int RESET_CYCLES     = 1,
    parameter int EDGES            = 12
);

    logic        ref_clk = 1'b0;
    logic        reset_n;
    wire  [26:0] codes;
    wire  [6:0]  control;

    khoris_cosim #(
        .FINE_PRESET      (FINE_PRESET),
        .BAND_PRESET      (BAND_PRESET),
        .COARSE_PRESET    (COARSE_PRESET),
        .TRIM_FINE_PRESET (TRIM_FINE_PRESET),
        .GAIN_SHIFT       (GAIN_SHIFT),
        .RESET_CYCLES     (RESET_CYCLES)
    ) wrapper (
        .sense            ({ref_clk, reset_n, 1'b1, 1'b0, 1'b0, 1'b0}),
        .codes            (codes),
        .control          (control)
    );

    // reset asserted as an event, so that the asynchronous clears act
    initial begin
        #1 reset_n = 1'b0;
        #999 reset_n = 1'b1;
        #3000;
        repeat (EDGES) begin
            ref_clk = 1'b1;
            #5000 ref_clk = 1'b0;
            #5000;
        end
        #10;
        $finish;
    end

endmodule
