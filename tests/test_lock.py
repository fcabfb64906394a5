# -----------------------------------------------------------------------------
# test_lock.py    known-answer tests of the loop's lock judgement
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from khoris.lock import judge, judge_start
from khoris.waveform import LostEdgeError, WaveformError

RATIO, REF_PERIOD, LSB = 32, 10e-9, 2.5e-12
OUT_DELAY = 40e-12


def edges(cycles, errors, out_count=None):
    """Injected edges, ring edges at the multiplexer and output edges of a locked run."""
    references = np.arange(cycles) * REF_PERIOD + 1e-9
    ring = references + np.array(errors)
    out = np.arange(-RATIO, (cycles + 1) * RATIO) * REF_PERIOD / RATIO + 1e-9 + OUT_DELAY
    extra = (out_count if out_count is not None else cycles * RATIO) - cycles * RATIO
    middle = RATIO * (cycles // 2 + 1)
    if extra < 0:
        out = np.delete(out, range(middle, middle - extra))
    elif extra > 0:
        out = np.sort(np.concatenate((out, out[middle:middle + extra] + REF_PERIOD / RATIO / 3)))
    return references, ring, out


def verdict(decisions, codes, errors, out_count=None, start=100, lock_point=104, first_error=-40e-12):
    references, ring, out = edges(len(errors), errors, out_count)
    return judge(decisions, codes, references, ring, out, RATIO, REF_PERIOD, start, lock_point, LSB, first_error)


def test_a_dithering_loop_is_locked():
    result = verdict([1, 0] * 4, [104, 103] * 4, [2e-12, -2e-12] * 4)
    assert result.locked == 1
    assert result.density_pct == 50
    assert result.out_edges == result.out_edges_expected == 8 * RATIO


def test_one_sided_decisions_are_not_locked():
    result = verdict([1] * 8, [104] * 8, [0.0] * 8)
    assert result.locked == 0 and result.density_pct == 100


def test_a_drifting_fine_code_is_not_locked():
    result = verdict([1, 0] * 4, list(range(100, 108)), [0.0] * 8)
    assert result.locked == 0 and result.fine_span_lsb == 7


@pytest.mark.parametrize("count", [8 * RATIO - 1, 8 * RATIO + 1, 4 * RATIO])
def test_a_wrong_output_count_is_not_locked(count):
    assert verdict([1, 0] * 4, [104] * 8, [0.0] * 8, out_count=count).locked == 0


def test_the_count_ignores_where_the_output_edges_sit():
    references, ring, out = edges(8, [0.0] * 8)
    for shift in (0.0, 150e-12, 300e-12):
        result = judge([1, 0] * 4, [104] * 8, references, ring, out + shift, RATIO, REF_PERIOD, 100, 104, LSB, -40e-12)
        assert result.out_edges == 8 * RATIO


def test_an_unsettled_error_is_not_locked():
    result = verdict([1, 0] * 4, [104] * 8, [0, 0, 0, 0, 0, 0, 0, 30e-12])
    assert result.locked == 0 and result.error_spread_ps == pytest.approx(30)


def test_the_error_keeps_its_sign():
    assert verdict([1, 0] * 4, [104] * 8, [5e-12] * 8).error_ps[0] == pytest.approx(5)
    assert verdict([1, 0] * 4, [104] * 8, [-5e-12] * 8).error_ps[0] == pytest.approx(-5)


@pytest.mark.parametrize("start, lock_point", [(100, 104), (108, 104)])
def test_a_code_that_moved_the_wrong_way_is_not_locked(start, lock_point):
    away = 2 * start - lock_point
    result = verdict([1, 0] * 4, [away] * 8, [0.0] * 8, start=start, lock_point=lock_point)
    assert result.right_sign == 0 and result.locked == 0


@pytest.mark.parametrize("start, lock_point", [(100, 104), (108, 104)])
def test_a_code_that_reached_the_lock_point_has_the_right_sign(start, lock_point):
    result = verdict([1, 0] * 4, [lock_point] * 8, [0.0] * 8, start=start, lock_point=lock_point)
    assert result.right_sign == 1 and result.locked == 1


def test_too_few_decisions_raise():
    with pytest.raises(WaveformError):
        verdict([1, 0], [104, 104], [0.0, 0.0])


def test_a_ring_edge_out_of_reach_raises():
    with pytest.raises(LostEdgeError):
        verdict([1, 0] * 4, [104] * 8, [0.0] * 7 + [200e-12])


# ---- Error shrinking from its first value ------------------------------------

@pytest.mark.parametrize("first", [3e-12, 12e-12])
def test_an_error_that_started_near_its_end_has_not_shrunk(first):
    # the limit is 10 ps here, and the error ends at 5 ps
    result = verdict([1, 0] * 4, [104] * 8, [5e-12] * 8, first_error=first)
    assert result.shrunk == 0 and result.locked == 0


@pytest.mark.parametrize("first", [40e-12, -40e-12])
def test_an_error_that_shrank_from_either_side_is_locked(first):
    result = verdict([1, 0] * 4, [104] * 8, [3e-12, -3e-12] * 4, first_error=first)
    assert result.shrunk == 1 and result.locked == 1
    assert result.error_first_ps == pytest.approx(first * 1e12)


@pytest.mark.parametrize("first, end", [(-18e-12, 20e-12), (20e-12, -18e-12)])
def test_an_error_that_settled_away_from_zero_has_shrunk(first, end):
    """The error settles where the path offsets put it, so it can end as far
    from zero as it started, on the other side."""
    result = verdict([1, 0] * 4, [104] * 8, [end + 2e-12, end - 2e-12] * 4, first_error=first)
    assert result.shrunk == 1


def test_a_reversed_detector_is_not_locked():
    """Known-answer data of a detector wired the wrong way round: from a start
    below the lock point every decision says slow, so the code climbs away
    from it, and the injected-edge error grows from its first value."""
    decisions = [1] * 8
    codes = list(range(96, 88, -1))
    errors = [-(20 + 5 * cycle) * 1e-12 for cycle in range(8)]
    result = verdict(decisions, codes, errors, start=100, lock_point=104, first_error=-20e-12)
    assert result.locked == 0
    assert result.right_sign == 0 and result.shrunk == 0 and result.density_pct == 100


def test_a_first_error_that_is_not_a_number_raises():
    with pytest.raises(WaveformError):
        verdict([1, 0] * 4, [104] * 8, [0.0] * 8, first_error=float("nan"))


# ---- Short run started near lock ---------------------------------------------

def start_verdict(codes, out_count=None, start=108, lock_point=104, cycles=10):
    references, ring, out = edges(cycles, [-3e-12] + [2e-12] * (cycles - 1), out_count)
    # the ring stood before the first edge, so it has no edge of its own there
    ring = ring[1:]
    return judge_start(codes, references, ring, out, RATIO, REF_PERIOD, start, lock_point)


def test_a_short_run_with_the_right_count_and_sign_is_right():
    result = start_verdict([108, 107, 106, 105, 104, 105, 104, 104, 105, 104])
    assert result.right == 1 and result.out_edges == result.out_edges_expected == 10 * RATIO
    assert result.fine_final == pytest.approx(104.25)
    assert result.error_ps[0] == pytest.approx(2) and len(result.error_ps) == 9


@pytest.mark.parametrize("count", [10 * RATIO - 1, 10 * RATIO + 1, 5 * RATIO])
def test_a_short_run_with_a_wrong_count_is_not_right(count):
    assert start_verdict([108, 107, 106, 105, 104, 104, 104, 104, 104, 104], out_count=count).right == 0


@pytest.mark.parametrize("start, lock_point", [(108, 104), (100, 104)])
def test_a_short_run_that_corrected_the_wrong_way_is_not_right(start, lock_point):
    away = [start + (start - lock_point) * step // 8 for step in range(10)]
    result = start_verdict(away, start=start, lock_point=lock_point)
    assert result.right_sign == 0 and result.right == 0


@pytest.mark.parametrize("start, lock_point", [(108, 104), (100, 104)])
def test_a_short_run_that_corrected_toward_the_lock_point_has_the_right_sign(start, lock_point):
    toward = [start + (lock_point - start) * step // 8 for step in range(10)]
    assert start_verdict(toward, start=start, lock_point=lock_point).right_sign == 1


def test_a_short_run_with_too_few_cycles_raises():
    with pytest.raises(WaveformError):
        start_verdict([108, 107, 106], cycles=3)
