# -----------------------------------------------------------------------------
# test_model_plant.py    known answers of the model's plant and parameters
# -----------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path

import pytest

from khoris.model import Codes, ParameterError, Parameters, Plant

CASES = Path(__file__).parent / "cases" / "model"
TT    = CASES / "tt.json"
RATIO = 32
T_R   = 10e-9


def flat(delta_s, **changes):
    """tt parameters with every band and code at the frequency that gives delta_s."""
    params = Parameters.load(TT)
    frequency = RATIO / (T_R + delta_s)
    table = {band: [frequency] * len(params.ring_codes) for band in params.ring_table}
    return dataclasses.replace(params, ring_table=table, **changes)


def settled(params, **knobs):
    plant = Plant(params, RATIO, noise=False, **knobs)
    plant.cycle(Codes(8, 512, hold=True))
    return plant


# ---- Loop equation -----------------------------------------------------------

@pytest.mark.parametrize("delta", [-20e-12, 15e-12])
def test_full_rate_error_is_tau_plus_delta(delta):
    plant = settled(flat(delta))
    samples = [plant.cycle(Codes(8, 512, inj_en=True)) for _ in range(4)]
    for sample in samples:
        assert sample.m == 1 and sample.injected == 1
        assert sample.e_s == pytest.approx(19.8e-12 + delta, abs=1e-15)
        assert sample.bbpd_q == int(sample.e_s < 0)


def test_half_rate_samples_carry_their_own_tap_delay():
    delta = -10e-12
    params = flat(delta)
    plant = settled(params)
    tap = params.tap_delay_closed_s - params.tap_delay_open_s
    first = plant.cycle(Codes(8, 512, inj_en=False))
    second = plant.cycle(Codes(8, 512, inj_en=True))
    assert (first.m, second.m) == (1, 2)
    assert first.e_s == pytest.approx(19.8e-12 + tap + delta, abs=1e-15)
    assert second.e_s == pytest.approx(19.8e-12 + 2 * delta, abs=1e-15)


def test_free_run_without_injection_reports_no_m():
    plant = settled(flat(-5e-12))
    ms = [plant.cycle(Codes(8, 512)).m for _ in range(4)]
    assert ms == [1, 2, 0, 0]


def test_trim_moves_tau_by_the_coarse_step():
    params = flat(0.0)
    plant = settled(params)
    mid = plant.cycle(Codes(8, 512, inj_en=True))
    up = plant.cycle(Codes(8, 512, coarse=9, inj_en=True))
    step = params.coarse_delays_s[9] - params.coarse_delays_s[8]
    assert up.tau_s - mid.tau_s == pytest.approx(step, rel=1e-9)


def test_tau_override():
    plant = settled(flat(0.0), tau_s=7e-12)
    assert plant.cycle(Codes(8, 512, inj_en=True)).e_s == pytest.approx(7e-12, abs=1e-15)


# ---- Window ------------------------------------------------------------------

def test_slow_ring_sets_early_and_is_still_injected():
    params = flat(90e-12)
    plant = settled(params, tau_s=0.0)
    sample = plant.cycle(Codes(8, 512, inj_en=True))
    assert (sample.early, sample.late, sample.injected) == (1, 0, 1)
    assert plant.cycle(Codes(8, 512, inj_en=True)).m == 1


def test_fast_ring_sets_late_and_keeps_its_own_edge():
    params = flat(-90e-12)
    plant = settled(params, tau_s=0.0)
    sample = plant.cycle(Codes(8, 512, inj_en=True))
    assert (sample.early, sample.late, sample.injected) == (0, 1, 0)
    following = plant.cycle(Codes(8, 512, inj_en=True))
    assert following.m == 2
    assert following.e_s == pytest.approx(-180e-12, abs=1e-15)


def test_hits_inside_both_thresholds():
    for delta in (-60e-12, 60e-12):
        plant = settled(flat(delta), tau_s=0.0)
        sample = plant.cycle(Codes(8, 512, inj_en=True))
        assert (sample.early, sample.late, sample.injected) == (0, 0, 1)


# ---- Divider and filter ------------------------------------------------------

@pytest.mark.parametrize("ratio_of_rates,periods", [(1.0375, 256), (0.95, 256), (1.0011, 1024)])
def test_divider_count_follows_the_ring_rate(ratio_of_rates, periods):
    params = Parameters.load(TT)
    frequency = RATIO / T_R * ratio_of_rates
    table = {band: [frequency] * len(params.ring_codes) for band in params.ring_table}
    plant = Plant(dataclasses.replace(params, ring_table=table), RATIO, noise=False, start_phase=0.3)
    count = sum(plant.cycle(Codes(8, 512)).divider_edges for _ in range(periods))
    assert abs(count - periods * ratio_of_rates) <= 1


def test_divider_edge_times_are_a_divider_period_apart():
    params = flat(200e-12)
    plant = Plant(params, RATIO, noise=False)
    times = []
    for cycle in range(20):
        times += [cycle * T_R + time for time in plant.cycle(Codes(8, 512)).edge_times_s]
    assert len(times) >= 18
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    assert max(gaps) == pytest.approx(T_R + 200e-12, rel=1e-9)
    assert min(gaps) == pytest.approx(T_R + 200e-12, rel=1e-9)


def test_filter_settles_by_its_time_constant():
    params = Parameters.load(TT)
    plant = Plant(params, RATIO, noise=False, fine_start=0)
    plant.cycle(Codes(8, 1000))
    assert plant.vtune == pytest.approx(1000 * (1 - math.exp(-T_R / params.filter_tau_s)), rel=1e-9)
    plant = Plant(params, RATIO, noise=False, fine_start=0)
    plant.cycle(Codes(8, 512, fast_settle=True))
    assert plant.vtune > 511


def test_higher_code_runs_faster():
    plant = Plant(Parameters.load(TT), RATIO, noise=False)
    assert plant.ring_frequency(8, 600) > plant.ring_frequency(8, 500)
    assert plant.ring_frequency(9, 500) > plant.ring_frequency(8, 500)


def test_band_shift_scales_the_table():
    params = Parameters.load(TT)
    base = Plant(params, RATIO).ring_frequency(5, 300)
    assert Plant(params, RATIO, band_shift_pct=-4).ring_frequency(5, 300) == pytest.approx(base * 0.96)


def test_detector_aliases_beyond_half_a_ring_period():
    plant = settled(flat(0.0))
    period = 1 / (RATIO / T_R)
    assert plant.detect(-0.3 * period, period) == 1
    assert plant.detect(-0.7 * period, period) == 0
    assert plant.detect(0.3 * period, period) == 0


def test_detector_delay_grows_for_small_inputs():
    plant = Plant(Parameters.load(TT), RATIO, detector_delay_s=0.4e-9, regeneration_s=0.1e-9)
    assert plant.detector_delay(20e-12) == pytest.approx(0.4e-9)
    assert plant.detector_delay(0.1e-12) == pytest.approx(0.4e-9 + 0.1e-9 * math.log(10))


# ---- Parameter files ---------------------------------------------------------

def test_typed_in_set_loads():
    params = Parameters.load(TT)
    assert params.tau_untrimmed_s == pytest.approx(19.8e-12)
    assert "Typed in" in params.note


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TT.read_text()[:200])
    with pytest.raises(ParameterError):
        Parameters.load(path)


def test_missing_field_fails(tmp_path):
    data = json.loads(TT.read_text())
    del data["filter_tau_s"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)


def test_short_ring_row_fails(tmp_path):
    data = json.loads(TT.read_text())
    data["ring_table"]["3"] = data["ring_table"]["3"][:2]
    path = tmp_path / "row.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)


def test_nan_fails(tmp_path):
    data = json.loads(TT.read_text())
    data["late_threshold_s"] = float("nan")
    path = tmp_path / "nan.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)
