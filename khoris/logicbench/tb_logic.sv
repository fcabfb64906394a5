// -----------------------------------------------------------------------------
// tb_logic.sv    khoris_ctrl harness for the cocotb loop bench
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_logic #(
    parameter int FINE_WIDTH = 10,
    parameter int PERIOD_PS  = 10000
) ();

    // ---- Device under test ---------------------------------------------------

    logic                  ref_clk = 1'b0;
    logic                  reset_n = 1'b0;
    logic                  bbpd_q  = 1'b0;
    logic                  early   = 1'b0;
    logic                  late    = 1'b0;
    logic                  div     = 1'b0;
    logic [3:0]            addr    = '0;
    logic [15:0]           wdata   = '0;
    logic                  we      = 1'b0;

    wire  [15:0]           rdata;
    wire  [FINE_WIDTH-1:0] fine;
    wire  [3:0]            band;
    wire  [3:0]            coarse;
    wire  [2:0]            dtc_b;
    wire  [6:0]            dtc_u;
    wire                   inj_en;
    wire                   hold;
    wire                   div_rst;
    wire                   fast_settle;
    wire  [5:0]            ratio;
    wire  [3:0]            state;
    wire                   locked;
    wire                   loss_of_lock;
    wire                   cal_fail;

    khoris_ctrl #(.FINE_WIDTH(FINE_WIDTH)) ctrl (.*);

    // ---- Reference clock and cycle tick --------------------------------------

    // The driver wakes once a cycle, 1 ps after the falling edge, when the
    // codes launched on both edges have settled.
    logic tick = 1'b0;

    always #(PERIOD_PS / 2) ref_clk = ~ref_clk;

    always @(negedge ref_clk) tick <= #1 ~tick;

    // ---- Outputs packed for one read a cycle ---------------------------------

    wire [79:0] codes = {
        rdata, cal_fail, loss_of_lock, locked, state, ratio, fast_settle, div_rst, hold, inj_en,
        dtc_u, dtc_b, coarse, band, 16'(fine)
    };

    // ---- Detector, window latches and divider --------------------------------

    // The driver writes one word at the tick, applied from the next rising
    // edge: the detector and latch bits after their delays, and up to three
    // divider edges at their times (bit 15 of each marks it present).
    logic [63:0] drive    = '0;
    int          latch_ps = 500;
    int          high_ps  = 1000;

    wire         next_q      = drive[0];
    wire         next_early  = drive[1];
    wire         next_late   = drive[2];
    wire  [12:0] detector_ps = drive[15:3];

    always @(posedge ref_clk) begin
        bbpd_q <= #(detector_ps) next_q;
        early  <= #(latch_ps) next_early;
        late   <= #(latch_ps) next_late;
        for (int slot = 0; slot < 3; slot++)
            if (drive[16 * slot + 31]) begin
                div <= #(drive[16 * slot + 16 +: 15]) 1'b1;
                div <= #(drive[16 * slot + 16 +: 15] + high_ps) 1'b0;
            end
    end

endmodule
