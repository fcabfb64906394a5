# -----------------------------------------------------------------------------
# test_noise.py    known-answer tests of the jitter estimates
# -----------------------------------------------------------------------------

import math
import types

import numpy as np
import pytest

from khoris import noise
from khoris.noise import (BAND, NoiseError, edge_jitter, edge_timing, flicker_jitter, flicker_rate,
                          integrate, kick_phases, kick_schedule, kick_shifts, node_capacitance, paired_edges,
                          read_printed, read_spectrum, ring_term, sampled_variance, sensitivity,
                          split_density, table_point, walk_density, white_jitter)

PERIOD = 312.5e-12
CHARGE = 2e-15


# ---- Integration ------------------------------------------------------------

def test_flat_density_integrates_to_its_width():
    freq = np.geomspace(1e3, 1e9, 31)
    assert integrate(freq, np.full(freq.size, 4e-20), 1e4, 5e7) == pytest.approx(4e-20 * (5e7 - 1e4), rel=1e-9)


def test_flicker_density_integrates_to_its_log_width():
    freq = np.geomspace(1e3, 1e9, 31)
    assert integrate(freq, 3e-15 / freq, 1e4, 5e7) == pytest.approx(3e-15 * math.log(5e3), rel=1e-9)


def test_white_above_the_band_folds_into_it():
    freq = np.geomspace(1e3, 1e9, 31)
    expected = 2e-20 * (BAND[1] - BAND[0]) + 2e-20 * (1e9 - BAND[1]) * (1 - BAND[0] / BAND[1])
    assert sampled_variance(freq, np.full(freq.size, 2e-20)) == pytest.approx(expected, rel=1e-9)


def test_walk_density_is_the_period_squared_at_low_offsets():
    assert walk_density(np.array([1e3]), np.array([1.0]), 10e-9)[0] == pytest.approx(1e-16, rel=1e-9)
    assert walk_density(np.array([1e8]), np.array([1.0]), 10e-9)[0] == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("freq, density", [
    ([1e3, 1e4, 1e4], [1, 1, 1]),
    ([1e3, 1e4, 1e5], [1, float("nan"), 1]),
    ([1e3, 1e4, 1e5], [1, -1, 1]),
    ([1e3], [1]),
])
def test_garbled_density_fails(freq, density):
    with pytest.raises(NoiseError):
        integrate(freq, density, 1e3, 1e4)


def test_band_outside_the_sweep_fails():
    with pytest.raises(NoiseError):
        integrate([1e5, 1e9], [1, 1], 1e4, 5e7)


def test_split_density_recovers_white_and_flicker():
    freq = np.geomspace(1e3, 50e9, 40)
    white, flicker = split_density(freq, 3e-23 + 2e-16 / freq)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)


def test_split_density_needs_points_in_its_range():
    with pytest.raises(NoiseError):
        split_density([1e10, 2e10, 3e10], [1, 1, 1])


# ---- Impulse sensitivity ----------------------------------------------------

def synthetic_ring(response, kicks=20, spacing=2, start=2e-9, stop_periods=4):
    """Free and kicked rising edges of a ring whose kicks each move every later
    edge by response(phase), the move showing from the edge after the kick."""
    times = []
    for index in range(kicks):
        times.append(start + index * spacing * PERIOD + (index / kicks) * PERIOD)
    free = np.arange(0, times[-1] + stop_periods * PERIOD, PERIOD) + 0.1e-12
    kicked = free.copy()
    for time in times:
        phase = ((time - 0.1e-12) / PERIOD) % 1.0
        kicked[free > time + PERIOD / 2] += response(phase)
    return free, kicked, np.array(times)


def test_isf_of_a_sine_response():
    amplitude = 3e-12
    free, kicked, times = synthetic_ring(lambda phase: amplitude * math.sin(2 * math.pi * phase))
    shifts = kick_shifts(kicked, free, times, PERIOD)
    phases = kick_phases(free, times)
    isf = sensitivity(phases, shifts, CHARGE, PERIOD)
    peak = 2 * math.pi / PERIOD * amplitude / CHARGE
    assert isf["gamma_rms_per_c"] == pytest.approx(peak / math.sqrt(2), rel=0.02)
    assert abs(isf["gamma_dc_per_c"]) < 0.01 * peak
    assert np.all(np.diff(isf["phase"]) > 0)


def test_later_edges_give_a_negative_gamma_dc():
    free, kicked, times = synthetic_ring(lambda phase: 1e-12)
    isf = sensitivity(kick_phases(free, times), kick_shifts(kicked, free, times, PERIOD), CHARGE, PERIOD)
    assert np.all(isf["h"] > 0)
    assert isf["gamma_dc_per_c"] == pytest.approx(-2 * math.pi / PERIOD * 1e-12 / CHARGE, rel=1e-6)


def test_swapped_kick_sign_swaps_the_shift_not_the_sensitivity():
    free, kicked, times = synthetic_ring(lambda phase: 1e-12)
    _, early, _ = synthetic_ring(lambda phase: -1e-12)
    phases = kick_phases(free, times)
    forward = sensitivity(phases, kick_shifts(kicked, free, times, PERIOD), CHARGE, PERIOD)
    swapped = sensitivity(phases, kick_shifts(early, free, times, PERIOD), -CHARGE, PERIOD)
    assert np.all(kick_shifts(early, free, times, PERIOD) < 0)
    assert np.allclose(forward["h"], swapped["h"])


def test_lost_edge_fails():
    free, kicked, times = synthetic_ring(lambda phase: 1e-12)
    with pytest.raises(NoiseError):
        kick_shifts(kicked[:-1], free, times, PERIOD)


def test_kicked_edge_past_the_stop_keeps_the_pairs():
    free, kicked, times = synthetic_ring(lambda phase: 0.01 * PERIOD)   # 0.2 periods after 20 kicks
    stop = free[-1] + 0.1 * PERIOD
    pairs = paired_edges(kicked, free, stop, PERIOD)
    assert pairs[0].size == pairs[1].size == free.size - 1
    assert np.all(kick_shifts(*pairs, times, PERIOD) > 0)


def test_early_kicked_edge_before_the_stop_keeps_the_pairs():
    free, kicked, times = synthetic_ring(lambda phase: -0.01 * PERIOD)
    pairs = paired_edges(kicked, free, free[-1] + 0.1 * PERIOD, PERIOD)
    assert np.all(kick_shifts(*pairs, times, PERIOD) < 0)


def test_edge_lost_before_the_stop_fails():
    free, kicked, times = synthetic_ring(lambda phase: 1e-12)
    kicked = np.delete(kicked, kicked.size // 2)
    with pytest.raises(NoiseError):
        kick_shifts(*paired_edges(kicked, free, free[-1] + PERIOD, PERIOD), times, PERIOD)


def test_kick_too_large_fails():
    free, kicked, times = synthetic_ring(lambda phase: PERIOD / 3)
    with pytest.raises(NoiseError):
        kick_shifts(kicked, free, times, PERIOD)


def test_kicks_stand_apart_and_spread_over_a_period():
    kicks = kick_schedule(PERIOD)
    times = np.array([time for _, time in kicks])
    assert np.all(np.diff(times) >= noise.KICK_SPACING * PERIOD - 1e-18)
    outputs = [time for kind, time in kicks if kind == "output"]
    phases = sorted(((time - outputs[0]) / PERIOD) % 1 for time in outputs)
    assert phases[-1] > 0.9 and len(set(np.round(phases, 6))) == len(outputs)


# ---- Ring jitter ------------------------------------------------------------

def flat_isf(h, count=24):
    phases = np.arange(count) / count
    return {"phase": phases, "h": np.full(count, h), "period": PERIOD}


def test_white_jitter_of_a_flat_sensitivity():
    h, density = 1.5e3, 4e-23
    phases = np.arange(8) / 8
    found = white_jitter(flat_isf(h), phases, np.full(8, density), 32)
    assert found == pytest.approx(math.sqrt(32 * PERIOD * h ** 2 * density / 2), rel=1e-9)


def test_flicker_jitter_of_a_known_rate():
    rate = 2e-5
    assert flicker_jitter(rate, BAND, 1e-12) == pytest.approx(rate * 1e-12 * math.sqrt(math.log(5e3)), rel=1e-4)


def test_flicker_rate_is_the_mean_sensitivity():
    phases = np.arange(8) / 8
    assert flicker_rate(flat_isf(2e3), phases, np.full(8, 4e-16)) == pytest.approx(2e3 * 2e-8, rel=1e-9)


def test_flicker_of_an_alternating_sensitivity_averages_away():
    isf = flat_isf(2e3)
    isf["h"] = np.where(isf["phase"] < 0.5, 2e3, -2e3)
    phases = np.arange(8) / 8
    assert abs(flicker_rate(isf, phases, np.full(8, 4e-16))) < 1e-12


def test_ring_term_adds_stages_in_power():
    phases = np.arange(8) / 8
    isf = {kind: flat_isf(1e3) for kind in ("output", "tail", "latch")}
    spectra = {kind: (phases, np.full(8, 4e-23), np.zeros(8)) for kind in isf}
    white, flicker, stage, _ = ring_term(isf, spectra, 32, 4)
    assert white == pytest.approx(2 * stage * math.sqrt(1 - BAND[0] / BAND[1]), rel=1e-9)
    assert flicker == 0


# ---- Edge noise -------------------------------------------------------------

def test_edge_jitter_of_white_current():
    white, window, capacitance, slope = 1e-22, 30e-12, 20e-15, 2e10
    expected = math.sqrt(white * window / 2 * (1 - BAND[0] / BAND[1])) / (capacitance * slope)
    assert edge_jitter(white, 0.0, window, capacitance, slope) == pytest.approx(expected, rel=1e-9)
    assert edge_jitter(white, 0.0, window, capacitance, -slope) == pytest.approx(expected, rel=1e-9)


def test_edge_jitter_of_flicker_current():
    flicker, window, capacitance, slope = 1e-15, 30e-12, 20e-15, 2e10
    expected = math.sqrt(flicker * window ** 2 * math.log(5e3)) / (capacitance * slope)
    assert edge_jitter(0.0, flicker, window, capacitance, slope) == pytest.approx(expected, rel=1e-4)


def test_edge_jitter_without_window_fails():
    with pytest.raises(NoiseError):
        edge_jitter(1e-22, 0.0, 0.0, 20e-15, 2e10)


def test_node_capacitance_from_its_impedance():
    freq = np.geomspace(1e9, 50e9, 10)
    assert node_capacitance(freq, 1 / (2 * np.pi * freq * 12e-15)) == pytest.approx(12e-15, rel=1e-9)


def test_rising_impedance_fails():
    with pytest.raises(NoiseError):
        node_capacitance([1e9, 1e10], [1.0, 2.0])


def test_edge_timing_of_a_ramp():
    time = np.arange(0, 200e-12, 0.5e-12)
    value = np.clip((time - 50e-12) / 100e-12, 0, 1) * 1.2
    slope, when, window = edge_timing(time, value, 0.6)
    assert slope == pytest.approx(1.2e10, rel=1e-6)
    assert when == pytest.approx(100e-12, rel=1e-6)
    assert window == pytest.approx(40e-12, rel=1e-6)


def test_edge_timing_of_a_falling_ramp():
    time = np.arange(0, 200e-12, 0.5e-12)
    value = 1.2 - np.clip((time - 50e-12) / 50e-12, 0, 1) * 1.2
    slope, when, window = edge_timing(time, value, 0.6)
    assert slope == pytest.approx(-2.4e10, rel=1e-6)
    assert window == pytest.approx(20e-12, rel=1e-6)


def test_edge_timing_without_crossing_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(NoiseError):
        edge_timing(time, np.zeros(100), 0.6)


# ---- Lock point -------------------------------------------------------------

def table(rows):
    return types.SimpleNamespace(ring_codes=(0, 256, 511), ring_table=rows)


def test_table_point_interpolates_within_a_band():
    band, code, hz, gain = table_point(table({12: (2.82e9, 3.31e9, 3.72e9)}))
    assert band == 12
    assert code == 199
    assert gain == pytest.approx(0.49e9 / 256, rel=1e-9)


@pytest.mark.parametrize("rows", [
    {11: (2.6e9, 2.95e9, 3.25e9), 12: (2.82e9, 3.31e9, 3.72e9)},
    {12: (2.82e9, 3.31e9, 3.72e9), 11: (2.6e9, 2.95e9, 3.25e9)},
])
def test_table_point_takes_the_band_of_the_search_in_either_order(rows):
    # band 11 reaches 3.2 GHz near its top code, but the search stops at
    # band 12, whose mid code lies nearer than band 11's
    band, code, _, _ = table_point(table(rows))
    assert (band, code) == (12, 199)


@pytest.mark.parametrize("rows", [
    {11: (2.7e9, 3.15e9, 3.5e9), 12: (2.9e9, 3.4e9, 3.8e9)},
    {12: (2.9e9, 3.4e9, 3.8e9), 11: (2.7e9, 3.15e9, 3.5e9)},
])
def test_table_point_keeps_the_band_below_when_nearer(rows):
    # 3.15 GHz lies 50 MHz under the target and 3.4 GHz 200 MHz over it
    band, code, _, _ = table_point(table(rows))
    assert band == 11
    assert code == pytest.approx(256 + 0.05e9 / (0.35e9 / 255), abs=1)


def test_falling_table_fails():
    with pytest.raises(NoiseError):
        table_point(table({12: (3.72e9, 3.31e9, 2.82e9)}))


# ---- Logs -------------------------------------------------------------------

def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_spectrum(tmp_path / "none.txt")


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "node0.txt"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e3 2e-12\n")
    with pytest.raises(NoiseError):
        read_spectrum(path)


def test_spectrum_is_read_as_power_densities(tmp_path):
    path = tmp_path / "node0.txt"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e3 2e-12 3e-9\n 1e4 2e-12 3e-9\n")
    freq, current, voltage = read_spectrum(path)
    assert current[0] == pytest.approx(4e-24) and voltage[1] == pytest.approx(9e-18)


def test_printed_value_is_read(tmp_path):
    path = tmp_path / "vtune0.txt"
    path.write_text("v(vtune) = 9.884510e-01\n")
    assert read_printed(path, "v(vtune)") == pytest.approx(0.988451)


@pytest.mark.parametrize("text", ["", "v(vtune) = failed\n", "v(nbias) = 1.0\n"])
def test_garbled_printed_value_fails(tmp_path, text):
    path = tmp_path / "vtune0.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_printed(path, "v(vtune)")


def test_missing_printed_value_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_printed(tmp_path / "vtune0.txt", "v(vtune)")


def test_missing_kick_waveforms_fail(tmp_path):
    with pytest.raises(NoiseError):
        noise.ring_isf(tmp_path, kick_schedule(PERIOD), PERIOD)


def test_missing_stage_spectra_fail(tmp_path):
    with pytest.raises(NoiseError):
        noise.stage_spectra(tmp_path, "output")


def test_missing_chain_edge_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.chain_crossings(tmp_path, {"vdd": 1.2})


def test_kick_waveforms_give_the_sensitivity(tmp_path):
    kicks = kick_schedule(PERIOD)
    times = np.array([time for _, time in kicks])
    free_edges = np.arange(0, times[-1] + 4 * PERIOD, PERIOD) + 0.1e-12
    shift = np.zeros_like(free_edges)
    for time in times:
        shift[free_edges > time + PERIOD / 2] += 0.5e-12
    step = PERIOD / 200
    time = np.arange(0, free_edges[-1] + PERIOD, step)

    def wave(edges):
        # each period stretched to its own edges, so that the rising zero crossings fall on them
        edges = np.concatenate([[edges[0] - PERIOD], edges, [edges[-1] + PERIOD]])
        index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, edges.size - 2)
        phase = (time - edges[index]) / (edges[index + 1] - edges[index])
        return 0.3 * np.sin(2 * np.pi * phase)

    free = wave(free_edges)
    columns = " ".join(["out"] + noise.RING_WAVES)
    np.savetxt(tmp_path / "kicked.txt", np.column_stack([time, wave(free_edges + shift)]), header=" time out",
               comments="")
    sides = [free if index % 2 == 0 else -free for index in range(len(noise.RING_WAVES))]
    np.savetxt(tmp_path / "free.txt", np.column_stack([time, free] + sides),
               header=f" time {columns}", comments="")
    isf, period, points, amplitude = noise.ring_isf(tmp_path, kicks, PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert amplitude == pytest.approx(0.6, rel=1e-3)
    assert len(points) == noise.PHASES
    for kind, (_, _, _, charge) in noise.KICK_SOURCES.items():
        assert np.allclose(isf[kind]["h"], 0.5e-12 / charge, rtol=0.02)
