# -----------------------------------------------------------------------------
# plant.py    analog loop stepped once per reference period
# -----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from .parameters import ParameterError


@dataclasses.dataclass
class Codes:
    """Codes in force over one reference period."""
    band: int
    fine: int
    coarse: int = None
    trim_fine: int = None
    inj_en: bool = False
    fast_settle: bool = False
    hold: bool = False


@dataclasses.dataclass
class Sample:
    """What the reference edge that ends a period shows the logic."""
    bbpd_q: int                # 1 reads the ring edge early
    early: int                 # latch of the last window: reference earlier than the early threshold
    late: int                  # latch of the last window: reference later than the late bound
    m: int                     # free ring periods since the last injection: 1, 2, or 0
    e_s: float                 # injected-edge timing error, detector noise left out
    injected: int              # the reference replaced the ring edge
    divider_edges: int         # divider output edges within the period
    edge_times_s: tuple        # their times from the period's start
    delta_s: float             # N*T_O - T_R over the period
    tau_s: float               # path offset of the sampled edge
    bbpd_delay_s: float        # detector output valid this long after its clock
    ring_hz: float


@dataclasses.dataclass
class Edge:
    own: float                 # the ring's own divider edge
    final: float               # after the window, injected or not
    injected: bool
    early: bool
    late: bool
    window: bool


class Plant:
    """Ring, DAC filter, trim lines, pulser window, divider and detector.

    Times run from the start of the current reference period, with the
    reference taken where it reaches the multiplexer, so the trim lines
    move the reference and not the ring."""

    def __init__(self, params, ratio=None, seed=1, band_shift_pct=0.0, tau_s=None, noise=True,
                 detector_delay_s=0.0, regeneration_s=0.0, divider_delay_s=0.0,
                 start_phase=0.0, fine_start=None):
        self.params = params
        self.ratio = int(params.ratio if ratio is None else ratio)
        if not 2 <= self.ratio:
            raise ParameterError(f"ratio {self.ratio} out of range")
        self.rng = np.random.default_rng(seed)
        self.band_shift_pct = band_shift_pct
        self.tau_override_s = tau_s
        self.noise = noise
        self.detector_delay_s = detector_delay_s
        self.regeneration_s = regeneration_s
        self.divider_delay_s = divider_delay_s

        self.coarse_mid = len(params.coarse_delays_s) // 2
        self.trim_mid = len(params.fine_delays_s) // 2
        self.ring_sigma_s = math.sqrt(sum(term.rms_s ** 2 for term in params.noise))

        # free-running ring, start_phase of a divider period from its next edge
        self.vtune = params.fine_codes // 2 if fine_start is None else float(fine_start)
        self.phase = self.ratio * (1.0 - start_phase % 1.0)
        self.since_injection = 3
        self.pending = []
        self.early = self.late = False
        self.trim_s = 0.0
        self.bands_used = set()
        self.ring_frequency_now = self.ring_frequency(min(params.ring_table), self.vtune)

    # ---- Ring and trim -------------------------------------------------------

    def ring_frequency(self, band, code):
        """Free-running frequency, linear in fine code between the measured codes."""
        table = self.params.ring_table
        if band not in table:
            raise ParameterError(f"band {band} not in the ring table")
        code = min(max(code, 0.0), self.params.fine_codes - 1)
        frequency = np.interp(code, self.params.ring_codes, table[band])
        return float(frequency) * (1 + self.band_shift_pct / 100)

    def trim_delay(self, coarse, trim_fine):
        """Injection-branch delay against mid codes."""
        coarse = self.coarse_mid if coarse is None else coarse
        trim_fine = self.trim_mid if trim_fine is None else trim_fine
        if not (0 <= coarse < len(self.params.coarse_delays_s) and 0 <= trim_fine < len(self.params.fine_delays_s)):
            raise ParameterError(f"trim codes {coarse}, {trim_fine} out of range")
        coarse_delays, fine_delays = self.params.coarse_delays_s, self.params.fine_delays_s
        return (coarse_delays[coarse] - coarse_delays[self.coarse_mid]
                + fine_delays[trim_fine] - fine_delays[self.trim_mid])

    def tau(self, trim_s, sel_open):
        """Path offset of an edge sampled with sel open or closed."""
        params = self.params
        untrimmed = params.tau_untrimmed_s if self.tau_override_s is None else self.tau_override_s
        tap = 0.0 if sel_open else params.tap_delay_closed_s - params.tap_delay_open_s
        return untrimmed + trim_s + tap

    def shift_reference(self, seconds):
        """A reference phase step: later edges from the next period on."""
        self.phase -= seconds * self.ring_frequency_now

    # ---- DAC filter ----------------------------------------------------------

    def filter(self, code, tau_s):
        """First-order settling toward code: mean over the period and end value."""
        period = self.params.ref_period_s
        decay = math.exp(-period / tau_s)
        start = self.vtune
        end = code + (start - code) * decay
        mean = code + (start - code) * tau_s / period * (1 - decay)
        return mean, end

    # ---- Pulser window -------------------------------------------------------

    def window(self, own, inj_en):
        """Judge one divider edge against the latest reference that its window
        can see. A reference already high when sel opens is clipped to the
        window's opening; one that has not come by the late bound is a miss,
        and the ring keeps its own edge."""
        params = self.params
        period = params.ref_period_s
        if not inj_en:
            return Edge(own, own, False, False, False, False)
        reference = period * math.floor((own + params.late_threshold_s) / period)
        opens = own - params.window_lead_s
        if opens - reference >= period / 2:
            return Edge(own, own, False, False, True, True)
        early = reference < own - params.early_threshold_s
        return Edge(own, max(reference, opens), True, early, False, True)

    # ---- One reference period ------------------------------------------------

    def cycle(self, codes=None, **fields):
        """Advance one reference period with codes (or Codes fields) in force."""
        codes = codes if codes is not None else Codes(**fields)
        params = self.params
        period = params.ref_period_s
        ratio = self.ratio

        # a new trim moves the reference against the running ring
        trim_s = self.trim_delay(codes.coarse, codes.trim_fine)
        mean, self.vtune = self.filter(codes.fine, params.fast_tau_s if codes.fast_settle else params.filter_tau_s)
        self.bands_used.add(codes.band)
        frequency = self.ring_frequency(codes.band, mean)
        self.ring_frequency_now = frequency
        ring_period = 1 / frequency
        self.phase -= (trim_s - self.trim_s) / ring_period
        self.trim_s = trim_s
        delta = ratio * ring_period - period

        if codes.hold:
            return self.align(codes, frequency, delta)

        if self.noise and self.ring_sigma_s:
            self.phase += self.rng.normal(0.0, self.ring_sigma_s) / ring_period

        # every divider edge up to half a period past the closing reference
        edges = []
        own = self.phase * ring_period
        while own < 1.5 * period:
            edge = self.window(own, codes.inj_en)
            edges.append(edge)
            own = edge.final + period + delta
        self.phase = (own - period) / ring_period

        # the edge nearest the closing reference is the sampled one
        paired = [edge for edge in edges if edge.own >= period / 2]
        if paired:
            sampled = min(paired, key=lambda edge: abs(edge.own - period))
            x = sampled.own - period
        else:
            sampled = None
            x = own - period
        injected = bool(sampled and sampled.injected)
        sel_open = bool(sampled and sampled.window)

        # each window sets the latches, which hold until the next window
        windows = [edge for edge in edges if edge.window]
        if windows:
            self.early, self.late = windows[-1].early, windows[-1].late
        m = self.since_injection + 1
        self.since_injection = 0 if injected else m

        tau = self.tau(trim_s, sel_open)
        e = x + tau
        times = self.divider_times(edges)
        return Sample(
            bbpd_q=self.detect(e, ring_period),
            early=int(self.early),
            late=int(self.late),
            m=m if m <= 2 else 0,
            e_s=e,
            injected=int(injected),
            divider_edges=len(times),
            edge_times_s=times,
            delta_s=delta,
            tau_s=tau,
            bbpd_delay_s=self.detector_delay(e),
            ring_hz=frequency)

    def align(self, codes, frequency, delta):
        """ALIGN: the ring stands while the reference is low, the divider is
        held in reset, and the closing reference edge restarts both. The
        detector sees that edge itself, so it reads the path offset alone."""
        self.phase = self.ratio
        self.since_injection = 0
        self.pending = []
        tau = self.tau(self.trim_s, True)
        return Sample(bbpd_q=self.detect(tau, 1 / frequency), early=int(self.early), late=int(self.late),
                      m=0, e_s=tau, injected=1,
                      divider_edges=0, edge_times_s=(), delta_s=delta, tau_s=tau,
                      bbpd_delay_s=self.detector_delay(tau), ring_hz=frequency)

    def divider_times(self, edges):
        """Divider output edges within this period; later ones wait for the next."""
        period = self.params.ref_period_s
        times = sorted(self.pending + [edge.final + self.divider_delay_s for edge in edges])
        self.pending = [time - period for time in times if time >= period]
        return tuple(time for time in times if time < period)

    # ---- Detector ------------------------------------------------------------

    def detect(self, e, ring_period):
        """Sense-amplifier flip-flop on the tap: it reads the ring high when a
        rising edge came within the last half ring period, so an error beyond
        half a period aliases."""
        if self.noise and self.params.detector_noise_s:
            e += self.rng.normal(0.0, self.params.detector_noise_s)
        return int((-e) % ring_period < ring_period / 2)

    def detector_delay(self, e):
        """Resolution time, longer for a small input as a regenerative latch's."""
        small = max(abs(e), 1e-15)
        return self.detector_delay_s + self.regeneration_s * max(0.0, math.log(1e-12 / small))
