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
    error_first_ps: float
    error_spread_ps: float
    settle_limit_ps: float
    fine_start: int
    fine_lock_point: int
    fine_final: float
    right_sign: int
    shrunk: int
    reasons: list

    def figures(self):
        return {
            "locked":             self.locked,
            "ones_density_pct":   self.density_pct,
            "fine_span_lsb":      self.fine_span_lsb,
            "out_edges":          self.out_edges,
            "out_edges_expected": self.out_edges_expected,
            "error_first_ps":     self.error_first_ps,
            "error_spread_ps":    self.error_spread_ps,
            "error_last_ps":      self.error_ps[-1],
            "settle_limit_ps":    self.settle_limit_ps,
            "fine_start":         self.fine_start,
            "fine_lock_point":    self.fine_lock_point,
            "fine_final":         self.fine_final,
            "right_sign":         self.right_sign,
            "error_shrunk":       self.shrunk,
        }


@dataclasses.dataclass
class Start:
    """Judgement of a short run started near lock: the count and the sign of
    the correction."""
    right: int
    out_edges: int
    out_edges_expected: int
    fine_start: int
    fine_lock_point: int
    fine_final: float
    right_sign: int
    error_ps: list
    reasons: list

    def figures(self):
        return {
            "right":              self.right,
            "out_edges":          self.out_edges,
            "out_edges_expected": self.out_edges_expected,
            "fine_start":         self.fine_start,
            "fine_lock_point":    self.fine_lock_point,
            "fine_final":         self.fine_final,
            "right_sign":         self.right_sign,
            "error_first_ps":     self.error_ps[0],
            "error_last_ps":      self.error_ps[-1],
        }


def output_count(ref_edges, out_edges, ratio, ref_period):
    """Output edges over the whole reference cycles that start at the first of
    ref_edges, one cycle for each of them, and the count expected. Both ends
    of the count lie half a ring period from the output edges."""
    period = ref_period / ratio
    out_edges = np.asarray(out_edges)
    offsets = [(out_edges[out_edges >= edge][0] - edge) % period for edge in ref_edges if np.any(out_edges >= edge)]
    if not offsets:
        raise WaveformError("no output edge after the injected edges")
    boundary = ref_edges[0] + float(np.median(offsets)) + period / 2
    return count_between(out_edges, boundary, boundary + len(ref_edges) * ref_period), len(ref_edges) * ratio


def right_way(fine_start, final, fine_lock_point):
    """1 if the fine code went from its start toward the lock point and ended
    nearer to it, or started on it."""
    toward = np.sign(fine_lock_point - fine_start)
    return int(toward == 0 or (np.sign(final - fine_start) == toward
                               and abs(final - fine_lock_point) < abs(fine_start - fine_lock_point)))


def judge(decisions, codes, ref_edges, ring_edges, out_edges, ratio, ref_period, fine_start, fine_lock_point,
          delta_per_lsb, first_error):
    """Decide lock over the last cycles of a run.

    decisions are the m = 1 detector decisions about the window's reference
    edges, codes the fine codes in force over its cycles. ref_edges are the
    window's injected edges at the multiplexer, ring_edges the free-running
    ring edges at its other input, out_edges the output buffer's rising edges.
    delta_per_lsb is the change of N * T_O for one fine LSB, from the ring
    alone. first_error is the injected-edge error at the start of the run.
    In lock the error settles where the detector balances, which the path
    offsets move away from zero, so the error has shrunk when it ended
    within the settling limit of its final mean and started farther than
    that limit from it.
    """
    if ratio < 1 or ref_period <= 0 or delta_per_lsb <= 0:
        raise ValueError("ratio, reference period or ring gain out of range")
    if len(decisions) < SETTLE_CYCLES or len(codes) < SETTLE_CYCLES or len(ref_edges) < SETTLE_CYCLES:
        raise WaveformError(f"{len(decisions)} decisions, {len(codes)} codes and {len(ref_edges)} injected edges are too few to judge")
    if not np.isfinite(first_error):
        raise WaveformError("the first injected-edge error is not a number")
    density = 100.0 * sum(decisions) / len(decisions)
    span = max(codes) - min(codes)
    counted, expected = output_count(ref_edges, out_edges, ratio, ref_period)

    # Injected-edge error at the multiplexer
    errors = nearest_offsets(ref_edges, ring_edges, reach=ref_period / ratio / 2)
    last = errors[-SETTLE_CYCLES:]
    spread = float(np.max(last) - np.min(last))
    limit = 2 * FINE_SPAN_LSB * delta_per_lsb
    shrunk = int(abs(first_error - float(np.mean(last))) > limit and spread <= limit)

    final = float(np.mean(codes))
    right = right_way(fine_start, final, fine_lock_point)

    reasons = []
    if not DENSITY_LOW <= density <= DENSITY_HIGH:
        reasons.append(f"ones-density {density:.1f}% outside {DENSITY_LOW:.0f} to {DENSITY_HIGH:.0f}%")
    if span > FINE_SPAN_LSB:
        reasons.append(f"fine code moved {span} LSB")
    if counted != expected:
        reasons.append(f"{counted} output edges, not {expected}")
    if spread > limit:
        reasons.append(f"injected-edge error spread {spread * 1e12:.1f} ps over {limit * 1e12:.1f} ps")
    if not shrunk:
        reasons.append(f"injected-edge error started at {first_error * 1e12:.1f} ps, within {limit * 1e12:.1f} ps of "
                       f"{np.mean(last) * 1e12:.1f} ps at the end")
    if not right:
        reasons.append(f"fine code went from {fine_start} to {final:.1f}, not toward {fine_lock_point}")
    return Verdict(int(not reasons), density, span, counted, expected, [float(error) * 1e12 for error in errors],
                   first_error * 1e12, spread * 1e12, limit * 1e12, fine_start, fine_lock_point, final, right, shrunk,
                   reasons)


def judge_start(codes, ref_edges, ring_edges, out_edges, ratio, ref_period, fine_start, fine_lock_point):
    """Judge a short run started near lock, over all its injected cycles: the
    output count over them, and a correction of the right sign, which the
    fine codes in force over the last SETTLE_CYCLES cycles show. The first
    of ref_edges restarts the ring from standing, so it has no ring edge of
    its own, and the injected-edge errors start at the second."""
    if ratio < 1 or ref_period <= 0:
        raise ValueError("ratio or reference period out of range")
    if len(codes) < SETTLE_CYCLES or len(ref_edges) < SETTLE_CYCLES:
        raise WaveformError(f"{len(codes)} codes and {len(ref_edges)} injected edges are too few to judge")
    counted, expected = output_count(ref_edges, out_edges, ratio, ref_period)
    errors = nearest_offsets(ref_edges[1:], ring_edges, reach=ref_period / ratio / 2)
    final = float(np.mean(codes[-SETTLE_CYCLES:]))
    right = right_way(fine_start, final, fine_lock_point)
    reasons = []
    if counted != expected:
        reasons.append(f"{counted} output edges, not {expected}")
    if not right:
        reasons.append(f"fine code went from {fine_start} to {final:.1f}, not toward {fine_lock_point}")
    return Start(int(not reasons), counted, expected, fine_start, fine_lock_point, final, right,
                 [float(error) * 1e12 for error in errors], reasons)
