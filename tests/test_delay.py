# -----------------------------------------------------------------------------
# test_delay.py    known-answer tests of the delay-line figures
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from khoris import delay
from khoris.waveform import WaveformError, read_table

CASES = Path(__file__).resolve().parent / "cases"


def ramp(time, begin, end, low=0.0, high=1.2):
    return np.clip(low + (high - low) * (time - begin) / (end - begin), min(low, high), max(low, high))


def accumulate(first, increments):
    """Delays in s from a first delay and the steps in ps that follow it."""
    return first + np.concatenate([[0.0], np.cumsum(increments)]) * 1e-12


def trim_table(coarse_steps, fine_steps, top=None):
    coarse = accumulate(500e-12, coarse_steps)
    fine = accumulate(coarse[delay.COARSE_MID], fine_steps)
    table = {(code, 0): value for code, value in enumerate(coarse)}
    table.update({(delay.COARSE_MID, code): value for code, value in enumerate(fine)})
    table[(delay.COARSE_CODES - 1, delay.FINE_CODES - 1)] = top if top is not None else coarse[-1] + 60e-12
    return table


# ---- Edge timing -------------------------------------------------------------

def test_delay_of_two_ramps_is_known():
    time = np.arange(0, 1e-9, 1e-12)
    start = ramp(time, 100e-12, 140e-12)
    stop = ramp(time, 500e-12, 600e-12)
    assert delay.edge_delay(time, start, stop, 0.6) == pytest.approx(430e-12, abs=1e-15)


def test_delay_of_falling_ramps_is_known():
    time = np.arange(0, 1e-9, 1e-12)
    start = ramp(time, 100e-12, 140e-12, 1.2, 0.0)
    stop = ramp(time, 300e-12, 310e-12, 1.2, 0.0)
    assert delay.edge_delay(time, start, stop, 0.6, rising=False) == pytest.approx(185e-12, abs=1e-15)


def test_level_sets_the_crossing_point():
    time = np.arange(0, 1e-9, 1e-12)
    start = ramp(time, 100e-12, 140e-12)
    stop = ramp(time, 500e-12, 600e-12)
    assert delay.edge_delay(time, start, stop, 0.3) == pytest.approx(415e-12, abs=1e-15)


def test_swapped_signals_have_no_later_edge():
    time = np.arange(0, 1e-9, 1e-12)
    start = ramp(time, 100e-12, 140e-12)
    stop = ramp(time, 500e-12, 600e-12)
    with pytest.raises(WaveformError):
        delay.edge_delay(time, stop, start, 0.6)


def test_wrong_edge_direction_is_refused():
    time = np.arange(0, 1e-9, 1e-12)
    start = ramp(time, 100e-12, 140e-12)
    stop = ramp(time, 500e-12, 600e-12, 1.2, 0.0)
    with pytest.raises(WaveformError):
        delay.edge_delay(time, start, stop, 0.6)


def test_stop_edge_before_start_is_skipped():
    time = np.arange(0, 2e-9, 1e-12)
    start = ramp(time, 500e-12, 540e-12)
    stop = ramp(time, 100e-12, 140e-12) - ramp(time, 200e-12, 240e-12) + ramp(time, 900e-12, 940e-12)
    assert delay.edge_delay(time, start, stop, 0.6) == pytest.approx(400e-12, abs=1e-15)


# ---- Waveform files ----------------------------------------------------------

def test_case_file_gives_its_known_delay():
    time, columns = read_table(CASES / "delay_edges.txt", ["v(start)", "v(stop)"])
    assert delay.edge_delay(time, columns["v(start)"], columns["v(stop)"], 0.6) == pytest.approx(430e-12, abs=1e-15)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt", ["v(start)", "v(stop)"])


def test_garbled_sample_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    text = (CASES / "delay_edges.txt").read_text().splitlines()
    text[10] = " 1.8000000000e-10  0.0000000000e+00  garbled"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(WaveformError):
        read_table(path, ["v(start)", "v(stop)"])


def test_missing_column_raises(tmp_path):
    path = tmp_path / "short.txt"
    text = (CASES / "delay_edges.txt").read_text().splitlines()
    path.write_text("\n".join(row.rsplit(None, 1)[0] if index else " time v(start)" for index, row in enumerate(text)) + "\n")
    with pytest.raises(WaveformError):
        read_table(path, ["v(start)", "v(stop)"])


def test_cut_waveform_without_stop_edge_raises(tmp_path):
    path = tmp_path / "cut.txt"
    text = (CASES / "delay_edges.txt").read_text().splitlines()
    path.write_text("\n".join(text[:20]) + "\n")
    time, columns = read_table(path, ["v(start)", "v(stop)"])
    with pytest.raises(WaveformError):
        delay.edge_delay(time, columns["v(start)"], columns["v(stop)"], 0.6)


# ---- Codes -------------------------------------------------------------------

def test_fine_code_splits_binary_and_thermometer():
    assert delay.fine_code(0) == [0] * 10
    assert delay.fine_code(13) == [1, 0, 1] + [1, 0, 0, 0, 0, 0, 0]
    assert delay.fine_code(32) == [0, 0, 0] + [1, 1, 1, 1, 0, 0, 0]
    assert delay.fine_code(63) == [1] * 10


def test_coarse_code_has_c0_first():
    assert delay.coarse_code(8) == [0, 0, 0, 1]
    assert delay.coarse_code(1) == [1, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 64])
def test_fine_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        delay.fine_code(code)


def test_trim_codes_hold_every_needed_pair_once():
    codes = delay.trim_codes()
    assert len(codes) == len(set(codes)) == 16 + 63 + 1
    assert (delay.COARSE_MID, delay.FINE_MID) in codes and (15, 63) in codes and (0, 0) in codes


# ---- Figures -----------------------------------------------------------------

def test_uniform_lines_give_known_figures():
    result = delay.figures(trim_table([25.0] * 15, [0.5] * 63))
    assert result["coarse_step_min_ps"] == pytest.approx(25.0)
    assert result["coarse_step_max_ps"] == pytest.approx(25.0)
    assert result["coarse_span_ps"] == pytest.approx(375.0)
    assert result["fine_step_max_ps"] == pytest.approx(0.5)
    assert result["fine_range_ps"] == pytest.approx(31.5)
    assert result["fine_over_coarse"] == pytest.approx(31.5 / 25.0)
    assert result["trim_minus_ps"] == pytest.approx(8 * 25.0 + 32 * 0.5)
    assert result["trim_plus_ps"] == pytest.approx(7 * 25.0 + 60.0 - 32 * 0.5)


@pytest.mark.parametrize("position", [0, 7, 62])
def test_largest_fine_step_is_found_anywhere(position):
    fine = [0.5] * 63
    fine[position] = 1.7
    result = delay.figures(trim_table([25.0] * 15, fine))
    assert result["fine_step_max_ps"] == pytest.approx(1.7)
    reverse = delay.figures(trim_table([25.0] * 15, fine[::-1]))
    assert reverse["fine_step_max_ps"] == pytest.approx(1.7)


def test_negative_fine_step_counts_by_size():
    fine = [0.5] * 63
    fine[20] = -2.5
    result = delay.figures(trim_table([25.0] * 15, fine))
    assert result["fine_step_max_ps"] == pytest.approx(2.5)
    assert result["fine_step_min_ps"] == pytest.approx(-2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_and_smallest_coarse_steps_in_both_orders(order):
    coarse = list(np.linspace(20.0, 38.0, 15))[::order]
    result = delay.figures(trim_table(coarse, [0.5] * 63))
    assert result["coarse_step_max_ps"] == pytest.approx(38.0)
    assert result["coarse_step_min_ps"] == pytest.approx(20.0)
    assert result["fine_over_coarse"] == pytest.approx(31.5 / 38.0)


def test_trim_range_takes_the_mid_code():
    table = trim_table([25.0] * 15, [0.5] * 63)
    table[(delay.COARSE_MID, delay.FINE_MID)] += 10e-12
    result = delay.figures(table)
    assert result["trim_minus_ps"] == pytest.approx(8 * 25.0 + 32 * 0.5 + 10.0)
    assert result["trim_plus_ps"] == pytest.approx(7 * 25.0 + 60.0 - 32 * 0.5 - 10.0)


def test_missing_code_raises():
    table = trim_table([25.0] * 15, [0.5] * 63)
    del table[(delay.COARSE_MID, 40)]
    with pytest.raises(WaveformError):
        delay.figures(table)


def test_non_finite_delay_raises():
    table = trim_table([25.0] * 15, [0.5] * 63)
    table[(3, 0)] = float("nan")
    with pytest.raises(WaveformError):
        delay.figures(table)


# ---- Runs --------------------------------------------------------------------

def test_shares_hold_every_code_once_and_the_longest_in_each():
    parts = delay.shares(2)
    longest = (delay.COARSE_CODES - 1, delay.FINE_CODES - 1)
    assert all(part[0] == longest for part in parts)
    rest = [code for part in parts for code in part[1:]]
    assert sorted(rest + [longest]) == sorted(delay.trim_codes())
    assert len(rest) == len(set(rest))


@pytest.mark.parametrize("order", [1, -1])
def test_merge_joins_shares_that_agree(order):
    longest = (delay.COARSE_CODES - 1, delay.FINE_CODES - 1)
    first = {longest: 900e-12, (0, 0): 300e-12}
    second = {longest: 900e-12 + 5e-15, (1, 0): 328e-12}
    merged = delay.merge([first, second][::order])
    assert merged[(0, 0)] == 300e-12 and merged[(1, 0)] == 328e-12


@pytest.mark.parametrize("order", [1, -1])
def test_merge_refuses_shares_that_differ(order):
    longest = (delay.COARSE_CODES - 1, delay.FINE_CODES - 1)
    with pytest.raises(Exception, match="differs"):
        delay.merge([{longest: 900e-12}, {longest: 900.1e-12}][::order])
