# -----------------------------------------------------------------------------
# test_model_control.py    behavioural controller on the plant
# -----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from khoris.model import Controller, Parameters, Plant, run
from khoris.model.control import OUTWARD_SAMPLES, TRIM_FRACTION_BITS

TT = Path(__file__).parent / "cases" / "model" / "tt.json"


@pytest.fixture(scope="module")
def params():
    return Parameters.load(TT)


class ReversedPlant(Plant):
    """A detector wired the wrong way round."""

    def detect(self, e, ring_period):
        return 1 - super().detect(e, ring_period)


def cold(params, ratio=32, plant_class=Plant, cycles=8000, **knobs):
    plant = plant_class(params, ratio, seed=5, **knobs)
    controller = Controller(params, ratio)
    run(plant, controller, cycles, until=lambda c: c.locked or c.range_error)
    return controller, plant


@pytest.mark.parametrize("ratio", [16, 32])
def test_cold_start_locks_within_the_budget(params, ratio):
    controller, plant = cold(params, ratio)
    assert controller.locked and not controller.range_error
    lock_time = (controller.lock_cycle - controller.band_end_cycle) * params.ref_period_s
    assert 0.5e-6 < lock_time < 3e-6
    # Delta settles at -tau, so the ring runs N periods in T_R - tau
    target = ratio / (params.ref_period_s - params.tau_untrimmed_s)
    assert plant.ring_frequency(controller.band, controller.fine) == pytest.approx(target, rel=0.0005)


def test_states_follow_the_sequence(params):
    controller, _ = cold(params)
    order = list(dict.fromkeys(step.state for step in controller.trace))
    assert order == ["RESET", "SETTLE", "BAND", "FINE", "ALIGN", "ACQUIRE", "GEAR", "LOCKED"]


def test_reversed_detector_never_locks(params):
    controller, _ = cold(params, plant_class=ReversedPlant, cycles=6000)
    assert not controller.locked


@pytest.mark.parametrize("ratio,shift", [(32, -4.0), (16, 4.0)])
def test_shifted_band_table_still_locks(params, ratio, shift):
    controller, _ = cold(params, ratio, band_shift_pct=shift)
    assert controller.locked


def test_table_without_coverage_flags_range_error(params):
    slow = {band: [f * 0.5 for f in row] for band, row in params.ring_table.items()}
    controller, _ = cold(dataclasses.replace(params, ring_table=slow), cycles=12000)
    assert controller.range_error and not controller.locked
    assert controller.band == 15


def test_band_search_keeps_the_nearer_band(params):
    plant = Plant(params, 32, seed=2)
    controller = Controller(params, 32)
    run(plant, controller, 10000, until=lambda c: c.band_end_cycle is not None)
    counts = controller.counts
    chosen = controller.band
    assert counts[max(counts)] >= 256
    nearer = min((abs(counts[band] - 256), band) for band in counts if band >= max(counts) - 1)[1]
    assert chosen == nearer


def test_gear_waits_for_reversals(params):
    controller, _ = cold(params)
    acquire = [step for step in controller.trace if step.state == "ACQUIRE" and step.m == 1]
    flips = sum(a.bbpd_q != b.bbpd_q for a, b in zip(acquire, acquire[1:]))
    assert flips >= 3


def test_integrator_delta_sigma_averages_the_fraction(params):
    controller = Controller(params, 32)
    controller.shift = 2
    controller.integrator = (500 << 6) + 16
    codes = []
    for _ in range(64):
        controller.integrate(1)
        controller.integrate(0)
        codes.append(controller.fine)
    assert sum(codes) / len(codes) == pytest.approx(500.25, abs=0.02)


# ---- Offset loop -------------------------------------------------------------

@pytest.mark.parametrize("tau", [-30e-12, 30e-12])
def test_calibration_converges_to_twice_the_tap_difference(params, tau):
    from khoris.model.analysis import calibrated_offset
    result = calibrated_offset(params, 32, seed=3, tau_s=tau)
    assert not result["cal_fail"]
    assert abs(result["offset_s"] - result["tap_term_s"]) < 1e-12


def test_carry_moves_fine_back_by_the_coarse_step(params):
    controller = Controller(params, 32)
    controller.coarse = 8
    top = ((controller.trim_top + 1) << TRIM_FRACTION_BITS) - 1
    controller.trim = top
    controller.enter("LOCKED")
    controller.offset(0)
    assert controller.coarse == 9
    assert controller.trim == top + controller.offset_step - controller.carry_units
    controller.trim = 0
    controller.offset(1)
    assert controller.coarse == 8
    assert controller.trim == controller.carry_units - controller.offset_step


def test_cal_fail_after_pushing_outward_at_the_end(params):
    controller = Controller(params, 32)
    controller.enter("LOCKED")
    controller.coarse = controller.coarse_top
    controller.trim = ((controller.trim_top + 1) << TRIM_FRACTION_BITS) - 1
    for count in range(OUTWARD_SAMPLES):
        assert not controller.cal_fail
        controller.offset(0)
    assert controller.cal_fail
    assert controller.coarse == controller.coarse_top


def test_short_trim_range_fails_calibration_and_holds_the_trim(params):
    short = dataclasses.replace(params, coarse_delays_s=[0.0] * 16, fine_delays_s=[code * 0.1e-12 for code in range(64)])
    plant = Plant(short, 32, seed=4, tau_s=20e-12)
    controller = Controller(short, 32, half_rate=True, cal_en=True, record=False)
    run(plant, controller, 30000, until=lambda c: c.cal_fail)
    assert controller.cal_fail and controller.locked
    assert controller.trim == 0
    held = (controller.coarse, controller.trim)
    run(plant, controller, 2000)
    assert (controller.coarse, controller.trim) == held
