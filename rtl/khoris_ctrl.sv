// -----------------------------------------------------------------------------
// khoris_ctrl.sv    MDLL controller, integrator and offset calibration
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module khoris_ctrl #(
    parameter int unsigned           FINE_WIDTH        = 10,
    parameter int unsigned           SETTLE_CYCLES     = 256,
    parameter logic [FINE_WIDTH-1:0] FINE_RESET        = 1 << (FINE_WIDTH - 1),
    parameter logic [3:0]            BAND_RESET        = 4'd8,
    parameter logic [3:0]            COARSE_RESET      = 4'd8,
    parameter logic [5:0]            TRIM_RESET        = 6'd32,
    parameter logic [5:0]            STEP_DOWN_RESET   = 6'd46,
    parameter logic [5:0]            STEP_UP_RESET     = 6'd47
) (
    input  logic                  ref_clk,
    input  logic                  reset_n,

    input  logic                  bbpd_q,
    input  logic                  early,
    input  logic                  late,
    input  logic                  div,

    input  logic [3:0]            addr,
    input  logic [15:0]           wdata,
    input  logic                  we,
    output logic [15:0]           rdata,

    output logic [FINE_WIDTH-1:0] fine,
    output logic [3:0]            band,
    output logic [3:0]            coarse,
    output logic [2:0]            dtc_b,
    output logic [6:0]            dtc_u,
    output logic                  inj_en,
    output logic                  hold,
    output logic                  div_rst,
    output logic                  fast_settle,
    output logic [5:0]            ratio,
    output logic [3:0]            state,
    output logic                  locked,
    output logic                  loss_of_lock,
    output logic                  cal_fail
);

    // ---- Constants -----------------------------------------------------------

    typedef enum logic [3:0] {
        RESET   = 4'd0,
        SETTLE  = 4'd1,
        BAND    = 4'd2,
        FINE    = 4'd3,
        ALIGN   = 4'd4,
        ACQUIRE = 4'd5,
        GEAR    = 4'd6,
        LOCKED  = 4'd7,
        OFFSET  = 4'd8
    } state_t;

    localparam int FRACTION    = 6;
    localparam int INTEG_WIDTH = FINE_WIDTH + FRACTION;
    localparam int TIMER_WIDTH = ($clog2(SETTLE_CYCLES + 1) > 9) ? $clog2(SETTLE_CYCLES + 1) : 9;
    localparam int COUNT_WIDTH = 12;

    localparam logic [FINE_WIDTH-1:0]  FINE_MID  = 1 << (FINE_WIDTH - 1);
    localparam logic [FINE_WIDTH-1:0]  FINE_TOP  = '1;
    localparam logic [INTEG_WIDTH-1:0] INTEG_MAX = {FINE_TOP, FRACTION'(0)};

    // band search cycles
    localparam int BAND_SETTLE = 16;
    localparam int BAND_WINDOW = 256;

    // A trim step follows the tracking gain, at 2^-(shift + 2) of a trim
    // LSB per m = 2 decision. With a trim LSB of at most 1.2 ps and a DAC
    // LSB of no less than 1.25 ps of N*T_O, that is at most a quarter of the
    // integrator's step, so the offset loop stays the slower of the pair.
    localparam int TRIM_FRACTION   = 8;
    localparam int TRIM_STEP_SHIFT = 2;
    localparam int TRIM_WIDTH      = 6 + TRIM_FRACTION;

    localparam logic [TRIM_WIDTH-1:0] TRIM_MAX = '1;

    // coarse-step measurement blocks in m = 2 decisions
    localparam int BLOCK_SKIP   = 16;
    localparam int BLOCK_LENGTH = 32;

    // calibration attempts and their lock time-out in cycles from ALIGN
    localparam int CAL_REVERSALS = 8;
    localparam int LOCK_TIMEOUT  = 1024;

    // self-test window
    localparam int BIST_WINDOW = 1024;

    // ---- Shared state --------------------------------------------------------

    logic [INTEG_WIDTH-1:0] integ;
    logic                   measuring;
    logic                   running;
    logic                   attempt_converged;
    logic                   cal_fail_flag;
    logic                   offset_found;
    logic                   offset_pending;
    logic                   offset_done;

    // ---- Reset synchroniser --------------------------------------------------

    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // ---- Detector capture ----------------------------------------------------

    // The bbpd can take 2.7 ns to resolve, which is too late for a flop on the
    // rising edge, so the detector and window-miss bits are taken on the
    // falling edge first. Every reader of them is a rising-edge flop.
    logic capture_q;
    logic capture_early;
    logic capture_late;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            capture_q     <= 1'b0;
            capture_early <= 1'b0;
            capture_late  <= 1'b0;
        end else begin
            capture_q     <= bbpd_q;
            capture_early <= early;
            capture_late  <= late;
        end
    end

    // At a rising edge the falling-edge captures describe the edge before it.
    // injected[0] tells whether that edge was injected, injected[1] the edge
    // before, and so on, read before this edge updates them. The sample is
    // m = 1 when the edge two back was injected and m = 2 when only the one
    // three back was. inj_en is launched on the falling edge, so at a rising
    // edge it already tells whether this edge is injected. The edge that
    // restarts the ring after ALIGN counts as injected through released,
    // and restart marks its own sample, which no decision takes.
    logic [2:0] injected;
    logic       released;
    logic       restart;
    logic       capture_m1;
    logic       capture_m2;
    logic       window_sample;
    logic       window_miss;
    logic       window_m2;
    logic       own_edge;
    logic       decision_m1;
    logic       decision_q;

    assign capture_m1    = injected[1];
    assign capture_m2    = ~injected[1] & injected[2];
    assign window_sample = injected[0] & ~restart;
    assign window_miss   = window_sample & (capture_early | capture_late);
    assign window_m2     = window_sample & capture_m2;

    // A set latch of an open window outranks the detector, which aliases
    // once the ring has run on its own edge: early means the ring came late,
    // late means it came early.
    assign decision_q = window_miss ? !capture_early : capture_q;

    // A late m = 2 miss leaves the ring on its own edge, so the sample after
    // it has run three periods free and is no m = 1 decision.
    assign decision_m1 = capture_m1 & ~own_edge & ~restart;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            injected <= 3'b000;
            restart  <= 1'b0;
            own_edge <= 1'b0;
        end else begin
            injected <= {injected[1:0], inj_en | released};
            restart  <= released;
            own_edge <= running & window_m2 & capture_late & ~capture_early;
        end
    end

    // ---- Register block ------------------------------------------------------

    state_t            sequence_state;
    state_t            next_state;
    logic              ctrl_enable;
    logic [5:0]        ctrl_ratio;
    logic              ctrl_mode;
    logic              ctrl_cal_en;
    logic              ctrl_force_band;
    logic              ctrl_force_fine;
    logic [2:0]        ctrl_tracking;
    logic              write_ctrl;
    logic              write_band;
    logic              write_fine;
    logic              write_trim;
    logic              start;
    logic              stop;
    logic [FINE_WIDTH-1:0] fine_force;

    assign write_ctrl = we && (addr == 4'd0);
    assign write_band = we && (addr == 4'd2);
    assign write_fine = we && (addr == 4'd3);
    assign write_trim = we && (addr == 4'd4);

    // Writing enable starts the sequencer from RESET at the same edge, and
    // clearing it returns it there from any state.
    assign start = write_ctrl && wdata[0] && (sequence_state == RESET);
    assign stop  = write_ctrl && !wdata[0];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_enable     <= 1'b0;
            ctrl_ratio      <= 6'd32;
            ctrl_mode       <= 1'b0;
            ctrl_cal_en     <= 1'b0;
            ctrl_force_band <= 1'b0;
            ctrl_force_fine <= 1'b0;
            ctrl_tracking   <= 3'd5;
            fine_force      <= FINE_RESET;
        end else begin
            if (write_ctrl) begin
                ctrl_enable     <= wdata[0];
                ctrl_ratio      <= wdata[6:1];
                ctrl_mode       <= wdata[7];
                ctrl_cal_en     <= wdata[8];
                ctrl_force_band <= wdata[9];
                ctrl_force_fine <= wdata[10];
                ctrl_tracking   <= wdata[14:12];
            end
            if (write_fine)
                fine_force <= wdata[FINE_WIDTH-1:0];
        end
    end

    assign ratio = ctrl_ratio;

    // ---- Divider edge count --------------------------------------------------

    // The count runs in the divider's own domain and crosses in Gray code, so
    // a sample taken during a change is one of two neighbouring counts.
    logic [COUNT_WIDTH-1:0] div_binary;
    logic [COUNT_WIDTH-1:0] div_gray;
    logic [COUNT_WIDTH-1:0] div_binary_next;
    logic [COUNT_WIDTH-1:0] gray_meta;
    logic [COUNT_WIDTH-1:0] gray_sync;
    logic [COUNT_WIDTH-1:0] div_count;

    assign div_binary_next = div_binary + 1'b1;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary_next;
            div_gray   <= div_binary_next ^ (div_binary_next >> 1);
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar i = 0; i < COUNT_WIDTH; i++) begin : gray_to_binary
        assign div_count[i] = ^gray_sync[COUNT_WIDTH-1:i];
    end

    // ---- Decisions -----------------------------------------------------------

    // A decision reads 1 as a fast ring. A reversal is an m = 1 decision of
    // the other sign from the m = 1 decision before it.
    logic       last_valid;
    logic       last_q;
    logic       last_miss;
    logic       reversal;
    logic       counted_window;
    logic       counted_miss;
    logic       miss_pair;

    // An m = 2 window misses by 2|tau| until calibration converges, so it
    // steers the trim and leaves the loss-of-lock row alone until then.
    assign running        = (sequence_state == ACQUIRE) || (sequence_state == GEAR) || (sequence_state == LOCKED);
    assign reversal       = decision_m1 && last_valid && (decision_q != last_q);
    assign counted_window = window_sample && !(window_m2 && !attempt_converged);
    assign counted_miss   = counted_window && window_miss;
    assign miss_pair      = counted_miss && last_miss;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            last_valid <= 1'b0;
            last_q     <= 1'b0;
            last_miss  <= 1'b0;
        end else if (!running) begin
            last_valid <= 1'b0;
            last_miss  <= 1'b0;
        end else begin
            if (decision_m1) begin
                last_valid <= 1'b1;
                last_q     <= decision_q;
            end
            if (counted_window)
                last_miss <= counted_miss;
        end
    end

    // ---- Band search ---------------------------------------------------------

    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] band_start;
    logic [COUNT_WIDTH-1:0] band_count;
    logic [COUNT_WIDTH-1:0] band_previous;
    logic                   band_sample;
    logic                   band_end;
    logic                   band_reached;
    logic                   band_done;
    logic [3:0]             band_found;

    assign band_count   = div_count - band_start;
    assign band_sample  = (sequence_state == BAND) && (timer == TIMER_WIDTH'(BAND_SETTLE - 1));
    assign band_end     = (sequence_state == BAND) && (timer == TIMER_WIDTH'(BAND_SETTLE + BAND_WINDOW - 1));
    assign band_reached = band_count >= COUNT_WIDTH'(BAND_WINDOW);
    assign band_done    = band_end && (band_reached || band == 4'd15);

    // keep the band below when its count lies nearer to the target
    always_comb begin
        band_found = band;
        if (band_reached && band != 4'd0
                && (COUNT_WIDTH'(BAND_WINDOW) - band_previous) < (band_count - COUNT_WIDTH'(BAND_WINDOW)))
            band_found = band - 1'b1;
    end

    // ---- Fine search ---------------------------------------------------------

    // Each trial sets the code and aligns the ring in the same cycle (phase
    // 0), so the DAC settles in fast mode while the ring stands. The ring then
    // runs one reference cycle free from the restart edge (phase 1), that
    // edge's window is injected, and the trial decides at the end of phase 2
    // from the capture of that window.
    logic [1:0]              trial_phase;
    logic [3:0]              trial_bit;
    logic [2:0]              trial_wait;
    logic [2:0]              step_wait;
    logic [1:0]              band_steps;
    logic                    range_error;
    logic                    trial_decide;
    logic                    trial_down;
    logic                    search_done;
    logic [FINE_WIDTH-1:0]   trial_code;
    logic [FINE_WIDTH-1:0]   search_code;
    logic [FINE_WIDTH-1:0]   code_kept;
    logic [FINE_WIDTH-1:0]   code_cleared;
    logic                    search_low;
    logic                    search_high;
    logic                    band_step;
    logic                    range_fail;

    assign trial_decide = (sequence_state == FINE) && (trial_phase == 2'd2);

    // A window-miss latch outranks the detector: early means the ring came
    // late, late means it came early.
    assign trial_down  = !capture_early && (capture_late || capture_q);
    assign trial_code  = integ[INTEG_WIDTH-1:FRACTION];
    assign search_done = trial_decide && (trial_bit == 4'd0);

    always_comb begin
        code_kept = trial_code;
        if (trial_bit != 4'd0)
            code_kept[trial_bit - 1'b1] = 1'b1;
        code_cleared            = code_kept;
        code_cleared[trial_bit] = 1'b0;
    end

    // The captures come from the falling edge, so both outcomes are compared
    // ahead of them and trial_down only selects.
    assign search_code = trial_down ? code_cleared : code_kept;
    assign search_low  = search_done && (trial_down ? (code_cleared == '0) : (code_kept == '0));
    assign search_high = search_done && (trial_down ? (code_cleared == FINE_TOP) : (code_kept == FINE_TOP));
    assign range_fail  = (search_low && (band == 4'd0 || band_steps == 2'd2))
                      || (search_high && (band == 4'd15 || band_steps == 2'd2));
    assign band_step   = (search_low || search_high) && !range_fail;

    // Extra held cycles of phase 0 by trial bit. The ring stays held while
    // the DAC filter, bypassed, settles toward the trial code, and the waits
    // bring it within 2 to 4 LSB at the slow corner's 20 ns fast-settle time
    // constant.
    function automatic logic [2:0] settle_wait(input logic [3:0] bit_index);
        case (bit_index)
            4'd0, 4'd1, 4'd2: settle_wait = 3'd0;
            4'd3:             settle_wait = 3'd1;
            4'd4:             settle_wait = 3'd2;
            4'd5:             settle_wait = 3'd3;
            4'd6:             settle_wait = 3'd4;
            default:          settle_wait = 3'd6;
        endcase
    endfunction

    // A decision on bit 0 that steps the band sends the code from an end
    // to mid, so the next trial waits as long as the largest step.
    assign step_wait = (trial_bit == 4'd0) ? 3'd6 : settle_wait(trial_bit - 1'b1);

    // ---- Acquisition and gear ------------------------------------------------

    logic [2:0] shift;
    logic [2:0] tracking_shift;
    logic [2:0] reversal_count;
    logic       acquire_done;
    logic       gear_step;
    logic       gear_done;
    logic       realign;
    logic       realign_next;
    logic [INTEG_WIDTH-1:0] turn;
    logic [INTEG_WIDTH:0]   swing;
    logic [INTEG_WIDTH-1:0] centre;

    // codes above 6 act as 6, the smallest gain that the fraction holds
    assign tracking_shift = (ctrl_tracking > 3'd6) ? 3'd6 : ctrl_tracking;
    assign acquire_done   = (sequence_state == ACQUIRE) && reversal && (reversal_count == 3'd3);
    assign gear_step      = (sequence_state == GEAR) && reversal && (reversal_count == 3'd1) && !miss_pair;
    assign gear_done      = gear_step && (shift + 1'b1 >= tracking_shift);

    // A late miss leaves the ring on its own edge, so its phase error grows
    // by Delta every cycle and the code would have to overshoot to wind it
    // back. ACQUIRE aligns the ring again for one cycle instead, once per
    // miss seen after the last alignment.
    assign realign_next = (sequence_state == ACQUIRE) && (next_state == ACQUIRE) && !realign
                       && decision_m1 && window_sample && capture_late && !capture_early;

    // A halving moves the integrator to the middle of its last swing, from
    // the value at the reversal before to the present one, and bypasses the
    // DAC filter for a cycle. The smaller steps then do not have to work off
    // the overshoot that the filter's lag left.
    assign swing  = {1'b0, integ} + {1'b0, turn};
    assign centre = swing[INTEG_WIDTH:1];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            turn <= {FINE_RESET, FRACTION'(0)};
        else if (reversal && (sequence_state == ACQUIRE || sequence_state == GEAR))
            turn <= integ;
    end

    // ---- Lock and loss of lock -----------------------------------------------

    logic [7:0]             decision_count;
    logic [5:0]             ones_half;
    logic [5:0]             ones_last;
    logic                   half_seen;
    logic [8:0]             ones_long;
    logic [5:0]             check_timer;
    logic [COUNT_WIDTH-1:0] check_start;
    logic [COUNT_WIDTH-1:0] check_count;
    logic                   half_end;
    logic                   long_end;
    logic                   short_ones_next;
    logic [5:0]             half_total;
    logic [8:0]             long_total;
    logic [6:0]             window_ones;
    logic [6:0]             window_more;
    logic [8:0]             long_more;
    logic                   lock_pass;
    logic                   density_fail;
    logic                   count_fail;
    logic                   loss;
    logic                   locked_flag;
    logic                   loss_flag;

    assign short_ones_next = decision_m1 && decision_q;
    assign long_more       = ones_long + 9'd1;
    assign half_total      = short_ones_next ? ones_half + 6'd1 : ones_half;
    assign long_total      = short_ones_next ? long_more : ones_long;
    assign half_end        = (sequence_state == LOCKED) && decision_m1 && (decision_count[4:0] == 5'd31);
    assign long_end        = (sequence_state == LOCKED) && decision_m1 && (decision_count == 8'd255);
    assign window_ones     = {1'b0, ones_last} + {1'b0, ones_half};
    assign window_more     = window_ones + 7'd1;

    // The lock check runs every 32 decisions over the last 64, two halves.
    // 40 to 60% of 64 is 26 to 38 ones, 25 to 75% of 256 is 64 to 192. The
    // decision comes from the falling edge, so it selects between the checks
    // of both totals.
    assign lock_pass    = half_end && half_seen
                       && (short_ones_next ? (window_more >= 7'd26 && window_more <= 7'd38)
                                           : (window_ones >= 7'd26 && window_ones <= 7'd38));
    assign density_fail = long_end && (short_ones_next ? (long_more < 9'd64 || long_more > 9'd192)
                                                       : (ones_long < 9'd64 || ones_long > 9'd192));

    // A phase-locked divider gives 64 edges in 64 cycles. One edge either way
    // is allowed, because an edge close to the sampling instant can fall in
    // either window.
    assign check_count = div_count - check_start;
    assign count_fail  = (sequence_state == LOCKED) && (check_timer == 6'd63)
                      && ((check_count < COUNT_WIDTH'(63)) || (check_count > COUNT_WIDTH'(65)));
    assign loss        = (sequence_state == LOCKED) && (miss_pair || density_fail || count_fail);

    // ---- Sequencer -----------------------------------------------------------

    state_t after_settle;
    state_t after_start;
    logic   start_force_band;
    logic   start_force_fine;

    assign start_force_band = wdata[9];
    assign start_force_fine = wdata[10];

    // forced codes pass over their searches
    always_comb begin
        if (!ctrl_force_band)       after_settle = BAND;
        else if (!ctrl_force_fine)  after_settle = FINE;
        else                        after_settle = ALIGN;

        if (SETTLE_CYCLES > 0)      after_start = SETTLE;
        else if (!start_force_band) after_start = BAND;
        else if (!start_force_fine) after_start = FINE;
        else                        after_start = ALIGN;
    end

    always_comb begin
        next_state = sequence_state;
        case (sequence_state)
            RESET:   if (start) next_state = after_start;
            SETTLE:  if (timer >= TIMER_WIDTH'(SETTLE_CYCLES - 1)) next_state = after_settle;
            BAND: begin
                if (band_done && ctrl_force_fine) next_state = ALIGN;
                else if (band_done)               next_state = FINE;
            end
            FINE: begin
                if (range_fail)                     next_state = RESET;
                else if (search_done && !band_step) next_state = ALIGN;
            end
            ALIGN:   next_state = ACQUIRE;
            ACQUIRE: begin
                if (acquire_done && tracking_shift == 3'd0) next_state = LOCKED;
                else if (acquire_done)                      next_state = GEAR;
            end
            GEAR: begin
                if (miss_pair)      next_state = ACQUIRE;
                else if (gear_done) next_state = LOCKED;
            end
            LOCKED:  if (loss) next_state = after_settle;
            OFFSET:  if (offset_done) next_state = ALIGN;
            default: next_state = RESET;
        endcase

        // the first ALIGN of a calibration is preceded by the offset search
        if (next_state == ALIGN && sequence_state != OFFSET && offset_pending)
            next_state = OFFSET;
        if (stop)
            next_state = RESET;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sequence_state <= RESET;
            timer          <= '0;
            band           <= BAND_RESET;
            band_start     <= '0;
            band_previous  <= '0;
            trial_phase    <= 2'd0;
            trial_bit      <= 4'd0;
            trial_wait     <= 3'd0;
            band_steps     <= 2'd0;
            range_error    <= 1'b0;
            shift          <= 3'd0;
            reversal_count <= 3'd0;
            realign        <= 1'b0;
            decision_count <= 8'd0;
            ones_half      <= 6'd0;
            ones_last      <= 6'd0;
            half_seen      <= 1'b0;
            ones_long      <= 9'd0;
            check_timer    <= 6'd0;
            check_start    <= '0;
            locked_flag    <= 1'b0;
            loss_flag      <= 1'b0;
        end else begin
            sequence_state <= next_state;
            timer          <= (next_state != sequence_state) ? '0 : timer + 1'b1;

            // loss_of_lock and range_error stay set until the next start
            if (start) begin
                range_error <= 1'b0;
                loss_flag   <= 1'b0;
            end
            if (start || (sequence_state == LOCKED && loss))
                band_steps <= 2'd0;

            // band search
            if (next_state == BAND && sequence_state != BAND)
                band <= 4'd0;
            else if (band_sample)
                band_start <= div_count;
            else if (band_end) begin
                if (band_done)
                    band <= band_found;
                else begin
                    band          <= band + 1'b1;
                    band_previous <= band_count;
                    timer         <= '0;
                end
            end

            // fine search
            if (next_state == FINE && (sequence_state != FINE || band_step)) begin
                trial_phase <= 2'd0;
                trial_bit   <= 4'(FINE_WIDTH - 1);
            end else if (sequence_state == FINE && trial_wait == 3'd0) begin
                trial_phase <= trial_decide ? 2'd0 : trial_phase + 1'b1;
                if (trial_decide && trial_bit != 4'd0)
                    trial_bit <= trial_bit - 1'b1;
            end
            if (sequence_state != FINE)
                trial_wait <= 3'd0;
            else if (trial_decide)
                trial_wait <= step_wait;
            else if (trial_wait != 3'd0)
                trial_wait <= trial_wait - 1'b1;
            if (band_step) begin
                band       <= search_high ? band + 1'b1 : band - 1'b1;
                band_steps <= band_steps + 1'b1;
            end
            if (range_fail)
                range_error <= 1'b1;
            if (write_band)
                band <= wdata[3:0];

            // acquisition and gear
            realign <= realign_next;
            if (!running || next_state == ACQUIRE && sequence_state != ACQUIRE) begin
                shift          <= 3'd0;
                reversal_count <= 3'd0;
            end else if (acquire_done || gear_step) begin
                reversal_count <= 3'd0;
                if (gear_step && shift < tracking_shift)
                    shift <= shift + 1'b1;
            end else if (reversal)
                reversal_count <= reversal_count + 1'b1;

            // lock and its watch
            if (sequence_state != LOCKED) begin
                decision_count <= 8'd0;
                ones_half      <= 6'd0;
                half_seen      <= 1'b0;
                ones_long      <= 9'd0;
                check_timer    <= 6'd0;
                check_start    <= div_count;
                locked_flag    <= 1'b0;
            end else begin
                if (decision_m1) begin
                    decision_count <= decision_count + 1'b1;
                    ones_half      <= half_end ? 6'd0 : half_total;
                    ones_long      <= long_end ? 9'd0 : long_total;
                end
                if (half_end) begin
                    ones_last  <= half_total;
                    half_seen  <= 1'b1;
                end
                check_timer <= check_timer + 1'b1;
                if (check_timer == 6'd63)
                    check_start <= div_count;
                if (lock_pass)
                    locked_flag <= 1'b1;
                if (loss) begin
                    locked_flag <= 1'b0;
                    loss_flag   <= 1'b1;
                end
            end
        end
    end

    assign state        = sequence_state;
    assign locked       = locked_flag;
    assign loss_of_lock = loss_flag;

    // ---- Ring, divider and injection -----------------------------------------

    // The ring and the divider are held from reset. The reference reaches
    // the multiplexer about 1 ns after the logic sees it, and the ring runs
    // under hold while the reference there is high. The divider is therefore
    // let go at the rising edge that ends ALIGN, when the ring has stood for
    // half a period and the restart edge is still on its way. hold is let go
    // at the next falling edge, once that edge has restarted the ring: a ring
    // released earlier starts from its own standing state. A fine-search
    // trial aligns the ring in the same way in its phase 0.
    logic aligning;
    logic hold_q;
    logic div_rst_q;
    logic inj_en_q;
    logic fast_settle_q;
    logic inject_even;
    logic half_rate;
    logic next_aligning;

    assign aligning      = (sequence_state == ALIGN) || (sequence_state == OFFSET)
                        || (sequence_state == FINE && trial_phase == 2'd0) || realign;
    assign next_aligning = (next_state == ALIGN) || (next_state == OFFSET) || realign_next
                        || (next_state == FINE && (sequence_state != FINE || band_step || trial_decide
                                                   || trial_wait != 3'd0));
    assign half_rate     = ctrl_mode && (sequence_state == LOCKED) && !cal_fail_flag;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_rst_q     <= 1'b1;
            fast_settle_q <= 1'b0;
            inject_even   <= 1'b0;
        end else begin
            div_rst_q     <= (next_state == RESET) || (next_state == SETTLE) || next_aligning;
            // the filter stays bypassed through ALIGN, so that the code
            // FINE ends on has settled when ACQUIRE starts, and for the
            // cycle after a halving
            fast_settle_q <= (next_state == FINE) || (next_state == ALIGN) || gear_step;
            inject_even   <= half_rate ? !inject_even : 1'b0;
        end
    end

    // In half-rate mode only every other edge is injected. inj_en is launched
    // on the falling edge, so that turning injection on and turning it off
    // both act on the window of the next rising edge.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            released <= 1'b0;
            hold_q   <= 1'b1;
            inj_en_q <= 1'b0;
        end else begin
            released <= aligning;
            hold_q   <= (sequence_state == RESET) || (sequence_state == SETTLE) || aligning;
            inj_en_q <= (running && (!half_rate || inject_even) && !realign)
                     || (sequence_state == FINE && trial_phase == 2'd1);
        end
    end

    assign hold        = hold_q;
    assign div_rst     = div_rst_q;
    assign inj_en      = inj_en_q;
    assign fast_settle = fast_settle_q;

    // ---- Bang-bang integrator ------------------------------------------------

    logic [INTEG_WIDTH-1:0] integ_next;
    logic [FRACTION-1:0]    sigma;
    logic [INTEG_WIDTH-1:0] dither_next;
    logic [INTEG_WIDTH-1:0] dither_hold;
    logic [INTEG_WIDTH-1:0] dither_centre;
    logic [INTEG_WIDTH-1:0] dither_fast;
    logic [INTEG_WIDTH-1:0] dither_slow;
    logic [2:0]             gain_shift;
    logic [INTEG_WIDTH:0]   step;
    logic [INTEG_WIDTH:0]   integ_up;
    logic [INTEG_WIDTH:0]   integ_down;
    logic [INTEG_WIDTH-1:0] integ_slow;
    logic [INTEG_WIDTH-1:0] integ_fast;
    logic                   running_next;

    // LOCKED runs at the tracking gain, except while the coarse step is
    // measured, when the loop follows each trim move within a few decisions.
    assign gain_shift = (sequence_state != LOCKED) ? shift : (measuring ? 3'd0 : tracking_shift);
    assign step       = (INTEG_WIDTH + 1)'(1 << FRACTION) >> gain_shift;
    assign integ_up   = {1'b0, integ} + step;
    assign integ_down = {1'b0, integ} - step;

    // saturate at both ends of the fine range
    assign integ_slow = (integ_up > {1'b0, INTEG_MAX}) ? INTEG_MAX : integ_up[INTEG_WIDTH-1:0];
    assign integ_fast = integ_down[INTEG_WIDTH] ? '0 : integ_down[INTEG_WIDTH-1:0];

    // first-order delta-sigma on the fraction, as {fine, sigma}
    function automatic logic [INTEG_WIDTH-1:0] dithered(input logic [INTEG_WIDTH-1:0] value,
                                                         input logic [FRACTION-1:0]    residue);
        logic [FRACTION:0] total;
        total    = {1'b0, residue} + {1'b0, value[FRACTION-1:0]};
        dithered = {value[INTEG_WIDTH-1:FRACTION] + FINE_WIDTH'(total[FRACTION]), total[FRACTION-1:0]};
    endfunction

    assign dither_hold   = dithered(integ, sigma);
    assign dither_centre = dithered(centre, sigma);
    assign dither_fast   = dithered(integ_fast, sigma);
    assign dither_slow   = dithered(integ_slow, sigma);

    // The detector captures are launched on the falling edge, and next_state
    // follows from them, so both leave half a reference period. Each
    // candidate is dithered from registered state, and the late bits only
    // select among the results.
    always_comb begin
        integ_next  = integ;
        dither_next = dither_hold;
        if (next_state == BAND || (next_state == FINE && (sequence_state != FINE || band_step))) begin
            integ_next  = {FINE_MID, FRACTION'(0)};
            dither_next = {FINE_MID, sigma};
        end else if (sequence_state == RESET || sequence_state == SETTLE) begin
            integ_next  = {fine_force, FRACTION'(0)};
            dither_next = {fine_force, sigma};
        end else if (sequence_state == FINE && trial_decide) begin
            integ_next  = {search_code, FRACTION'(0)};
            dither_next = {search_code, sigma};
        end else if (next_state == ALIGN && ctrl_force_fine) begin
            integ_next  = {fine_force, FRACTION'(0)};
            dither_next = {fine_force, sigma};
        end else if (gear_step) begin
            integ_next  = centre;
            dither_next = dither_centre;
        end else if (running && decision_m1) begin
            integ_next  = decision_q ? integ_fast : integ_slow;
            dither_next = decision_q ? dither_fast : dither_slow;
        end
    end

    assign running_next = (next_state == ACQUIRE) || (next_state == GEAR) || (next_state == LOCKED);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= {FINE_RESET, FRACTION'(0)};
            sigma <= '0;
            fine  <= FINE_RESET;
        end else begin
            integ <= integ_next;
            sigma <= running_next ? dither_next[FRACTION-1:0] : '0;
            fine  <= running_next ? dither_next[FINE_WIDTH+FRACTION-1:FRACTION] : integ_next[INTEG_WIDTH-1:FRACTION];
        end
    end

    // ---- Offset calibration --------------------------------------------------

    // One accumulator holds the trim, with coarse[3:0] above fine[5:0] and
    // its fraction. A fine code that leaves its range carries into coarse and
    // moves back by the coarse step in fine units, so that the injected edge
    // keeps its place. Downward and upward carries keep a move-back each,
    // step_down and step_up, because the fine step falls along the fine
    // range by a tenth, and a downward carry moves over its bottom and an
    // upward one over its top. Across the middle, where the offset search
    // measures, a step reads up to a code longer than step_down needs and
    // up to two codes shorter than step_up needs.
    //
    // The offset search below bounds both move-backs and leaves them to be
    // measured. A calibration with a written trim, or one switched on in
    // LOCKED, measures one step at its start with the integrator at 1 LSB
    // instead, and both move-backs take it. Whole fine steps, one per
    // block of m = 2 decisions, walk to the balance, which the first block
    // of the other sign marks. Coarse then moves one step toward the side
    // with more fine room, and fine walks back one step a block until the
    // blocks change sign again. Both stops lie within a step past the
    // balance, so a walk that runs against the approach has gone one step
    // too far, and one that runs with it has not.
    //
    // The fine range holds only 1.3 to 2 coarse steps, so from a balance
    // near mid fine the walk can meet the fine end first. That shows only
    // that the step is longer than the walk. The trim then returns to the
    // balance with the reset move-backs, or the walk plus one where that is
    // longer. The reset values come from the trim lines' ratio at the three
    // corners (44 to 47 codes down, 45 to 49 up).
    //
    // A move-back not yet measured is measured at the first carry of its
    // direction, where the balance lies within a fine step of the end. That
    // walk starts from the fine code that the carry left and runs over the
    // whole fine range. With the estimate G and k steps walked, a walk that
    // adds to the move-back finds G + k - 1, and one that takes from it
    // finds G - k.
    typedef enum logic [1:0] {
        CAL_BALANCE = 2'd0,
        CAL_SETTLE  = 2'd1,
        CAL_WALK    = 2'd2,
        CAL_TRACK   = 2'd3
    } cal_phase_t;

    logic [3:0]            trim_coarse;
    logic [TRIM_WIDTH-1:0] trim_fine;
    logic [5:0]            step_down;
    logic [5:0]            step_up;
    logic                  down_exact;
    logic                  up_exact;
    logic [5:0]            coarse_step;
    logic [5:0]            carry_step;
    logic [5:0]            trim_code;
    logic                  step_measured;
    cal_phase_t            cal_phase;
    logic                  cal_run;
    logic                  cal_armed;
    logic [4:0]            block_count;
    logic [4:0]            block_ones;
    logic                  block_end;
    logic                  block_down;
    logic                  block_valid;
    logic                  block_last;
    logic                  walk_down;
    logic                  walk_end;
    logic                  approach_down;
    logic [5:0]            walk_count;
    logic [5:0]            walk_start;
    logic                  step_exact;
    logic                  carry_walk;
    logic                  carry_up;
    logic                  walk_first;
    logic                  first_end;
    logic                  end_met;
    logic                  walk_more;
    logic signed [11:0]    step_walked;
    logic signed [11:0]    step_fixed;
    logic [TRIM_WIDTH-1:0] drift_mark;
    logic                  mark_valid;
    logic [3:0]            mark_blocks;
    logic signed [TRIM_WIDTH+1:0] drift_block;
    logic                  drift_valid;
    logic signed [TRIM_WIDTH+1:0] drift_rate;
    logic signed [TRIM_WIDTH+5:0] drift_sum;
    logic signed [TRIM_WIDTH+5:0] drift_total;
    logic signed [TRIM_WIDTH+5:0] block_wide;
    logic signed [TRIM_WIDTH+5:0] rate_wide;
    logic signed [TRIM_WIDTH+5:0] drift_lead;
    logic signed [TRIM_WIDTH+5:0] drift_round;
    logic signed [11:0]    drift_codes;
    logic [5:0]            step_carry;
    logic [5:0]            walk_down_guess;
    logic [5:0]            walk_up_guess;
    logic [5:0]            walk_step;
    logic                  carry_measure;
    logic                  late_sample;
    logic [TRIM_WIDTH+1:0] trim_sum;
    logic [TRIM_WIDTH+1:0] trim_delta;
    logic [TRIM_WIDTH+1:0] sum_up;
    logic [TRIM_WIDTH+1:0] sum_down;
    logic [TRIM_WIDTH+3:0] moved_up;
    logic [TRIM_WIDTH+3:0] moved_down;
    logic                  trim_move;
    logic                  trim_up;
    logic                  trim_borrow;
    logic                  trim_carry;
    logic [4:0]            ones_counted;
    logic [3:0]            coarse_next;
    logic [TRIM_WIDTH-1:0] fine_next;
    logic                  at_top;
    logic                  at_bottom;
    logic                  outward;
    logic [6:0]            outward_count;
    logic                  end_fail;
    logic                  attempt_active;
    logic [3:0]            attempt_reversals;
    logic                  attempt_last_valid;
    logic                  attempt_last;
    logic [9:0]            attempt_timer;
    logic                  attempt_failures;
    logic                  attempt_timeout;
    logic                  attempt_fail;
    logic                  attempt_reversal;

    assign cal_run     = (sequence_state == LOCKED) && ctrl_mode && ctrl_cal_en && !cal_fail_flag;
    assign measuring   = cal_run && (cal_phase != CAL_TRACK) && !carry_walk;
    assign late_sample = !decision_q;

    assign trim_code = trim_fine[TRIM_WIDTH-1:TRIM_FRACTION];
    assign walk_end  = walk_down ? (trim_code == 6'd0) : (trim_code == 6'd63);
    assign first_end = block_down ? (trim_code == 6'd0) : (trim_code == 6'd63);
    assign end_met   = walk_end && (block_down == walk_down);

    // report view and both measured
    assign coarse_step = step_down;
    assign step_exact  = down_exact && up_exact;

    // the step found by a walk after a carry
    assign carry_step = carry_up ? step_up : step_down;
    assign walk_more  = (walk_down == carry_up);
    assign step_walked = walk_more ? 12'(carry_step) + 12'(walk_count) - 12'sd1 : 12'(carry_step) - 12'(walk_count);

    // The balance goes on drifting while the walk runs, so the walk finds
    // it where the drift has taken it. The trim's move over the last whole
    // 16 blocks of tracking with no carry gives the drift a block, and the
    // walk's result is corrected by it for every block from the carry to
    // the middle of the last block's counted decisions. A shorter window
    // reads the drift in whole fine steps, as the trim dithers across them.
    assign block_wide  = {{4{drift_block[TRIM_WIDTH+1]}}, drift_block};
    assign rate_wide   = {{4{drift_rate[TRIM_WIDTH+1]}}, drift_rate};
    assign drift_lead  = -(block_wide >>> 2);
    assign drift_total = drift_sum + rate_wide;
    assign drift_round = (drift_total + (TRIM_WIDTH + 6)'(1 << (TRIM_FRACTION - 1))) >>> TRIM_FRACTION;
    assign drift_codes = drift_round[11:0];
    assign step_fixed  = carry_up ? step_walked + drift_codes : step_walked - drift_codes;
    assign step_carry  = (step_fixed < 12'sd1) ? 6'd1 : (step_fixed > 12'sd63) ? 6'd63 : step_fixed[5:0];

    // move-back past a lower bound: the reset value or the bound plus one
    function automatic logic [5:0] guessed_step(input logic [5:0] lower, input logic [5:0] reset_value);
        guessed_step = (lower >= reset_value) ? ((lower == 6'd63) ? 6'd63 : lower + 1'b1) : reset_value;
    endfunction

    // move-back from a step measured across the middle, within [low, high]
    function automatic logic [5:0] bounded_step(input logic [6:0] low, input logic [6:0] high,
                                                input logic [5:0] reset_value);
        logic [6:0] value;
        value = (7'(reset_value) < low) ? low : (7'(reset_value) > high) ? high : 7'(reset_value);
        bounded_step = (value == 7'd0) ? 6'd1 : (value > 7'd63) ? 6'd63 : value[5:0];
    endfunction

    // the step of a walk from the balance, which overshoots by one against
    // the approach, and the guesses after one that met the fine end
    assign walk_step       = (walk_down == approach_down || walk_count < 6'd2)
                           ? ((walk_count == 6'd0) ? 6'd1 : walk_count) : walk_count - 1'b1;
    assign walk_down_guess = guessed_step(walk_count, STEP_DOWN_RESET);
    assign walk_up_guess   = guessed_step(walk_count, STEP_UP_RESET);

    // blocks of m = 2 decisions
    assign block_end  = cal_run && capture_m2 && (block_count == 5'(BLOCK_LENGTH - 1));
    assign ones_counted = block_ones + 5'd1;
    assign block_down   = decision_q ? (ones_counted >= 5'd8) : (block_ones >= 5'd8);

    // one whole fine step a block while measuring, a fraction a decision after
    always_comb begin
        trim_move = 1'b0;
        trim_up   = 1'b0;
        if (cal_run && capture_m2) begin
            case (cal_phase)
                CAL_BALANCE: if (block_end && !(block_valid && block_down != block_last)) begin
                    trim_move = 1'b1;
                    trim_up   = !block_down;
                end
                CAL_WALK: if (block_end && (walk_first ? !first_end : (block_down == walk_down && !walk_end))) begin
                    trim_move = 1'b1;
                    trim_up   = !block_down;
                end
                CAL_TRACK: begin
                    trim_move = 1'b1;
                    trim_up   = late_sample;
                end
                default: ;
            endcase
        end
    end

    // Both moves are formed from registered state alone. The decision comes
    // from the falling edge and leaves half a reference period, so it only
    // selects between finished results.
    assign trim_delta = (cal_phase != CAL_TRACK) ? (TRIM_WIDTH + 2)'(1 << TRIM_FRACTION)
                      : (TRIM_WIDTH + 2)'(1 << (TRIM_FRACTION - TRIM_STEP_SHIFT)) >> tracking_shift;
    assign sum_up     = {2'b00, trim_fine} + trim_delta;
    assign sum_down   = {2'b00, trim_fine} - trim_delta;
    assign trim_sum   = trim_up ? sum_up : sum_down;

    // every m = 2 decision counts at a common end, whole-step phases too
    assign at_top    = (trim_coarse == 4'd15) && (trim_fine == TRIM_MAX);
    assign at_bottom = (trim_coarse == 4'd0) && (trim_fine == '0);
    assign outward   = cal_run && capture_m2 && ((at_top && late_sample) || (at_bottom && !late_sample));
    assign end_fail  = outward && (outward_count == 7'd63);

    // carry into coarse with the fine move-back, or saturate at the ends
    assign trim_borrow = trim_sum[TRIM_WIDTH+1];
    assign trim_carry  = trim_sum[TRIM_WIDTH];

    assign carry_measure = cal_phase == CAL_TRACK && trim_move
                        && ((trim_carry && !trim_borrow && trim_coarse != 4'd15 && !up_exact)
                         || (trim_borrow && trim_coarse != 4'd0 && !down_exact));

    // {coarse, fine} after a move to sum
    function automatic logic [TRIM_WIDTH+3:0] moved(input logic [TRIM_WIDTH+1:0] sum,
                                                    input logic [3:0]            level,
                                                    input logic [5:0]            down,
                                                    input logic [5:0]            up);
        if (sum[TRIM_WIDTH+1])
            moved = (level != 4'd0) ? {level - 1'b1, TRIM_WIDTH'(sum + {down, TRIM_FRACTION'(0)})}
                                    : {level, TRIM_WIDTH'(0)};
        else if (sum[TRIM_WIDTH])
            moved = (level != 4'd15) ? {level + 1'b1, TRIM_WIDTH'(sum - {up, TRIM_FRACTION'(0)})}
                                     : {level, TRIM_MAX};
        else
            moved = {level, TRIM_WIDTH'(sum)};
    endfunction

    assign moved_up   = moved(sum_up, trim_coarse, step_down, step_up);
    assign moved_down = moved(sum_down, trim_coarse, step_down, step_up);

    always_comb begin
        coarse_next = trim_coarse;
        fine_next   = trim_fine;
        if (trim_move)
            {coarse_next, fine_next} = trim_up ? moved_up : moved_down;
    end

    // ---- Offset search -------------------------------------------------------

    // Before the first calibration the trim is set by successive
    // approximation on restart edges. The ring stands under hold, so every
    // reference edge restarts it and the detector reads the path offset
    // alone, whatever the ring's frequency. A trial code is set at one
    // edge, restarts the ring at the next and is decided at the one after.
    // Trials 0 to 3 find coarse with fine at mid, 4 to 9 find fine, and 10
    // to 15 find fine again a coarse step toward more fine room. The two
    // balances give the coarse step in fine codes. Half-rate windows then
    // open within a few fine steps of the balance instead of 2|tau| off.
    logic [3:0]  offset_trial;
    logic        offset_decide;
    logic        offset_keep;
    logic [2:0]  offset_bit;
    logic [3:0]  offset_coarse;
    logic [5:0]  offset_fine;
    logic [5:0]  fine_kept;
    logic [5:0]  fine_cleared;
    logic [5:0]  offset_balance;
    logic        offset_up;
    logic        offset_first;
    logic        offset_second;
    logic [5:0]  offset_down;
    logic [5:0]  offset_up_step;

    assign offset_pending = ctrl_mode && ctrl_cal_en && !cal_fail_flag && !offset_found;
    assign offset_trial   = timer[4:1];
    assign offset_decide  = (sequence_state == OFFSET) && timer[0];
    assign offset_done    = offset_decide && (offset_trial == 4'd15);

    // an early reference at the restart edge needs more delay
    assign offset_keep = capture_q;
    assign offset_bit  = (offset_trial < 4'd10) ? 3'(4'd9 - offset_trial) : 3'(4'd15 - offset_trial);

    always_comb begin
        offset_coarse = trim_coarse;
        if (!offset_keep)
            offset_coarse[2'(4'd3 - offset_trial)] = 1'b0;
        if (offset_trial < 4'd3)
            offset_coarse[2'(4'd2 - offset_trial)] = 1'b1;
    end

    always_comb begin
        fine_kept = trim_code;
        if (offset_bit != 3'd0)
            fine_kept[offset_bit - 1'b1] = 1'b1;
        fine_cleared             = fine_kept;
        fine_cleared[offset_bit] = 1'b0;
    end

    assign offset_fine = offset_keep ? fine_kept : fine_cleared;

    // A balance at fine 0 or 63 may lie beyond the fine range, and then
    // bounds the step from below only. The move-backs are then guessed as
    // after a short walk. Coarse is found with fine at mid, so the first
    // balance can lie up to a step above it, and the second then takes its
    // place.
    function automatic logic [11:0] offset_steps(input logic [5:0] fine_code,
                                                 input logic [5:0] balance,
                                                 input logic       up_side);
        logic       first;
        logic       exact;
        logic [5:0] lower;
        logic [6:0] span;
        logic [6:0] length;
        first  = !up_side || (balance != 6'd63);
        exact  = first && (up_side ? (fine_code != 6'd0) : (fine_code != 6'd63));
        lower  = !first  ? 6'd63 - fine_code
               : up_side ? balance : 6'd63 - balance;
        span   = up_side ? 7'(balance) - 7'(fine_code) : 7'(fine_code) - 7'(balance);
        length = (span[6] || span == 7'd0) ? 7'd1 : span;
        offset_steps = exact ? {bounded_step(length - 7'd1, length + 7'd1, STEP_DOWN_RESET),
                                bounded_step(length, length + 7'd2, STEP_UP_RESET)}
                             : {guessed_step(lower, STEP_DOWN_RESET), guessed_step(lower, STEP_UP_RESET)};
    endfunction

    assign offset_first  = !offset_up || (offset_balance != 6'd63);
    assign offset_second = offset_up ? (offset_fine != 6'd0) : (offset_fine != 6'd63);

    // The detector bit comes from the falling edge, so the move-backs of
    // both outcomes are formed ahead of it.
    assign {offset_down, offset_up_step} = offset_keep ? offset_steps(fine_kept, offset_balance, offset_up)
                                                       : offset_steps(fine_cleared, offset_balance, offset_up);

    // An attempt starts at ALIGN and converges after CAL_REVERSALS reversals
    // of the m = 2 decisions. It fails when loss of lock ends it first, or
    // when the lock flag has not risen LOCK_TIMEOUT cycles after its start,
    // wherever the sequencer stands then. A loop that never reaches LOCKED
    // must fail in this way, and the next attempt starts at the time-out.
    assign cal_armed        = ctrl_mode && ctrl_cal_en && !cal_fail_flag;
    assign attempt_reversal = cal_run && capture_m2 && attempt_last_valid && (decision_q != attempt_last);
    assign attempt_timeout  = !locked_flag && attempt_timer == 10'(LOCK_TIMEOUT - 1);
    assign attempt_fail     = attempt_active && !attempt_converged
                           && ((sequence_state == LOCKED && loss) || attempt_timeout);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_coarse        <= COARSE_RESET;
            trim_fine          <= {TRIM_RESET, TRIM_FRACTION'(0)};
            step_down          <= STEP_DOWN_RESET;
            step_up            <= STEP_UP_RESET;
            step_measured      <= 1'b0;
            cal_phase          <= CAL_BALANCE;
            cal_fail_flag      <= 1'b0;
            block_count        <= 5'd0;
            block_ones         <= 5'd0;
            block_valid        <= 1'b0;
            block_last         <= 1'b0;
            walk_down          <= 1'b0;
            approach_down      <= 1'b0;
            walk_count         <= 6'd0;
            walk_start         <= 6'd0;
            down_exact         <= 1'b0;
            up_exact           <= 1'b0;
            carry_walk         <= 1'b0;
            carry_up           <= 1'b0;
            drift_mark         <= '0;
            mark_valid         <= 1'b0;
            mark_blocks        <= 4'd0;
            drift_block        <= '0;
            drift_valid        <= 1'b0;
            drift_rate         <= '0;
            drift_sum          <= '0;
            walk_first         <= 1'b0;
            outward_count      <= 7'd0;
            attempt_active     <= 1'b0;
            attempt_converged  <= 1'b0;
            attempt_reversals  <= 4'd0;
            attempt_last_valid <= 1'b0;
            attempt_last       <= 1'b0;
            attempt_timer      <= 10'd0;
            attempt_failures   <= 1'b0;
            offset_found       <= 1'b0;
            offset_balance     <= 6'd0;
            offset_up          <= 1'b0;
        end else begin
            // trim moves, the offset search and register writes
            if (write_trim) begin
                trim_coarse  <= wdata[9:6];
                trim_fine    <= {wdata[5:0], TRIM_FRACTION'(0)};
                offset_found <= 1'b1;
            end else if (next_state == OFFSET && sequence_state != OFFSET) begin
                trim_coarse <= 4'b1000;
                trim_fine   <= {6'd32, TRIM_FRACTION'(0)};
            end else if (offset_decide && offset_trial < 4'd4) begin
                trim_coarse <= offset_coarse;
            end else if (offset_decide && offset_trial == 4'd9) begin
                offset_balance <= offset_fine;
                offset_up      <= trim_coarse != 4'd15;
                trim_coarse    <= (trim_coarse != 4'd15) ? trim_coarse + 1'b1 : trim_coarse - 1'b1;
                trim_fine      <= {6'd32, TRIM_FRACTION'(0)};
            end else if (offset_done && !offset_first && offset_second) begin
                trim_fine    <= {offset_fine, TRIM_FRACTION'(0)};
                offset_found <= 1'b1;
            end else if (offset_done) begin
                trim_coarse  <= offset_up ? trim_coarse - 1'b1 : trim_coarse + 1'b1;
                trim_fine    <= {offset_balance, TRIM_FRACTION'(0)};
                offset_found <= 1'b1;
            end else if (offset_decide) begin
                trim_fine <= {offset_fine, TRIM_FRACTION'(0)};
            end else begin
                trim_coarse <= coarse_next;
                trim_fine   <= fine_next;
            end

            // failure at a common end
            if (!cal_run || (capture_m2 && !outward))
                outward_count <= 7'd0;
            else if (outward)
                outward_count <= outward_count + 1'b1;
            if (end_fail)
                cal_fail_flag <= 1'b1;

            // blocks
            if (!cal_run) begin
                block_count <= 5'd0;
                block_ones  <= 5'd0;
            end else if (carry_measure) begin
                block_count <= 5'd0;
                block_ones  <= 5'd0;
            end else if (capture_m2) begin
                block_count <= block_count + 1'b1;
                if (block_end)
                    block_ones <= 5'd0;
                else if (block_count >= 5'(BLOCK_SKIP) && decision_q)
                    block_ones <= block_ones + 1'b1;
            end

            // coarse-step measurement
            if (!cal_run) begin
                cal_phase   <= cal_phase_t'(step_measured ? CAL_TRACK : CAL_BALANCE);
                block_valid <= 1'b0;
            end else if (block_end) begin
                block_valid <= 1'b1;
                block_last  <= block_down;
                case (cal_phase)
                    CAL_BALANCE: if (block_valid && block_down != block_last) begin
                        // coarse toward more delay when fine has room to walk down
                        walk_count    <= 6'd0;
                        walk_start    <= trim_code;
                        carry_walk    <= 1'b0;
                        walk_first    <= 1'b0;
                        approach_down <= block_last;
                        cal_phase     <= CAL_SETTLE;
                        walk_down  <= (trim_fine[TRIM_WIDTH-1] || trim_coarse == 4'd0) && trim_coarse != 4'd15;
                        trim_coarse <= ((trim_fine[TRIM_WIDTH-1] || trim_coarse == 4'd0) && trim_coarse != 4'd15)
                                     ? trim_coarse + 1'b1 : trim_coarse - 1'b1;
                    end
                    CAL_SETTLE:
                        cal_phase <= CAL_WALK;
                    CAL_WALK: if (walk_first) begin
                        // the first block after a carry sets the direction
                        walk_first <= 1'b0;
                        walk_down  <= block_down;
                        walk_count <= 6'd1;
                        if (first_end) begin
                            if (carry_up) begin
                                step_up  <= (block_down == carry_up) ? 6'd63 : 6'd1;
                                up_exact <= 1'b1;
                            end else begin
                                step_down  <= (block_down == carry_up) ? 6'd63 : 6'd1;
                                down_exact <= 1'b1;
                            end
                            cal_phase <= CAL_TRACK;
                        end
                    end else if (carry_walk) begin
                        if (block_down != walk_down || walk_end) begin
                            if (carry_up) begin
                                step_up  <= end_met ? (walk_more ? 6'd63 : 6'd1) : step_carry;
                                up_exact <= 1'b1;
                            end else begin
                                step_down  <= end_met ? (walk_more ? 6'd63 : 6'd1) : step_carry;
                                down_exact <= 1'b1;
                            end
                            cal_phase <= CAL_TRACK;
                        end else
                            walk_count <= walk_count + 1'b1;
                    end else if (end_met) begin
                        // back to the balance with a guess
                        trim_coarse   <= walk_down ? trim_coarse - 1'b1 : trim_coarse + 1'b1;
                        trim_fine     <= {walk_start, TRIM_FRACTION'(0)};
                        step_down     <= walk_down_guess;
                        step_up       <= walk_up_guess;
                        step_measured <= 1'b1;
                        cal_phase     <= CAL_TRACK;
                    end else if (block_down != walk_down) begin
                        step_down     <= walk_step;
                        step_up       <= walk_step;
                        down_exact    <= 1'b1;
                        up_exact      <= 1'b1;
                        step_measured <= 1'b1;
                        cal_phase     <= CAL_TRACK;
                    end else
                        walk_count <= walk_count + 1'b1;
                    default: ;
                endcase
            end

            // move-backs bounded by the two balances of the offset search
            if (offset_done) begin
                step_measured <= 1'b1;
                down_exact    <= 1'b0;
                up_exact      <= 1'b0;
                step_down     <= offset_down;
                step_up       <= offset_up_step;
            end

            // drift a block while tracking, and its sum over a carry walk
            if (!cal_run || (trim_move && coarse_next != trim_coarse)) begin
                mark_valid  <= 1'b0;
                drift_valid <= drift_valid && cal_run;
            end else if (block_end && cal_phase == CAL_TRACK) begin
                mark_blocks <= mark_valid ? mark_blocks + 1'b1 : 4'd0;
                mark_valid  <= 1'b1;
                if (!mark_valid || mark_blocks == 4'd15)
                    drift_mark <= trim_fine;
                if (mark_valid && mark_blocks == 4'd15) begin
                    drift_block <= $signed((TRIM_WIDTH + 2)'(trim_fine) - (TRIM_WIDTH + 2)'(drift_mark)) >>> 4;
                    drift_valid <= 1'b1;
                end
            end
            if (cal_run && carry_measure) begin
                drift_rate <= drift_valid ? drift_block : '0;
                drift_sum  <= drift_valid ? drift_lead : '0;
            end else if (block_end && carry_walk)
                drift_sum <= drift_total;

            // a carry with a guessed step starts its measurement
            if (cal_run && carry_measure) begin
                carry_walk <= 1'b1;
                carry_up   <= !trim_borrow;
                walk_first <= 1'b1;
                walk_count <= 6'd0;
                cal_phase  <= CAL_SETTLE;
            end

            // attempts
            if (!cal_armed || sequence_state == RESET)
                attempt_active <= 1'b0;
            else if (sequence_state == ALIGN) begin
                attempt_active     <= 1'b1;
                attempt_converged  <= 1'b0;
                attempt_reversals  <= 4'd0;
                attempt_last_valid <= 1'b0;
                attempt_timer      <= 10'd0;
            end else if (attempt_fail) begin
                attempt_active     <= !(sequence_state == LOCKED && loss);
                attempt_reversals  <= 4'd0;
                attempt_last_valid <= 1'b0;
                attempt_timer      <= 10'd0;
            end else if (attempt_active) begin
                if (!locked_flag && attempt_timer != 10'(LOCK_TIMEOUT - 1))
                    attempt_timer <= attempt_timer + 1'b1;
                if (cal_run && capture_m2 && cal_phase == CAL_TRACK) begin
                    attempt_last_valid <= 1'b1;
                    attempt_last       <= decision_q;
                end
                if (attempt_reversal && cal_phase == CAL_TRACK && !attempt_converged) begin
                    attempt_reversals <= attempt_reversals + 1'b1;
                    if (attempt_reversals == 4'(CAL_REVERSALS - 1)) begin
                        attempt_converged <= 1'b1;
                        attempt_failures  <= 1'b0;
                    end
                end
            end
            if (attempt_fail) begin
                attempt_failures <= 1'b1;
                if (attempt_failures)
                    cal_fail_flag <= 1'b1;
            end
        end
    end

    assign cal_fail = cal_fail_flag;

    // delay-line codes on the falling edge
    localparam logic [6:0] THERMOMETER_RESET = 7'((8'd1 << TRIM_RESET[5:3]) - 8'd1);

    logic [6:0] thermometer;

    for (genvar i = 0; i < 7; i++) begin : thermometer_bits
        assign thermometer[i] = (trim_code[5:3] > 3'(i));
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= COARSE_RESET;
            dtc_b  <= TRIM_RESET[2:0];
            dtc_u  <= THERMOMETER_RESET;
        end else begin
            coarse <= trim_coarse;
            dtc_b  <= trim_code[2:0];
            dtc_u  <= thermometer;
        end
    end

    // ---- Self-test -----------------------------------------------------------

    // The window counts divider edges and m = 1 decisions over 1,024 cycles.
    // Beyond 0.2% of 1,024 edges means more than 2 edges off.
    logic                   bist_running;
    logic                   bist_done;
    logic                   bist_freq_error;
    logic                   bist_phase_error;
    logic [9:0]             bist_timer;
    logic [COUNT_WIDTH-1:0] bist_start_count;
    logic [15:0]            bist_count;
    logic [10:0]            bist_decisions;
    logic [10:0]            bist_ones;
    logic [10:0]            bist_decisions_next;
    logic [10:0]            bist_ones_next;
    logic                   bist_counted;
    logic                   bist_share_error;
    logic [COUNT_WIDTH-1:0] bist_edges;
    logic                   bist_end;

    assign bist_decisions_next = bist_decisions + 11'(decision_m1);
    // capture_q comes from the falling edge, so it selects between finished
    // counts and checks.
    function automatic logic share_error(input logic [10:0] ones, input logic [10:0] decisions);
        share_error = (14'(ones) * 14'd5 < 14'(decisions) * 14'd2)
                   || (14'(ones) * 14'd5 > 14'(decisions) * 14'd3);
    endfunction

    assign bist_counted        = decision_m1 && capture_q;
    assign bist_ones_next      = bist_counted ? bist_ones + 11'd1 : bist_ones;
    assign bist_share_error    = bist_counted ? share_error(bist_ones + 11'd1, bist_decisions_next)
                                              : share_error(bist_ones, bist_decisions_next);
    assign bist_edges          = div_count - bist_start_count;
    assign bist_end            = bist_running && (bist_timer == 10'(BIST_WINDOW - 1));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bist_running     <= 1'b0;
            bist_done        <= 1'b0;
            bist_freq_error  <= 1'b0;
            bist_phase_error <= 1'b0;
            bist_timer       <= 10'd0;
            bist_start_count <= '0;
            bist_count       <= 16'd0;
            bist_decisions   <= 11'd0;
            bist_ones        <= 11'd0;
        end else if (write_ctrl && wdata[11] && !bist_running) begin
            bist_running     <= 1'b1;
            bist_done        <= 1'b0;
            bist_freq_error  <= 1'b0;
            bist_phase_error <= 1'b0;
            bist_timer       <= 10'd0;
            bist_start_count <= div_count;
            bist_decisions   <= 11'd0;
            bist_ones        <= 11'd0;
        end else if (bist_running) begin
            bist_timer     <= bist_timer + 1'b1;
            bist_decisions <= bist_decisions_next;
            bist_ones      <= bist_ones_next;
            if (bist_end) begin
                bist_running     <= 1'b0;
                bist_done        <= 1'b1;
                bist_count       <= 16'(bist_edges);
                bist_freq_error  <= (bist_edges < COUNT_WIDTH'(BIST_WINDOW - 2))
                                 || (bist_edges > COUNT_WIDTH'(BIST_WINDOW + 2));
                bist_phase_error <= (bist_decisions_next == 11'd0) || bist_share_error;
            end
        end
    end

    // ---- Register read -------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= 16'd0;
        else begin
            case (addr)
                4'd0:    rdata <= {1'b0, ctrl_tracking, bist_running, ctrl_force_fine, ctrl_force_band,
                                   ctrl_cal_en, ctrl_mode, ctrl_ratio, ctrl_enable};
                4'd1:    rdata <= {4'd0, sequence_state, 1'b0, bist_phase_error, bist_freq_error, bist_done,
                                   range_error, cal_fail_flag, loss_flag, locked_flag};
                4'd2:    rdata <= {12'd0, band};
                4'd3:    rdata <= 16'(fine);
                4'd4:    rdata <= {6'd0, trim_coarse, trim_code};
                4'd5:    rdata <= bist_count;
                4'd6:    rdata <= {5'd0, bist_ones};
                default: rdata <= 16'd0;
            endcase
        end
    end

endmodule
