# -----------------------------------------------------------------------------
# lock.py    lock judgement of the transistor loop run
# -----------------------------------------------------------------------------

import dataclasses

import numpy as np

from .waveform import WaveformError, count_between, nearest_offsets

DENSITY_LOW, DENSITY_HIGH = 40.0, 60.0
FINE_SPAN_LSB             = 2
SETTLE_CYCLES             = 4


@dataclasses.dataclass
class Cycle:
    """One rising reference edge as the logic saw it."""

    time: float
    state: int
    m1: bool
    decision: int
    fine: int


@dataclasses.dataclass
class Verdict:
    locked: int
    density_pct: float
    fine_span_lsb: int
    out_edges: int
    out_edges_expected: int
    error_ps: list
    error_spread_ps: float
    settle_limit_ps: float
    fine_start: int
    fine_lock_point: int
    fine_final: float
    right_sign: int
    reasons: list

    def figures(self):
        return {
            "locked":             self.locked,
            "ones_density_pct":   self.density_pct,
            "fine_span_lsb":      self.fine_span_lsb,
            "out_edges":          self.out_edges,
            "out_edges_expected": self.out_edges_expected,
            "error_spread_ps":    self.error_spread_ps,
            "error_last_ps":      self.error_ps[-1],
            "settle_limit_ps":    self.settle_limit_ps,
            "fine_start":         self.fine_start,
            "fine_lock_point":    self.fine_lock_point,
            "fine_final":         self.fine_final,
            "right_sign":         self.right_sign,
        }


def judge(cycles, ref_edges, ring_edges, out_edges, ratio, ref_period, window, fine_start, fine_lock_point, delta_per_lsb):
    """Decide lock over the window (start, stop) of whole reference cycles.

    ref_edges and ring_edges are rising edges at the multiplexer's two inputs,
    out_edges the output buffer's rising edges. delta_per_lsb is the change of
    N * T_O for one fine LSB, from the ring alone.
    """
    start, stop = window
    if stop <= start or ratio < 1 or ref_period <= 0 or delta_per_lsb <= 0:
        raise ValueError("window, ratio or ring gain out of range")
    inside = [cycle for cycle in cycles if start <= cycle.time < stop]
    decisions = [cycle.decision for cycle in inside if cycle.m1]
    if len(decisions) < 4:
        raise WaveformError(f"{len(decisions)} m = 1 decisions in the window, too few to judge")
    density = 100.0 * sum(decisions) / len(decisions)
    codes = [cycle.fine for cycle in inside]
    span = max(codes) - min(codes)

    # Count over the window moved by half a ring period, away from any edge
    period = ref_period / ratio
    expected = round((stop - start) / ref_period) * ratio
    counted = count_between(out_edges, start + period / 2, stop + period / 2)

    # Injected-edge error at the multiplexer
    references = [edge for edge in ref_edges if start <= edge < stop]
    if len(references) < SETTLE_CYCLES:
        raise WaveformError(f"{len(references)} injected edges in the window, too few to judge")
    errors = nearest_offsets(references, ring_edges, reach=period / 2)
    last = errors[-SETTLE_CYCLES:]
    spread = float(np.max(last) - np.min(last))
    limit = 2 * FINE_SPAN_LSB * delta_per_lsb

    final = float(np.mean(codes))
    toward = np.sign(fine_lock_point - fine_start)
    right = int(toward == 0 or (np.sign(final - fine_start) == toward and abs(final - fine_lock_point) < abs(fine_start - fine_lock_point)))

    reasons = []
    if not DENSITY_LOW <= density <= DENSITY_HIGH:
        reasons.append(f"ones-density {density:.1f}% outside {DENSITY_LOW:.0f} to {DENSITY_HIGH:.0f}%")
    if span > FINE_SPAN_LSB:
        reasons.append(f"fine code moved {span} LSB")
    if counted != expected:
        reasons.append(f"{counted} output edges, not {expected}")
    if spread > limit:
        reasons.append(f"injected-edge error spread {spread * 1e12:.1f} ps over {limit * 1e12:.1f} ps")
    if not right:
        reasons.append(f"fine code went from {fine_start} to {final:.1f}, not toward {fine_lock_point}")
    return Verdict(int(not reasons), density, span, counted, expected, [float(error) * 1e12 for error in errors],
                   spread * 1e12, limit * 1e12, fine_start, fine_lock_point, final, right, reasons)
