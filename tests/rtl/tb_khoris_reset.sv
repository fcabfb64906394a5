// -----------------------------------------------------------------------------
// tb_khoris_reset.sv    Icarus reset test of khoris_ctrl
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_khoris_reset;

    localparam longint PERIOD = 10000;
    localparam int     EDGES  = 1500;

    logic        ref_clk = 1'b0;
    logic        reset_n = 1'bx;
    logic        bbpd_q  = 1'bx;
    logic        early   = 1'bx;
    logic        late    = 1'bx;
    logic        div     = 1'bx;
    logic [3:0]  addr    = 'x;
    logic [15:0] wdata   = 'x;
    logic        we      = 1'bx;

    wire  [15:0] rdata;
    wire  [9:0]  fine;
    wire  [3:0]  band;
    wire  [3:0]  coarse;
    wire  [2:0]  dtc_b;
    wire  [6:0]  dtc_u;
    wire         inj_en;
    wire         hold;
    wire         div_rst;
    wire         fast_settle;
    wire  [5:0]  ratio;
    wire  [3:0]  state;
    wire         locked;
    wire         loss_of_lock;
    wire         cal_fail;

    khoris_ctrl #(.SETTLE_CYCLES(16)) dut (
        .ref_clk      (ref_clk),
        .reset_n      (reset_n),
        .bbpd_q       (bbpd_q),
        .early        (early),
        .late         (late),
        .div          (div),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .rdata        (rdata),
        .fine         (fine),
        .band         (band),
        .coarse       (coarse),
        .dtc_b        (dtc_b),
        .dtc_u        (dtc_u),
        .inj_en       (inj_en),
        .hold         (hold),
        .div_rst      (div_rst),
        .fast_settle  (fast_settle),
        .ratio        (ratio),
        .state        (state),
        .locked       (locked),
        .loss_of_lock (loss_of_lock),
        .cal_fail     (cal_fail)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // ---- Unknown outputs -----------------------------------------------------

    // Every output is sampled 1 ps after every clock edge from the reset's
    // assertion on. An output counts once, however often it is unknown.
    localparam int OUTPUTS = 15;

    logic [OUTPUTS-1:0] unknown = '0;
    logic               sampling = 1'b0;
    int                 samples  = 0;

    task automatic sample();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(rdata), $isunknown(fine), $isunknown(band), $isunknown(coarse), $isunknown(dtc_b),
               $isunknown(dtc_u), $isunknown(inj_en), $isunknown(hold), $isunknown(div_rst),
               $isunknown(fast_settle), $isunknown(ratio), $isunknown(state), $isunknown(locked),
               $isunknown(loss_of_lock), $isunknown(cal_fail)};
        unknown = unknown | now;
        samples++;
    endtask

    always @(ref_clk) if (sampling) begin
        #1;
        sample();
    end

    // ---- Stimulus ------------------------------------------------------------

    logic [15:0] lfsr = 16'hBEEF;

    always @(posedge ref_clk) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        if (reset_n === 1'b1) begin
            #2000;
            {bbpd_q, early, late} = {lfsr[0], lfsr[5] & lfsr[9], lfsr[3] & lfsr[11]};
        end
    end

    always #(PERIOD / 2 + 3000) if (reset_n === 1'b1) div = ~div;

    // CTRL fields
    localparam logic [15:0] ENABLE     = 16'h0001;
    localparam logic [15:0] HALF_CAL   = 16'h0180;
    localparam logic [15:0] FORCED     = 16'h0600;
    localparam logic [15:0] BIST       = 16'h0800;
    localparam logic [15:0] TRACKING_2 = 16'h2000;
    localparam logic [15:0] TRACKING_5 = 16'h5000;

    task automatic write(input logic [3:0] where, input logic [15:0] value);
        @(negedge ref_clk);
        {addr, wdata, we} = {where, value, 1'b1};
        @(negedge ref_clk);
        we = 1'b0;
    endtask

    // Reset asserted with every input unknown; the port is driven once the
    // reset holds, the detector and divider only after its release. The run
    // covers the band search, then a forced start to lock in half rate with
    // calibration and the self-test.
    initial begin
        #1;
        reset_n = 1'b0;
        #1;
        sampling = 1'b1;
        sample();
        repeat (3) @(posedge ref_clk);
        {addr, wdata, we} = '0;
        repeat (2) @(posedge ref_clk);
        #2300;
        reset_n = 1'b1;
        div     = 1'b0;
        write(4'd0, ENABLE | TRACKING_5);
        repeat (400) @(posedge ref_clk);
        write(4'd0, 16'h0000);
        write(4'd0, ENABLE | FORCED | HALF_CAL | TRACKING_2);
        repeat (600) @(posedge ref_clk);
        write(4'd0, ENABLE | FORCED | HALF_CAL | TRACKING_2 | BIST);
        repeat (EDGES - 1000) @(posedge ref_clk);
        $display("samples = %0d", samples);
        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
