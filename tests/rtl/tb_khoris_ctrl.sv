// -----------------------------------------------------------------------------
// tb_khoris_ctrl.sv    Icarus testbench of the control logic
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_khoris_ctrl;

    parameter int RESET_CYCLES = 4;

    // ---- Timing --------------------------------------------------------------

    // Rising reference edges fall at 5 ns + k * 10 ns, falling edges at k * 10 ns.
    localparam longint PERIOD    = 10000;
    localparam longint HALF      = PERIOD / 2;
    localparam longint RESOLVE   = 2000;
    localparam longint GLITCH    = 500;
    localparam longint RELEASE   = 2300;
    localparam int     MAX_EDGES = 1200;

    localparam logic [8:0] FINE_MID   = 9'd256;
    localparam logic [3:0] BAND_MID   = 4'd8;
    localparam logic [3:0] COARSE_MID = 4'd8;
    localparam logic [5:0] TRIM_MID   = 6'd32;

    localparam logic [3:0] S_RESET   = 4'd0;
    localparam logic [3:0] S_ALIGN   = 4'd4;
    localparam logic [3:0] S_ACQUIRE = 4'd5;
    localparam logic [3:0] S_GEAR    = 4'd6;
    localparam logic [3:0] S_LOCKED  = 4'd7;

    // ---- Device under test ---------------------------------------------------

    logic       ref_clk = 1'b0;
    logic       reset_n;
    logic       bbpd_q;
    logic       early;
    logic       late;
    logic       div;
    logic [8:0] fine_preset;
    logic [3:0] band_preset;
    logic [3:0] coarse_preset;
    logic [5:0] trim_fine_preset;
    logic [2:0] gain_shift;
    logic [3:0] gear_hits;

    wire  [8:0] fine;
    wire  [3:0] band;
    wire  [3:0] coarse;
    wire  [2:0] dtc_b;
    wire  [6:0] dtc_u;
    wire        inj_en;
    wire        hold;
    wire        div_rst;
    wire  [3:0] state;

    khoris_ctrl #(
        .RESET_CYCLES     (RESET_CYCLES)
    ) dut (
        .ref_clk          (ref_clk),
        .reset_n          (reset_n),
        .bbpd_q           (bbpd_q),
        .early            (early),
        .late             (late),
        .div              (div),
        .fine_preset      (fine_preset),
        .band_preset      (band_preset),
        .coarse_preset    (coarse_preset),
        .trim_fine_preset (trim_fine_preset),
        .gain_shift       (gain_shift),
        .gear_hits        (gear_hits),
        .fine             (fine),
        .band             (band),
        .coarse           (coarse),
        .dtc_b            (dtc_b),
        .dtc_u            (dtc_u),
        .inj_en           (inj_en),
        .hold             (hold),
        .div_rst          (div_rst),
        .state            (state)
    );

    always #(HALF) ref_clk = ~ref_clk;

    // ---- Bookkeeping ---------------------------------------------------------

    string  test_name;
    int     failures    = 0;
    int     checks      = 0;
    int     min_checks  = 1;
    longint reset_time  = -1;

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

    // Rising edges are numbered from 1. Other processes wait on edge_seen, so
    // they always read the number of the edge that woke them.
    int     edge_count = 0;
    longint edge_time [0:MAX_EDGES];
    event   edge_seen;

    always @(posedge ref_clk) begin
        edge_count = edge_count + 1;
        if (edge_count >= MAX_EDGES) begin
            fail("edge budget exhausted");
            $display("RESULT %s FAIL", test_name);
            $finish;
        end
        edge_time[edge_count] = $time;
        -> edge_seen;
    end

    // ---- Detector model ------------------------------------------------------

    // plan_q[k] is the bbpd output for reference edge k (1 means the ring is
    // fast). It appears RESOLVE after the edge. In glitch mode the inputs
    // carry the opposite value except within GLITCH of the falling edge.
    logic plan_q     [0:MAX_EDGES];
    logic plan_early [0:MAX_EDGES];
    logic plan_late  [0:MAX_EDGES];
    logic glitch         = 1'b0;
    logic unknown_inputs = 1'b0;

    always @(edge_seen) begin : detector
        int k;
        k = edge_count;
        #(RESOLVE);
        if (unknown_inputs) begin
            {bbpd_q, early, late, div} = 4'bxxxx;
        end else if (!glitch) begin
            {bbpd_q, early, late, div} = {plan_q[k], plan_early[k], plan_late[k], 1'b0};
        end else begin
            {bbpd_q, early, late, div} = {~plan_q[k], ~plan_early[k], ~plan_late[k], 1'b0};
            #(HALF - RESOLVE - GLITCH);
            {bbpd_q, early, late} = {plan_q[k], plan_early[k], plan_late[k]};
            #(2 * GLITCH);
            {bbpd_q, early, late} = {~plan_q[k], ~plan_early[k], ~plan_late[k]};
        end
    end

    // fixed-seed bit sequence
    logic [15:0] lfsr = 16'hACE1;

    function automatic logic random_bit();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return lfsr[0];
    endfunction

    task automatic plan_random(input int first, input int last);
        for (int k = first; k <= last; k++) begin
            plan_q[k]     = random_bit();
            plan_early[k] = random_bit();
            plan_late[k]  = random_bit();
        end
    endtask

    task automatic plan_run(input int first, input int count, input logic q);
        for (int k = first; k < first + count; k++)
            plan_q[k] = q;
    endtask

    task automatic plan_alternate(input int first, input int count, input logic q);
        for (int k = first; k < first + count; k++)
            plan_q[k] = q ^ logic'((k - first) % 2);
    endtask

    task automatic plan_window(input int first, input int count, input logic early_bit, input logic late_bit);
        for (int k = first; k < first + count && k <= MAX_EDGES; k++) begin
            plan_early[k] = early_bit;
            plan_late[k]  = late_bit;
        end
    endtask

    // ---- Reset ---------------------------------------------------------------

    // release_edge is the first rising edge after reset_n rises, 0 while the
    // reset is held. The synchroniser releases the logic after the next edge,
    // RESET then lasts RESET_CYCLES edges, and ALIGN starts at align_edge.
    int release_edge = 0;
    int align_edge   = MAX_EDGES;

    always @(negedge reset_n) reset_time = $time;

    task automatic reset_cycle(input int held_edges);
        reset_n      = 1'b0;
        release_edge = 0;
        align_edge   = MAX_EDGES;
        repeat (held_edges) @(edge_seen);
        @(negedge ref_clk);
        #(RELEASE);
        reset_n        = 1'b1;
        unknown_inputs = 1'b0;
        release_edge   = edge_count + 1;
        align_edge     = release_edge + 1 + RESET_CYCLES;
    endtask

    task automatic wait_edge(input int n);
        while (edge_count < n) @(edge_seen);
        #2;
    endtask

    // ---- Scoreboard ----------------------------------------------------------

    // Integrator model in units of 1/64 LSB. The sample about edge k is
    // captured on the falling edge after it and applied at edge k + 1, when
    // edge k - 1 was injected. ALIGN makes edge align_edge + 1 the first
    // injected edge, so the first decision lands at edge align_edge + 3.
    // The gain starts at 1 LSB and halves after every gear_hits window hits
    // in a row until it reaches the tracking gain.
    int         model_acc   = 0;
    int         model_sigma = 0;
    int         model_fine  = 0;
    int         model_shift = 0;
    int         model_hits  = 0;
    logic [3:0] model_state = S_RESET;

    function automatic int tracking_of(input logic [2:0] shift);
        return (shift > 3'd6) ? 6 : int'(shift);
    endfunction

    wire [33:0] all_outputs = {fine, band, coarse, dtc_b, dtc_u, inj_en, hold, div_rst, state};

    task automatic check_reset_values(input string when);
        expect_equal({when, " fine"},       fine,           FINE_MID,          !$isunknown(fine));
        expect_equal({when, " band"},       band,           BAND_MID,          !$isunknown(band));
        expect_equal({when, " coarse"},     coarse,         COARSE_MID,        !$isunknown(coarse));
        expect_equal({when, " dtc_b"},      dtc_b,          TRIM_MID[2:0],     !$isunknown(dtc_b));
        expect_equal({when, " dtc_u"},      dtc_u,          7'b000_1111,       !$isunknown(dtc_u));
        expect_equal({when, " inj_en"},     inj_en,         0,                 !$isunknown(inj_en));
        expect_equal({when, " hold"},       hold,           1,                 !$isunknown(hold));
        expect_equal({when, " div_rst"},    div_rst,        1,                 !$isunknown(div_rst));
        expect_equal({when, " state"},      state,          S_RESET,           !$isunknown(state));
        expect_equal({when, " capture q"},  dut.capture_q,  0,                 !$isunknown(dut.capture_q));
        expect_equal({when, " capture m1"}, dut.capture_m1, 0,                 !$isunknown(dut.capture_m1));
        expect_equal({when, " integrator"}, dut.integ,      {FINE_MID, 6'd0},  !$isunknown(dut.integ));
    endtask

    function automatic logic [6:0] thermometer(input logic [2:0] level);
        logic [6:0] code;
        for (int i = 0; i < 7; i++)
            code[i] = (level > i);
        return code;
    endfunction

    task automatic model_reset();
        model_acc   = int'(fine_preset) * 64;
        model_sigma = 0;
        model_shift = 0;
        model_hits  = 0;
    endtask

    // one decision and its window bits, applied with the gain before the edge
    task automatic model_decide(input int k);
        int step;
        step      = 64 >> model_shift;
        model_acc = model_acc + (plan_q[k] ? -step : step);
        if (model_acc < 0)        model_acc = 0;
        if (model_acc > 511 * 64) model_acc = 511 * 64;

        if (model_state == S_LOCKED)
            return;
        if (plan_early[k] || plan_late[k]) begin
            model_hits = 0;
        end else begin
            model_hits = model_hits + 1;
            if (model_hits >= gear_hits) begin
                model_hits = 0;
                if (model_shift < tracking_of(gain_shift))
                    model_shift = model_shift + 1;
                model_state = (model_shift == tracking_of(gain_shift)) ? S_LOCKED : S_GEAR;
            end
        end
    endtask

    always @(edge_seen) begin : scoreboard
        int     n;
        int     total;
        logic   rst;
        string  at;
        n = edge_count;
        #1;
        at  = $sformatf("edge %0d", n);
        rst = (release_edge == 0 || n < release_edge + 2);

        if (rst) begin
            model_reset();
            model_state = S_RESET;
            check_reset_values(at);
        end else begin
            if (n <= align_edge) begin
                model_reset();
                model_state = (n < align_edge) ? S_RESET : S_ALIGN;
            end else if (n == align_edge + 1) begin
                model_state = S_ACQUIRE;
            end else if (n >= align_edge + 3) begin
                model_decide(n - 1);
            end
            total       = model_sigma + model_acc % 64;
            model_fine  = model_acc / 64 + total / 64;
            model_sigma = (n <= align_edge) ? 0 : total % 64;

            expect_equal({at, " integrator"}, dut.integ, model_acc, !$isunknown(dut.integ));
            expect_equal({at, " fine"},       fine,      model_fine, !$isunknown(fine));
            expect_equal({at, " band"},       band,      band_preset, !$isunknown(band));
            expect_equal({at, " state"},      state,     model_state, !$isunknown(state));
            expect_equal({at, " gain shift"}, dut.shift, model_shift, !$isunknown(dut.shift));
            expect_equal({at, " hold"},       hold,      n <= align_edge + 1, !$isunknown(hold));
            expect_equal({at, " div_rst"},    div_rst,   n <= align_edge, !$isunknown(div_rst));
            expect_equal({at, " inj_en"},     inj_en,    n > align_edge,  !$isunknown(inj_en));
            expect_equal({at, " capture m1"}, dut.capture_m1, n >= align_edge + 2, !$isunknown(dut.capture_m1));
            expect_equal({at, " capture q"},  dut.capture_q,  plan_q[n - 1], !$isunknown(dut.capture_q));
            expect_equal({at, " sample early"}, dut.sample_early, plan_early[n - 1], !$isunknown(dut.sample_early));
            expect_equal({at, " sample late"},  dut.sample_late,  plan_late[n - 1],  !$isunknown(dut.sample_late));
        end

        #(HALF);
        if (release_edge != 0 && n >= release_edge + 2) begin
            at = $sformatf("falling edge after edge %0d", n);
            expect_equal({at, " hold"},    hold,    n <= align_edge, !$isunknown(hold));
            expect_equal({at, " div_rst"}, div_rst, n <= align_edge, !$isunknown(div_rst));
            expect_equal({at, " coarse"},  coarse,  coarse_preset, !$isunknown(coarse));
            expect_equal({at, " dtc_b"},   dtc_b,   trim_fine_preset[2:0], !$isunknown(dtc_b));
            expect_equal({at, " dtc_u"},   dtc_u,   thermometer(trim_fine_preset[5:3]), !$isunknown(dtc_u));
            expect_equal({at, " capture q"},     dut.capture_q,     plan_q[n],     !$isunknown(dut.capture_q));
            expect_equal({at, " capture early"}, dut.capture_early, plan_early[n], !$isunknown(dut.capture_early));
            expect_equal({at, " capture late"},  dut.capture_late,  plan_late[n],  !$isunknown(dut.capture_late));
        end
    end

    // ---- Timing rules --------------------------------------------------------

    // Codes toward the ring and inj_en change only at rising edges, and
    // delay-line codes only at falling edges, except when the reset is
    // asserted. hold and div_rst rise only on the reset's assertion, which
    // is asynchronous. div_rst falls only at rising edges and hold only at
    // falling edges.
    logic monitor_on = 1'b0;

    always @(fine, band, inj_en, state) begin
        if (monitor_on && $time != reset_time && $time % PERIOD != HALF)
            fail("fine, band, inj_en or state changed away from a rising edge");
    end

    always @(coarse, dtc_b, dtc_u) begin
        if (monitor_on && $time != reset_time && $time % PERIOD != 0)
            fail("a delay-line code changed away from a falling edge");
    end

    always @(posedge hold) begin
        if (monitor_on && $time != reset_time)
            fail("hold rose away from a reset assertion");
    end

    always @(negedge hold) begin
        if (monitor_on && $time % PERIOD != 0)
            fail("hold fell away from a falling edge");
    end

    always @(posedge div_rst) begin
        if (monitor_on && $time != reset_time)
            fail("div_rst rose away from a reset assertion");
    end

    always @(negedge div_rst) begin
        if (monitor_on && $time % PERIOD != HALF)
            fail("div_rst fell away from a rising edge");
    end

    always @(all_outputs) begin
        if (monitor_on && $isunknown(all_outputs))
            fail($sformatf("an output is unknown: %b", all_outputs));
    end

    // transitions of the start signals, for the ALIGN test
    int     hold_rises = 0, hold_falls = 0, div_rises = 0, div_falls = 0, inj_rises = 0, inj_falls = 0;
    longint hold_fall_time, div_fall_time, inj_rise_time;

    always @(posedge hold)    if (monitor_on) hold_rises++;
    always @(negedge hold)    if (monitor_on) begin hold_falls++; hold_fall_time = $time; end
    always @(posedge div_rst) if (monitor_on) div_rises++;
    always @(negedge div_rst) if (monitor_on) begin div_falls++;  div_fall_time  = $time; end
    always @(posedge inj_en)  if (monitor_on) begin inj_rises++;  inj_rise_time  = $time; end
    always @(negedge inj_en)  if (monitor_on) inj_falls++;

    task automatic expect_once(input string what, input int count, input longint got, input longint want);
        checks = checks + 1;
        if (count != 1)
            fail($sformatf("%s: %0d transitions, expected one", what, count));
        else if (got != want)
            fail($sformatf("%s at %0d ps, expected %0d ps", what, got, want));
    endtask

    // ---- Tests ---------------------------------------------------------------

    task automatic set_presets(input int fine_code, input int band_code, input int coarse_code,
                               input int trim_code, input int shift, input int hits);
        fine_preset      = 9'(fine_code);
        band_preset      = 4'(band_code);
        coarse_preset    = 4'(coarse_code);
        trim_fine_preset = 6'(trim_code);
        gain_shift       = 3'(shift);
        gear_hits        = 4'(hits);
    endtask

    task automatic start_reset();
        #1;
        reset_n = 1'b0;
        #1;
        monitor_on = 1'b1;
    endtask

    task automatic restart_reset();
        #(3300);
        reset_n      = 1'b0;
        release_edge = 0;
    endtask

    // Outputs known and at mid scale as soon as the reset is asserted, with
    // unknown detector inputs, and again on an asynchronous reset mid-cycle.
    task automatic test_reset();
        set_presets(300, 3, 11, 45, 0, 8);
        unknown_inputs = 1'b1;
        plan_random(1, MAX_EDGES);
        start_reset();
        check_reset_values("after reset assertion");
        reset_cycle(3);
        wait_edge(align_edge + 30);

        #(3300);
        unknown_inputs = 1'b1;
        reset_n        = 1'b0;
        release_edge   = 0;
        #1;
        check_reset_values("after asynchronous reset");
        reset_cycle(2);
        wait_edge(align_edge + 30);
        checks = checks + 1;
        if (state != S_ACQUIRE && state != S_LOCKED)
            fail($sformatf("state %0d after the second release, expected ACQUIRE or LOCKED", state));
        min_checks = 500;
    endtask

    // hold and div_rst against the reference edges, then the first decision
    // that counts
    task automatic test_align();
        set_presets(200, 5, 9, 21, 0, 8);
        plan_random(1, MAX_EDGES);
        start_reset();
        reset_cycle(3);

        // The samples up to the restart edge are slow and the rest fast, so
        // a sample of the held ring taken as a decision shows in fine.
        plan_run(release_edge, align_edge + 2 - release_edge, 1'b0);
        plan_run(align_edge + 2, 60, 1'b1);

        // The first m = 1 sample is that of edge align_edge + 2, applied at
        // the edge after it, and nothing before it may move the integrator.
        // The restart edge reaches the multiplexer after the logic sees it,
        // so div_rst must hold through the falling edge inside ALIGN and let
        // go at the restart edge itself, and hold must still be high at that
        // edge and let go half a period later.
        for (int n = align_edge; n <= align_edge + 3; n++) begin
            wait_edge(n);
            expect_equal($sformatf("integrator at edge %0d", n), dut.integ,
                         (n <= align_edge + 2) ? 200 * 64 : 199 * 64, !$isunknown(dut.integ));
            expect_equal($sformatf("m = 1 flag after edge %0d", n), dut.capture_m1,
                         n >= align_edge + 2, !$isunknown(dut.capture_m1));
            if (n == align_edge) begin
                expect_equal("div_rst at the edge that starts ALIGN", div_rst, 1, !$isunknown(div_rst));
                #(HALF);
                expect_equal("div_rst after the falling edge inside ALIGN", div_rst, 1, !$isunknown(div_rst));
                #(HALF - 3);
                expect_equal("div_rst just before the restart edge", div_rst, 1, !$isunknown(div_rst));
                expect_equal("inj_en just before the restart edge", inj_en, 0, !$isunknown(inj_en));
            end
            if (n == align_edge + 1) begin
                expect_equal("state at the restart edge", state, S_ACQUIRE, !$isunknown(state));
                expect_equal("inj_en at the restart edge", inj_en, 1, !$isunknown(inj_en));
                expect_equal("div_rst at the restart edge", div_rst, 0, !$isunknown(div_rst));
                expect_equal("hold at the restart edge", hold, 1, !$isunknown(hold));
                #(HALF - 3);
                expect_equal("hold just before the falling edge", hold, 1, !$isunknown(hold));
                #2;
                expect_equal("hold just after the falling edge", hold, 0, !$isunknown(hold));
            end
        end
        wait_edge(align_edge + 60);

        expect_equal("hold rises after the reset", hold_rises, 0, 1'b1);
        expect_equal("div_rst rises after the reset", div_rises, 0, 1'b1);
        expect_once("hold fall",    hold_falls, hold_fall_time, edge_time[align_edge + 1] + HALF);
        expect_once("div_rst fall", div_falls,  div_fall_time,  edge_time[align_edge + 1]);
        expect_once("inj_en rise",  inj_rises,  inj_rise_time,  edge_time[align_edge + 1]);
        expect_equal("div_rst fall against the inj_en rise", div_fall_time, inj_rise_time, 1'b1);
        expect_equal("inj_en falls", inj_falls, 0, 1'b1);
        expect_equal("ALIGN edge counted from the release", align_edge,
                     release_edge + 1 + RESET_CYCLES, 1'b1);
        expect_equal("fine at the end", fine, 200 - 58, !$isunknown(fine));
        min_checks = 200;
    endtask

    // a run of slow decisions raises fine by one LSB each, fast ones lower it
    task automatic test_sign();
        set_presets(200, 8, 8, 32, 0, 8);
        plan_random(1, MAX_EDGES);
        start_reset();
        reset_cycle(3);
        plan_run(align_edge + 2, 20, 1'b0);
        plan_run(align_edge + 22, 30, 1'b1);
        wait_edge(align_edge + 22);
        expect_equal("fine after 20 slow decisions", fine, 220, !$isunknown(fine));
        wait_edge(align_edge + 52);
        expect_equal("fine after 30 fast decisions", fine, 190, !$isunknown(fine));
        wait_edge(align_edge + 80);
        min_checks = 200;
    endtask

    // 16 slow decisions in LOCKED at several tracking gains, the code 7
    // acting as 6
    task automatic test_gain();
        int shifts [4] = '{2, 5, 6, 7};
        int added;
        start_reset();
        foreach (shifts[i]) begin
            set_presets(200, 8, 8, 32, shifts[i], 2);
            plan_random(1, MAX_EDGES);
            reset_cycle(2);

            // Alternating decisions in pairs of equal gain leave the
            // integrator at the preset when LOCKED is reached.
            plan_window(release_edge, align_edge + 60 - release_edge, 1'b0, 1'b0);
            plan_alternate(align_edge + 2, 20, 1'b1);
            plan_run(align_edge + 22, 16, 1'b0);
            plan_alternate(align_edge + 38, 10, 1'b1);
            wait_edge(align_edge + 22);
            expect_equal($sformatf("state at gain_shift %0d", shifts[i]), state, S_LOCKED, !$isunknown(state));
            expect_equal($sformatf("integrator before the slow run at gain_shift %0d", shifts[i]),
                         dut.integ, 200 * 64, !$isunknown(dut.integ));
            wait_edge(align_edge + 38);
            added = 16 * (64 >> ((shifts[i] > 6) ? 6 : shifts[i]));
            expect_equal($sformatf("integrator at gain_shift %0d", shifts[i]), dut.integ,
                         200 * 64 + added, !$isunknown(dut.integ));
            wait_edge(align_edge + 45);
            restart_reset();
        end
        min_checks = 400;
    endtask

    // fine averages the integrator over 64 decisions at gain 2^-3
    task automatic test_sigma();
        longint fine_sum;
        longint integ_sum;
        int     window;
        set_presets(300, 8, 8, 32, 3, 2);
        plan_random(1, MAX_EDGES);
        start_reset();
        reset_cycle(3);

        // Six hits gear down to 2^-3 with a net +32/64, and one more slow
        // decision brings the integrator to 300.625.
        plan_window(release_edge, align_edge + 140 - release_edge, 1'b0, 1'b0);
        plan_alternate(align_edge + 2, 4, 1'b0);
        plan_run(align_edge + 6, 3, 1'b0);
        plan_alternate(align_edge + 9, 64, 1'b1);
        plan_run(align_edge + 73, 64, 1'b0);
        wait_edge(align_edge + 9);
        expect_equal("state before the alternating window", state, S_LOCKED, !$isunknown(state));
        expect_equal("integrator before the alternating window", dut.integ, 300 * 64 + 40, !$isunknown(dut.integ));

        // alternating decisions hold the integrator at 300.5 and 300.625
        for (window = 0; window < 2; window++) begin
            fine_sum  = 0;
            integ_sum = 0;
            for (int n = align_edge + 10 + 64 * window; n < align_edge + 74 + 64 * window; n++) begin
                wait_edge(n);
                fine_sum  = fine_sum + fine;
                integ_sum = integ_sum + dut.integ;
                checks = checks + 1;
                if (fine != dut.integ / 64 && fine != dut.integ / 64 + 1)
                    fail($sformatf("fine %0d is not next to the integrator %0d/64", fine, dut.integ));
            end
            checks = checks + 1;
            if (fine_sum * 64 - integ_sum >= 64 || integ_sum - fine_sum * 64 >= 64)
                fail($sformatf("window %0d: mean fine %0.4f against mean integrator %0.4f", window,
                               fine_sum / 64.0, integ_sum / 4096.0));
            if (window == 0)
                expect_equal("64 x integrator sum over the alternating window", integ_sum,
                             64 * 64 * 300 + 64 * 36, 1'b1);
            $display("window %0d: mean fine %0.5f, mean integrator %0.5f", window,
                     fine_sum / 64.0, integ_sum / 4096.0);
        end
        min_checks = 500;
    endtask

    // no wrap at 511 or 0, and no wind-up past either end
    task automatic test_saturation();
        int highest;
        int lowest;
        start_reset();

        set_presets(505, 8, 8, 32, 0, 8);
        plan_random(1, MAX_EDGES);
        reset_cycle(2);
        plan_run(align_edge + 2, 20, 1'b0);
        plan_run(align_edge + 22, 1, 1'b1);
        plan_run(align_edge + 23, 10, 1'b0);
        highest = 0;
        for (int n = align_edge + 3; n <= align_edge + 22; n++) begin
            wait_edge(n);
            if (fine > highest) highest = fine;
            if (fine < 505) fail($sformatf("fine fell to %0d under slow decisions", fine));
        end
        expect_equal("highest fine", highest, 511, 1'b1);
        wait_edge(align_edge + 23);
        expect_equal("fine one fast decision after saturation", fine, 510, !$isunknown(fine));
        wait_edge(align_edge + 30);

        restart_reset();
        set_presets(5, 8, 8, 32, 0, 8);
        reset_cycle(2);
        plan_run(align_edge + 2, 20, 1'b1);
        plan_run(align_edge + 22, 1, 1'b0);
        plan_run(align_edge + 23, 10, 1'b1);
        lowest = 511;
        for (int n = align_edge + 3; n <= align_edge + 22; n++) begin
            wait_edge(n);
            if (fine < lowest) lowest = fine;
            if (fine > 5) fail($sformatf("fine rose to %0d under fast decisions", fine));
        end
        expect_equal("lowest fine", lowest, 0, 1'b1);
        wait_edge(align_edge + 23);
        expect_equal("fine one slow decision after saturation", fine, 1, !$isunknown(fine));
        wait_edge(align_edge + 30);

        // the fraction must not carry fine past 511
        restart_reset();
        set_presets(510, 8, 8, 32, 3, 2);
        reset_cycle(2);
        plan_window(release_edge, align_edge + 45 - release_edge, 1'b0, 1'b0);
        plan_run(align_edge + 2, 30, 1'b0);
        plan_run(align_edge + 32, 1, 1'b1);
        plan_run(align_edge + 33, 10, 1'b0);
        for (int n = align_edge + 3; n <= align_edge + 40; n++) begin
            wait_edge(n);
            if (fine < 510) fail($sformatf("fine %0d after wrapping", fine));
        end
        expect_equal("state at the end of the carry run", state, S_LOCKED, !$isunknown(state));
        min_checks = 600;
    endtask

    // Inputs that differ from the falling-edge value before and after it.
    // Two hits a step gear often, so the window bits steer the state too.
    task automatic test_capture();
        set_presets(256, 8, 8, 32, 3, 2);
        plan_random(1, MAX_EDGES);
        start_reset();
        glitch = 1'b1;
        reset_cycle(3);
        wait_edge(align_edge + 120);
        min_checks = 1000;
    endtask

    // All hits and slow decisions from the first one. Hit j is applied at
    // edge align_edge + 2 + j, with the gain of the step that it falls in.
    task automatic test_gear();
        int         hits_per_step;
        int         shift;
        int         tracking;
        int         lock_hit;
        int         hits;
        int         previous;
        int         gear_edge;
        int         lock_edge;
        logic [3:0] want;

        if (!$value$plusargs("gear_hits+%d", hits_per_step) || !$value$plusargs("gain_shift+%d", shift)) begin
            fail("gear test needs +gear_hits+N and +gain_shift+N");
            return;
        end
        set_presets(100, 8, 8, 32, shift, hits_per_step);
        plan_random(1, MAX_EDGES);
        start_reset();
        reset_cycle(3);

        // gear_hits 0 acts as 1 in the controller
        if (hits_per_step == 0) hits_per_step = 1;
        tracking = tracking_of(gain_shift);
        lock_hit = hits_per_step * ((tracking == 0) ? 1 : tracking);
        plan_window(release_edge, align_edge + lock_hit + 40 - release_edge, 1'b0, 1'b0);
        plan_run(release_edge, align_edge + lock_hit + 40 - release_edge, 1'b0);

        previous  = 100 * 64;
        gear_edge = 0;
        lock_edge = 0;
        for (int n = align_edge + 1; n <= align_edge + 2 + lock_hit + 2 * hits_per_step + 2; n++) begin
            wait_edge(n);
            hits = (n > align_edge + 2) ? n - align_edge - 2 : 0;
            if (hits >= lock_hit)           want = S_LOCKED;
            else if (hits < hits_per_step)  want = S_ACQUIRE;
            else                            want = S_GEAR;
            expect_equal($sformatf("state at edge %0d after %0d hits", n, hits), state, want, !$isunknown(state));
            if (hits > 0)
                expect_equal($sformatf("step of hit %0d", hits), dut.integ - previous,
                             64 >> (((hits - 1) / hits_per_step < tracking) ? (hits - 1) / hits_per_step : tracking),
                             !$isunknown(dut.integ));
            previous = dut.integ;
            if (state == S_GEAR && gear_edge == 0)   gear_edge = n;
            if (state == S_LOCKED && lock_edge == 0) lock_edge = n;
        end
        $display("gear_hits %0d gain_shift %0d: ALIGN at edge %0d, GEAR at %0d, LOCKED at %0d (0 is never)",
                 gear_hits, gain_shift, align_edge, gear_edge, lock_edge);
        expect_equal("LOCKED edge", lock_edge, align_edge + 2 + lock_hit, 1'b1);
        expect_equal("GEAR edge", gear_edge, (tracking > 1) ? align_edge + 2 + hits_per_step : 0, 1'b1);
        min_checks = 300;
    endtask

    // A window miss after gear_hits - 1 hits restarts the count, in ACQUIRE
    // and again in GEAR. The missed sample's decision is still applied.
    task automatic test_miss();
        string      side;
        int         misses [2] = '{8, 24};
        int         hits;
        logic [3:0] want;

        if (!$value$plusargs("miss+%s", side) || (side != "early" && side != "late")) begin
            fail("miss test needs +miss+early or +miss+late");
            return;
        end
        set_presets(100, 8, 8, 32, 2, 8);
        plan_random(1, MAX_EDGES);
        start_reset();
        reset_cycle(3);

        // sample j is about edge align_edge + 1 + j and is applied one edge later
        plan_window(release_edge, align_edge + 80 - release_edge, 1'b0, 1'b0);
        plan_run(release_edge, align_edge + 80 - release_edge, 1'b0);
        foreach (misses[i]) begin
            if (side == "early") plan_early[align_edge + 1 + misses[i]] = 1'b1;
            else                 plan_late[align_edge + 1 + misses[i]]  = 1'b1;
        end

        for (int n = align_edge + 3; n <= align_edge + 2 + 40; n++) begin
            wait_edge(n);
            hits = n - align_edge - 2;
            if (hits >= 32)      want = S_LOCKED;
            else if (hits >= 16) want = S_GEAR;
            else                 want = S_ACQUIRE;
            expect_equal($sformatf("state after sample %0d with a %s miss at 8 and 24", hits, side),
                         state, want, !$isunknown(state));
        end
        expect_equal("integrator after 40 slow decisions", dut.integ,
                     100 * 64 + 16 * 64 + 16 * 32 + 8 * 16, !$isunknown(dut.integ));
        min_checks = 300;
    endtask

    initial begin
        reset_n = 1'bx;
        set_presets(256, 8, 8, 32, 0, 8);
        if (!$value$plusargs("test+%s", test_name))
            test_name = "none";
        if      (test_name == "reset")      test_reset();
        else if (test_name == "align")      test_align();
        else if (test_name == "sign")       test_sign();
        else if (test_name == "gain")       test_gain();
        else if (test_name == "sigma")      test_sigma();
        else if (test_name == "saturation") test_saturation();
        else if (test_name == "capture")    test_capture();
        else if (test_name == "gear")       test_gear();
        else if (test_name == "miss")       test_miss();
        else                                fail({"unknown test ", test_name});
        if (checks < min_checks)
            fail($sformatf("only %0d checks ran, at least %0d expected", checks, min_checks));
        $display("checks %0d failures %0d", checks, failures);
        $display("RESULT %s %s", test_name, (failures == 0) ? "PASS" : "FAIL");
        $finish;
    end

endmodule
