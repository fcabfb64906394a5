# -----------------------------------------------------------------------------
# test_waveform.py    known-answer tests of the edge and power measurements
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from khoris.waveform import WaveformError, count_between, crossings, mean_period, mean_power, nearest_offsets, read_table


def sine(frequency, stop=5e-9, step=1e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# ---- Crossings ---------------------------------------------------------------

def test_rising_crossings_of_a_sine_give_its_period():
    time, value = sine(3.2e9)
    edges = crossings(time, value, rising=True)
    assert mean_period(edges) == pytest.approx(1 / 3.2e9, rel=1e-4)
    assert mean_period(edges) != pytest.approx(2 / 3.2e9, rel=0.1)


def test_rising_and_falling_edges_are_not_swapped():
    time, value = sine(1e9, phase=0.0)
    rising, falling = crossings(time, value, rising=True), crossings(time, value, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_too_few_edges_raise():
    with pytest.raises(WaveformError):
        mean_period([1e-9, 2e-9])


def test_mismatched_arrays_raise():
    with pytest.raises(WaveformError):
        crossings([0, 1, 2], [0, 1])


def test_count_between_is_half_open():
    assert count_between([1.0, 2.0, 3.0, 4.0], 2.0, 4.0) == 2


# ---- Offsets -----------------------------------------------------------------

def test_nearest_offsets_keep_their_sign():
    offsets = nearest_offsets([10e-9, 20e-9], [10.005e-9, 19.990e-9, 30e-9], reach=50e-12)
    assert offsets == pytest.approx([5e-12, -10e-12], abs=1e-15)


def test_an_edge_out_of_reach_raises():
    with pytest.raises(WaveformError):
        nearest_offsets([10e-9], [10.2e-9], reach=50e-12)


# ---- Power -------------------------------------------------------------------

def test_mean_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -np.where(time < 5e-9, 2e-3, 4e-3)
    assert mean_power(time, current, 2.5, 0, 10e-9) == pytest.approx(7.5e-3, rel=1e-3)
    assert mean_power(time, current, 2.5, 5e-9, 10e-9) == pytest.approx(10e-3, rel=1e-3)


def test_power_window_outside_the_run_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveformError):
        mean_power(time, np.zeros(11), 1.2, 0, 20e-9)


# ---- Files -------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-9 1 2\n2e-9 0 3\n")
    time, columns = read_table(path, ["v(a)", "v(b)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(columns["v(b)"]) == [1, 2, 3]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n0 2\n", "time v(a)\n0 x\n", "time v(a)\n0 1 2\n"])
def test_garbled_tables_raise(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_table(path, ["v(a)"])


def test_missing_file_or_column_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(WaveformError):
        read_table(path, ["v(b)"])
