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


def judge(decisions, codes, ref_edges, ring_edges, out_edges, ratio, ref_period, fine_start, fine_lock_point, delta_per_lsb):
    """Decide lock over the last cycles of a run.

    decisions are the m = 1 detector decisions about the window's reference
    edges, codes the fine codes in force over its cycles. ref_edges are the
    window's injected edges at the multiplexer, ring_edges the free-running
    ring edges at its other input, out_edges the output buffer's rising edges.
    delta_per_lsb is the change of N * T_O for one fine LSB, from the ring alone.
    """
    if ratio < 1 or ref_period <= 0 or delta_per_lsb <= 0:
        raise ValueError("ratio, reference period or ring gain out of range")
    if len(decisions) < SETTLE_CYCLES or len(codes) < SETTLE_CYCLES or len(ref_edges) < SETTLE_CYCLES:
        raise WaveformError(f"{len(decisions)} decisions, {len(codes)} codes and {len(ref_edges)} injected edges are too few to judge")
    density = 100.0 * sum(decisions) / len(decisions)
    span = max(codes) - min(codes)

    # Count whole reference cycles, with both ends half a ring period from the output edges
    period = ref_period / ratio
    first, cycles = ref_edges[0], len(ref_edges)
    offsets = [(np.asarray(out_edges)[np.asarray(out_edges) >= edge][0] - edge) % period
               for edge in ref_edges if np.any(np.asarray(out_edges) >= edge)]
    if not offsets:
        raise WaveformError("no output edge after the injected edges")
    boundary = first + float(np.median(offsets)) + period / 2
    counted = count_between(out_edges, boundary, boundary + cycles * ref_period)
    expected = cycles * ratio

    # Injected-edge error at the multiplexer
    errors = nearest_offsets(ref_edges, ring_edges, reach=period / 2)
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
