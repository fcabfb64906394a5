# -----------------------------------------------------------------------------
# test_ring.py    known-answer tests of the ring measurements
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from khoris import ring
from khoris.ring import (MeasurementError, band_figures, delays, frequency, lock_point, lsb_max_pct,
                         pick_band, read_waveform, rising_crossings)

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


# ---- Tap converter -----------------------------------------------------------

def converter_waves(hz=3.2e9, lag=120e-12, stop=4e-9):
    """Ring output as a sine and the converter output a delayed copy on 0 to 1.2 V."""
    time, out = sine(hz, stop, steps=400)
    return time, out, time + lag, 0.6 + 2 * out


@pytest.mark.parametrize("lag", [40e-12, 120e-12, 250e-12])
def test_converter_delay_known_answer(lag):
    time, out, tap_time, tap = converter_waves(lag=lag)
    found = ring.converter_delays(time, out, tap_time, tap, 0.6, 1e-9, 1 / 3.2e9, 3)
    assert found == pytest.approx(lag, abs=0.2e-12)


def test_converter_delay_counts_rising_tap_edges_only():
    time, out, tap_time, tap = converter_waves(lag=120e-12)
    found = ring.converter_delays(time, out, tap_time, 1.2 - tap, 0.6, 1e-9, 1 / 3.2e9, 3)
    assert found == pytest.approx(120e-12 + 0.5 / 3.2e9, abs=0.2e-12)


def test_converter_that_never_crosses_raises():
    time, out, tap_time, tap = converter_waves()
    with pytest.raises(MeasurementError):
        ring.converter_delays(time, out, tap_time, 0.3 + 0 * tap, 0.6, 1e-9, 1 / 3.2e9, 3)
    with pytest.raises(MeasurementError):
        ring.converter_delays(time, out, tap_time, tap, 0.6, 3.9e-9, 1 / 3.2e9, 3)


def test_converter_deck_replaces_the_tap_load():
    where = {"name": "tt", "vdd": 1.2, "vcc": 2.5, "header": Path("/h.spice"), "netlist": Path("/n.spice")}
    plain = ring.ring_deck(where, 12, [(256, 2e-9, 5e-12)])
    deck = ring.ring_deck(where, 12, [(256, 2e-9, 5e-12)], converter=True)
    assert "XQL2p" in plain and "XQL2p" not in deck and "XQL1p" in deck
    assert "Xtap out_p out_n tap nbias vdd vcc 0 cml2cmos" in deck and "Vdd vdd 0 1.2" in deck
    assert "wrdata tap0.txt v(tap)" in deck and "tap0" not in plain


def test_tight_reltol_reaches_the_deck_options():
    where = {"name": "tt", "vdd": 1.2, "vcc": 2.5, "header": Path("/h.spice"), "netlist": Path("/n.spice")}
    assert ".options method=trap noopiter\n" in ring.ring_deck(where, 12, [(256, 2e-9, 5e-12)])
    assert ".options method=trap noopiter reltol=0.0001\n" in ring.ring_deck(where, 12, [(256, 2e-9, 5e-12)],
                                                                              reltol=1e-4)
