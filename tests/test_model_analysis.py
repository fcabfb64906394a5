# -----------------------------------------------------------------------------
# test_model_analysis.py    known answers of the model bench's figures
# -----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from khoris.model import Noise, ParameterError, Parameters
from khoris.model import analysis

TT = Path(__file__).parent / "cases" / "model" / "tt.json"


@pytest.fixture(scope="module")
def params():
    return Parameters.load(TT)


# ---- Worst case --------------------------------------------------------------

@pytest.mark.parametrize("values", [[2.0, 3.0, 1.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_is_the_largest_in_any_order(values):
    assert analysis.worst(values, key=lambda value: value) == 3.0


def test_a_failed_case_is_the_worst():
    cases = [(1, 2.0), (2, None), (3, 5.0)]
    assert analysis.worst(cases, key=lambda case: case[1])[0] == 2
    assert analysis.worst(cases[::-1], key=lambda case: case[1])[0] == 2


def test_no_cases_fails():
    with pytest.raises(ParameterError):
        analysis.worst([], key=lambda value: value)


# ---- Density -----------------------------------------------------------------

@pytest.mark.parametrize("side", [3, 5, 9])
def test_density_of_a_symmetric_limit_cycle(side):
    for start in range(2 * side):
        cycle = ([1] * side + [0] * side) * 200
        assert analysis.density(cycle[start:start + 1024 - 1024 % (2 * side)]) == pytest.approx(50.0)


def test_density_of_an_uneven_limit_cycle():
    assert analysis.density([1, 1, 0] * 100) == pytest.approx(200 / 3)
    assert analysis.density([0, 0, 1] * 100) == pytest.approx(100 / 3)


def test_density_of_nothing_fails():
    with pytest.raises(ParameterError):
        analysis.density([])


def test_ones_density_in_lock(params):
    assert 40 < analysis.ones_density(params, 32) < 60


# ---- Jitter integration ------------------------------------------------------

def test_flat_phase_noise_integrates_to_its_known_jitter():
    level, carrier, band = -140.0, 3.2e9, (10e3, 50e6)
    expected = math.sqrt(2 * 10 ** (level / 10) * (band[1] - band[0])) / (2 * math.pi * carrier)
    result = analysis.phase_noise_jitter([1e3, 1e9], [level, level], carrier, band)
    assert result == pytest.approx(expected, rel=0.005, abs=0)


def test_sloped_phase_noise_integrates_to_its_known_jitter():
    # -20 dB a decade: L = L0 (f0 / f)^2, so the integral is 2 L0 f0^2 (1/f1 - 1/f2)
    carrier, band = 1e8, (1e4, 1e6)
    expected = math.sqrt(2 * 1e-13 * 1e6 * (1 / band[0] - 1 / band[1])) / (2 * math.pi * carrier)
    result = analysis.phase_noise_jitter([1e3, 1e7], [-130, -210], carrier, band)
    assert result == pytest.approx(expected, rel=0.01, abs=0)


def test_reference_assumption():
    floor = math.sqrt(2 * 1e-16 * (50e6 - 10e3))
    corner = 1e3 * 10 ** 1.5
    slope = math.sqrt(2 * 1e-13 * 1e6 * (1 / 10e3 - 1 / corner))
    expected = math.hypot(floor, slope) / (2 * math.pi * 100e6)
    assert analysis.reference_jitter() == pytest.approx(expected, rel=0.03, abs=0)


def test_phase_noise_needs_rising_frequencies():
    with pytest.raises(ParameterError):
        analysis.phase_noise_jitter([1e6, 1e3], [-100, -100], 1e9)


def test_sigma_delta_on_a_half_alternates():
    error = analysis.sigma_delta_error(0.5, cycles=16)
    assert set(np.round(error, 6)) == {-0.5, 0.5}
    assert error.mean() == pytest.approx(0.0)


def test_delta_jitter_of_a_known_alternation(params):
    deltas = [1e-12, -1e-12] * 100
    assert analysis.delta_jitter(params, 32, deltas) == pytest.approx(1e-12 * 31 / 64, abs=0)


def test_jitter_sums_every_source(params):
    total, sources = analysis.jitter(params, 32)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in sources.values())), abs=0)
    assert {"ring", "tuning quantization", "bbpd through the loop", "reference"} <= set(sources)


def test_quantization_scales_with_the_lsb(params):
    wide = {band: [row[1] + (f - row[1]) * 2 for f in row] for band, row in params.ring_table.items()}
    base = analysis.quantization_jitter(params, 32)
    doubled = analysis.quantization_jitter(dataclasses.replace(params, ring_table=wide), 32)
    assert doubled / base == pytest.approx(2, rel=0.25)


# ---- Phase noise -------------------------------------------------------------

TERMS = [Noise("ring", 1.6e-12, "test"), Noise("injection", 0.35e-12, "test"), Noise("dac", 2.5e-12, "test")]


@pytest.fixture(scope="module")
def noisy(params):
    return dataclasses.replace(params, noise=TERMS)


def test_each_curve_integrates_to_its_jitter(noisy):
    total, sources = analysis.jitter(noisy, 32)
    curves = analysis.phase_noise(noisy, 32)
    assert set(curves) == set(sources)
    for name, (frequencies, levels) in curves.items():
        integral = analysis.phase_noise_jitter(frequencies, levels, analysis.OUTPUT_HZ)
        assert integral / sources[name] == pytest.approx(1, rel=0.03), name
    grid, summed = analysis.total_phase_noise(curves)
    assert analysis.phase_noise_jitter(grid, summed, analysis.OUTPUT_HZ) / total == pytest.approx(1, rel=0.03)


def test_a_white_sequence_gives_its_flat_level(params):
    sigma = 1e-12
    deltas = np.random.default_rng(3).normal(0.0, sigma, 16384)
    frequencies, levels = analysis.sequence_phase_noise(params, 32, deltas)
    edge = sigma * 31 / 64
    expected = (2 * math.pi * analysis.OUTPUT_HZ * edge) ** 2 / (1 / params.ref_period_s)
    wide = frequencies > 1e6
    assert np.mean(10 ** (levels[wide] / 10)) / expected == pytest.approx(1, rel=0.1)


def test_a_tone_keeps_its_power_in_its_band(params):
    cycles = np.arange(4096)
    deltas = 2e-12 * np.sin(2 * math.pi * cycles / 64)
    frequencies, levels = analysis.sequence_phase_noise(params, 32, deltas)
    expected = 2e-12 / math.sqrt(2) * 31 / 64
    assert analysis.phase_noise_jitter(frequencies, levels, analysis.OUTPUT_HZ) / expected == pytest.approx(1, rel=0.03)
    peak = frequencies[np.argmax(levels)]
    assert peak <= 1 / params.ref_period_s / 64 < peak * 10 ** 0.1


def test_a_flat_term_has_its_known_level(params):
    low, high = analysis.JITTER_BAND
    for name, rms in (("ring", 1e-12), ("injection", 0.5e-12)):
        _, levels = analysis.shaped_phase_noise(params, 32, Noise(name, rms, "test"))
        expected = 10 * math.log10((2 * math.pi * analysis.OUTPUT_HZ * rms) ** 2 / (2 * (high - low)))
        assert levels == pytest.approx(expected, abs=0.05)


def test_the_loop_cancels_slow_dac_noise(params):
    # well below the tracking bandwidth |1 / (1 + L)| = 2 pi f T / gain
    detector_gain, delta_step = analysis.tracking_terms(params, 32)
    shape = analysis.dac_shape(params, 32, np.array([1e3, 2e3]))
    expected = (2 * math.pi * 1e3 * params.ref_period_s / (detector_gain * delta_step)) ** 2
    assert shape[0] == pytest.approx(expected, rel=0.05)
    assert shape[1] / shape[0] == pytest.approx(4, rel=0.05)
    assert analysis.dac_shape(params, 32, np.array([45e6]))[0] < 1


@pytest.mark.parametrize("noise", [[], TERMS[:2], TERMS[1:], TERMS[:1] + TERMS[2:]])
def test_a_missing_source_fails(params, noise):
    with pytest.raises(ParameterError):
        analysis.phase_noise(dataclasses.replace(params, noise=noise), 32)


@pytest.mark.parametrize("term", [Noise("ring", 0.0, "test"), Noise("dac", math.nan, "test"),
                                  Noise("injection branch", 1e-12, "test")])
def test_an_empty_or_unknown_term_fails(params, term):
    with pytest.raises(ParameterError):
        analysis.shaped_phase_noise(params, 32, term)


@pytest.mark.parametrize("deltas", [[], [1e-12] * 100, [1e-12, math.nan] * 50, [1e-12, -1e-12] * 4])
def test_an_empty_or_garbled_sequence_fails(params, deltas):
    with pytest.raises(ParameterError):
        analysis.sequence_phase_noise(params, 32, deltas)


def test_total_of_two_equal_curves():
    flat = (np.array([1e3, 1e9]), np.array([-120.0, -120.0]))
    _, summed = analysis.total_phase_noise({"a": flat, "b": flat})
    assert summed == pytest.approx(-120 + 10 * math.log10(2), abs=1e-6)
    with pytest.raises(ParameterError):
        analysis.total_phase_noise({})


# ---- Tracking bandwidth ------------------------------------------------------

@pytest.mark.parametrize("gain", [0.01, 0.02])
def test_bandwidth_of_a_small_loop_gain(gain):
    expected = gain / (2 * math.pi * 10e-9)
    assert analysis.loop_bandwidth(gain, 10e-9) == pytest.approx(expected, rel=0.1)


def test_fast_dac_filter_leaves_the_bandwidth():
    plain = analysis.loop_bandwidth(0.05, 10e-9)
    assert analysis.loop_bandwidth(0.05, 10e-9, 1e-12) == pytest.approx(plain, rel=0.01)
    assert analysis.loop_bandwidth(0.1, 10e-9) == pytest.approx(2 * plain, rel=0.2)


def test_tracking_bandwidth_from_parameters(params):
    bandwidth, terms = analysis.tracking_bandwidth(params, 32)
    gain = math.sqrt(2 / math.pi) / (terms["detector_sigma_ps"] * 1e-12) * terms["delta_step_ps"] * 1e-12
    assert bandwidth == pytest.approx(analysis.loop_bandwidth(gain, 10e-9, params.filter_tau_s))
    quiet = dataclasses.replace(params, noise=[Noise("ring", 0.5e-12, "test")])
    assert analysis.tracking_bandwidth(quiet, 32)[0] > bandwidth


def test_delta_per_lsb_of_a_linear_table(params):
    table = {band: [3.0e9, 3.2e9, 3.4e9] for band in params.ring_table}
    linear = dataclasses.replace(params, ring_table=table)
    slope = 0.2e9 / 512
    assert analysis.delta_per_lsb(linear, 32) == pytest.approx(10e-9 * slope / 3.2e9, rel=1e-6, abs=0)


# ---- Offsets -----------------------------------------------------------------

def test_offset_terms_sum_to_the_untrimmed_offset(params):
    terms = analysis.offset_terms(params)
    assert terms["total"] == pytest.approx(params.tau_untrimmed_s, abs=0)
    assert sum(value for name, value in terms.items() if name != "total") == pytest.approx(terms["total"], abs=0)


def test_offset_step_is_a_quarter_or_less(params):
    assert analysis.offset_step_ratio(params, 32) <= 0.25


# ---- Lock time ---------------------------------------------------------------

def test_lock_time_sweep_picks_the_slowest(params):
    slowest, starts = analysis.lock_time(params, ratios=(32,), phases=4, errors_pct=(-6.0, 6.0))
    assert len(starts) == 8
    assert slowest.lock_time_s == max(start.lock_time_s for start in starts)
    assert slowest.lock_time_s < 3e-6


# ---- Settling comparison -----------------------------------------------------

def test_identical_settlings_agree():
    curve = [10 * 0.7 ** k for k in range(30)]
    assert analysis.settle_error_pct(curve, curve) == pytest.approx(0.0)


def test_known_settling_difference():
    slow = [10 * 0.8 ** k + 5 for k in range(60)]
    fast = [4 * 0.5 ** k - 2 for k in range(60)]
    expected = max(abs(0.8 ** k - 0.5 ** k) for k in range(60)) * 100
    assert analysis.settle_error_pct(slow, fast) == pytest.approx(expected, abs=0.1)
    assert analysis.settle_error_pct(fast, slow) == pytest.approx(expected, abs=0.1)


def test_a_run_that_does_not_settle_fails():
    with pytest.raises(ParameterError):
        analysis.settle_error_pct([1.0] * 30, [1.0] * 30)
    with pytest.raises(ParameterError):
        analysis.settle_error_pct([1.0, 0.0], [1.0, 0.0])


def test_model_against_itself(params):
    fine, error = analysis.model_settling(params, analysis.SettlingRun(
        band=12, fine_start=408, fine=[0] * 40, error_s=[-20e-12] * 40, tracking_shift=2))
    start = analysis.SettlingRun(band=12, fine_start=408, fine=fine, error_s=error, tracking_shift=2)
    figures = analysis.compare_settling(params, start)
    assert figures["settle_error_pct"] < 20
