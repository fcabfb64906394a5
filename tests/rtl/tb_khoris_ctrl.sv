// -----------------------------------------------------------------------------
// tb_khoris_ctrl.sv    Icarus testbench of the control logic
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_khoris_ctrl;

    parameter int SETTLE_CYCLES = 256;

    // ---- Timing --------------------------------------------------------------

    // Rising reference edges fall at 5 ns + k * 10 ns, falling edges at k * 10 ns.
    localparam longint PERIOD    = 10000;
    localparam longint HALF      = PERIOD / 2;
    localparam longint RESOLVE   = 2000;
    localparam longint GLITCH    = 500;
    localparam longint RELEASE   = 2300;
    localparam int     MAX_EDGES = 40000;

    localparam logic [3:0] S_RESET   = 4'd0;
    localparam logic [3:0] S_SETTLE  = 4'd1;
    localparam logic [3:0] S_BAND    = 4'd2;
    localparam logic [3:0] S_FINE    = 4'd3;
    localparam logic [3:0] S_ALIGN   = 4'd4;
    localparam logic [3:0] S_ACQUIRE = 4'd5;
    localparam logic [3:0] S_GEAR    = 4'd6;
    localparam logic [3:0] S_LOCKED  = 4'd7;
    localparam logic [3:0] S_OFFSET  = 4'd8;

    // reset values of the codes, away from mid scale
    localparam logic [9:0] FINE_PRESET   = 10'd300;
    localparam logic [3:0] BAND_PRESET   = 4'd3;
    localparam logic [3:0] COARSE_PRESET = 4'd11;
    localparam logic [5:0] TRIM_PRESET   = 6'd45;

    // CTRL bits
    localparam logic [15:0] ENABLE     = 16'h0001;
    localparam logic [15:0] HALF_RATE  = 16'h0080;
    localparam logic [15:0] CAL_EN     = 16'h0100;
    localparam logic [15:0] FORCE_BAND = 16'h0200;
    localparam logic [15:0] FORCE_FINE = 16'h0400;
    localparam logic [15:0] BIST_START = 16'h0800;
    localparam logic [15:0] FORCED     = ENABLE | FORCE_BAND | FORCE_FINE;

    localparam logic [3:0] A_CTRL    = 4'd0;
    localparam logic [3:0] A_STATUS  = 4'd1;
    localparam logic [3:0] A_BAND    = 4'd2;
    localparam logic [3:0] A_FINE    = 4'd3;
    localparam logic [3:0] A_TRIM    = 4'd4;
    localparam logic [3:0] A_COUNT   = 4'd5;
    localparam logic [3:0] A_DENSITY = 4'd6;

    function automatic logic [15:0] control_word(input logic [15:0] flags, input int tracking);
        return flags | 16'(32 << 1) | 16'((tracking & 7) << 12);
    endfunction

    // ---- Device under test ---------------------------------------------------

    logic        ref_clk = 1'b0;
    logic        reset_n;
    logic        bbpd_q;
    logic        early;
    logic        late;
    logic        div;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;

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

    khoris_ctrl #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .FINE_RESET    (FINE_PRESET),
        .BAND_RESET    (BAND_PRESET),
        .COARSE_RESET  (COARSE_PRESET),
        .TRIM_RESET    (TRIM_PRESET)
    ) dut (
        .ref_clk       (ref_clk),
        .reset_n       (reset_n),
        .bbpd_q        (bbpd_q),
        .early         (early),
        .late          (late),
        .div           (div),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .fine          (fine),
        .band          (band),
        .coarse        (coarse),
        .dtc_b         (dtc_b),
        .dtc_u         (dtc_u),
        .inj_en        (inj_en),
        .hold          (hold),
        .div_rst       (div_rst),
        .fast_settle   (fast_settle),
        .ratio         (ratio),
        .state         (state),
        .locked        (locked),
        .loss_of_lock  (loss_of_lock),
        .cal_fail      (cal_fail)
    );

    always #(HALF) ref_clk = ~ref_clk;

    // ---- Bookkeeping ---------------------------------------------------------

    string  test_name;
    int     failures   = 0;
    int     checks     = 0;
    int     min_checks = 1;
    longint reset_time = -1;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL t=%0d ps: %s", $time, message);
    endtask

    task automatic expect_equal(input string what, input longint got, input longint want, input logic known);
        checks = checks + 1;
        if (!known)
            fail($sformatf("%s is unknown, expected %0d", what, want));
        else if (got != want)
            fail($sformatf("%s is %0d, expected %0d", what, got, want));
    endtask

    task automatic expect_true(input string what, input logic condition);
        checks = checks + 1;
        if (condition !== 1'b1)
            fail(what);
    endtask

    // Rising edges are numbered from 1. Other processes wait on edge_seen, so
    // they always read the number of the edge that woke them.
    int     edge_count = 0;
    event   edge_seen;

    always @(posedge ref_clk) begin
        edge_count = edge_count + 1;
        if (edge_count >= MAX_EDGES) begin
            fail("edge budget exhausted");
            $display("RESULT %s FAIL", test_name);
            $finish;
        end
        -> edge_seen;
    end

    task automatic wait_edges(input int count);
        repeat (count) @(edge_seen);
        #2;
    endtask

    task automatic wait_state(input logic [3:0] want, input int limit, input string what);
        int waited = 0;
        while (state !== want && waited < limit) begin
            @(edge_seen);
            #2;
            waited++;
        end
        checks = checks + 1;
        if (state !== want)
            fail($sformatf("%s: state %0d after %0d edges, expected %0d", what, state, waited, want));
    endtask

    // ---- Register port -------------------------------------------------------

    // The port is driven from the falling edge and sampled at the rising one.
    task automatic write_register(input logic [3:0] where, input logic [15:0] value);
        @(negedge ref_clk);
        addr  = where;
        wdata = value;
        we    = 1'b1;
        @(edge_seen);
        #1;
        we    = 1'b0;
        wdata = 16'd0;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [15:0] value);
        @(negedge ref_clk);
        addr = where;
        we   = 1'b0;
        @(edge_seen);
        #1;
        value = rdata;
    endtask

    // ---- Divider model -------------------------------------------------------

    // div_rate is in divider edges a reference cycle, 0 for a stopped divider.
    // band_rates, when set, make the rate follow the band code.
    real div_rate = 1.0;
    real band_rates [0:15];
    logic follow_band = 1'b0;

    initial begin
        div = 1'b0;
        #3000;
        forever begin
            real rate;
            rate = follow_band ? band_rates[band] : div_rate;
            if (rate <= 0.0) begin
                div = 1'b0;
                #(PERIOD);
            end else begin
                #(PERIOD / (2.0 * rate));
                div = ~div;
            end
        end
    end

    // ---- Detector model ------------------------------------------------------

    // Every sample is classed from inj_en as the DUT sees it, and only those
    // that the running loop will apply count. In sequence mode the m = 1
    // samples take the next bit of m1_bits, or the default
    // pattern when it is empty, and injected edges take the next window-miss
    // pair of miss_bits. In ring mode the detector and the window latches
    // follow the codes against ring_target, and the detector reads the wrong
    // way wherever a latch is set. cal_model makes the m = 2 samples read the
    // trim delay (coarse * TRUE_STEP + fine units) against cal_target.
    typedef enum int {PATTERN_ALTERNATE, PATTERN_RANDOM, PATTERN_SLOW, PATTERN_FAST} pattern_t;

    localparam int TRUE_STEP = 23;

    int true_step = TRUE_STEP;

    logic     injected_at [0:MAX_EDGES];
    logic     restart_at  [0:MAX_EDGES];
    logic     drove_q     [0:MAX_EDGES];
    logic     drove_early [0:MAX_EDGES];
    logic     drove_late  [0:MAX_EDGES];
    logic     m1_bits [$];
    logic     m2_bits [$];
    logic     miss_bits [$];
    pattern_t pattern        = PATTERN_ALTERNATE;
    logic     alternate_bit  = 1'b1;
    logic     ring_mode      = 1'b0;
    int       ring_target    = 0;
    int       ring_window    = 40;
    int       band_weight    = 300;
    logic     cal_model      = 1'b0;
    real      cal_target     = 0.0;
    logic     glitch         = 1'b0;
    logic     unknown_inputs = 1'b1;
    int       m1_seen        = 0;

    logic [15:0] lfsr = 16'hACE1;

    function automatic logic random_bit();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return lfsr[0];
    endfunction

    function automatic logic pattern_bit();
        case (pattern)
            PATTERN_RANDOM: return random_bit();
            PATTERN_SLOW:   return 1'b0;
            PATTERN_FAST:   return 1'b1;
            default: begin
                alternate_bit = ~alternate_bit;
                return alternate_bit;
            end
        endcase
    endfunction

    function automatic int units(input logic [6:0] thermometer_code, input logic [2:0] binary);
        int total = binary;
        for (int i = 0; i < 7; i++)
            total += thermometer_code[i] ? 8 : 0;
        return total;
    endfunction

    function automatic real trim_delay();
        return real'(coarse) * true_step + units(dtc_u, dtc_b);
    endfunction

    always @(edge_seen) begin : detector
        int   k;
        logic q;
        logic early_bit;
        logic late_bit;
        logic m1;
        logic m2;
        logic running;
        int   speed;
        k = edge_count;
        injected_at[k] = inj_en | dut.released;
        restart_at[k]  = dut.released;
        #1;
        running = (state == S_ACQUIRE) || (state == S_GEAR) || (state == S_LOCKED);
        m1 = (k >= 2) && injected_at[k - 1] && !restart_at[k] && running;
        m2 = (k >= 3) && !injected_at[k - 1] && injected_at[k - 2] && running;
        early_bit = 1'b0;
        late_bit  = 1'b0;
        if (ring_mode) begin
            speed = int'(fine) + band_weight * int'(band);
            q     = speed > ring_target;
            if (injected_at[k]) begin
                early_bit = speed < ring_target - ring_window;
                late_bit  = speed > ring_target + ring_window;
            end
            if (early_bit) q = 1'b1;
            if (late_bit)  q = 1'b0;
        end else begin
            if (m1) begin
                m1_seen++;
                q = (m1_bits.size() > 0) ? m1_bits.pop_front() : pattern_bit();
            end else if (m2 && cal_model)
                q = trim_delay() > cal_target;
            else if (state == S_OFFSET && cal_model)
                q = trim_delay() < cal_target;
            else if (m2 && m2_bits.size() > 0)
                q = m2_bits.pop_front();
            else
                q = random_bit();
            if (injected_at[k] && miss_bits.size() >= 2) begin
                early_bit = miss_bits.pop_front();
                late_bit  = miss_bits.pop_front();
            end
        end
        drove_q[k]     = q;
        drove_early[k] = early_bit;
        drove_late[k]  = late_bit;

        #(RESOLVE - 1);
        if (unknown_inputs) begin
            {bbpd_q, early, late} = 3'bxxx;
        end else if (!glitch) begin
            {bbpd_q, early, late} = {q, early_bit, late_bit};
        end else begin
            {bbpd_q, early, late} = {~q, ~early_bit, ~late_bit};
            #(HALF - RESOLVE - GLITCH);
            {bbpd_q, early, late} = {q, early_bit, late_bit};
            #(2 * GLITCH);
            {bbpd_q, early, late} = {~q, ~early_bit, ~late_bit};
        end
    end

    // the falling-edge captures must hold what the detector drove
    logic capture_watch = 1'b0;

    always @(negedge ref_clk) begin
        if (capture_watch && edge_count > 0) begin
            #1;
            expect_equal("capture q",     dut.capture_q,     drove_q[edge_count],     !$isunknown(dut.capture_q));
            expect_equal("capture early", dut.capture_early, drove_early[edge_count], !$isunknown(dut.capture_early));
            expect_equal("capture late",  dut.capture_late,  drove_late[edge_count],  !$isunknown(dut.capture_late));
        end
    end

    // ---- Timing rules --------------------------------------------------------

    // Codes toward the ring, the state and the port change only at rising
    // edges, and inj_en, hold and the delay-line codes only at falling edges,
    // except when the reset is asserted, which is asynchronous.
    logic monitor_on = 1'b0;

    always @(negedge reset_n) reset_time = $time;

    wire [46:0] rising_outputs  = {fine, band, state, div_rst, fast_settle, ratio, locked, loss_of_lock,
                                   cal_fail, rdata};
    wire [12:0] falling_outputs = {coarse, dtc_b, dtc_u, inj_en, hold};

    always @(rising_outputs) begin
        if (monitor_on && $time != reset_time && $time % PERIOD != HALF)
            fail("a rising-edge output changed away from a rising edge");
    end

    always @(falling_outputs) begin
        if (monitor_on && $time != reset_time && $time % PERIOD != 0)
            fail("inj_en, hold or a delay-line code changed away from a falling edge");
    end

    // Icarus reads $isunknown of a concatenation as unknown, so each vector
    // is tested alone.
    always @(rising_outputs, falling_outputs) begin
        if (monitor_on && ($isunknown(rising_outputs) || $isunknown(falling_outputs)))
            fail($sformatf("an output is unknown: %b %b", rising_outputs, falling_outputs));
    end

    // ---- Start-up ------------------------------------------------------------

    // Unknown inputs until the reset is asserted, then the reset is released
    // between edges. The synchroniser lets the logic go after two edges.
    task automatic power_up();
        {bbpd_q, early, late} = 3'bxxx;
        {addr, wdata, we}     = 'x;
        reset_n               = 1'bx;
        #1;
        reset_n = 1'b0;
        #1;
        monitor_on = 1'b1;
        check_reset_values("after reset assertion");
        expect_equal("rdata after reset assertion", rdata, 0, !$isunknown(rdata));
        {addr, wdata, we} = '0;
        repeat (3) @(edge_seen);
        @(negedge ref_clk);
        #(RELEASE);
        reset_n        = 1'b1;
        unknown_inputs = 1'b0;
        wait_edges(3);
    endtask

    // forced codes straight to ALIGN at the tracking shift given
    task automatic start_forced(input int tracking, input logic [15:0] flags);
        write_register(A_CTRL, control_word(FORCED | flags, tracking));
        if (SETTLE_CYCLES > 0)
            wait_state(S_ALIGN, SETTLE_CYCLES + 2, "ALIGN after SETTLE");
        expect_equal("state after the start", state, S_ALIGN, !$isunknown(state));
    endtask

    // alternating decisions reverse every time, so LOCKED follows ALIGN at
    // tracking shift 0 after five decisions
    task automatic lock_forced(input logic [15:0] flags);
        pattern = PATTERN_ALTERNATE;
        start_forced(0, flags);
        wait_state(S_LOCKED, 12, "LOCKED at tracking shift 0");
    endtask

    // ---- Tests ---------------------------------------------------------------


    // ---- Checks and models ---------------------------------------------------

    function automatic logic [6:0] thermometer(input logic [2:0] level);
        logic [6:0] code;
        for (int i = 0; i < 7; i++)
            code[i] = (level > i);
        return code;
    endfunction

    task automatic check_reset_values(input string when);
        expect_equal({when, " fine"},         fine,         FINE_PRESET,              !$isunknown(fine));
        expect_equal({when, " band"},         band,         BAND_PRESET,              !$isunknown(band));
        expect_equal({when, " coarse"},       coarse,       COARSE_PRESET,            !$isunknown(coarse));
        expect_equal({when, " dtc_b"},        dtc_b,        TRIM_PRESET[2:0],         !$isunknown(dtc_b));
        expect_equal({when, " dtc_u"},        dtc_u,        thermometer(TRIM_PRESET[5:3]), !$isunknown(dtc_u));
        expect_equal({when, " inj_en"},       inj_en,       0,                        !$isunknown(inj_en));
        expect_equal({when, " hold"},         hold,         1,                        !$isunknown(hold));
        expect_equal({when, " div_rst"},      div_rst,      1,                        !$isunknown(div_rst));
        expect_equal({when, " fast_settle"},  fast_settle,  0,                        !$isunknown(fast_settle));
        expect_equal({when, " ratio"},        ratio,        32,                       !$isunknown(ratio));
        expect_equal({when, " state"},        state,        S_RESET,                  !$isunknown(state));
        expect_equal({when, " locked"},       locked,       0,                        !$isunknown(locked));
        expect_equal({when, " loss_of_lock"}, loss_of_lock, 0,                        !$isunknown(loss_of_lock));
        expect_equal({when, " cal_fail"},     cal_fail,     0,                        !$isunknown(cal_fail));
        expect_equal({when, " rdata known"},  $isunknown(rdata), 0,                   1'b1);
    endtask

    // the sample applied at edge n is that of edge n - 1
    function automatic logic applied_m1(input int n);
        return (n >= 3) && injected_at[n - 2] && !restart_at[n - 1];
    endfunction

    function automatic logic applied_m2(input int n);
        return (n >= 4) && !injected_at[n - 2] && injected_at[n - 3];
    endfunction

    // The band of the last ALIGN, taken by the scoreboard of the start.
    int align_edge = 0;

    always @(edge_seen) begin
        #2;
        if (state == S_ALIGN)
            align_edge = edge_count;
    end

    // ---- Reset and registers -------------------------------------------------

    // Outputs at the parameter values as soon as the reset is asserted with
    // unknown inputs, held through RESET without a write, and again after an
    // asynchronous reset in the middle of a locked run.
    task automatic test_reset();
        power_up();
        repeat (300) begin
            wait_edges(1);
            expect_equal("state without enable", state, S_RESET, !$isunknown(state));
            expect_equal("hold without enable",  hold,  1,       !$isunknown(hold));
        end
        lock_forced(16'd0);
        wait_edges(20);

        #(3300);
        unknown_inputs = 1'b1;
        reset_n        = 1'b0;
        #1;
        check_reset_values("after an asynchronous reset");
        repeat (2) @(edge_seen);
        @(negedge ref_clk);
        #(RELEASE);
        reset_n        = 1'b1;
        unknown_inputs = 1'b0;
        wait_edges(3);
        check_reset_values("after the second release");
        lock_forced(16'd0);
        min_checks = 600;
    endtask

    task automatic test_registers();
        logic [15:0] value;
        logic [15:0] word;
        power_up();

        // reset values
        read_register(A_CTRL, value);
        expect_equal("CTRL at reset", value, 16'h5040, !$isunknown(value));
        read_register(A_STATUS, value);
        expect_equal("STATUS at reset", value, 0, !$isunknown(value));
        read_register(A_BAND, value);
        expect_equal("BAND at reset", value, BAND_PRESET, !$isunknown(value));
        read_register(A_FINE, value);
        expect_equal("FINE at reset", value, FINE_PRESET, !$isunknown(value));
        read_register(A_TRIM, value);
        expect_equal("TRIM at reset", value, {COARSE_PRESET, TRIM_PRESET}, !$isunknown(value));
        read_register(A_COUNT, value);
        expect_equal("BIST_COUNT at reset", value, 0, !$isunknown(value));
        read_register(A_DENSITY, value);
        expect_equal("BIST_DENSITY at reset", value, 0, !$isunknown(value));
        for (int where = 7; where < 16; where++) begin
            read_register(4'(where), value);
            expect_equal($sformatf("register %0d", where), value, 0, !$isunknown(value));
        end

        // CTRL fields without enable, bit 15 spare
        word = 16'h8000 | 16'(21 << 1) | HALF_RATE | CAL_EN | FORCE_BAND | 16'(6 << 12);
        write_register(A_CTRL, word);
        read_register(A_CTRL, value);
        expect_equal("CTRL read back", value, word & 16'h7FFF, !$isunknown(value));
        expect_equal("ratio from CTRL", ratio, 21, !$isunknown(ratio));
        expect_equal("state after a write without enable", state, S_RESET, !$isunknown(state));

        // codes
        write_register(A_BAND, 16'd9);
        expect_equal("band after its write", band, 9, !$isunknown(band));
        read_register(A_BAND, value);
        expect_equal("BAND read back", value, 9, !$isunknown(value));
        write_register(A_FINE, 16'd777);
        wait_edges(2);
        expect_equal("fine in RESET after its write", fine, 777, !$isunknown(fine));
        read_register(A_FINE, value);
        expect_equal("FINE read back", value, 777, !$isunknown(value));
        write_register(A_FINE, 16'hFFFF);
        wait_edges(2);
        read_register(A_FINE, value);
        expect_equal("FINE of all ones", value, 1023, !$isunknown(value));
        write_register(A_TRIM, {6'd0, 4'd5, 6'd17});
        read_register(A_TRIM, value);
        expect_equal("TRIM read back", value, {4'd5, 6'd17}, !$isunknown(value));
        @(negedge ref_clk);
        #1;
        expect_equal("coarse after its write", coarse, 5, !$isunknown(coarse));
        expect_equal("dtc_b after its write",  dtc_b,  1, !$isunknown(dtc_b));
        expect_equal("dtc_u after its write",  dtc_u,  7'b000_0011, !$isunknown(dtc_u));

        // read-only registers
        write_register(A_STATUS, 16'hFFFF);
        write_register(A_COUNT, 16'hFFFF);
        write_register(A_DENSITY, 16'hFFFF);
        read_register(A_STATUS, value);
        expect_equal("STATUS after a write", value, 0, !$isunknown(value));
        read_register(A_COUNT, value);
        expect_equal("BIST_COUNT after a write", value, 0, !$isunknown(value));
        read_register(A_DENSITY, value);
        expect_equal("BIST_DENSITY after a write", value, 0, !$isunknown(value));

        // STATUS carries the state
        write_register(A_CTRL, control_word(FORCED, 0));
        wait_edges(SETTLE_CYCLES + 2);
        read_register(A_STATUS, value);
        expect_equal("STATUS state field in ACQUIRE", value[11:8], S_ACQUIRE, !$isunknown(value));
        min_checks = 30;
    endtask

    // ---- Sequencer -----------------------------------------------------------

    task automatic test_sequence();
        int settle;
        power_up();

        // the whole search path
        write_register(A_CTRL, control_word(ENABLE, 5));
        settle = 0;
        while (state == S_SETTLE) begin
            settle++;
            expect_equal("hold in SETTLE", hold, 1, 1'b1);
            expect_equal("div_rst in SETTLE", div_rst, 1, 1'b1);
            expect_equal("inj_en in SETTLE", inj_en, 0, 1'b1);
            wait_edges(1);
        end
        expect_equal("edges in SETTLE", settle, SETTLE_CYCLES, 1'b1);
        expect_equal("state after SETTLE", state, S_BAND, !$isunknown(state));
        expect_equal("band at the start of BAND", band, 0, !$isunknown(band));
        expect_equal("fine in BAND", fine, 512, !$isunknown(fine));
        expect_equal("div_rst in BAND", div_rst, 0, !$isunknown(div_rst));
        wait_edges(1);
        expect_equal("hold in BAND", hold, 0, !$isunknown(hold));
        expect_equal("inj_en in BAND", inj_en, 0, !$isunknown(inj_en));

        // enable cleared returns to RESET at the write
        write_register(A_CTRL, control_word(16'd0, 5));
        expect_equal("state after enable cleared", state, S_RESET, !$isunknown(state));
        wait_edges(1);
        expect_equal("hold after enable cleared", hold, 1, !$isunknown(hold));

        // forced band passes over BAND
        write_register(A_CTRL, control_word(ENABLE | FORCE_BAND, 5));
        wait_edges(SETTLE_CYCLES);
        expect_equal("state after SETTLE with the band forced", state, S_FINE, !$isunknown(state));
        expect_equal("fast_settle in FINE", fast_settle, 1, !$isunknown(fast_settle));
        write_register(A_CTRL, control_word(16'd0, 5));

        // both forced go straight to ALIGN
        write_register(A_CTRL, control_word(FORCED, 5));
        wait_edges(SETTLE_CYCLES);
        expect_equal("state after SETTLE with both forced", state, S_ALIGN, !$isunknown(state));
        wait_edges(1);
        expect_equal("state after ALIGN", state, S_ACQUIRE, !$isunknown(state));

        // a start in any state but RESET is ignored
        write_register(A_CTRL, control_word(ENABLE, 5));
        expect_equal("state after a second enable", state, S_ACQUIRE, !$isunknown(state));
        min_checks = 12 + 3 * SETTLE_CYCLES;
    endtask

    // ---- Band search ---------------------------------------------------------

    // Divider rates of 0.5 + 0.09 * band edges a cycle put band 6 nearer to
    // 256 counts than band 5, rates 0.03 higher put band 5 nearer.
    task automatic test_band();
        string  name;
        int     want;
        int     last_trial;
        int     edges;
        int     start;
        if (!$value$plusargs("band+%s", name)) begin
            fail("band test needs +band+above, below, bottom or top");
            return;
        end
        for (int b = 0; b < 16; b++) begin
            if (name == "above")       band_rates[b] = 0.50 + 0.09 * b;
            else if (name == "below")  band_rates[b] = 0.53 + 0.09 * b;
            else if (name == "bottom") band_rates[b] = 1.05 + 0.09 * b;
            else                       band_rates[b] = 0.30 + 0.03 * b;
        end
        if (name == "above")       begin want = 6;  last_trial = 6;  end
        else if (name == "below")  begin want = 5;  last_trial = 6;  end
        else if (name == "bottom") begin want = 0;  last_trial = 0;  end
        else if (name == "top")    begin want = 15; last_trial = 15; end
        else begin
            fail({"unknown band case ", name});
            return;
        end
        follow_band = 1'b1;
        power_up();
        write_register(A_CTRL, control_word(ENABLE | FORCE_FINE, 5));
        wait_state(S_BAND, SETTLE_CYCLES + 2, "BAND after SETTLE");
        start = edge_count;
        edges = 0;
        while (state == S_BAND) begin
            expect_equal("band during the search", band, (edge_count - start) / 272, !$isunknown(band));
            expect_equal("fine during the search", fine, 512, 1'b1);
            expect_equal("inj_en during the search", inj_en, 0, 1'b1);
            expect_equal("div_rst during the search", div_rst, 0, 1'b1);
            edges++;
            wait_edges(1);
        end
        expect_equal("edges in BAND", edges, 272 * (last_trial + 1), 1'b1);
        expect_equal("band found", band, want, !$isunknown(band));
        expect_equal("state after BAND with the fine forced", state, S_ALIGN, !$isunknown(state));
        $display("band case %s: band %0d after %0d edges", name, band, edges);
        min_checks = 400;
    endtask

    // ---- Fine search ---------------------------------------------------------

    // extra held cycles before a trial's free cycle
    function automatic int trial_wait(input int bit_index);
        case (bit_index)
            0, 1, 2: return 0;
            3:       return 1;
            4:       return 2;
            5:       return 3;
            6:       return 4;
            default: return 6;
        endcase
    endfunction

    // The ring model runs at fine + 300 * band against ring_target, and its
    // detector reads the wrong way outside the +-40 window, so only the
    // window latches steer the search there.
    task automatic test_fine();
        string name;
        int    want_fine;
        int    want_band;
        int    code;
        int    bit_index;
        int    fine_edges;
        int    phase;
        int    wait_left;
        int    trial_band;
        int    steps;
        logic  stop_expected;
        if (!$value$plusargs("fine+%s", name)) begin
            fail("fine test needs +fine+search, up, down or range");
            return;
        end
        stop_expected = 1'b0;
        if (name == "search")     begin ring_target = 3 * 300 + 417; want_band = 3; want_fine = 417; end
        else if (name == "up")    begin ring_target = 2000;          want_band = 4; want_fine = 800; end
        else if (name == "down")  begin ring_target = 850;           want_band = 2; want_fine = 250; end
        else if (name == "range") begin ring_target = 3 * 300 + 3000; want_band = 5; want_fine = 1023;
                                        stop_expected = 1'b1; end
        else begin
            fail({"unknown fine case ", name});
            return;
        end
        ring_mode = 1'b1;
        power_up();
        write_register(A_CTRL, control_word(ENABLE | FORCE_BAND, 5));
        wait_state(S_FINE, SETTLE_CYCLES + 2, "FINE after SETTLE");

        // trial by trial against a model of the search
        fine_edges = 0;
        code       = 512;
        bit_index  = 9;
        phase      = 0;
        wait_left  = 0;
        trial_band = band;
        steps      = 0;
        while (state == S_FINE) begin
            expect_equal($sformatf("trial code at phase %0d", phase), fine, code, !$isunknown(fine));
            expect_equal("fast_settle in FINE", fast_settle, 1, !$isunknown(fast_settle));
            expect_equal($sformatf("div_rst at phase %0d", phase), div_rst, phase == 0, !$isunknown(div_rst));
            @(negedge ref_clk);
            #1;
            expect_equal($sformatf("hold at phase %0d", phase), hold, phase == 0, !$isunknown(hold));
            expect_equal($sformatf("inj_en at phase %0d", phase), inj_en, phase == 1, !$isunknown(inj_en));
            wait_edges(1);
            fine_edges++;
            if (phase == 0 && wait_left > 0)
                wait_left--;
            else if (phase < 2)
                phase++;
            else begin
                phase = 0;
                if (code + 300 * trial_band > ring_target)
                    code = code & ~(1 << bit_index);
                if (bit_index > 0) begin
                    bit_index--;
                    code      = code | (1 << bit_index);
                    wait_left = trial_wait(bit_index);
                end else begin
                    expect_equal("band after a search at a fine end", band,
                                 (steps == 2) ? trial_band : (code == 0) ? trial_band - 1
                                 : (code == 1023) ? trial_band + 1 : trial_band, 1'b1);
                    if (code == 0 || code == 1023) steps++;
                    bit_index  = 9;
                    code       = 512;
                    wait_left  = trial_wait(bit_index);
                    trial_band = band;
                end
            end
        end

        // 30 cycles of trials a pass, with 22 held from BAND and 28 after a band step
        expect_equal("fine after the search", fine, want_fine, !$isunknown(fine));
        expect_equal("band after the search", band, want_band, !$isunknown(band));
        expect_equal("edges in FINE", fine_edges, 52 + 58 * (want_band > 3 ? want_band - 3 : 3 - want_band), 1'b1);
        expect_equal("fast_settle after FINE", fast_settle, !stop_expected, !$isunknown(fast_settle));
        if (stop_expected) begin
            logic [15:0] status;
            expect_equal("state after a range error", state, S_RESET, !$isunknown(state));
            expect_equal("range_error", dut.range_error, 1, !$isunknown(dut.range_error));
            read_register(A_STATUS, status);
            expect_equal("STATUS range_error", status[3], 1, !$isunknown(status));
            expect_equal("fine back at the FINE register in RESET", fine, FINE_PRESET, !$isunknown(fine));
            repeat (50) begin
                wait_edges(1);
                expect_equal("inj_en after a range error", inj_en, 0, 1'b1);
                expect_equal("hold after a range error", hold, 1, 1'b1);
                expect_equal("state after a range error", state, S_RESET, 1'b1);
            end
        end else begin
            expect_equal("state after FINE", state, S_ALIGN, !$isunknown(state));
            expect_equal("integrator after FINE", dut.integ, want_fine * 64, !$isunknown(dut.integ));
            wait_edges(1);
            expect_equal("state after ALIGN", state, S_ACQUIRE, !$isunknown(state));
            expect_equal("fast_settle in ACQUIRE", fast_settle, 0, !$isunknown(fast_settle));
        end
        $display("fine case %s: band %0d fine %0d after %0d edges", name, band, fine, fine_edges);
        min_checks = 150;
    endtask

    // Two passes toward a target one band up. The ring stays held, with
    // inj_en low and div_rst high, through each trial's waits and runs free
    // in the cycle after them.
    task automatic test_fine_wait();
        int held;
        int trial;
        int want[20] = '{1, 7, 7, 5, 4, 3, 2, 1, 1, 1,
                         7, 7, 7, 5, 4, 3, 2, 1, 1, 1};
        ring_mode   = 1'b1;
        ring_target = 2000;
        power_up();
        write_register(A_CTRL, control_word(ENABLE | FORCE_BAND, 5));
        wait_state(S_FINE, SETTLE_CYCLES + 2, "FINE after SETTLE");

        held  = 0;
        trial = 0;
        while (state == S_FINE && trial < 20) begin
            @(negedge ref_clk);
            #1;
            if (inj_en) begin
                expect_equal($sformatf("hold in the free cycle of trial %0d", trial), hold, 0, !$isunknown(hold));
                expect_equal($sformatf("held cycles before trial %0d", trial), held, want[trial], 1'b1);
                held = 0;
                trial++;
            end else if (hold) begin
                expect_equal("div_rst in a held cycle", div_rst, 1, !$isunknown(div_rst));
                held++;
            end
            wait_edges(1);
        end
        expect_equal("trials seen", trial, 20, 1'b1);
        expect_equal("band of the second pass", band, 4, !$isunknown(band));
        min_checks = 100;
    endtask

    // ---- ALIGN and the first decisions ---------------------------------------

    int     hold_falls = 0, div_falls = 0, inj_rises = 0;
    longint hold_fall_time, div_fall_time, inj_rise_time;

    always @(negedge hold)    if (monitor_on) begin hold_falls++; hold_fall_time = $time; end
    always @(negedge div_rst) if (monitor_on) begin div_falls++;  div_fall_time  = $time; end
    always @(posedge inj_en)  if (monitor_on) begin inj_rises++;  inj_rise_time  = $time; end

    task automatic test_align();
        int a;
        power_up();
        m1_bits = '{1, 1, 1, 1, 1, 1, 1, 1};
        pattern = PATTERN_FAST;
        start_forced(0, 16'd0);
        a = edge_count;

        // the divider is held through the falling edge inside ALIGN and let
        // go at the restart edge, where the ring is still held; hold and
        // inj_en change at the falling edge after it
        expect_equal("div_rst at the edge that starts ALIGN", div_rst, 1, !$isunknown(div_rst));
        #(HALF);
        expect_equal("div_rst after the falling edge inside ALIGN", div_rst, 1, !$isunknown(div_rst));
        expect_equal("hold after the falling edge inside ALIGN", hold, 1, !$isunknown(hold));
        expect_equal("inj_en after the falling edge inside ALIGN", inj_en, 0, !$isunknown(inj_en));
        wait_edges(1);
        expect_equal("state at the restart edge", state, S_ACQUIRE, !$isunknown(state));
        expect_equal("div_rst at the restart edge", div_rst, 0, !$isunknown(div_rst));
        expect_equal("hold at the restart edge", hold, 1, !$isunknown(hold));
        expect_equal("inj_en at the restart edge", inj_en, 0, !$isunknown(inj_en));
        @(negedge ref_clk);
        #1;
        expect_equal("hold after the next falling edge", hold, 0, !$isunknown(hold));
        expect_equal("inj_en after the next falling edge", inj_en, 1, !$isunknown(inj_en));

        // nothing before the sample of edge a + 2 moves the integrator
        for (int n = a + 2; n <= a + 6; n++) begin
            wait_edges(1);
            expect_equal($sformatf("integrator at edge ALIGN + %0d", n - a), dut.integ,
                         (n <= a + 2) ? FINE_PRESET * 64 : (FINE_PRESET - (n - a - 2)) * 64, !$isunknown(dut.integ));
            expect_equal($sformatf("m = 1 flag after edge ALIGN + %0d", n - a), dut.capture_m1, n >= a + 2, 1'b1);
        end
        expect_once("hold fall",    hold_falls, hold_fall_time, (a + 1) * PERIOD);
        expect_once("div_rst fall", div_falls,  div_fall_time,  a * PERIOD + HALF);
        expect_once("inj_en rise",  inj_rises,  inj_rise_time,  (a + 1) * PERIOD);
        min_checks = 25;
    endtask

    // A late miss in ACQUIRE holds the ring for the cycle after its decision,
    // as ALIGN does, once: the late window in flight aligns nothing more, and
    // the sample of the restart edge moves nothing.
    task automatic test_realign();
        int a;
        int want;
        int steps [0:9];
        power_up();
        pattern = PATTERN_SLOW;
        for (int j = 0; j < 40; j++) begin
            miss_bits.push_back(1'b0);
            miss_bits.push_back(j >= 3 && j <= 5);
        end
        start_forced(5, 16'd0);
        a = edge_count;

        // integrator moves at edges a + 1 to a + 10, in LSB
        steps = '{0, 0, 1, 1, -1, -1, 0, 1, 1, 1};
        want  = FINE_PRESET * 64;
        for (int n = a + 1; n <= a + 10; n++) begin
            wait_edges(1);
            want += 64 * steps[n - a - 1];
            expect_equal($sformatf("integrator at edge ALIGN + %0d", n - a), dut.integ, want, !$isunknown(dut.integ));
            expect_equal($sformatf("div_rst at edge ALIGN + %0d", n - a), div_rst, n == a + 5, !$isunknown(div_rst));
            expect_equal($sformatf("state at edge ALIGN + %0d", n - a), state, S_ACQUIRE, !$isunknown(state));
            @(negedge ref_clk);
            #1;
            expect_equal($sformatf("hold after edge ALIGN + %0d", n - a), hold, n == a + 5, !$isunknown(hold));
            expect_equal($sformatf("inj_en after edge ALIGN + %0d", n - a), inj_en, n != a + 5, !$isunknown(inj_en));
        end
        min_checks = 50;
    endtask

    task automatic expect_once(input string what, input int count, input longint got, input longint want);
        checks = checks + 1;
        if (count != 1)
            fail($sformatf("%s: %0d transitions, expected one", what, count));
        else if (got != want)
            fail($sformatf("%s at %0d ps, expected %0d ps", what, got, want));
    endtask

    // ---- Integrator ----------------------------------------------------------

    // slow decisions raise fine one LSB each and fast ones lower it
    task automatic test_sign();
        power_up();
        for (int j = 0; j < 20; j++) m1_bits.push_back(1'b0);
        for (int j = 0; j < 30; j++) m1_bits.push_back(1'b1);
        pattern = PATTERN_RANDOM;
        start_forced(5, 16'd0);
        wait_edges(2 + 20);
        expect_equal("fine after 20 slow decisions", fine, FINE_PRESET + 20, !$isunknown(fine));
        wait_edges(30);
        expect_equal("fine after 30 fast decisions", fine, FINE_PRESET - 10, !$isunknown(fine));
        expect_equal("state after a single reversal", state, S_ACQUIRE, !$isunknown(state));
        min_checks = 5;
    endtask

    // A set latch of an open window outranks the detector in ACQUIRE, GEAR
    // and LOCKED: early steps the code up, late steps it down. A halving
    // takes the middle of the swing instead, which test_gear checks.
    task automatic test_latch_sign();
        int         previous;
        int         step;
        int         want;
        int         early_over;
        int         late_over;
        int         turn;
        logic [3:0] held;
        logic       halving;
        logic       q;
        logic       e;
        logic       l;
        logic       slow;
        power_up();
        pattern = PATTERN_RANDOM;
        for (int j = 0; j < 600; j++) begin
            miss_bits.push_back(random_bit() & random_bit() & random_bit());
            miss_bits.push_back(random_bit() & random_bit() & random_bit());
        end
        start_forced(5, 16'd0);
        wait_edges(2);
        early_over = 0;
        late_over  = 0;
        for (int n = 0; n < 300; n++) begin
            previous = dut.integ;
            held     = state;
            step     = (held == S_LOCKED) ? 64 >> 5 : 64 >> dut.shift;
            @(negedge ref_clk);
            #1;
            halving  = dut.gear_step;
            turn     = dut.turn;
            wait_edges(1);
            // a loss reloads the forced code on the way to ALIGN
            if ((held == S_ACQUIRE || held == S_GEAR || held == S_LOCKED) && state != S_ALIGN
                    && applied_m1(edge_count)) begin
                q    = drove_q[edge_count - 1];
                e    = drove_early[edge_count - 1] && injected_at[edge_count - 1] && !restart_at[edge_count - 1];
                l    = drove_late[edge_count - 1] && injected_at[edge_count - 1] && !restart_at[edge_count - 1];
                slow = e || (!l && !q);
                if (e && q)   early_over++;
                if (l && !e && !q) late_over++;
                want = halving ? (previous + turn) >> 1 : previous + (slow ? step : -step);
                expect_equal($sformatf("integrator at q %0d early %0d late %0d in state %0d", q, e, l, held),
                             dut.integ, want, !$isunknown(dut.integ));
            end
        end
        expect_true($sformatf("early latches over a fast detector: %0d", early_over), early_over >= 3);
        expect_true($sformatf("late latches over a slow detector: %0d", late_over), late_over >= 3);
        min_checks = 200;
    endtask

    // no wrap at either end, and no wind-up past it
    task automatic test_saturation();
        int highest;
        int lowest;
        power_up();
        write_register(A_FINE, 16'd1020);
        for (int j = 0; j < 10; j++) m1_bits.push_back(1'b0);
        m1_bits.push_back(1'b1);
        pattern = PATTERN_SLOW;
        start_forced(5, 16'd0);
        highest = 0;
        for (int j = 0; j < 13; j++) begin
            wait_edges(1);
            if (fine > highest) highest = fine;
        end
        expect_equal("highest fine", highest, 1023, 1'b1);
        expect_equal("fine one fast decision after saturation", fine, 1022, !$isunknown(fine));

        write_register(A_CTRL, 16'd0);
        write_register(A_FINE, 16'd3);
        m1_bits.delete();
        for (int j = 0; j < 10; j++) m1_bits.push_back(1'b1);
        m1_bits.push_back(1'b0);
        pattern = PATTERN_FAST;
        start_forced(5, 16'd0);
        lowest = 1023;
        for (int j = 0; j < 13; j++) begin
            wait_edges(1);
            if (fine < lowest) lowest = fine;
        end
        expect_equal("lowest fine", lowest, 0, 1'b1);
        expect_equal("fine one slow decision after saturation", fine, 1, !$isunknown(fine));

        // the dither must not carry fine past the top in LOCKED
        write_register(A_CTRL, 16'd0);
        write_register(A_FINE, 16'd1022);
        m1_bits.delete();
        m1_bits = '{0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0};
        pattern = PATTERN_SLOW;
        start_forced(3, 16'd0);
        wait_state(S_LOCKED, 30, "LOCKED at tracking shift 3");
        repeat (60) begin
            wait_edges(1);
            expect_true($sformatf("fine %0d stays at the top", fine), fine >= 1022);
        end
        expect_equal("integrator at the top", dut.integ, 1023 * 64, !$isunknown(dut.integ));
        min_checks = 60;
    endtask

    // fine averages the integrator: over any run of edges the sums differ by
    // less than one LSB, and fine takes the code above the integer part
    task automatic test_sigma();
        longint fine_sum;
        longint integ_sum;
        int     above;
        power_up();
        m1_bits = '{0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0, 0};
        pattern = PATTERN_ALTERNATE;
        start_forced(3, 16'd0);
        wait_state(S_LOCKED, 30, "LOCKED at tracking shift 3");
        wait_edges(4);
        fine_sum  = 0;
        integ_sum = 0;
        above     = 0;
        for (int n = 0; n < 128; n++) begin
            wait_edges(1);
            fine_sum  += fine;
            integ_sum += dut.integ;
            expect_true($sformatf("fine %0d next to the integrator %0d/64", fine, dut.integ),
                        fine == dut.integ / 64 || fine == dut.integ / 64 + 1);
            if (fine == dut.integ / 64 + 1) above++;
            expect_true($sformatf("sums after %0d edges: fine %0d, integrator %0d/64", n + 1, fine_sum, integ_sum),
                        fine_sum * 64 - integ_sum < 64 && integ_sum - fine_sum * 64 < 64);
        end
        expect_true("fine above the integer part on some edges", above > 10);
        $display("mean fine %0.5f, mean integrator %0.5f", fine_sum / 128.0, integ_sum / 8192.0);
        min_checks = 250;
    endtask

    // ---- Acquisition and gear ------------------------------------------------

    // From 8 LSB off: eight fast decisions, then alternating ones, so every
    // decision from the ninth is a reversal. Decision j is applied at edge
    // ALIGN + 3 + j with the gain of the step that it falls in.
    task automatic test_gear();
        int   tracking;
        int   shift;
        int   reversals;
        int   previous;
        int   gear_decision;
        int   lock_decision;
        int   turn;
        int   gain;
        logic q;
        logic last;
        logic reversal;
        logic halving;
        logic [3:0] want;
        if (!$value$plusargs("tracking+%d", tracking)) begin
            fail("gear test needs +tracking+N");
            return;
        end
        power_up();
        write_register(A_FINE, 16'(FINE_PRESET + 8));
        for (int j = 0; j < 8; j++) m1_bits.push_back(1'b1);
        pattern       = PATTERN_ALTERNATE;
        alternate_bit = 1'b1;
        start_forced(tracking, 16'd0);
        wait_edges(2);

        want          = S_ACQUIRE;
        shift         = 0;
        reversals     = 0;
        previous      = dut.integ;
        gear_decision = -1;
        lock_decision = -1;
        last          = 1'b0;
        turn          = previous;
        for (int j = 0; j < 40; j++) begin
            wait_edges(1);
            q        = drove_q[edge_count - 1];
            reversal = j > 0 && q != last;
            halving  = reversal && want == S_GEAR && reversals == 1;
            gain     = 64 >> ((want == S_LOCKED) ? ((tracking > 6) ? 6 : tracking) : shift);

            // a halving moves the integrator to the middle of its last swing
            // and bypasses the DAC filter for the next cycle
            expect_equal($sformatf("step of decision %0d", j), dut.integ - previous,
                         halving ? ((previous + turn) >> 1) - previous : q ? -gain : gain, !$isunknown(dut.integ));
            expect_equal($sformatf("fast_settle after decision %0d", j), fast_settle, halving,
                         !$isunknown(fast_settle));
            if (reversal) begin
                if (want != S_LOCKED)
                    turn = previous;
                reversals++;
                if (want == S_ACQUIRE && reversals == 4) begin
                    reversals = 0;
                    want = (tracking == 0) ? S_LOCKED : S_GEAR;
                end else if (want == S_GEAR && reversals == 2) begin
                    reversals = 0;
                    shift++;
                    if (shift >= ((tracking > 6) ? 6 : tracking))
                        want = S_LOCKED;
                end
            end
            last = q;
            if (j < 8)
                expect_equal($sformatf("state before the first reversal, decision %0d", j), state, S_ACQUIRE,
                             !$isunknown(state));
            expect_equal($sformatf("state after decision %0d", j), state, want, !$isunknown(state));
            if (state == S_GEAR && gear_decision < 0)   gear_decision = j;
            if (state == S_LOCKED && lock_decision < 0) lock_decision = j;
            previous = dut.integ;
        end
        $display("tracking %0d: GEAR after decision %0d, LOCKED after decision %0d (-1 is never)",
                 tracking, gear_decision, lock_decision);
        min_checks = 80;
    endtask

    // Two window misses in a row in GEAR return to ACQUIRE at 1 LSB; one
    // alone does not. Miss pair i belongs to edge ALIGN + 1 + i and is
    // applied at edge ALIGN + 2 + i.
    task automatic test_gear_miss();
        int a;
        int returned;
        power_up();
        // each latch agrees with the detector bit it comes with, so that the
        // decisions keep alternating
        for (int i = 0; i < 30; i++) begin
            miss_bits.push_back(i == 13);
            miss_bits.push_back(i == 8 || i == 12);
        end
        pattern       = PATTERN_ALTERNATE;
        alternate_bit = 1'b1;
        start_forced(5, 16'd0);
        a = edge_count;
        wait_edges(7);
        expect_equal("state after four reversals", state, S_GEAR, !$isunknown(state));
        wait_edges(3);
        expect_equal("state after a single miss", state, S_GEAR, !$isunknown(state));
        wait_edges(4);
        expect_equal("state after the first miss of the pair", state, S_GEAR, !$isunknown(state));
        expect_equal("gain shift before the pair", dut.shift, 3, !$isunknown(dut.shift));
        wait_edges(1);
        expect_equal("state after a miss pair", state, S_ACQUIRE, !$isunknown(state));
        expect_equal("gain shift after a miss pair", dut.shift, 0, !$isunknown(dut.shift));
        expect_equal("loss_of_lock outside LOCKED", loss_of_lock, 0, !$isunknown(loss_of_lock));
        returned = dut.integ;
        wait_edges(1);
        expect_equal("step after the return", (dut.integ > returned) ? dut.integ - returned : returned - dut.integ, 64,
                     !$isunknown(dut.integ));
        min_checks = 7;
    endtask

    // ---- Lock ----------------------------------------------------------------

    // LOCKED starts after decision 4; its halves count from decision 5, and
    // each check from the second half on reads the last two.
    task automatic lock_half(input int ones);
        for (int j = 0; j < 32; j++)
            m1_bits.push_back(j < ones);
    endtask

    task automatic test_lock();
        string       name;
        int          halves[3];
        int          lock_edge;
        logic [15:0] status;
        if (!$value$plusargs("lock+%s", name)) begin
            fail("lock test needs +lock+pass, high or low");
            return;
        end
        if (name == "pass")      halves = '{16, 16, 16};
        else if (name == "high") halves = '{20, 19, 19};
        else if (name == "low")  halves = '{13, 12, 14};
        else begin
            fail({"unknown lock case ", name});
            return;
        end
        power_up();
        m1_bits = '{0, 1, 0, 1, 0};
        foreach (halves[i])
            lock_half(halves[i]);
        pattern = PATTERN_ALTERNATE;
        start_forced(0, 16'd0);
        wait_edges(7);
        expect_equal("state after four reversals", state, S_LOCKED, !$isunknown(state));
        lock_edge = edge_count;
        wait_edges(63);
        expect_equal("locked before 64 decisions", locked, 0, !$isunknown(locked));
        wait_edges(1);
        expect_equal($sformatf("locked after halves of %0d and %0d ones", halves[0], halves[1]), locked,
                     name == "pass", !$isunknown(locked));
        if (name != "pass") begin
            wait_edges(31);
            expect_equal("locked before the next half ends", locked, 0, !$isunknown(locked));
            wait_edges(1);
            expect_equal($sformatf("locked after halves of %0d and %0d ones", halves[1], halves[2]), locked, 1,
                         !$isunknown(locked));
        end
        read_register(A_STATUS, status);
        expect_equal("STATUS locked", status[0], 1, !$isunknown(status));
        expect_equal("STATUS state", status[11:8], S_LOCKED, !$isunknown(status));
        min_checks = 6;
    endtask

    // ---- Loss of lock --------------------------------------------------------

    // misses about edge now + 1 and now + 2, flagged at edge now + 3
    task automatic miss_pair_next();
        miss_bits.push_back(1'b1);
        miss_bits.push_back(1'b0);
        miss_bits.push_back(1'b0);
        miss_bits.push_back(1'b1);
    endtask

    // early latches agree with a slow ring and leave its decisions alone
    task automatic early_pair_next();
        miss_bits.push_back(1'b1);
        miss_bits.push_back(1'b0);
        miss_bits.push_back(1'b1);
        miss_bits.push_back(1'b0);
    endtask

    task automatic test_loss_miss();
        logic [15:0] status;
        power_up();

        // miss pairs in ACQUIRE raise nothing
        pattern = PATTERN_SLOW;
        start_forced(0, 16'd0);
        wait_edges(5);
        repeat (3) begin
            early_pair_next();
            wait_edges(4);
            expect_equal("state after a miss pair in ACQUIRE", state, S_ACQUIRE, !$isunknown(state));
            expect_equal("loss_of_lock in ACQUIRE", loss_of_lock, 0, !$isunknown(loss_of_lock));
        end

        // locked, then single misses and a pair
        pattern = PATTERN_ALTERNATE;
        wait_state(S_LOCKED, 10, "LOCKED");
        wait_edges(64);
        expect_equal("locked", locked, 1, !$isunknown(locked));
        repeat (3) begin
            miss_bits.push_back(1'b1);
            miss_bits.push_back(1'b0);
            wait_edges(4);
        end
        expect_equal("loss_of_lock after single misses", loss_of_lock, 0, !$isunknown(loss_of_lock));
        expect_equal("state after single misses", state, S_LOCKED, !$isunknown(state));
        miss_pair_next();
        wait_edges(2);
        expect_equal("loss_of_lock after the first miss of a pair", loss_of_lock, 0, !$isunknown(loss_of_lock));
        wait_edges(1);
        expect_equal("loss_of_lock after a miss pair", loss_of_lock, 1, !$isunknown(loss_of_lock));
        expect_equal("locked after a miss pair", locked, 0, !$isunknown(locked));
        expect_equal("state after a miss pair in LOCKED", state, S_ALIGN, !$isunknown(state));
        @(negedge ref_clk);
        #1;
        expect_equal("inj_en after the loss", inj_en, 0, !$isunknown(inj_en));

        // sticky through the next lock, cleared by the next start
        wait_state(S_LOCKED, 12, "LOCKED again");
        wait_edges(70);
        expect_equal("locked again", locked, 1, !$isunknown(locked));
        read_register(A_STATUS, status);
        expect_equal("STATUS loss_of_lock while locked again", status[1], 1, !$isunknown(status));
        write_register(A_CTRL, control_word(16'd0, 0));
        expect_equal("loss_of_lock with enable cleared", loss_of_lock, 1, !$isunknown(loss_of_lock));
        write_register(A_CTRL, control_word(FORCED, 0));
        expect_equal("loss_of_lock after the next start", loss_of_lock, 0, !$isunknown(loss_of_lock));
        min_checks = 18;
    endtask

    // 256 decisions from the LOCKED entry; outside 64 to 192 ones is a loss
    task automatic test_loss_density();
        int ones;
        int l;
        if (!$value$plusargs("ones+%d", ones)) begin
            fail("density test needs +ones+N");
            return;
        end
        power_up();
        m1_bits = '{0, 1, 0, 1, 0};
        for (int j = 0; j < 256; j++)
            m1_bits.push_back(j < ones);
        pattern = PATTERN_ALTERNATE;
        start_forced(0, 16'd0);
        wait_edges(7);
        expect_equal("state after four reversals", state, S_LOCKED, !$isunknown(state));
        l = edge_count;
        wait_edges(255);
        expect_equal("loss_of_lock before 256 decisions", loss_of_lock, 0, !$isunknown(loss_of_lock));
        wait_edges(1);
        expect_equal($sformatf("loss_of_lock after %0d ones in 256", ones), loss_of_lock, ones < 64 || ones > 192,
                     !$isunknown(loss_of_lock));
        expect_equal("state after the density window", state, (ones < 64 || ones > 192) ? S_ALIGN : S_LOCKED,
                     !$isunknown(state));
        min_checks = 4;
    endtask

    // a divider off by 5% is flagged within two 64-cycle windows
    task automatic test_loss_count();
        power_up();
        lock_forced(16'd0);
        repeat (200) begin
            wait_edges(1);
            expect_equal("loss_of_lock at the reference rate", loss_of_lock, 0, !$isunknown(loss_of_lock));
        end
        div_rate = 1.05;
        wait_edges(128);
        expect_equal("loss_of_lock with the divider 5% fast", loss_of_lock, 1, !$isunknown(loss_of_lock));
        min_checks = 201;
    endtask

    // ---- Half rate -----------------------------------------------------------

    // Every other edge injected, inj_en toggling at falling edges, m = 1
    // decisions alone moving the integrator and the lock count, while every
    // m = 2 sample reads fast.
    int     inj_changes = 0;
    longint inj_change_time [$];

    always @(inj_en) if (monitor_on) inj_change_time.push_back($time);

    task automatic test_half_rate();
        int previous;
        int want;
        int m1_count;
        power_up();
        for (int j = 0; j < 2000; j++) m2_bits.push_back(1'b1);
        lock_forced(HALF_RATE);
        wait_edges(2);
        inj_change_time.delete();
        previous = dut.integ;
        m1_count = 0;
        for (int n = 0; n < 140; n++) begin
            wait_edges(1);
            want = previous;
            if (applied_m1(edge_count)) begin
                m1_count++;
                want = previous + (drove_q[edge_count - 1] ? -64 : 64);
            end
            expect_equal("integrator moves on m = 1 samples alone", dut.integ, want, !$isunknown(dut.integ));
            expect_equal("injection alternates", injected_at[edge_count], !injected_at[edge_count - 1], 1'b1);
            previous = dut.integ;
        end
        expect_equal("m = 1 decisions in 140 edges", m1_count, 70, 1'b1);
        expect_equal("locked on m = 1 decisions alone", locked, 1, !$isunknown(locked));
        expect_equal("trim without cal_en", {coarse, dtc_b}, {COARSE_PRESET, TRIM_PRESET[2:0]}, 1'b1);
        expect_equal("inj_en changes in 140 edges", inj_change_time.size(), 140, 1'b1);
        foreach (inj_change_time[i])
            expect_equal("inj_en change at a falling edge", inj_change_time[i] % PERIOD, 0, 1'b1);
        min_checks = 400;
    endtask

    // ---- Offset calibration --------------------------------------------------

    // The delay model needs 224.5 fine units at a coarse step of 23. From
    // coarse 8, fine 35 the balance lies at fine 41, coarse 9 moves it to
    // fine 18, and the walk of 24 blocks against the approach measures 23.
    task automatic calibrate_to_track();
        power_up();
        write_register(A_TRIM, {6'd0, 4'd8, 6'd35});
        cal_model  = 1'b1;
        cal_target = 8 * TRUE_STEP + 40.5;
        lock_forced(HALF_RATE | CAL_EN);
        while (!dut.step_measured && edge_count < 6000)
            wait_edges(1);
        expect_equal("coarse step measured", dut.coarse_step, TRUE_STEP, !$isunknown(dut.coarse_step));
        expect_equal("coarse after the measurement", dut.trim_coarse, 9, !$isunknown(dut.trim_coarse));
        expect_equal("fine after the measurement", dut.trim_code, 17, !$isunknown(dut.trim_code));
        $display("coarse step %0d after %0d edges", dut.coarse_step, edge_count);
    endtask

    task automatic test_trim();
        int edges;
        calibrate_to_track();

        // up: 8 quarter steps from 62 carry into coarse 6 at 64 - 23
        write_register(A_TRIM, {6'd0, 4'd5, 6'd62});
        edges = 0;
        while (dut.trim_coarse == 5 && edges < 40) begin
            wait_edges(1);
            edges++;
        end
        expect_equal("coarse after an upward carry", dut.trim_coarse, 6, !$isunknown(dut.trim_coarse));
        expect_equal("trim after an upward carry", dut.trim_fine, 41 * 256, !$isunknown(dut.trim_fine));
        @(negedge ref_clk);
        #1;
        expect_equal("coarse output after an upward carry", coarse, 6, !$isunknown(coarse));
        expect_equal("fine units after an upward carry", units(dtc_u, dtc_b), 41, 1'b1);

        // down: 5 quarter steps from 1 carry into coarse 11 at -0.25 + 23
        write_register(A_TRIM, {6'd0, 4'd12, 6'd1});
        edges = 0;
        while (dut.trim_coarse == 12 && edges < 40) begin
            wait_edges(1);
            edges++;
        end
        expect_equal("coarse after a downward carry", dut.trim_coarse, 11, !$isunknown(dut.trim_coarse));
        expect_equal("trim after a downward carry", dut.trim_fine, 23 * 256 - 64, !$isunknown(dut.trim_fine));
        @(negedge ref_clk);
        #1;
        expect_equal("fine units after a downward carry", units(dtc_u, dtc_b), 22, 1'b1);

        // tracking converges on the balance
        wait_edges(600);
        expect_true($sformatf("trim delay %0.2f at the balance", trim_delay()),
                    trim_delay() >= cal_target - 1.0 && trim_delay() <= cal_target + 1.0);
        expect_equal("cal_fail while converging", cal_fail, 0, !$isunknown(cal_fail));
        expect_equal("attempt converged", dut.attempt_converged, 1, !$isunknown(dut.attempt_converged));
        min_checks = 14;
    endtask

    // Before calibration converges an m = 2 window miss is an m = 2 decision
    // of the latch's sign (early adds injection delay, late takes it away),
    // no miss pair ends the lock, and the m = 1 sample after a late miss
    // leaves the integrator and the lock count alone. The detector reads a
    // trim short of the balance (short) or past it (long). Half the windows
    // miss the way the detector reads, and three miss the other way, too few
    // reversals for the attempt to converge.
    task automatic test_m2_miss();
        string       name;
        logic        short_trim;
        int          previous_trim;
        int          previous_integ;
        int          previous_count;
        int          overridden;
        int          dropped;
        logic [3:0]  coarse_held;
        logic        q;
        logic        e;
        logic        l;
        if (!$value$plusargs("miss+%s", name) || (name != "short" && name != "long")) begin
            fail("m2_miss test needs +miss+short or +miss+long");
            return;
        end
        short_trim = (name == "short");
        calibrate_to_track();
        cal_target = short_trim ? 1.0e6 : -1.0e6;
        for (int j = 0; j < 220; j++) begin
            logic agree;
            logic against;
            agree   = random_bit();
            against = (j % 70) == 35;
            miss_bits.push_back(short_trim ? agree && !against : against);
            miss_bits.push_back(short_trim ? against : agree && !against);
        end
        overridden = 0;
        dropped    = 0;
        for (int n = 0; n < 400; n++) begin
            previous_trim  = dut.trim_fine;
            previous_integ = dut.integ;
            previous_count = dut.decision_count;
            coarse_held    = dut.trim_coarse;
            wait_edges(1);
            expect_equal("state with m = 2 misses before convergence", state, S_LOCKED, !$isunknown(state));
            expect_equal("loss_of_lock with m = 2 misses before convergence", loss_of_lock, 0,
                         !$isunknown(loss_of_lock));
            if (applied_m2(edge_count) && dut.trim_coarse == coarse_held) begin
                q = drove_q[edge_count - 1];
                e = drove_early[edge_count - 1];
                l = drove_late[edge_count - 1];
                if ((e && q) || (l && !e && !q))
                    overridden++;
                expect_equal($sformatf("trim move at q %0d early %0d late %0d", q, e, l),
                             dut.trim_fine - previous_trim, (e || (!l && !q)) ? 64 : -64,
                             !$isunknown(dut.trim_fine));
            end
            if (applied_m1(edge_count)) begin
                if (applied_m2(edge_count - 1) && drove_late[edge_count - 2] && !drove_early[edge_count - 2]) begin
                    dropped++;
                    expect_equal("integrator after a late m = 2 miss", dut.integ, previous_integ,
                                 !$isunknown(dut.integ));
                    expect_equal("lock count after a late m = 2 miss", dut.decision_count, previous_count,
                                 !$isunknown(dut.decision_count));
                end else
                    expect_equal("integrator on an m = 1 decision", dut.integ,
                                 previous_integ + (drove_q[edge_count - 1] ? -64 : 64), !$isunknown(dut.integ));
            end
        end
        expect_equal("latches against the detector", overridden, 3, 1'b1);
        expect_true($sformatf("m = 1 samples dropped after late misses: %0d", dropped),
                    short_trim ? dropped == 3 : dropped >= 50);
        expect_equal("attempt converged", dut.attempt_converged, 0, !$isunknown(dut.attempt_converged));
        min_checks = 1000;
    endtask

    // Once calibration has converged, a miss pair on the m = 2 windows is a
    // loss of lock and a failed attempt no more.
    task automatic test_m2_miss_converged();
        calibrate_to_track();
        while (!dut.attempt_converged && edge_count < 8000)
            wait_edges(1);
        expect_equal("attempt converged", dut.attempt_converged, 1, !$isunknown(dut.attempt_converged));
        wait_edges(64);
        expect_equal("loss_of_lock before the pair", loss_of_lock, 0, !$isunknown(loss_of_lock));
        miss_bits.push_back(1'b0);
        miss_bits.push_back(1'b1);
        miss_bits.push_back(1'b0);
        miss_bits.push_back(1'b1);
        wait_edges(5);
        expect_equal("loss_of_lock after an m = 2 miss pair", loss_of_lock, 1, !$isunknown(loss_of_lock));
        expect_equal("failed attempts after a converged one", dut.attempt_failures, 0,
                     !$isunknown(dut.attempt_failures));
        expect_equal("cal_fail", cal_fail, 0, !$isunknown(cal_fail));
        min_checks = 5;
    endtask

    // A coarse step longer than the fine room at the balance. The walk from
    // the balance at fine 31 meets the fine end after 32 steps, the trim
    // returns to the balance with the reset move-backs, 46 down and 47 up.
    // The balance then drifts up (or down) until the fine trim carries, and
    // on at the same rate until the carry's direction has its move-back.
    // The walk from the fine code that the carry left, corrected for the
    // drift, must find the true step within a code, up to the whole fine
    // range, and leave the other direction's move-back alone.
    task automatic test_coarse_step();
        string dir;
        real   rate;
        int    edges;
        int    measured;
        if (!$value$plusargs("step+%d", true_step) || true_step < 1 || true_step > 63
                || !$value$plusargs("dir+%s", dir) || (dir != "up" && dir != "down")) begin
            fail("coarse_step test needs +step+N (1 to 63) and +dir+up or +dir+down");
            return;
        end
        power_up();
        write_register(A_TRIM, {6'd0, 4'd8, 6'd32});
        cal_model  = 1'b1;
        cal_target = 8 * true_step + 31.5;
        lock_forced(HALF_RATE | CAL_EN);
        while (!dut.step_measured && edge_count < 8000)
            wait_edges(1);
        expect_equal("guessed step down", dut.step_down, 46, !$isunknown(dut.step_down));
        expect_equal("guessed step up", dut.step_up, 47, !$isunknown(dut.step_up));
        expect_equal("step exact after the guess", dut.step_exact, 0, !$isunknown(dut.step_exact));
        expect_equal("coarse back at the balance", dut.trim_coarse, 8, !$isunknown(dut.trim_coarse));
        expect_equal("fine back at the balance", dut.trim_code, 31, !$isunknown(dut.trim_code));

        rate  = (dir == "up") ? 0.01 : -0.01;
        edges = 0;
        while (dut.trim_coarse == 8 && edges < 6000) begin
            cal_target += rate;
            wait_edges(1);
            edges++;
        end
        expect_equal("coarse after the carry", dut.trim_coarse, (dir == "up") ? 9 : 7, !$isunknown(dut.trim_coarse));
        while (!((dir == "up") ? dut.up_exact : dut.down_exact) && edges < 12000) begin
            cal_target += rate;
            wait_edges(1);
            edges++;
        end
        measured = (dir == "up") ? dut.step_up : dut.step_down;
        expect_true($sformatf("step %0d measured at the carry (%s) against %0d", measured, dir, true_step),
                    measured >= true_step - 1 && measured <= true_step + 1);
        expect_equal("the other direction's move-back", (dir == "up") ? dut.step_down : dut.step_up,
                     (dir == "up") ? 46 : 47, 1'b1);
        expect_equal("the other direction not measured", (dir == "up") ? dut.down_exact : dut.up_exact, 0, 1'b1);
        $display("coarse step %0d measured at the carry after %0d edges", measured, edges);

        // tracking settles at the balance again
        wait_edges(600);
        expect_true($sformatf("trim delay %0.2f at the balance %0.2f", trim_delay(), cal_target),
                    trim_delay() >= cal_target - 1.0 && trim_delay() <= cal_target + 1.0);
        min_checks = 8;
    endtask

    // at a common end, the 64th outward m = 2 sample raises cal_fail, and
    // the trim is held from then on
    task automatic test_cal_end();
        string name;
        int    outward;
        logic  at_end;
        logic [15:0] status;
        if (!$value$plusargs("end+%s", name) || (name != "top" && name != "bottom")) begin
            fail("cal_end test needs +end+top or +end+bottom");
            return;
        end
        calibrate_to_track();
        if (name == "top") begin
            cal_target = 1.0e6;
            write_register(A_TRIM, {6'd0, 4'd15, 6'd63});
        end else begin
            cal_target = -1.0e6;
            write_register(A_TRIM, {6'd0, 4'd0, 6'd0});
        end
        outward = 0;
        while (outward < 63) begin
            at_end = (name == "top") ? dut.at_top : dut.at_bottom;
            wait_edges(1);
            if (applied_m2(edge_count) && at_end)
                outward++;
            if (outward > 0 && !applied_m2(edge_count))
                expect_equal("cal_fail before 64 outward samples", cal_fail, 0, !$isunknown(cal_fail));
            if (edge_count > 20000) break;
        end
        expect_equal("cal_fail after 63 outward samples", cal_fail, 0, !$isunknown(cal_fail));
        wait_edges(1);
        if (!applied_m2(edge_count)) wait_edges(1);
        expect_equal("cal_fail after 64 outward samples", cal_fail, 1, !$isunknown(cal_fail));
        read_register(A_STATUS, status);
        expect_equal("STATUS cal_fail", status[2], 1, !$isunknown(status));

        // held from then on, whatever the samples say, at full rate
        cal_target = (name == "top") ? -1.0e6 : 1.0e6;
        repeat (200) begin
            wait_edges(1);
            expect_equal("trim held after cal_fail", {dut.trim_coarse, dut.trim_fine},
                         (name == "top") ? {4'd15, 14'h3FFF} : 18'd0, 1'b1);
            expect_equal("every edge injected after cal_fail", injected_at[edge_count], 1, 1'b1);
        end
        expect_equal("cal_fail held", cal_fail, 1, !$isunknown(cal_fail));
        min_checks = 200;
    endtask

    // Two attempts in a row that end in a loss of lock before converging, or
    // in a lock time-out counted from ALIGN, raise cal_fail. The trim is then
    // held and the loop runs at full rate. Miss pairs on the m = 2 windows
    // end no attempt before convergence (miss). The losses come from the
    // divider count (count). The time-outs come with the loop in LOCKED
    // (timeout) or held in ACQUIRE (acquire).
    task automatic divider_slip();
        div_rate = 1.05;
        wait_edges(130);
        div_rate = 1.0;
    endtask

    task automatic test_cal_attempts();
        string       name;
        int          aligned;
        logic [17:0] trim_held;
        if (!$value$plusargs("attempt+%s", name)
                || (name != "miss" && name != "count" && name != "timeout" && name != "acquire")) begin
            fail("cal_attempts test needs +attempt+miss, count, timeout or acquire");
            return;
        end
        power_up();
        // a written trim passes over the offset search
        write_register(A_TRIM, {6'd0, COARSE_PRESET, TRIM_PRESET});
        cal_model  = 1'b1;
        cal_target = 1.0e6;
        if (name == "miss") begin
            lock_forced(HALF_RATE | CAL_EN);
            repeat (2) begin
                wait_edges(100);
                miss_pair_next();
                miss_pair_next();
                wait_edges(10);
                expect_equal("loss_of_lock after m = 2 miss pairs", loss_of_lock, 0, !$isunknown(loss_of_lock));
                expect_equal("failed attempts after m = 2 miss pairs", dut.attempt_failures, 0,
                             !$isunknown(dut.attempt_failures));
            end
            expect_equal("cal_fail after m = 2 miss pairs", cal_fail, 0, !$isunknown(cal_fail));
            expect_equal("state after m = 2 miss pairs", state, S_LOCKED, !$isunknown(state));
            min_checks = 6;
            return;
        end
        if (name == "count") begin
            lock_forced(HALF_RATE | CAL_EN);
            wait_edges(100);
            divider_slip();
            expect_equal("loss_of_lock after the first failed attempt", loss_of_lock, 1, !$isunknown(loss_of_lock));
            expect_equal("cal_fail after one failed attempt", cal_fail, 0, !$isunknown(cal_fail));
            wait_state(S_LOCKED, 20, "LOCKED for the second attempt");
            wait_edges(100);
            divider_slip();
            expect_equal("cal_fail after two failed attempts", cal_fail, 1, !$isunknown(cal_fail));
            wait_state(S_LOCKED, 20, "LOCKED after cal_fail");
        end else begin
            // 7 ones in 10 fail every lock window but not the 256-decision
            // watch, and a slow detector never reverses
            pattern = (name == "acquire") ? PATTERN_SLOW : PATTERN_ALTERNATE;
            if (name == "timeout") begin
                m1_bits = '{0, 1, 0, 1, 0};
                for (int j = 0; j < 3000; j++)
                    m1_bits.push_back((j % 10) != 3 && (j % 10) != 6 && (j % 10) != 9);
            end
            start_forced(0, HALF_RATE | CAL_EN);
            aligned = edge_count;
            wait_edges(2 * 1024);
            expect_equal("cal_fail 2,048 edges after ALIGN", cal_fail, 0, !$isunknown(cal_fail));
            wait_edges(1);
            expect_equal("cal_fail after two lock time-outs", cal_fail, 1, !$isunknown(cal_fail));
            expect_equal("state at the second time-out", state, (name == "acquire") ? S_ACQUIRE : S_LOCKED,
                         !$isunknown(state));
            expect_equal("loss_of_lock in the time-out case", loss_of_lock, 0, !$isunknown(loss_of_lock));
            if (name == "acquire")
                expect_equal("trim never moved outside LOCKED", {dut.trim_coarse, dut.trim_code},
                             {COARSE_PRESET, TRIM_PRESET}, 1'b1);
        end

        // held trim and full rate from then on
        trim_held = {dut.trim_coarse, dut.trim_fine};
        repeat (300) begin
            wait_edges(1);
            expect_equal("trim held after cal_fail", {dut.trim_coarse, dut.trim_fine}, trim_held, 1'b1);
            if (state == S_LOCKED)
                expect_equal("every edge injected after cal_fail", injected_at[edge_count], 1, 1'b1);
        end
        min_checks = 300;
    endtask

    // ---- Offset search -------------------------------------------------------

    // Restart edges read the trim delay against cal_target with the sign of
    // tau. With a step of 23 the balance at coarse 5, fine 40 has a second
    // at coarse 6, fine 17, which bounds the move-backs to 24 down and 25
    // up. With a step of 41 the balance at coarse 8, fine 35 has none, and
    // the 35 codes leave the reset move-backs. With the same step a balance
    // at coarse 8, fine 70 lies beyond the fine range, so the one at coarse
    // 9, fine 29 is kept, and 34 codes leave the reset move-backs too.
    task automatic test_offset();
        string name;
        int    want_coarse;
        int    want_fine;
        int    want_down;
        int    want_up;
        if (!$value$plusargs("offset+%s", name) || (name != "exact" && name != "guess" && name != "above")) begin
            fail("offset test needs +offset+exact, guess or above");
            return;
        end
        power_up();
        cal_model = 1'b1;
        if (name == "exact") begin
            true_step  = 23;
            cal_target = 5 * 23 + 40.5;
            {want_coarse, want_fine, want_down, want_up} = {32'd5, 32'd40, 32'd24, 32'd25};
        end else if (name == "guess") begin
            true_step  = 41;
            cal_target = 8 * 41 + 35.5;
            {want_coarse, want_fine, want_down, want_up} = {32'd8, 32'd35, 32'd46, 32'd47};
        end else begin
            true_step  = 41;
            cal_target = 8 * 41 + 70.5;
            {want_coarse, want_fine, want_down, want_up} = {32'd9, 32'd29, 32'd46, 32'd47};
        end
        write_register(A_CTRL, control_word(FORCED | HALF_RATE | CAL_EN, 0));
        wait_state(S_OFFSET, SETTLE_CYCLES + 2, "OFFSET after SETTLE");
        while (state == S_OFFSET) begin
            expect_equal("hold through the offset search", hold, 1, !$isunknown(hold));
            wait_edges(1);
        end
        expect_equal("state after the offset search", state, S_ALIGN, !$isunknown(state));
        expect_equal("coarse at the balance", dut.trim_coarse, want_coarse, !$isunknown(dut.trim_coarse));
        expect_equal("fine at the balance", dut.trim_code, want_fine, !$isunknown(dut.trim_code));
        expect_equal("move-back down", dut.step_down, want_down, !$isunknown(dut.step_down));
        expect_equal("move-back up", dut.step_up, want_up, !$isunknown(dut.step_up));
        expect_equal("step exact", dut.step_exact, 0, !$isunknown(dut.step_exact));
        expect_equal("step measured", dut.step_measured, 1, !$isunknown(dut.step_measured));

        // no second search after a loss of lock
        wait_state(S_LOCKED, 40, "LOCKED after the search");
        divider_slip();
        wait_state(S_ALIGN, 40, "ALIGN after the loss");
        expect_equal("coarse kept after the loss", dut.trim_coarse, want_coarse, !$isunknown(dut.trim_coarse));
        min_checks = 20;
    endtask

    // ---- Self-test -----------------------------------------------------------

    task automatic test_bist();
        string       name;
        logic [15:0] value;
        int          ones_want;
        if (!$value$plusargs("bist+%s", name)) begin
            fail("bist test needs +bist+locked, fast, edge, phase or idle");
            return;
        end
        power_up();
        if (name == "fast")      div_rate = 1.0031;
        else if (name == "edge") div_rate = 1.00195;
        if (name == "phase") begin
            m1_bits = '{0, 1, 0, 1, 0};
            for (int j = 0; j < 3000; j++)
                m1_bits.push_back((j % 10) != 3 && (j % 10) != 6 && (j % 10) != 9);
        end
        if (name != "idle") begin
            lock_forced(16'd0);
            write_register(A_CTRL, control_word(FORCED | BIST_START, 0));
        end else
            write_register(A_CTRL, control_word(BIST_START, 0));
        read_register(A_CTRL, value);
        expect_equal("bist_start reads back while running", value[11], 1, !$isunknown(value));
        wait_edges(1010);
        expect_equal("bist_done before the window ends", dut.bist_done, 0, !$isunknown(dut.bist_done));
        wait_edges(20);
        read_register(A_STATUS, value);
        expect_equal("bist_done", value[4], 1, !$isunknown(value));
        expect_equal($sformatf("bist_freq_error in case %s", name), value[5], name == "fast", !$isunknown(value));
        expect_equal($sformatf("bist_phase_error in case %s", name), value[6], name == "phase" || name == "idle",
                     !$isunknown(value));
        read_register(A_COUNT, value);
        if (name == "fast")
            expect_true($sformatf("BIST_COUNT %0d at 1.0031", value), value == 1027 || value == 1028);
        else if (name == "edge")
            expect_true($sformatf("BIST_COUNT %0d at 1.00195", value), value == 1025 || value == 1026);
        else
            expect_equal("BIST_COUNT", value, 1024, !$isunknown(value));
        read_register(A_DENSITY, value);
        ones_want = (name == "idle") ? 0 : 512;
        if (name == "phase")
            expect_true($sformatf("BIST_DENSITY %0d at 70%%", value), value >= 710 && value <= 722);
        else
            expect_equal("BIST_DENSITY", value, ones_want, !$isunknown(value));
        read_register(A_CTRL, value);
        expect_equal("bist_start after the window", value[11], 0, !$isunknown(value));
        min_checks = 8;
    endtask

    // ---- Capture -------------------------------------------------------------

    // Inputs that differ from the falling-edge value before and after it.
    task automatic test_capture();
        power_up();
        glitch        = 1'b1;
        capture_watch = 1'b1;
        pattern       = PATTERN_RANDOM;
        start_forced(3, 16'd0);
        wait_edges(400);
        write_register(A_CTRL, control_word(FORCED | HALF_RATE, 3));
        wait_edges(400);
        min_checks = 2000;
    endtask

    task automatic run_case(input string name);
        if      (name == "reset")        test_reset();
        else if (name == "registers")    test_registers();
        else if (name == "sequence")     test_sequence();
        else if (name == "band")         test_band();
        else if (name == "fine")         test_fine();
        else if (name == "fine_wait")    test_fine_wait();
        else if (name == "align")        test_align();
        else if (name == "sign")         test_sign();
        else if (name == "latch_sign")   test_latch_sign();
        else if (name == "realign")      test_realign();
        else if (name == "saturation")   test_saturation();
        else if (name == "sigma")        test_sigma();
        else if (name == "gear")         test_gear();
        else if (name == "gear_miss")    test_gear_miss();
        else if (name == "lock")         test_lock();
        else if (name == "loss_miss")    test_loss_miss();
        else if (name == "loss_density") test_loss_density();
        else if (name == "loss_count")   test_loss_count();
        else if (name == "half_rate")    test_half_rate();
        else if (name == "trim")         test_trim();
        else if (name == "cal_end")      test_cal_end();
        else if (name == "m2_miss")      test_m2_miss();
        else if (name == "coarse_step")  test_coarse_step();
        else if (name == "m2_miss_converged") test_m2_miss_converged();
        else if (name == "cal_attempts") test_cal_attempts();
        else if (name == "bist")         test_bist();
        else if (name == "capture")      test_capture();
        else if (name == "offset")       test_offset();
        else                             fail({"unknown test ", name});
    endtask

    initial begin
        if (!$value$plusargs("test+%s", test_name))
            test_name = "none";
        run_case(test_name);
        if (checks < min_checks)
            fail($sformatf("only %0d checks ran, at least %0d expected", checks, min_checks));
        $display("checks %0d failures %0d", checks, failures);
        $display("RESULT %s %s", test_name, (failures == 0) ? "PASS" : "FAIL");
        $finish;
    end

endmodule
