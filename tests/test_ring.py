# -----------------------------------------------------------------------------
# test_ring.py    known-answer tests of the ring measurements
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from khoris import ring
from khoris.ring import (MeasurementError, band_figures, band_sources, delays, edge_pairs, fine_estimate,
                         frequency, gray_order, lock_fit, lock_point, lsb_max_pct, nearest_band, pick_band,
                         read_run, read_waveform, rising_crossings, sel_held, sweep_plan)

CASES = Path(__file__).resolve().parent / "cases" / "ring"


def sine(hz, stop=4e-9, steps=50, phase=0.0):
    time = np.arange(0, stop, 1 / (hz * steps))
    return time, 0.3 * np.sin(2 * np.pi * hz * time + phase)


def square(hz, stop=4e-9, edge=20e-12, step=1e-12):
    """Trapezoid wave that rises through zero at half-integer periods."""
    time = np.arange(0, stop, step)
    phase = (time * hz) % 1.0
    ramp = edge * hz
    value = np.clip((np.abs(phase - 0.5) - 0.25) / ramp, -1, 1)
    return time, -0.2 * value


# ---- Frequency ---------------------------------------------------------------

def test_sine_gives_its_frequency():
    time, value = sine(3.2e9)
    assert frequency(time, value) == pytest.approx(3.2e9, rel=1e-4)


def test_square_gives_its_frequency_not_twice():
    time, value = square(1.7e9)
    hz = frequency(time, value)
    assert hz == pytest.approx(1.7e9, rel=1e-4)
    assert abs(hz - 3.4e9) > 1e9


def test_rising_crossings_are_not_falling_ones():
    time, value = sine(1e9)
    edges = rising_crossings(time, value)
    assert edges[0] == pytest.approx(1e-9, abs=1e-13)
    assert rising_crossings(time, -value)[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_skip_drops_the_early_edges():
    time, value = sine(2e9)
    edges = rising_crossings(time, value)
    assert frequency(time, value, skip=1.2e-9) == pytest.approx(2e9, rel=1e-4)
    assert edges[edges >= 1.2e-9][0] == pytest.approx(1.5e-9, abs=1e-13)


def test_too_few_crossings_raise():
    time, value = sine(1e9, stop=3.5e-9)
    with pytest.raises(MeasurementError):
        frequency(time, value, min_periods=4)


def test_flat_waveform_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        frequency(time, np.full_like(time, 0.1))


def test_mismatched_arrays_raise():
    with pytest.raises(MeasurementError):
        rising_crossings([0, 1, 2], [0, 1])


# ---- Delay -------------------------------------------------------------------

def test_delay_of_a_shifted_copy_and_its_reverse():
    time, first = sine(2.5e9)
    _, second = sine(2.5e9, phase=-2 * np.pi * 2.5e9 * 40e-12)
    assert np.mean(delays(time, first, time, second, skip=0.5e-9)) == pytest.approx(40e-12, abs=0.2e-12)
    assert np.mean(delays(time, second, time, first, skip=0.5e-9)) == pytest.approx(400e-12 - 40e-12, abs=0.2e-12)


def test_delay_without_a_later_edge_raises():
    time, value = sine(1e9, stop=1.2e-9)
    with pytest.raises(MeasurementError):
        delays(time, value, time, -np.ones_like(value))


# ---- Waveform files ----------------------------------------------------------

def test_ngspice_file_reads_and_gives_a_ring_frequency():
    time, value = read_waveform(CASES / "band8_mid_tt.txt")
    assert time.size == value.size > 400
    assert 2.0e9 < frequency(time, value, skip=1e-9, min_periods=3) < 2.5e9


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_waveform(tmp_path / "none.txt")


def test_garbled_file_raises():
    with pytest.raises(MeasurementError):
        read_waveform(CASES / "garbled.txt")


def test_time_running_backward_raises():
    with pytest.raises(MeasurementError):
        read_waveform(CASES / "time_backward.txt")


def test_empty_and_wide_files_raise(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("time out\n")
    wide = tmp_path / "wide.txt"
    wide.write_text("0 1 2\n1e-12 1 2\n")
    for path in (empty, wide):
        with pytest.raises(MeasurementError):
            read_waveform(path)


# ---- Band table --------------------------------------------------------------

def table_of(bands):
    """{band: {code: Hz}} from (f_min, f_mid, f_max) triples in GHz."""
    return {band: {0: low * 1e9, 256: mid * 1e9, 511: high * 1e9} for band, (low, mid, high) in enumerate(bands)}


def test_band_figures_known_answer():
    figures = band_figures(table_of([(1.0, 1.1, 1.2), (1.1, 1.25, 1.4), (1.3, 1.45, 1.6)]))
    assert figures["f_low_ghz"] == pytest.approx(1.0)
    assert figures["f_high_ghz"] == pytest.approx(1.6)
    assert figures["overlap_min_pct"] == pytest.approx(min(0.1 / 1.1, 0.1 / 1.3) * 100)
    assert figures["band_spacing_max_pct"] == pytest.approx(max(1.25 / 1.1, 1.45 / 1.25) * 100 - 100)
    assert figures["fine_range_min_pct"] == pytest.approx(min(1.2 / 1.0, 1.4 / 1.1, 1.6 / 1.3) * 100 - 100)


@pytest.mark.parametrize("bands", [
    [(1.00, 1.10, 1.20), (1.19, 1.30, 1.45), (1.35, 1.50, 1.70)],
    [(1.00, 1.15, 1.30), (1.20, 1.33, 1.45), (1.44, 1.55, 1.70)],
], ids=["worst first", "worst last"])
def test_band_figures_pick_the_worst_in_either_order(bands):
    figures = band_figures(table_of(bands))
    (low0, mid0, high0), (low1, mid1, high1), (low2, mid2, high2) = bands
    assert figures["overlap_min_pct"] == pytest.approx(min((high0 - low1) / low1, (high1 - low2) / low2) * 100)
    assert figures["band_spacing_max_pct"] == pytest.approx(max(mid1 / mid0, mid2 / mid1) * 100 - 100)
    assert figures["fine_range_min_pct"] == pytest.approx(min(high0 / low0, high1 / low1, high2 / low2) * 100 - 100)


def test_band_gap_gives_a_negative_overlap():
    figures = band_figures(table_of([(1.0, 1.1, 1.2), (1.3, 1.4, 1.5)]))
    assert figures["overlap_min_pct"] == pytest.approx((1.2 - 1.3) / 1.3 * 100)
    assert figures["overlap_min_pct"] < 0


def test_band_table_with_a_hole_raises():
    table = table_of([(1.0, 1.1, 1.2), (1.1, 1.25, 1.4)])
    del table[1][256]
    with pytest.raises(MeasurementError):
        band_figures(table)
    with pytest.raises(MeasurementError):
        band_figures({0: table[0], 2: table[0]})
    with pytest.raises(MeasurementError):
        band_figures(table_of([(1.0, 1.1, 1.2), (1.1, float("nan"), 1.4)]))


def test_lsb_is_the_steeper_half():
    table = table_of([(1.0, 1.1, 1.3)])
    steep = 0.2e9 / 255 / 1.1e9 * 100
    assert lsb_max_pct(table) == pytest.approx(steep)
    assert lsb_max_pct(table_of([(1.0, 1.2, 1.3)])) == pytest.approx(0.2e9 / 256 / 1.2e9 * 100)


# ---- Lock point and band choice ----------------------------------------------

def fake_ring(monkeypatch, curve):
    calls = []

    def measure(where, band, code, folder, estimate=None, vcc=None, temp=None, cycles=None):
        calls.append((band, code))
        return {"frequency": curve(band, code)}

    monkeypatch.setattr(ring, "measure", measure)
    return calls


def test_lock_point_finds_the_code_and_gain(monkeypatch):
    gain = 1.6e6
    calls = fake_ring(monkeypatch, lambda band, code: 2.8e9 + gain * code + 2e3 * code ** 1.5)
    code, slope = lock_point(12, 3.2e9, {}, "unused")
    exact = min(range(512), key=lambda c: abs(2.8e9 + gain * c + 2e3 * c ** 1.5 - 3.2e9))
    assert code == exact
    assert slope == pytest.approx(gain + 3e3 * exact ** 0.5, rel=0.05)
    assert len(calls) <= 10


def test_lock_point_outside_the_band_returns_the_end(monkeypatch):
    fake_ring(monkeypatch, lambda band, code: 2.0e9 + 1e6 * code)
    assert lock_point(3, 3.2e9, {}, "unused")[0] == 511
    assert lock_point(3, 1.0e9, {}, "unused")[0] == 0


def test_lock_point_refuses_a_falling_curve(monkeypatch):
    fake_ring(monkeypatch, lambda band, code: 3.5e9 - 1e6 * code)
    with pytest.raises(ring.SimulationError):
        lock_point(3, 3.2e9, {}, "unused")


@pytest.mark.parametrize("target, expected", [(3.2e9, 12), (1.05e9, 0), (9e9, 15), (2.45e9, 9)])
def test_pick_band_takes_the_nearest_mid_code(monkeypatch, target, expected):
    calls = fake_ring(monkeypatch, lambda band, code: 1.0e9 * 1.1 ** band * (1 + 0.1 * code / 511))
    assert pick_band(target, {}, "unused") == expected
    assert len(calls) <= 6


# ---- Edge pairs and frequency windows ------------------------------------------

def test_edge_pairs_give_start_and_end_times():
    time, first = sine(2.5e9)
    _, second = sine(2.5e9, phase=-2 * np.pi * 2.5e9 * 40e-12)
    starts, ends = edge_pairs(time, first, time, second, skip=0.5e-9)
    assert starts[0] == pytest.approx(0.8e-9, abs=0.2e-12)
    assert np.all(ends - starts == pytest.approx(40e-12, abs=0.2e-12))
    _, ends = edge_pairs(time, second, time, first, skip=0.5e-9)
    assert np.all(np.diff(ends) > 0)


def test_frequency_stops_at_its_window():
    slow_time, slow = sine(1e9, stop=4e-9)
    fast_time, fast = sine(2e9, stop=4e-9)
    time = np.concatenate([slow_time, fast_time[fast_time > 0] + 4e-9])
    value = np.concatenate([slow, fast[fast_time > 0]])
    assert frequency(time, value, 0.5e-9, 2, stop=3.9e-9) == pytest.approx(1e9, rel=1e-3)
    assert frequency(time, value, 4.2e-9, 2) == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.5e-9, 4, stop=3.9e-9)


# ---- sel state ---------------------------------------------------------------

def sel_wave(open_level=0.35, closed_level=-0.3):
    """sel open for the first half of each nanosecond, closed for the second, 20 ps edges."""
    time = np.arange(0, 4e-9, 1e-12)
    phase = (time * 1e9) % 1.0
    ramp = np.clip((0.5 - np.abs(phase - 0.25) * 2) / 0.04, -1, 1)
    return time, np.where(ramp > 0, ramp * open_level, -ramp * closed_level)


def test_sel_held_open_and_closed():
    time, sel = sel_wave()
    assert sel_held(time, sel, [0.2e-9, 1.25e-9, 2.3e-9], opened=True) == pytest.approx(1.0)
    assert sel_held(time, sel, [0.7e-9, 1.8e-9], opened=False) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        sel_held(time, sel, [0.2e-9, 0.7e-9], opened=True)
    with pytest.raises(MeasurementError):
        sel_held(time, sel, [0.2e-9], opened=False)


def test_sel_held_refuses_an_instant_near_the_edge():
    time, sel = sel_wave()
    near = 0.491e-9
    assert np.interp(near, time, sel) / 0.35 == pytest.approx(0.45)
    with pytest.raises(MeasurementError):
        sel_held(time, sel, [0.25e-9, near], opened=True)
    assert sel_held(time, sel, [0.25e-9, 0.489e-9], opened=True) == pytest.approx(0.55)


def test_sel_that_never_opens_or_has_no_samples_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        sel_held(time, np.full_like(time, -0.3), [0.5e-9], opened=True)
    with pytest.raises(MeasurementError):
        sel_held(time, np.full_like(time, -0.3), [], opened=False)
    with pytest.raises(MeasurementError):
        sel_held(time, np.full_like(time, -0.3), [2e-9], opened=False)
    with pytest.raises(MeasurementError):
        sel_held(time[:-1], np.full_like(time, -0.3), [0.5e-9], opened=False)


# ---- Run files ---------------------------------------------------------------

def write_run(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_run_file_reads_every_column(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    columns = {name: np.full_like(time, index) for index, name in enumerate(ring.COLUMNS)}
    read_time, read = read_run(write_run(tmp_path / "wave0.txt", time, columns))
    assert np.allclose(read_time, time)
    assert [read[name][0] for name in ring.COLUMNS] == list(range(len(ring.COLUMNS)))


def test_run_file_without_a_column_or_garbled_raises(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    columns = {name: np.zeros_like(time) for name in ring.COLUMNS if name != "sel"}
    with pytest.raises(MeasurementError):
        read_run(write_run(tmp_path / "short.txt", time, columns))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time " + " ".join(ring.COLUMNS) + "\n0 1 2 x 4 5 6\n")
    with pytest.raises(MeasurementError):
        read_run(garbled)
    with pytest.raises(MeasurementError):
        read_run(tmp_path / "none.txt")


# ---- Band sweep --------------------------------------------------------------

def test_gray_order_steps_one_bit():
    order = gray_order(range(16))
    assert sorted(order) == list(range(16))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    assert gray_order([15, 14, 13, 12]) == [12, 13, 15, 14]


def test_sweep_plan_windows_hold_their_periods():
    estimates = [1e9, 2e9, 4e9]
    windows = sweep_plan(estimates, cycles=(1, 2))
    assert windows[0][0] == 0.0
    for (start, skip, end), following, hz in zip(windows, windows[1:] + [(None,)], estimates):
        assert start < skip < end
        assert end - skip >= 3 / hz
        if following[0] is not None:
            assert following[0] == end
    assert windows[0][1] == pytest.approx(ring.SKIP_TIME + 1e-9)
    assert windows[1][1] - windows[1][0] == pytest.approx(ring.SWITCH_SETTLE + ring.SWITCH_CYCLES / 2e9)


def test_band_sources_step_only_the_changed_bits():
    lines = band_sources([(0.0, 12), (1e-9, 13), (2e-9, 15)], 2.5)
    assert lines[0].endswith("pwl(0 0 1e-09 0 1.02e-09 2.5)")
    assert lines[1].endswith("pwl(0 0 2e-09 0 2.02e-09 2.5)")
    assert lines[2].endswith(" 2.5") and lines[3].endswith(" 2.5")
    with pytest.raises(ValueError):
        band_sources([(1e-9, 3)], 2.5)
    with pytest.raises(ValueError):
        band_sources([(0.0, 16)], 2.5)


def fake_sweep(monkeypatch, hz_of_band, sel_level=-0.3, steps=60):
    """ngspice stand-in that writes a run whose ring follows the deck's band bits."""
    calls = []

    def run(deck, folder, name):
        stop = float(next(line for line in deck.split("\n") if line.startswith("tran ")).split()[2])
        sources = {line.split()[0]: line.split(None, 3)[3] for line in deck.split("\n") if line.startswith("Vb")}
        switches = sorted({0.0} | {float(number) for source in sources.values() if source.startswith("pwl(")
                                   for number in source[4:-1].split()[2::4]})
        time = np.arange(0, stop, 1 / (steps * max(hz_of_band(band) for band in range(16))))

        def band_at(moment):
            return sum(1 << bit for bit in range(4) if level(sources[f"Vb{bit}"], moment) > 1.0)

        def level(source, moment):
            if not source.startswith("pwl("):
                return float(source)
            numbers = [float(number) for number in source[4:-1].split()]
            return np.interp(moment, numbers[0::2], numbers[1::2])

        phase = np.zeros_like(time)
        for index in range(1, time.size):
            phase[index] = phase[index - 1] + hz_of_band(band_at(time[index])) * (time[index] - time[index - 1])
        calls.append([band_at(moment + ring.BIT_EDGE + 1e-12) for moment in switches])
        columns = {"out": np.sin(2 * np.pi * phase), "feed": np.sin(2 * np.pi * phase - 1), "sel": np.full_like(time, sel_level),
                   "outp": 2.3 + 0.15 * np.sin(2 * np.pi * phase), "iring": np.full_like(time, -4e-3),
                   "icore": np.full_like(time, -1e-3)}
        write_run(Path(folder) / "wave0.txt", time, columns)
        return "Total elapsed time (seconds) = 1.0\n"

    monkeypatch.setattr(ring, "run", run)
    return calls


def test_sweep_measures_each_band_in_gray_order(monkeypatch, tmp_path):
    calls = fake_sweep(monkeypatch, lambda band: 2e9 * 1.08 ** band)
    where = {"name": "tt", "vcc": 2.5, "vdd": 1.2, "temp": 27.0, "header": "h", "netlist": "n"}
    found = ring.measure_sweep(where, 256, [4, 5, 6, 7], tmp_path)
    assert calls[0] == [6, 7, 5, 4]
    for band in (4, 5, 6, 7):
        assert found[band]["frequency"] == pytest.approx(2e9 * 1.08 ** band, rel=2e-3)
        assert found[band]["power"] == pytest.approx(5e-3 * 2.5, rel=1e-3)
        assert found[band]["swing"] == pytest.approx(0.3, rel=0.02)


def test_sweep_runs_again_when_the_guess_is_low(monkeypatch, tmp_path):
    calls = fake_sweep(monkeypatch, lambda band: 1.25 * ring.guess(band, 0, "tt"))
    where = {"name": "tt", "vcc": 2.5, "vdd": 1.2, "temp": 27.0, "header": "h", "netlist": "n"}
    found = ring.measure_sweep(where, 0, [8, 9], tmp_path)
    assert len(calls) >= 2
    assert found[9]["frequency"] == pytest.approx(1.25 * ring.guess(9, 0, "tt"), rel=2e-3)


def test_sweep_with_sel_open_fails(monkeypatch, tmp_path):
    fake_sweep(monkeypatch, lambda band: 2e9, sel_level=0.3)
    where = {"name": "tt", "vcc": 2.5, "vdd": 1.2, "temp": 27.0, "header": "h", "netlist": "n"}
    with pytest.raises(MeasurementError):
        ring.measure_sweep(where, 0, [3], tmp_path)


# ---- Lock estimate -----------------------------------------------------------

@pytest.mark.parametrize("mids, expected", [((3.0, 3.25, 3.5), 1), ((3.5, 3.25, 3.0), 1), ((3.0, 3.41), 1)],
                         ids=["rising", "reversed", "nearest in ratio"])
def test_nearest_band_takes_the_mid_code_nearest_the_target(mids, expected):
    table = {band: {0: mid * 0.9e9, 256: mid * 1e9, 511: mid * 1.1e9} for band, mid in enumerate(mids)}
    assert nearest_band(table, 3.2e9) == expected


def test_nearest_band_without_mid_codes_raises():
    with pytest.raises(MeasurementError):
        nearest_band({0: {0: 3e9, 511: 3.4e9}}, 3.2e9)


def test_fine_estimate_solves_the_curve():
    def curve(code):
        return 3.0e9 + 0.8e6 * code + 600 * code ** 2
    codes = {code: curve(code) for code in (0, 256, 511)}
    exact = min(range(512), key=lambda code: abs(curve(code) - 3.2e9))
    assert fine_estimate(codes, 3.2e9) == exact
    line = {0: 3.0e9, 511: 3.0e9 + 511 * 1e6}
    assert fine_estimate(line, 3.2e9) == 200
    assert fine_estimate(line, 9e9) == 511


def test_fine_estimate_refuses_garbled_input():
    for codes in ({0: 3e9}, {0: 3e9, 511: float("nan")}, {0: 3e9, 511: -1.0}):
        with pytest.raises(MeasurementError):
            fine_estimate(codes, 3.2e9)


def test_lock_fit_known_answer_and_ends():
    points = {300: 3.2e9 - 24 * 1.6e6, 324: 3.2e9, 348: 3.2e9 + 24 * 1.6e6}
    assert lock_fit(points, 3.2e9) == (324, pytest.approx(1.6e6))
    assert lock_fit(points, 3.2e9 + 10 * 1.6e6)[0] == 334
    assert lock_fit({0: 3.3e9, 24: 3.3e9 + 24e6}, 3.2e9)[0] == 0
    assert lock_fit({487: 3.0e9, 511: 3.0e9 + 24e6}, 3.2e9)[0] == 511


def test_lock_fit_refuses_a_falling_line_or_one_point():
    with pytest.raises(MeasurementError):
        lock_fit({300: 3.3e9, 348: 3.2e9}, 3.25e9)
    with pytest.raises(MeasurementError):
        lock_fit({300: 3.2e9}, 3.2e9)
    with pytest.raises(MeasurementError):
        lock_fit({300: 3.2e9, 348: float("inf")}, 3.2e9)


def test_lock_fit_anchor_moves_the_line_not_its_slope():
    points = {300: 3.2e9 - 24 * 1.6e6, 348: 3.2e9 + 24 * 1.6e6}
    assert lock_fit(points, 3.2e9, anchor=(324, 3.2e9 + 8 * 1.6e6)) == (316, pytest.approx(1.6e6))
    assert lock_fit(points, 3.2e9, anchor=(324, 3.2e9 - 8 * 1.6e6)) == (332, pytest.approx(1.6e6))
    with pytest.raises(MeasurementError):
        lock_fit(points, 3.2e9, anchor=(324, float("nan")))


# ---- Deck parts --------------------------------------------------------------

def test_library_cell_takes_one_subcircuit(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt inv_2 Y A VDD VSS\nXN0 Y A VSS VSS n\n.ends\n"
                       ".subckt inv_1 Y A VDD VSS\nXN0 Y A VSS VSS n\nXP0 Y A VDD VDD p\n.ends\n")
    assert ring.library_cell(library, "inv_1") == [".subckt inv_1 Y A VDD VSS", "XN0 Y A VSS VSS n",
                                                   "XP0 Y A VDD VDD p", ".ends"]
    with pytest.raises(ring.SimulationError):
        ring.library_cell(library, "inv_4")
    with pytest.raises(ring.SimulationError):
        ring.library_cell(tmp_path / "none.spice", "inv_1")
    library.write_text(".subckt inv_1 Y A VDD VSS\nXN0 Y A VSS VSS n\n")
    with pytest.raises(ring.SimulationError):
        ring.library_cell(library, "inv_1")


# ---- Lock and open runs through an ngspice stand-in ----------------------------

def fake_runs(monkeypatch, wave_of_run):
    """ngspice stand-in: each tran of the deck writes the waves that wave_of_run gives for its code."""
    def run(deck, folder, name):
        lines = deck.split("\n")
        code = sum(int(field.split("=")[1]) << int(field.split("=")[0][1:])
                   for field in next(line for line in lines if line.startswith(".param c0=")).split()[1:])
        slot = 0
        for line in lines:
            if line.startswith("alterparam c"):
                bit, value = line.split()[1].split("=")
                bit = int(bit[1:])
                code = code & ~(1 << bit) | int(value) << bit
            if line.startswith("tran "):
                step, stop = float(line.split()[1]), float(line.split()[2])
                time = np.arange(0, stop + step / 2, step)
                write_run(Path(folder) / f"wave{slot}.txt", time, wave_of_run(code, time))
                slot += 1
        return "Total elapsed time (seconds) = 1.0\n"

    monkeypatch.setattr(ring, "run", run)


def ring_wave(hz, lag=40e-12, sel=-0.3, creep=0.0):
    def wave(code, time):
        rate = hz(code) * (1 + creep * (1 - np.exp(-time / 1.5e-9)))
        phase = np.cumsum(np.concatenate([[0.0], np.diff(time) * rate[1:]]))
        return {"out": np.sin(2 * np.pi * phase), "feed": np.sin(2 * np.pi * (phase + lag * rate)),
                "sel": np.full_like(time, sel), "outp": 2.3 + 0.15 * np.sin(2 * np.pi * phase),
                "iring": np.full_like(time, -4e-3), "icore": np.full_like(time, -0.8e-3)}
    return wave


WHERE = {"name": "tt", "vcc": 2.5, "vdd": 1.2, "temp": 27.0, "header": "h", "netlist": "n"}


def test_lock_runs_known_answer(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ring_wave(lambda code: 3.0e9 + 1.6e6 * code))
    lock = ring.lock_runs(WHERE, 11, 130, 3.2e9, tmp_path)
    assert lock["code"] == 125
    assert lock["gain"] == pytest.approx(1.6e6, rel=0.01)
    assert lock["frequency"] == pytest.approx(3.0e9 + 1.6e6 * 130, rel=1e-4)
    assert lock["stage_delay"] == pytest.approx(40e-12, abs=0.3e-12)
    assert lock["power"] == pytest.approx(4.8e-3 * 2.5, rel=1e-3)


def test_lock_runs_take_the_settled_frequency(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ring_wave(lambda code: 3.0e9 + 1.6e6 * code, creep=0.005))
    lock = ring.lock_runs(WHERE, 11, 130, 3.2e9, tmp_path)
    settled = (3.0e9 + 1.6e6 * 130) * 1.005
    assert lock["frequency"] == pytest.approx(settled, rel=5e-4)
    assert lock["code"] == pytest.approx(130 + (3.2e9 - settled) / (1.6e6 * 1.005), abs=1.5)


def test_lock_runs_refuse_open_sel_and_a_code_at_the_end(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ring_wave(lambda code: 3.0e9 + 1.6e6 * code, sel=0.3))
    with pytest.raises(MeasurementError):
        ring.lock_runs(WHERE, 11, 130, 3.2e9, tmp_path)
    with pytest.raises(ValueError):
        ring.lock_runs(WHERE, 11, 500, 3.2e9, tmp_path)


def open_wave(period, lag=45e-12, sel_close=None):
    """The ring as a delay line of ref: rising out edges every two periods, a lag after feed."""
    def wave(code, time):
        out = np.sin(2 * np.pi * time / (2 * period))
        feed = np.sin(2 * np.pi * (time + lag) / (2 * period))
        quiet = ring.REF_START + 10 * period
        out[time > quiet], feed[time > quiet] = -1.0, -1.0
        sel = np.full_like(time, 0.3)
        if sel_close is not None:
            sel[np.abs(time - sel_close) < 20e-12] = -0.3
        return {"out": out, "feed": feed, "sel": sel, "outp": out, "iring": -np.ones_like(time),
                "icore": -np.ones_like(time)}
    return wave


def test_open_run_known_answer(monkeypatch, tmp_path):
    period = 1 / 3.2e9
    fake_runs(monkeypatch, open_wave(period))
    held = ring.open_run(WHERE, 11, 130, tmp_path, period, ring.timing(3.2e9)[0])
    assert held["stage_delay"] == pytest.approx(45e-12, abs=0.3e-12)
    assert held["delays"] == 3
    assert held["edges_held"] == 0


def test_open_run_with_sel_closing_at_an_edge_fails(monkeypatch, tmp_path):
    period = 1 / 3.2e9
    edge = 8 * period
    fake_runs(monkeypatch, open_wave(period, sel_close=edge))
    with pytest.raises(MeasurementError):
        ring.open_run(WHERE, 11, 130, tmp_path, period, ring.timing(3.2e9)[0])


def test_run_ring_tries_the_next_hold_levels_only_on_an_operating_point_failure(monkeypatch, tmp_path):
    tried = []

    def run(deck, folder, name):
        tried.append(deck)
        (Path(folder) / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n"
                                                  if len(tried) < 3 else "Total elapsed time (seconds) = 1.0\n")
        if len(tried) < 3:
            raise ring.SimulationError("op")
        return "done"

    monkeypatch.setattr(ring, "run", run)
    monkeypatch.setattr(ring, "_worked", [ring.AIDS[0]])
    assert ring.run_ring(lambda aid: f"deck {aid}", tmp_path, "ring") == "done"
    assert tried == [f"deck {aid}" for aid in ring.AIDS[:3]]
    assert ring._worked == [ring.AIDS[2]]
    tried.clear()
    assert ring.run_ring(lambda aid: f"deck {aid}", tmp_path, "ring") == "done"
    assert tried[0] == f"deck {ring.AIDS[2]}"

    def crash(deck, folder, name):
        (Path(folder) / f"{name}.log").write_text("Error: no such command\n")
        raise ring.SimulationError("crash")

    monkeypatch.setattr(ring, "run", crash)
    with pytest.raises(ring.SimulationError, match="crash"):
        ring.run_ring(lambda hold: "deck", tmp_path, "ring")


def test_hold_levels_follow_vcc_and_temperature():
    assert ring.hold_levels(2.375, 125) == pytest.approx((1.5846, 1.2365), abs=2e-4)
    assert ring.hold_levels(2.5, 27) == pytest.approx((2.5 - 0.0752 - 0.8005, 2.5 - 0.4233 - 0.8005))
    cold, hot = ring.hold_levels(2.5, -40), ring.hold_levels(2.5, 125)
    assert cold[0] < hot[0] and cold[1] < hot[1]
    assert ring.hold_levels(2.5, 27, 0.03)[0] == pytest.approx(ring.hold_levels(2.5, 27)[0] - 0.03)
