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
LOCK_LOW, LOCK_HIGH = 0.40, 0.60
DRIFT_DECISIONS     = 256
DRIFT_LOW           = 0.25
DRIFT_HIGH          = 0.75
COUNT_WINDOW        = 64
MISSES_IN_A_ROW     = 2

TRIM_FRACTION_BITS  = 8
OFFSET_SHIFT        = 6         # offset step 2^-6 of a trim LSB a decision
OUTWARD_SAMPLES     = 64
CAL_REVERSALS       = 8         # m = 2 sign reversals that count as converged
CAL_ATTEMPTS        = 2
LOCK_TIMEOUT_CYCLES = 1000


@dataclasses.dataclass
class Step:
    """One reference cycle as the controller saw it, for the analyses."""
    cycle: int
    state: str
    fine: int                  # code issued for the next period
    integrator: float          # in fine LSB, before the delta-sigma
    m: int                     # of the sample acted on
    bbpd_q: int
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
                 offset_shift=OFFSET_SHIFT, record=True):
        self.params = params
        self.ratio = int(params.ratio if ratio is None else ratio)
        self.half_rate = half_rate
        self.cal_en = cal_en
        self.tracking_shift = tracking_shift
        self.offset_step = 1 << (TRIM_FRACTION_BITS - offset_shift)
        self.record = record
        self.trace = []

        self.fine_bits = int(round(math.log2(params.fine_codes)))
        self.fine_top = params.fine_codes - 1
        self.coarse_top = len(params.coarse_delays_s) - 1
        self.trim_top = len(params.fine_delays_s) - 1
        self.mid = params.fine_codes // 2

        # coarse step in trim units, taken from the parameters where the
        # logic measures it with the detector at start-up
        coarse_step = (params.coarse_delays_s[-1] - params.coarse_delays_s[0]) / self.coarse_top
        fine_step = (params.fine_delays_s[-1] - params.fine_delays_s[0]) / self.trim_top
        self.carry_units = round(coarse_step / fine_step * (1 << TRIM_FRACTION_BITS))

        # flags
        self.locked = False
        self.loss_of_lock = False
        self.cal_fail = False
        self.range_error = False
        self.cycle = 0
        self.failed_attempts = 0
        self.relock_deadline = None
        self.band_end_cycle = None
        self.lock_cycle = None

        # codes and accumulators
        self.band = BANDS // 2
        self.integrator = self.mid << FRACTION_BITS
        self.sigma = 0
        self.fine = self.mid
        self.coarse = (self.coarse_top + 1) // 2
        self.trim = ((self.trim_top + 1) // 2) << TRIM_FRACTION_BITS

        self.issued = []
        self.captured = None
        self.enter("RESET")

    # ---- State entry ---------------------------------------------------------

    def enter(self, state):
        self.state = state
        self.age = 0
        if state == "BAND":
            self.band, self.count, self.counts = 0, 0, {}
            self.fine = self.mid
        elif state == "FINE":
            self.sar_code, self.sar_bit = 0, self.fine_bits - 1
        elif state == "ACQUIRE":
            self.shift, self.reversals, self.misses, self.last_q = 0, 0, 0, None
        elif state == "LOCKED":
            self.ones, self.decisions, self.misses = 0, 0, 0
            self.edges, self.window_cycles = 0, 0
            self.cal_reversals, self.outward, self.last_q2 = 0, 0, None

    # ---- Codes ---------------------------------------------------------------

    def codes(self):
        """Codes for the next period from the present state."""
        state = self.state
        hold = state in ("RESET", "ALIGN") or (state == "FINE" and self.age != 1 and not self.range_error)
        if state in ("ACQUIRE", "GEAR"):
            inj_en = True
        elif state == "LOCKED":
            inj_en = not self.calibrating() or self.cycle % 2 == 1
        else:
            inj_en = state == "FINE" and self.age == 1
        fast = state in ("FINE", "ALIGN")
        fine = self.fine
        if state == "FINE":
            fine = self.sar_code | (1 << self.sar_bit)
        return Codes(band=self.band, fine=fine, coarse=self.coarse, trim_fine=self.trim >> TRIM_FRACTION_BITS,
                     inj_en=inj_en and not self.range_error, fast_settle=fast, hold=hold)

    def start(self):
        return self.issue()

    def calibrating(self):
        return self.half_rate and self.cal_en and self.locked and not self.cal_fail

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

    # ---- One reference cycle -------------------------------------------------

    def step(self, sample):
        acted, self.captured = self.captured, sample
        m = self.sample_m() if acted else 0
        # a sample without an open window neither counts as a miss nor breaks a row
        window = bool(acted and len(self.issued) >= 2 and self.issued[-2].inj_en)
        miss = bool(acted.early or acted.late) if window else None

        if acted:
            getattr(self, "on_" + self.state.lower())(acted, m, miss)
        if self.relock_deadline is not None and self.cycle >= self.relock_deadline:
            self.relock_deadline = None
            self.fail_attempt()
        self.cycle += 1

        if self.record and acted:
            self.trace.append(Step(self.cycle, self.state, self.fine, self.integrator / (1 << FRACTION_BITS), m,
                                   acted.bbpd_q, acted.early, acted.late, acted.e_s, acted.delta_s,
                                   self.coarse, self.trim >> TRIM_FRACTION_BITS, self.locked))
        return self.issue()

    def issue(self):
        codes = self.codes()
        self.issued.append(codes)
        if len(self.issued) > 8:
            del self.issued[0]
        self.age += 1
        return codes

    def on_reset(self, acted, m, miss):
        if self.age >= RESET_CYCLES:
            self.enter("SETTLE")

    def on_settle(self, acted, m, miss):
        if self.age >= SETTLE_CYCLES:
            self.enter("BAND")

    def on_band(self, acted, m, miss):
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
        self.band_end_cycle = self.cycle + 1
        self.band_steps = 0
        self.enter("FINE")

    def on_fine(self, acted, m, miss):
        """Successive approximation: ALIGN, one free cycle, one cycle of
        capture latency, then the trial's sign."""
        if self.range_error or self.age < 3:
            return
        slow = acted.early or (not acted.late and not acted.bbpd_q)
        if slow:
            self.sar_code |= 1 << self.sar_bit
        self.age = 0
        if self.sar_bit > 0:
            self.sar_bit -= 1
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

    def on_align(self, acted, m, miss):
        if self.age < 1:
            return
        self.integrator = self.fine << FRACTION_BITS
        self.sigma = 0
        self.enter("ACQUIRE")

    # ---- Integrator ----------------------------------------------------------

    def integrate(self, q):
        """Bang-bang step, then the first-order delta-sigma onto the DAC code."""
        step = (1 << FRACTION_BITS) >> self.shift
        top = self.fine_top << FRACTION_BITS
        self.integrator = min(max(self.integrator + (-step if q else step), 0), top)
        whole, fraction = divmod(self.integrator, 1 << FRACTION_BITS)
        total = self.sigma + fraction
        self.sigma = total % (1 << FRACTION_BITS)
        self.fine = min(whole + total // (1 << FRACTION_BITS), self.fine_top)

    def on_acquire(self, acted, m, miss):
        if m != 1:
            return
        self.integrate(acted.bbpd_q)
        if self.last_q is not None and acted.bbpd_q != self.last_q:
            self.reversals += 1
        self.last_q = acted.bbpd_q
        if self.state == "ACQUIRE" and self.reversals >= ACQUIRE_REVERSALS:
            self.state, self.reversals = "GEAR", 0

    def on_gear(self, acted, m, miss):
        if miss is not None:
            self.misses = self.misses + 1 if miss else 0
        if self.misses >= MISSES_IN_A_ROW:
            self.enter("ACQUIRE")
            return
        self.on_acquire(acted, m, miss)
        if self.reversals >= GEAR_REVERSALS:
            self.shift += 1
            self.reversals = 0
            if self.shift >= self.tracking_shift:
                self.enter("LOCKED")

    # ---- Lock and offset loop ------------------------------------------------

    def on_locked(self, acted, m, miss):
        if m == 1:
            self.integrate(acted.bbpd_q)
            self.ones += acted.bbpd_q
            self.decisions += 1
        elif m == 2 and self.calibrating():
            self.offset(acted.bbpd_q)

        if miss is not None:
            self.misses = self.misses + 1 if miss else 0
        if self.misses >= MISSES_IN_A_ROW:
            self.lose()
            return

        if self.locked:
            self.edges += acted.divider_edges
            self.window_cycles += 1
            if self.window_cycles == COUNT_WINDOW:
                if abs(self.edges - COUNT_WINDOW) > 1:
                    self.lose()
                    return
                self.edges, self.window_cycles = 0, 0

        window = DRIFT_DECISIONS if self.locked else LOCK_DECISIONS
        if self.decisions < window:
            return
        density = self.ones / self.decisions
        self.ones, self.decisions = 0, 0
        if not self.locked:
            if LOCK_LOW <= density <= LOCK_HIGH:
                self.locked = True
                self.relock_deadline = None
                if self.lock_cycle is None:
                    self.lock_cycle = self.cycle + 1
        elif not DRIFT_LOW <= density <= DRIFT_HIGH:
            self.lose()

    def offset(self, q):
        """One m = 2 decision into the trim accumulator: a late sample adds
        injection delay. A carry moves the fine code back by the coarse step."""
        if self.last_q2 is not None and q != self.last_q2:
            self.cal_reversals += 1
            if self.cal_reversals >= CAL_REVERSALS:
                self.failed_attempts = 0
        self.last_q2 = q

        trim = self.trim + (-self.offset_step if q else self.offset_step)
        top = ((self.trim_top + 1) << TRIM_FRACTION_BITS) - 1
        if trim > top and self.coarse < self.coarse_top:
            self.coarse += 1
            trim -= self.carry_units
        elif trim < 0 and self.coarse > 0:
            self.coarse -= 1
            trim += self.carry_units
        at_end = (trim > top and self.coarse == self.coarse_top) or (trim < 0 and self.coarse == 0)
        self.trim = min(max(trim, 0), top)
        self.outward = self.outward + 1 if at_end else 0
        if self.outward >= OUTWARD_SAMPLES:
            self.cal_fail = True

    def fail_attempt(self):
        """A calibration attempt that ended in window misses or a lock time-out."""
        self.failed_attempts += 1
        if self.failed_attempts >= CAL_ATTEMPTS:
            self.cal_fail = True

    def lose(self):
        """Loss of lock: flag it and acquire again from ALIGN."""
        if self.locked:
            self.loss_of_lock = True
            if self.calibrating() and self.cal_reversals < CAL_REVERSALS:
                self.fail_attempt()
                self.relock_deadline = self.cycle + LOCK_TIMEOUT_CYCLES
        self.locked = False
        self.enter("ALIGN")


def run(plant, controller, cycles, until=None):
    """Step plant and controller together; stop early when until(controller) holds."""
    codes = controller.start() if not controller.issued else controller.issued[-1]
    for _ in range(cycles):
        codes = controller.step(plant.cycle(codes))
        if until and until(controller):
            break
    return controller
