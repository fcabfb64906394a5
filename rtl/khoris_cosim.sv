// -----------------------------------------------------------------------------
// khoris_cosim.sv    khoris_ctrl wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

// The Icarus bridge of d_cosim carries at most 32 bits on one port, so the
// outputs are split into codes and control. Both keep their bit order, most
// significant first, on the output list of the d_cosim instance.
module khoris_cosim #(
    parameter int FINE_PRESET      = 256,
    parameter int BAND_PRESET      = 8,
    parameter int COARSE_PRESET    = 8,
    parameter int TRIM_FINE_PRESET = 32,
    parameter int GAIN_SHIFT       = 0,
    parameter int RESET_CYCLES     = 4
) (
    input  wire [5:0]  sense,
    output wire [26:0] codes,
    output wire [7:0]  control
);

    // ---- Ports ---------------------------------------------------------------

    wire       ref_clk = sense[5];
    wire       reset_n = sense[4];
    wire       bbpd_q  = sense[3];
    wire       early   = sense[2];
    wire       late    = sense[1];
    wire       div     = sense[0];

    wire [8:0]  fine;
    wire [3:0]  band;
    wire [3:0]  coarse;
    wire [2:0]  dtc_b;
    wire [6:0]  dtc_u;
    wire        inj_en;
    wire        hold;
    wire        div_rst;
    wire        fast_settle;
    wire [3:0]  state;
    wire [15:0] rdata;

    assign codes   = {fine, band, coarse, dtc_b, dtc_u};
    assign control = {fast_settle, inj_en, hold, div_rst, state};

    if (RESET_CYCLES < 1) begin : reset_cycles_check
        $error("RESET_CYCLES must be at least 1");
    end

    // ---- Start-up write ------------------------------------------------------

    // CTRL: enable, N = 32, full rate, band and fine forced, tracking gain.
    // The controller leaves its reset synchroniser after the second edge, so
    // the write lands on edge RESET_CYCLES + 1 and starts ALIGN at that edge.
    localparam logic [15:0] START = 16'(1 | (32 << 1) | (1 << 9) | (1 << 10) | ((GAIN_SHIFT & 7) << 12));

    logic [7:0] start_count;
    logic       start_write;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            start_count <= 8'd0;
        else if (start_count <= 8'(RESET_CYCLES + 1))
            start_count <= start_count + 1'b1;
    end

    assign start_write = (start_count == 8'(RESET_CYCLES + 1));

    // The presets are also the reset values, so the codes hold them from the
    // first instant of a run and the DAC filter starts where the bench put it.
    // SETTLE is passed over because the bench presets the bias and filter.
    khoris_ctrl #(
        .FINE_WIDTH       (9),
        .SETTLE_CYCLES    (0),
        .FINE_RESET       (9'(FINE_PRESET)),
        .BAND_RESET       (4'(BAND_PRESET)),
        .COARSE_RESET     (4'(COARSE_PRESET)),
        .TRIM_RESET       (6'(TRIM_FINE_PRESET))
    ) ctrl (
        .ref_clk          (ref_clk),
        .reset_n          (reset_n),
        .bbpd_q           (bbpd_q),
        .early            (early),
        .late             (late),
        .div              (div),
        .addr             (4'd0),
        .wdata            (START),
        .we               (start_write),
        .rdata            (rdata),
        .fine             (fine),
        .band             (band),
        .coarse           (coarse),
        .dtc_b            (dtc_b),
        .dtc_u            (dtc_u),
        .inj_en           (inj_en),
        .hold             (hold),
        .div_rst          (div_rst),
        .fast_settle      (fast_settle),
        .ratio            (),
        .state            (state),
        .locked           (),
        .loss_of_lock     (),
        .cal_fail         ()
    );

    // ---- Edge log ------------------------------------------------------------

    // The plusarg takes the form +ctrl_log+PATH, because ngspice reads an
    // equals sign inside a model string as a parameter assignment.
    string  log_path;
    integer log_file;
    longint edge_time;
    logic   applied_m1;
    logic   applied_q;
    logic   applied_early;
    logic   applied_late;

    initial begin
        if (!$value$plusargs("ctrl_log+%s", log_path))
            log_path = "khoris_ctrl.log";
        log_file = $fopen(log_path, "w");
        if (log_file == 0)
            $fatal(1, "khoris_cosim: cannot open %s", log_path);
        $fdisplay(log_file, "# time_ps state m1 q fine inj_en early late");
        $fflush(log_file);
    end

    // The falling-edge captures and the m = 1 flag are read before the edge
    // updates anything, so they form the sample that the integrator applies
    // at this edge. The line is written 1 ps later, once fine, state and
    // inj_en hold their new values.
    // The inverting bridges can raise ref_clk at the first instant of a run,
    // before the reset has reached the captures. That edge is not logged.
    always @(posedge ref_clk) begin
        edge_time     = $time;
        applied_m1    = ctrl.capture_m1;
        applied_q     = ctrl.capture_q;
        applied_early = ctrl.capture_early;
        applied_late  = ctrl.capture_late;
        #1;
        if (edge_time > 0)
            $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d", edge_time, state, applied_m1,
                      applied_q, fine, inj_en, applied_early, applied_late);
        $fflush(log_file);
    end

endmodule
