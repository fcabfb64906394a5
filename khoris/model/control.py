# -----------------------------------------------------------------------------
# control.py    behavioural sequencer, integrator and offset loop
# -----------------------------------------------------------------------------

import dataclasses
import math

from .plant import Codes

# ---- Sequence constants ------------------------------------------------------

RESET_CYCLES        = 4
SETTLE_CYCLES       = 256
BAND_SETTLE_CYCLES  = 16
BAND_COUNT_CYCLES   = 256
BANDS               = 16
ACQUIRE_REVERSALS   = 4
GEAR_REVERSALS      = 2
TRACKING_SHIFT      = 5         # 2^-5 LSB a decision
FRACTION_BITS       = 6
LOCK_DECISIONS      = 64
LOCK_CHECK          = 32        # decisions between lock checks, each over the last 64
LOCK_LOW, LOCK_HIGH = 0.40, 0.60
DRIFT_DECISIONS     = 256
DRIFT_LOW           = 0.25
DRIFT_HIGH          = 0.75
COUNT_WINDOW        = 64
MISSES_IN_A_ROW     = 2

# ---- Calibration constants ---------------------------------------------------

TRIM_FRACTION_BITS  = 8
TRIM_STEP_SHIFT     = 2         # trim step 2^-(tracking shift + 2) of a trim LSB a decision
TRIM_CODES          = 64
OUTWARD_SAMPLES     = 64
CAL_REVERSALS       = 8         # m = 2 reversals that count as converged
LOCK_TIMEOUT_CYCLES = 1024      # from ALIGN to the lock flag
STEP_DOWN_RESET     = 46        # move-back of a downward carry until it is measured, in fine codes
STEP_UP_RESET       = 47        # and of an upward one
BLOCK_LENGTH        = 32        # m = 2 decisions a measurement block
BLOCK_SKIP          = 16        # of which the first are left to settle
BLOCK_DOWN_ONES     = 8         # ones of the counted decisions that move the trim down

OFFSET_TRIALS       = 16        # restart-edge trials of the offset search

# Extra held cycles before a fine trial's free cycle, by the bit the trial
# sets, with the last entry from bit 7 up. The DAC filter, bypassed, settles
# toward the trial code meanwhile, to within 2 to 4 LSB at the slow corner.
FINE_TRIAL_WAITS    = (0, 0, 0, 1, 2, 3, 4, 6)

RUNNING = ("ACQUIRE", "GEAR", "LOCKED")


def guessed_steps(lower):
    """Move-backs down and up when one balance lies in the fine range and
    the step is known only to pass lower."""
    return tuple(min(max(lower + 1, reset), TRIM_CODES - 1) for reset in (STEP_DOWN_RESET, STEP_UP_RESET))


def bounded_steps(step):
    """Move-backs down and up from a step measured between two balances.

    The fine line's step falls along its range, so a downward carry, which
    moves over the bottom of the fine range, needs up to a code less than a
    step measured across the middle, and an upward one up to two codes more.
    The reset values are kept where they lie within those bounds."""
    down = min(max(STEP_DOWN_RESET, step - 1), step + 1)
    up = min(max(STEP_UP_RESET, step), step + 2)
    return tuple(min(max(value, 1), TRIM_CODES - 1) for value in (down, up))


@dataclasses.dataclass
class Step:
    """One reference cycle as the controller saw it, for the analyses."""
    cycle: int
    state: str
    fine: int                  # code issued for the next period
    integrator: float          # in fine LSB, before the delta-sigma
    m: int                     # decision kind of the sample acted on: 1, 2 or 0
    bbpd_q: int
    decision: int              # the latch where a window missed, else bbpd_q
    early: int
    late: int
    e_s: float
    delta_s: float
    coarse: int
    trim_fine: int
    locked: bool


class Controller:
    """The start-up sequence of the architecture, stepped once per reference
    cycle. step() takes the plant's sample of the edge that just ended a
    period and returns the codes of the next period. Like the logic, it acts
    on the edge before, because the detector and window bits are captured on
    the falling edge and then on the rising edge."""

    def __init__(self, params, ratio=None, half_rate=False, cal_en=False, tracking_shift=TRACKING_SHIFT,
                 coarse_step=None, trim=None, record=True):
        self.params = params
        self.ratio = int(params.ratio if ratio is None else ratio)
        self.half_rate = half_rate
        self.cal_en = cal_en
        self.tracking_shift = min(tracking_shift, FRACTION_BITS)
        self.offset_step = (1 << (TRIM_FRACTION_BITS - TRIM_STEP_SHIFT)) >> self.tracking_shift
        self.record = record
        self.trace = []

        self.fine_bits = int(round(math.log2(params.fine_codes)))
        self.fine_top = params.fine_codes - 1
        self.coarse_top = len(params.coarse_delays_s) - 1
        self.trim_top = len(params.fine_delays_s) - 1
        if self.trim_top + 1 != TRIM_CODES:
            raise ValueError(f"{self.trim_top + 1} fine trim codes, the logic has {TRIM_CODES}")
        self.trim_max = (TRIM_CODES << TRIM_FRACTION_BITS) - 1
        self.mid = params.fine_codes // 2

        # move-backs of downward and upward carries in fine trim codes:
        # bounded by the offset search or the first calibration, measured at
        # the first carry of each direction, or preset
        preset = coarse_step is not None
        self.step_down = STEP_DOWN_RESET if not preset else int(coarse_step)
        self.step_up = STEP_UP_RESET if not preset else int(coarse_step)
        self.step_measured = self.down_exact = self.up_exact = preset

        # flags
        self.locked = False
        self.loss_of_lock = False
        self.cal_fail = False
        self.range_error = False
        self.cycle = 0
        self.band_end_cycle = None
        self.lock_cycle = None

        # codes and accumulators
        self.band = BANDS // 2
        self.integrator = self.mid << FRACTION_BITS
        self.sigma = 0
        self.fine = self.mid
        self.coarse = (self.coarse_top + 1) // 2
        self.trim = (TRIM_CODES // 2) << TRIM_FRACTION_BITS

        # a trim written as the register block would is kept, and no offset
        # search runs over it
        self.offset_found = trim is not None
        if trim is not None:
            self.coarse, self.trim = int(trim[0]), int(trim[1]) << TRIM_FRACTION_BITS
        self.offset_balance, self.offset_up = 0, False

        # decisions
        self.own_edge = False
        self.last_q = None
        self.last_miss = False
        self.shift = 0
        self.reversals = 0
        self.turn = self.integrator
        self.realign = False
        self.settle = False
        self.inject_even = False

        # calibration
        self.phase = "TRACK" if self.step_measured else "BALANCE"
        self.block_count, self.block_ones = 0, 0
        self.block_last = None
        self.walk_down, self.approach_down, self.walk_count, self.walk_start = False, False, 0, 0
        self.carry_walk, self.carry_up, self.walk_first = False, False, False
        self.drift_mark, self.mark_valid, self.mark_blocks = 0, False, 0
        self.drift_block, self.drift_valid = 0, False
        self.drift_rate, self.drift_sum = 0, 0
        self.outward = 0
        self.attempt_active = False
        self.attempt_converged = False
        self.attempt_reversals = 0
        self.attempt_last = None
        self.attempt_timer = 0
        self.attempt_failed = False
        self.failed_attempts = 0
        self.converged_cycle = None

        self.issued = []
        self.captured = None
        self.enter("RESET")

    @property
    def coarse_step(self):
        """The downward move-back, which the reports print as the coarse step."""
        return self.step_down

    @property
    def step_exact(self):
        return self.down_exact and self.up_exact

    def set_steps(self, down, up, exact):
        self.step_down, self.step_up = down, up
        self.down_exact = self.up_exact = exact

    def measured(self, step):
        """End of the walk after a carry: the move-back of its direction."""
        if self.carry_up:
            self.step_up, self.up_exact = step, True
        else:
            self.step_down, self.down_exact = step, True
        self.phase = "TRACK"

    # ---- State entry ---------------------------------------------------------

    def enter(self, state):
        if state == "ALIGN" and self.offset_pending():
            state = "OFFSET"
            self.coarse, self.trim = 0b1000, (TRIM_CODES // 2) << TRIM_FRACTION_BITS
        self.state = state
        self.age = 0
        if state == "BAND":
            self.band, self.count, self.counts = 0, 0, {}
            self.fine = self.mid
        elif state == "FINE":
            self.sar_code, self.sar_bit = 0, self.fine_bits - 1
            self.trial_wait = 0
        elif state == "ACQUIRE":
            self.shift, self.reversals = 0, 0
        elif state == "LOCKED":
            self.ones_half, self.ones_last, self.ones_long, self.decisions = 0, None, 0, 0
            self.edges, self.window_cycles = 0, 0

    # ---- Codes ---------------------------------------------------------------

    def half_rate_active(self):
        return self.half_rate and self.state == "LOCKED" and not self.cal_fail

    def calibrating(self):
        return self.half_rate_active() and self.cal_en

    def measuring(self):
        return self.calibrating() and self.phase != "TRACK" and not self.carry_walk

    def codes(self):
        """Codes for the next period from the present state."""
        state = self.state
        free = state == "FINE" and self.age == self.trial_wait + 1
        hold = state in ("RESET", "ALIGN", "OFFSET") or (state == "FINE" and not free and not self.range_error)
        hold = hold or self.realign
        if state in RUNNING:
            inj_en = (self.inject_even or not self.half_rate_active()) and not self.realign
        else:
            inj_en = free
        fast = state in ("FINE", "ALIGN") or self.settle
        fine = self.fine
        if state == "FINE":
            fine = self.sar_code | (1 << self.sar_bit)
        return Codes(band=self.band, fine=fine, coarse=self.coarse, trim_fine=self.trim >> TRIM_FRACTION_BITS,
                     inj_en=inj_en and not self.range_error, fast_settle=fast, hold=hold)

    def start(self):
        return self.issue()

    # ---- Sample steering -----------------------------------------------------

    def sample_m(self):
        """m of the captured edge from the injection history, as the logic
        keeps it: the edge after a held period restarts the ring and is read
        as injected."""
        issued = self.issued
        if len(issued) < 4 or issued[-2].hold:
            return 0
        if issued[-3].inj_en or issued[-3].hold:
            return 1
        if issued[-4].inj_en or issued[-4].hold:
            return 2
        return 0

    def decide(self, acted):
        """Decision kind and sign of the captured edge, and the window-miss row.

        A set latch of an open window outranks the detector, which aliases
        once the error passes half a ring period. A late m = 2 miss leaves
        the ring on its own edge, so the next sample has run three periods
        free and is no m = 1 decision. Until calibration converges an m = 2
        window misses by 2|tau| and is left out of the row."""
        running = self.state in RUNNING
        m = self.sample_m()
        window = len(self.issued) >= 2 and self.issued[-2].inj_en
        miss = window and bool(acted.early or acted.late)
        self.q = int(not acted.early) if miss else acted.bbpd_q
        self.m1 = m == 1 and not self.own_edge
        self.m2 = m == 2
        self.own_edge = running and window and self.m2 and bool(acted.late) and not acted.early

        counted = window and not (self.m2 and not self.attempt_converged)
        self.miss_pair = counted and miss and self.last_miss
        self.reversal = self.m1 and self.last_q is not None and self.q != self.last_q
        if not running:
            self.last_q, self.last_miss = None, False
            return
        if self.m1:
            self.last_q = self.q
        if counted:
            self.last_miss = miss

    # ---- One reference cycle -------------------------------------------------

    def step(self, sample):
        acted, self.captured = self.captured, sample
        self.lost = False
        if acted:
            state, locked, calibrating = self.state, self.locked, self.calibrating()
            self.decide(acted)
            getattr(self, "on_" + state.lower())(acted)
            self.watch_attempt(state, locked, calibrating)
        self.cycle += 1

        if self.record and acted:
            self.trace.append(Step(self.cycle, self.state, self.fine, self.integrator / (1 << FRACTION_BITS),
                                   1 if self.m1 else 2 if self.m2 else 0, acted.bbpd_q, self.q,
                                   acted.early, acted.late, acted.e_s, acted.delta_s,
                                   self.coarse, self.trim >> TRIM_FRACTION_BITS, self.locked))
        return self.issue()

    def issue(self):
        codes = self.codes()
        self.realign = False
        self.settle = False
        self.inject_even = self.half_rate_active() and not self.inject_even
        self.issued.append(codes)
        if len(self.issued) > 8:
            del self.issued[0]
        self.age += 1
        return codes

    def on_reset(self, acted):
        if self.age >= RESET_CYCLES:
            self.enter("SETTLE")

    def on_settle(self, acted):
        if self.age >= SETTLE_CYCLES:
            self.enter("BAND")

    def on_band(self, acted):
        """Count divider edges over 256 cycles after 16, one band at a time
        upward. The count lags the codes by the capture latency."""
        period = self.age - 2
        if BAND_SETTLE_CYCLES <= period < BAND_SETTLE_CYCLES + BAND_COUNT_CYCLES:
            self.count += acted.divider_edges
        if period < BAND_SETTLE_CYCLES + BAND_COUNT_CYCLES - 1:
            return
        self.counts[self.band] = self.count
        if self.count >= BAND_COUNT_CYCLES:
            if self.band > 0:
                below = self.counts[self.band - 1]
                if abs(below - BAND_COUNT_CYCLES) < abs(self.count - BAND_COUNT_CYCLES):
                    self.band -= 1
            self.end_band()
        elif self.band == BANDS - 1:
            self.end_band()
        else:
            self.band += 1
            self.count = 0
            self.age = 0

    def end_band(self):
        if self.band_end_cycle is None:
            self.band_end_cycle = self.cycle + 1
        self.band_steps = 0
        self.enter("FINE")

    def on_fine(self, acted):
        """Successive approximation: ALIGN, held longer after a large code
        step, one free cycle, one cycle of capture latency, then the trial's
        sign. A pass after a band step starts from an end code and waits as
        for the largest step."""
        if self.range_error or self.age < self.trial_wait + 3:
            return
        slow = acted.early or (not acted.late and not acted.bbpd_q)
        if slow:
            self.sar_code |= 1 << self.sar_bit
        self.age = 0
        if self.sar_bit > 0:
            self.sar_bit -= 1
            self.trial_wait = FINE_TRIAL_WAITS[min(self.sar_bit, len(FINE_TRIAL_WAITS) - 1)]
            return

        self.fine = self.sar_code
        step = 1 if self.fine == self.fine_top else -1 if self.fine == 0 else 0
        if step == 0:
            self.enter("ALIGN")
        elif self.band_steps >= 2 or not 0 <= self.band + step < BANDS:
            self.range_error = True
        else:
            self.band += step
            self.band_steps += 1
            self.enter("FINE")
            self.trial_wait = FINE_TRIAL_WAITS[-1]

    # ---- Offset search -------------------------------------------------------

    def offset_pending(self):
        return self.half_rate and self.cal_en and not self.cal_fail and not self.offset_found

    def on_offset(self, acted):
        """Successive approximation of the trim on restart edges, where the
        detector reads the path offset alone: coarse with fine at mid, then
        fine, then fine again a coarse step toward more fine room. A trial
        set in one cycle is decided two cycles later."""
        if self.age < 2 or self.age % 2:
            return
        trial = self.age // 2 - 1
        keep = acted.bbpd_q
        if trial < 4:
            bit = 3 - trial
            if not keep:
                self.coarse &= ~(1 << bit)
            if bit:
                self.coarse |= 1 << (bit - 1)
            return

        bit = 9 - trial if trial < 10 else 15 - trial
        code = self.trim >> TRIM_FRACTION_BITS
        if not keep:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
        if trial == 9:
            self.offset_balance, self.offset_up = code, self.coarse != self.coarse_top
            self.coarse += 1 if self.offset_up else -1
            code = TRIM_CODES // 2
        elif trial == OFFSET_TRIALS - 1:
            self.end_offset(code)
            return
        self.trim = code << TRIM_FRACTION_BITS

    def end_offset(self, second):
        """Move-backs bounded by the step between the two balances, or the
        reset ones when a balance lies beyond the fine range, and the trim to
        the balance within it. Either way each is measured again at its first
        carry. Coarse was found with fine at mid, so the first balance can lie
        up to a step above it, and the second then takes its place."""
        balance, up = self.offset_balance, self.offset_up
        first_inside = not up or balance != self.trim_top
        second_inside = second != (0 if up else self.trim_top)
        exact = first_inside and second_inside
        if not first_inside:
            lower = self.trim_top - second
        else:
            lower = balance if up else self.trim_top - balance
        if not exact:
            steps = guessed_steps(lower)
        else:
            steps = bounded_steps(max(balance - second if up else second - balance, 1))
        if not first_inside and second_inside:
            self.trim = second << TRIM_FRACTION_BITS
        else:
            self.coarse += -1 if up else 1
            self.trim = balance << TRIM_FRACTION_BITS
        self.set_steps(*steps, exact=False)
        self.step_measured = True
        self.offset_found = True
        self.enter("ALIGN")

    def on_align(self, acted):
        if self.age < 1:
            return
        self.integrator = self.fine << FRACTION_BITS
        self.sigma = 0
        self.enter("ACQUIRE")

    # ---- Integrator ----------------------------------------------------------

    def integrate(self, q, shift=None):
        """Bang-bang step, then the first-order delta-sigma onto the DAC code."""
        step = (1 << FRACTION_BITS) >> (self.shift if shift is None else shift)
        top = self.fine_top << FRACTION_BITS
        self.integrator = min(max(self.integrator + (-step if q else step), 0), top)
        self.dither()

    def dither(self):
        whole, fraction = divmod(self.integrator, 1 << FRACTION_BITS)
        total = self.sigma + fraction
        self.sigma = total % (1 << FRACTION_BITS)
        self.fine = min(whole + total // (1 << FRACTION_BITS), self.fine_top)

    def on_acquire(self, acted):
        if not self.m1:
            return

        # A halving moves the integrator to the middle of its last swing and
        # bypasses the DAC filter for a cycle, so that the smaller steps do
        # not have to work off the overshoot that the filter's lag left.
        before = self.integrator
        halving = self.reversal and self.state == "GEAR" and self.reversals + 1 >= GEAR_REVERSALS
        if halving:
            self.integrator = (self.integrator + self.turn) >> 1
            self.dither()
            self.settle = True
        else:
            self.integrate(self.q)

        if self.reversal:
            self.turn = before
            self.reversals += 1
            if self.state == "ACQUIRE" and self.reversals >= ACQUIRE_REVERSALS:
                self.reversals = 0
                if self.tracking_shift == 0:
                    self.enter("LOCKED")
                else:
                    self.state = "GEAR"

        # A late miss leaves the ring on its own edge, so its phase error
        # grows by Delta every cycle and the code must overshoot to wind it
        # back. ACQUIRE aligns the ring again instead, once per miss seen
        # after the last alignment.
        late = self.issued[-2].inj_en and acted.late and not acted.early
        if self.state == "ACQUIRE" and late and not self.issued[-1].hold:
            self.realign = True

    def on_gear(self, acted):
        if self.miss_pair:
            self.enter("ACQUIRE")
            return
        self.on_acquire(acted)
        if self.reversals >= GEAR_REVERSALS:
            self.shift += 1
            self.reversals = 0
            if self.shift >= self.tracking_shift:
                self.enter("LOCKED")

    # ---- Lock watch ----------------------------------------------------------

    def on_locked(self, acted):
        drift = False
        if self.m1:
            self.integrate(self.q, 0 if self.measuring() else self.tracking_shift)
            self.ones_half += self.q
            self.ones_long += self.q
            self.decisions += 1

            # 40 to 60% of the last 64 decisions, checked every 32, raises the
            # lock flag, and 25 to 75% of every 256 keeps the loop in LOCKED
            if self.decisions % LOCK_CHECK == 0:
                if self.ones_last is not None and not self.locked:
                    ones = self.ones_last + self.ones_half
                    if LOCK_LOW <= ones / LOCK_DECISIONS <= LOCK_HIGH:
                        self.locked = True
                        if self.lock_cycle is None:
                            self.lock_cycle = self.cycle + 1
                self.ones_last, self.ones_half = self.ones_half, 0
            if self.decisions == DRIFT_DECISIONS:
                drift = not DRIFT_LOW <= self.ones_long / DRIFT_DECISIONS <= DRIFT_HIGH
                self.ones_long, self.decisions = 0, 0
        if self.m2 and self.calibrating():
            self.calibrate(self.q)

        # 64 divider edges in 64 cycles, one either way
        self.edges += acted.divider_edges
        self.window_cycles += 1
        count_off = False
        if self.window_cycles == COUNT_WINDOW:
            count_off = abs(self.edges - COUNT_WINDOW) > 1
            self.edges, self.window_cycles = 0, 0

        if self.miss_pair or drift or count_off:
            self.lose()

    def lose(self):
        """Loss of lock: flag it and search the band again."""
        self.locked = False
        self.loss_of_lock = True
        self.lost = True
        self.enter("BAND")

    # ---- Offset loop ---------------------------------------------------------

    def move_trim(self, up, whole):
        """Trim accumulator step. A fine code that leaves its range carries
        into coarse and moves back by the coarse step, or saturates at the
        ends. Returns whether it carried."""
        delta = (1 << TRIM_FRACTION_BITS) if whole else self.offset_step
        trim = self.trim + (delta if up else -delta)
        carried = False
        if trim < 0:
            if self.coarse > 0:
                self.coarse -= 1
                trim = (trim + (self.step_down << TRIM_FRACTION_BITS)) % (TRIM_CODES << TRIM_FRACTION_BITS)
                carried = True
            else:
                trim = 0
        elif trim > self.trim_max:
            if self.coarse < self.coarse_top:
                self.coarse += 1
                trim = (trim - (self.step_up << TRIM_FRACTION_BITS)) % (TRIM_CODES << TRIM_FRACTION_BITS)
                carried = True
            else:
                trim = self.trim_max
        self.trim = trim
        return carried

    def calibrate(self, q):
        """One m = 2 decision: q = 0 reads the reference late at the
        detector, so the injection branch needs more delay.

        Without the offset search (a written trim, or calibration switched
        on in LOCKED) the first calibration measures the coarse step in whole
        fine steps, one a block of decisions: a walk to the balance, a coarse
        move toward the side with more fine room, and a walk back to the
        balance. Both move-backs take the step found. The fine range holds
        only 1.3 to 2 coarse steps, so from a balance near mid fine the walk
        back can meet the fine end. The trim then returns to the balance with
        the reset move-backs, or the walk plus one where that is longer.

        A move-back not yet measured is measured at the first carry of its
        direction, by a walk over the whole fine range from where the carry
        left it. Each direction keeps its own, because the fine step falls
        along the fine range and a downward carry moves over its bottom, an
        upward one over its top. The balance drifts on while the walk runs,
        so the walk's result is corrected by the trim's move a block over the
        last 16 blocks of tracking with no carry, once for every block from
        the carry to the middle of the last block's counted decisions."""
        late = not q
        code = self.trim >> TRIM_FRACTION_BITS
        block_end = self.block_count == BLOCK_LENGTH - 1
        down = self.block_ones + q >= BLOCK_DOWN_ONES
        walk_end = code == 0 if self.walk_down else code == TRIM_CODES - 1
        first_end = code == 0 if down else code == TRIM_CODES - 1
        end_met = walk_end and down == self.walk_down
        turned = self.block_last is not None and down != self.block_last
        at_top = self.coarse == self.coarse_top and self.trim == self.trim_max
        at_bottom = self.coarse == 0 and self.trim == 0
        trim_before, drift_valid = self.trim, self.drift_valid

        # trim move
        coarse_before = self.coarse
        carried = False
        if self.phase == "TRACK":
            carried = self.move_trim(late, whole=False)
        elif block_end and self.phase == "BALANCE" and not turned:
            self.move_trim(not down, whole=True)
        elif block_end and self.phase == "WALK" and (
                not first_end if self.walk_first else down == self.walk_down and not walk_end):
            self.move_trim(not down, whole=True)
        carried_up = self.coarse > coarse_before
        carry_measure = carried and not (self.up_exact if carried_up else self.down_exact)

        # drift a block while tracking, over 16 blocks with no carry
        if self.coarse != coarse_before:
            self.mark_valid = False
        elif block_end and self.phase == "TRACK":
            if self.mark_valid and self.mark_blocks == 15:
                self.drift_block, self.drift_valid = (trim_before - self.drift_mark) >> 4, True
            if not self.mark_valid or self.mark_blocks == 15:
                self.drift_mark = trim_before
            self.mark_blocks = (self.mark_blocks + 1) % 16 if self.mark_valid else 0
            self.mark_valid = True

        # pushing outward at a common end
        outward = (at_top and late) or (at_bottom and not late)
        self.outward = self.outward + 1 if outward else 0
        if self.outward >= OUTWARD_SAMPLES:
            self.cal_fail = True

        # a carry with a guessed step starts its measurement
        if carry_measure:
            self.drift_rate = self.drift_block if drift_valid else 0
            self.drift_sum = -(self.drift_rate >> 2)
            self.block_count, self.block_ones = 0, 0
            self.carry_walk, self.carry_up = True, carried_up
            self.walk_first, self.walk_count = True, 0
            self.phase = "SETTLE"
            return

        # blocks
        if block_end:
            self.block_ones = 0
        elif self.block_count >= BLOCK_SKIP:
            self.block_ones += q
        self.block_count = (self.block_count + 1) % BLOCK_LENGTH
        if not block_end:
            return
        self.block_last = down
        drift_total = self.drift_sum + self.drift_rate
        if self.carry_walk:
            self.drift_sum = drift_total

        # coarse-step measurement
        if self.phase == "BALANCE" and turned:
            self.walk_count, self.walk_start = 0, code
            self.carry_walk, self.walk_first = False, False
            self.approach_down = not down
            self.walk_down = (code >= TRIM_CODES // 2 or self.coarse == 0) and self.coarse != self.coarse_top
            self.coarse += 1 if self.walk_down else -1
            self.phase = "SETTLE"
        elif self.phase == "SETTLE":
            self.phase = "WALK"
        elif self.phase == "WALK" and self.walk_first:
            # the first block after a carry sets the direction
            self.walk_first, self.walk_down, self.walk_count = False, down, 1
            if first_end:
                self.measured(TRIM_CODES - 1 if down == self.carry_up else 1)
        elif self.phase == "WALK" and self.carry_walk:
            if down != self.walk_down or walk_end:
                more = self.walk_down == self.carry_up
                step = self.step_up if self.carry_up else self.step_down
                walked = step + self.walk_count - 1 if more else step - self.walk_count
                drift = (drift_total + (1 << (TRIM_FRACTION_BITS - 1))) >> TRIM_FRACTION_BITS
                fixed = walked + drift if self.carry_up else walked - drift
                if end_met:
                    self.measured(TRIM_CODES - 1 if more else 1)
                else:
                    self.measured(min(max(fixed, 1), TRIM_CODES - 1))
            else:
                self.walk_count += 1
        elif self.phase == "WALK" and end_met:
            # back to the balance with a guess
            self.coarse += -1 if self.walk_down else 1
            self.trim = self.walk_start << TRIM_FRACTION_BITS
            self.set_steps(*guessed_steps(self.walk_count), exact=False)
            self.step_measured, self.phase = True, "TRACK"
        elif self.phase == "WALK" and down != self.walk_down:
            if self.walk_down == self.approach_down or self.walk_count < 2:
                step = max(self.walk_count, 1)
            else:
                step = self.walk_count - 1
            self.set_steps(step, step, exact=True)
            self.step_measured, self.phase = True, "TRACK"
        elif self.phase == "WALK":
            self.walk_count += 1

    def watch_attempt(self, state, locked, calibrating):
        """A calibration attempt runs from ALIGN. It fails when the lock flag
        has not risen LOCK_TIMEOUT_CYCLES after its start, wherever the
        sequencer stands, or when loss of lock ends it before it converges.
        Two failures in a row raise cal_fail, which holds the trim and leaves
        the loop in full rate."""
        if not calibrating:
            self.block_count, self.block_ones, self.block_last = 0, 0, None
            self.mark_valid, self.drift_valid = False, False
            self.phase = "TRACK" if self.step_measured else "BALANCE"
            self.outward = 0

        armed = self.half_rate and self.cal_en and not self.cal_fail
        timed_out = not locked and self.attempt_timer == LOCK_TIMEOUT_CYCLES - 1
        lost = state == "LOCKED" and self.lost
        failed = self.attempt_active and not self.attempt_converged and (lost or timed_out)
        reversal = (calibrating and self.m2 and self.phase == "TRACK" and self.attempt_last is not None
                    and self.q != self.attempt_last)

        if not armed or state == "RESET":
            self.attempt_active = False
        elif state == "ALIGN":
            self.attempt_active, self.attempt_converged = True, False
            self.attempt_reversals, self.attempt_last, self.attempt_timer = 0, None, 0
        elif failed:
            self.attempt_active = not lost
            self.attempt_reversals, self.attempt_last, self.attempt_timer = 0, None, 0
        elif self.attempt_active:
            if not locked and self.attempt_timer != LOCK_TIMEOUT_CYCLES - 1:
                self.attempt_timer += 1
            if calibrating and self.m2 and self.phase == "TRACK":
                self.attempt_last = self.q
            if reversal and not self.attempt_converged:
                self.attempt_reversals += 1
                if self.attempt_reversals >= CAL_REVERSALS:
                    self.attempt_converged = True
                    self.failed_attempts = 0
                    self.converged_cycle = self.cycle + 1

        if failed:
            self.failed_attempts += 1
            if self.failed_attempts >= 2:
                self.cal_fail = True


def run(plant, controller, cycles, until=None):
    """Step plant and controller together; stop early when until(controller) holds."""
    codes = controller.start() if not controller.issued else controller.issued[-1]
    for _ in range(cycles):
        codes = controller.step(plant.cycle(codes))
        if until and until(controller):
            break
    return controller
