// -----------------------------------------------------------------------------
// khoris_ctrl.sv    MDLL sequencer and bang-bang integrator
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module khoris_ctrl #(
    parameter int unsigned RESET_CYCLES = 4,
    parameter logic [8:0]  FINE_RESET   = 9'd256,
    parameter logic [3:0]  BAND_RESET   = 4'd8,
    parameter logic [3:0]  COARSE_RESET = 4'd8,
    parameter logic [5:0]  TRIM_RESET   = 6'd32
) (
    input  logic       ref_clk,
    input  logic       reset_n,

    input  logic       bbpd_q,
    input  logic       early,
    input  logic       late,
    input  logic       div,

    input  logic [8:0] fine_preset,
    input  logic [3:0] band_preset,
    input  logic [3:0] coarse_preset,
    input  logic [5:0] trim_fine_preset,
    input  logic [2:0] gain_shift,
    input  logic [3:0] gear_hits,

    output logic [8:0] fine,
    output logic [3:0] band,
    output logic [3:0] coarse,
    output logic [2:0] dtc_b,
    output logic [6:0] dtc_u,
    output logic       inj_en,
    output logic       hold,
    output logic       div_rst,
    output logic [3:0] state
);

    // ---- Constants -----------------------------------------------------------

    // State codes follow the order of the start-up sequence, so that the
    // states added later (SETTLE, BAND, FINE, GEAR, LOCKED) keep these values.
    typedef enum logic [3:0] {
        RESET   = 4'd0,
        ALIGN   = 4'd4,
        ACQUIRE = 4'd5,
        GEAR    = 4'd6,
        LOCKED  = 4'd7
    } state_t;

    localparam int FRACTION    = 6;
    localparam int INTEG_WIDTH = 9 + FRACTION;
    localparam int COUNT_WIDTH = $clog2(RESET_CYCLES + 1);

    localparam logic [INTEG_WIDTH-1:0] INTEG_MAX  = INTEG_WIDTH'(511) << FRACTION;

    if (RESET_CYCLES < 1) begin : reset_cycles_check
        $error("RESET_CYCLES must be at least 1");
    end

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
    // falling edge first.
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

    // At a rising edge the falling-edge captures describe the edge before it,
    // and they form an m = 1 sample when the edge before that was injected
    // (bit 1 of the history, read before this edge updates it). The edge that
    // restarts the ring after ALIGN counts as injected through released. hold
    // cannot mark it, because hold is also high on every edge of RESET and
    // ALIGN while the ring stands still.
    logic [1:0] injected;
    logic       capture_m1;
    logic       released;

    assign capture_m1 = injected[1];

    // The integrator takes capture_q itself at the rising edge, so only the
    // window-miss bits get rising-edge samples here.
    logic sample_early;
    logic sample_late;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            injected     <= 2'b00;
            sample_early <= 1'b0;
            sample_late  <= 1'b0;
        end else begin
            injected     <= {injected[0], inj_en | released};
            sample_early <= capture_early;
            sample_late  <= capture_late;
        end
    end

    // ---- Sequencer -----------------------------------------------------------

    // A window hit is an m = 1 sample with neither miss latch set. ACQUIRE
    // ends after gear_hits hits in a row, and GEAR halves the gain after
    // every further gear_hits hits. The halving that reaches gain_shift
    // enters LOCKED at once. A miss restarts the count.
    state_t                 sequence_state;
    logic [COUNT_WIDTH-1:0] reset_count;
    logic [3:0]             hit_count;
    logic [2:0]             shift;
    logic [2:0]             tracking_shift;
    logic                   hit;
    logic                   miss;
    logic                   hits_done;

    // Codes above 6 act as 6, the smallest gain that the fraction holds.
    assign tracking_shift = (gain_shift > 3'd6) ? 3'd6 : gain_shift;
    assign miss           = capture_m1 & (capture_early | capture_late);
    assign hit            = capture_m1 & ~capture_early & ~capture_late;
    assign hits_done      = hit & (hit_count + 1'b1 >= gear_hits);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sequence_state <= RESET;
            reset_count    <= '0;
            hit_count      <= '0;
            shift          <= '0;
            inj_en         <= 1'b0;
        end else begin
            case (sequence_state)
                RESET: begin
                    if (reset_count == COUNT_WIDTH'(RESET_CYCLES - 1))
                        sequence_state <= ALIGN;
                    else
                        reset_count    <= reset_count + 1'b1;
                end
                ALIGN: begin
                    sequence_state <= ACQUIRE;
                    inj_en         <= 1'b1;
                end
                ACQUIRE, GEAR: begin
                    if (miss)
                        hit_count <= '0;
                    else if (hits_done) begin
                        hit_count <= '0;
                        if (shift < tracking_shift)
                            shift <= shift + 1'b1;
                        if (shift + 1'b1 >= tracking_shift)
                            sequence_state <= LOCKED;
                        else
                            sequence_state <= GEAR;
                    end else if (hit)
                        hit_count <= hit_count + 1'b1;
                end
                default: ;
            endcase
        end
    end

    assign state = sequence_state;

    // The ring and the divider are held from reset. The reference reaches
    // the multiplexer about 1 ns after the logic sees it, and the ring runs
    // under hold while the reference there is high. The divider is therefore
    // let go at the rising edge that ends ALIGN, when the ring has stood for
    // half a period and the restart edge is still on its way. hold is let go
    // at the next falling edge, once that edge has restarted the ring: a ring
    // released earlier starts from its own standing state.
    logic hold_q;
    logic div_rst_q;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            released <= 1'b0;
            hold_q   <= 1'b1;
        end else begin
            released <= (sequence_state == ALIGN);
            hold_q   <= (sequence_state == RESET) || (sequence_state == ALIGN);
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) div_rst_q <= 1'b1;
        else        div_rst_q <= (sequence_state == RESET);
    end

    assign hold    = hold_q;
    assign div_rst = div_rst_q;

    // ---- Bang-bang integrator ------------------------------------------------

    logic [INTEG_WIDTH-1:0] integ;
    logic [INTEG_WIDTH-1:0] integ_next;
    logic [FRACTION-1:0]    sigma;
    logic [FRACTION:0]      sigma_sum;
    logic [INTEG_WIDTH:0]   step;
    logic [INTEG_WIDTH:0]   integ_up;
    logic [INTEG_WIDTH:0]   integ_down;
    logic [INTEG_WIDTH-1:0] integ_slow;
    logic [INTEG_WIDTH-1:0] integ_fast;

    assign step       = (INTEG_WIDTH + 1)'(1 << FRACTION) >> shift;
    assign integ_up   = {1'b0, integ} + step;
    assign integ_down = {1'b0, integ} - step;

    // saturate at 0 and 511
    assign integ_slow = (integ_up > {1'b0, INTEG_MAX}) ? INTEG_MAX : integ_up[INTEG_WIDTH-1:0];
    assign integ_fast = integ_down[INTEG_WIDTH] ? '0 : integ_down[INTEG_WIDTH-1:0];

    // capture_q is launched on the falling edge, so the path through this
    // select and the delta-sigma adders into fine has half a reference period.
    always_comb begin
        integ_next = integ;
        if (sequence_state == RESET)
            integ_next = {fine_preset, FRACTION'(0)};
        else if ((sequence_state == ACQUIRE || sequence_state == GEAR || sequence_state == LOCKED) && capture_m1)
            integ_next = capture_q ? integ_fast : integ_slow;
    end

    // first-order delta-sigma on the fraction
    assign sigma_sum = {1'b0, sigma} + {1'b0, integ_next[FRACTION-1:0]};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= {FINE_RESET, FRACTION'(0)};
            sigma <= '0;
            fine  <= FINE_RESET;
        end else begin
            integ <= integ_next;
            sigma <= (sequence_state == RESET) ? '0 : sigma_sum[FRACTION-1:0];
            fine  <= integ_next[INTEG_WIDTH-1:FRACTION] + sigma_sum[FRACTION];
        end
    end

    // ---- Band and trim codes -------------------------------------------------

    logic [3:0] trim_coarse;
    logic [5:0] trim_fine;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band        <= BAND_RESET;
            trim_coarse <= COARSE_RESET;
            trim_fine   <= TRIM_RESET;
        end else if (sequence_state == RESET) begin
            band        <= band_preset;
            trim_coarse <= coarse_preset;
            trim_fine   <= trim_fine_preset;
        end
    end

    // delay-line codes on the falling edge
    localparam logic [6:0] THERMOMETER_RESET = 7'((8'd1 << TRIM_RESET[5:3]) - 8'd1);

    logic [6:0] thermometer;

    for (genvar i = 0; i < 7; i++) begin : thermometer_bits
        assign thermometer[i] = (trim_fine[5:3] > 3'(i));
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= COARSE_RESET;
            dtc_b  <= TRIM_RESET[2:0];
            dtc_u  <= THERMOMETER_RESET;
        end else begin
            coarse <= trim_coarse;
            dtc_b  <= trim_fine[2:0];
            dtc_u  <= thermometer;
        end
    end

endmodule
