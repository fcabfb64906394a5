// -----------------------------------------------------------------------------
// tb_khoris_cosim.sv    Icarus testbench of the d_cosim wrapper
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_khoris_cosim;

    parameter int RESET_CYCLES = 4;

    // The reset is released before edge 5, and the register write lands
    // RESET_CYCLES + 1 edges later.
    localparam longint PERIOD     = 10000;
    localparam int     EDGES      = 40;
    localparam int     ALIGN_EDGE = 6 + RESET_CYCLES;

    // bbpd pattern, one bit per rising edge from edge 1
    localparam logic [EDGES:1] PATTERN = 40'b0110_1110_0101_1000_0111_1010_0011_0100_1100_0000;

    logic        ref_clk = 1'b0;
    logic        reset_n;
    logic        bbpd_q  = 1'b0;
    logic        early   = 1'b0;
    logic        late    = 1'b0;
    logic        div     = 1'b0;
    wire  [26:0] codes;
    wire  [7:0]  control;
    int          failures = 0;
    int          edge_count = 0;

    khoris_cosim #(
        .FINE_PRESET      (300),
        .BAND_PRESET      (5),
        .COARSE_PRESET    (11),
        .TRIM_FINE_PRESET (45),
        .GAIN_SHIFT       (2),
        .RESET_CYCLES     (RESET_CYCLES)
    ) wrapper (
        .sense            ({ref_clk, reset_n, bbpd_q, early, late, div}),
        .codes            (codes),
        .control          (control)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // detector and window-miss bits 2 ns after each rising edge
    always @(posedge ref_clk) begin
        edge_count = edge_count + 1;
        #2000;
        if (edge_count <= EDGES) begin
            bbpd_q = PATTERN[edge_count];
            early  = (edge_count % 7 == 0);
            late   = (edge_count % 5 == 0);
        end
    end

    task automatic expect_field(input string what, input int got, input int want);
        if (got != want) begin
            failures = failures + 1;
            $display("FAIL %s is %0d, expected %0d", what, got, want);
        end
    endtask

    initial begin
        #1;
        reset_n = 1'b0;
        #1;

        // presets and a held ring from the reset
        expect_field("fine at reset",    codes[26:18], 300);
        expect_field("band at reset",    codes[17:14], 5);
        expect_field("coarse at reset",  codes[13:10], 11);
        expect_field("dtc_b at reset",   codes[9:7],   5);
        expect_field("dtc_u at reset",   codes[6:0],   7'b001_1111);
        expect_field("inj_en at reset",  control[6],   0);
        expect_field("hold at reset",    control[5],   1);
        expect_field("div_rst at reset", control[4],   1);
        expect_field("state at reset",   control[3:0], 0);
        expect_field("fast_settle at reset", control[7], 0);

        #42298;
        reset_n = 1'b1;

        // The register write on edge RESET_CYCLES + 1 after the release starts
        // ALIGN at that edge. The divider is held through the falling edge
        // inside ALIGN and let go at the restart edge, which finds the ring
        // still held. hold and inj_en change at the falling edge after it.
        wait (edge_count == ALIGN_EDGE - 1);
        #1000;
        expect_field("state before ALIGN", control[3:0], 0);
        wait (edge_count == ALIGN_EDGE);
        #1000;
        expect_field("state at ALIGN_EDGE", control[3:0], 4);
        expect_field("fast_settle in ALIGN", control[7], 1);
        #(PERIOD / 2);
        expect_field("div_rst after the falling edge inside ALIGN", control[4], 1);
        expect_field("hold after the falling edge inside ALIGN",    control[5], 1);
        wait (edge_count == ALIGN_EDGE + 1);
        #1000;
        expect_field("inj_en after the restart edge",  control[6], 0);
        expect_field("hold after the restart edge",    control[5], 1);
        expect_field("div_rst after the restart edge", control[4], 0);
        expect_field("state after the restart edge",   control[3:0], 5);
        expect_field("fast_settle after the restart edge", control[7], 0);
        #(PERIOD / 2);
        expect_field("hold after the next falling edge",   control[5], 0);
        expect_field("inj_en after the next falling edge", control[6], 1);
        wait (edge_count == EDGES);
        #7000;

        // codes and control in the documented bit order
        expect_field("band",    codes[17:14], 5);
        expect_field("coarse",  codes[13:10], 11);
        expect_field("dtc_b",   codes[9:7],   5);
        expect_field("dtc_u",   codes[6:0],   7'b001_1111);
        expect_field("hold",    control[5],   0);
        expect_field("div_rst", control[4],   0);
        $display("fine %0d state %0d inj_en %0d", codes[26:18], control[3:0], control[6]);
        $display("RESULT cosim %s", (failures == 0) ? "PASS" : "FAIL");
        $finish;
    end

endmodule
