# -----------------------------------------------------------------------------
# test_model_control.py    behavioural controller on the plant
# -----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from khoris.model import Controller, Parameters, Plant, run
from khoris.model.analysis import end_of_band
from khoris.model.control import (LOCK_TIMEOUT_CYCLES, OUTWARD_SAMPLES, STEP_DOWN_RESET, STEP_UP_RESET, TRIM_CODES,
                                  TRIM_FRACTION_BITS, bounded_steps, guessed_steps)
from khoris.model.plant import Sample

TT = Path(__file__).parent / "cases" / "model" / "tt.json"
MEASURED = Path(__file__).parent / "cases" / "model" / "tt_measured.json"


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


def locked_decisions(params, ratio, error_pct, index):
    """m = 1 decisions of LOCKED up to the lock flag, from a cold start at
    the end of BAND."""
    controller, shift_pct = end_of_band(params, ratio, error_pct)
    controller.record = True
    plant = Plant(params, ratio, seed=1 + index, band_shift_pct=shift_pct, start_phase=index / 64)
    run(plant, controller, 1000, until=lambda c: c.locked or c.range_error)
    assert controller.locked
    trace = controller.trace
    return [step.decision for before, step in zip(trace, trace[1:]) if before.state == "LOCKED" and step.m == 1]


@pytest.mark.parametrize("ratio, error_pct, index", [(16, -6.0, 28), (32, 6.0, 28)])
def test_lock_check_reads_the_last_64_decisions_every_32(params, ratio, error_pct, index):
    decisions = locked_decisions(params, ratio, error_pct, index)
    assert len(decisions) == 96
    assert 26 <= sum(decisions[-64:]) <= 38
    assert not 26 <= sum(decisions[:64]) <= 38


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


def test_halving_takes_the_middle_of_the_swing(params):
    controller = running(params)
    controller.state, controller.shift, controller.reversals = "GEAR", 1, 0
    last = controller.last_q
    for _ in range(3):
        act(controller, sample(q=last))
    first = controller.integrator
    act(controller, sample(q=1 - last))
    assert controller.reversals == 1 and not controller.issued[-1].fast_settle
    for _ in range(2):
        act(controller, sample(q=1 - last))
    second = controller.integrator
    act(controller, sample(q=last))
    assert controller.shift == 2 and controller.reversals == 0
    assert controller.integrator == (first + second) >> 1 != second
    assert controller.issued[-1].fast_settle

    # the next decision steps at the halved gain with the filter back
    act(controller, sample(q=last))
    assert not controller.issued[-1].fast_settle
    assert abs(controller.integrator - ((first + second) >> 1)) == 64 >> 2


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
    controller = Controller(params, 32, half_rate=True, cal_en=True, coarse_step=44)
    controller.coarse = 8
    top = controller.trim_max
    controller.trim = top
    controller.calibrate(0)
    assert controller.coarse == 9
    assert controller.trim == top + controller.offset_step - (44 << TRIM_FRACTION_BITS)
    controller.trim = 0
    controller.calibrate(1)
    assert controller.coarse == 8
    assert controller.trim == (44 << TRIM_FRACTION_BITS) - controller.offset_step


def test_cal_fail_after_pushing_outward_at_the_end(params):
    controller = Controller(params, 32, half_rate=True, cal_en=True, coarse_step=44)
    controller.coarse = controller.coarse_top
    controller.trim = controller.trim_max
    for count in range(OUTWARD_SAMPLES):
        assert not controller.cal_fail
        controller.calibrate(0)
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


# ---- Window latches and calibration attempts ---------------------------------

def sample(q=0, early=0, late=0, edges=1):
    return Sample(bbpd_q=q, early=early, late=late, m=1, e_s=0.0, injected=1, divider_edges=edges,
                  edge_times_s=(), delta_s=0.0, tau_s=0.0, bbpd_delay_s=0.0, ring_hz=3.2e9)


def act(controller, given):
    """The controller acts on a sample one cycle after it is captured."""
    controller.captured = given
    return controller.step(sample(q=controller.cycle % 2))


def running(params, state="ACQUIRE", **knobs):
    """A controller past ALIGN, fed by hand, its trim written so that no
    offset search comes first."""
    knobs.setdefault("trim", (8, 32))
    controller = Controller(params, 32, **knobs)
    controller.band = 12
    controller.enter("ALIGN")
    controller.start()
    for _ in range(2):
        act(controller, sample())
    if state != "ACQUIRE":
        controller.enter(state)
        controller.shift = controller.tracking_shift
    for cycle in range(4):
        act(controller, sample(q=cycle % 2))
    return controller


@pytest.mark.parametrize("state", ["ACQUIRE", "GEAR", "LOCKED"])
@pytest.mark.parametrize("latch,q,moves", [("early", 1, +1), ("late", 0, -1)])
def test_window_latch_outranks_the_detector(params, state, latch, q, moves):
    controller = running(params, state)
    before = controller.integrator
    act(controller, sample(q=q, **{latch: 1}))
    assert controller.m1 and controller.q == 1 - q
    assert (controller.integrator - before) * moves > 0


def fine_trials(controller, q, trials):
    """Cycles of each fine trial, from the codes issued, with every sample
    reading q. A trial ends with the cycle of capture latency after its free
    cycle, and every other cycle of it holds the ring."""
    lengths, cycles = [], 0
    for _ in range(400):
        codes = controller.step(sample(q=q))
        assert controller.state == "FINE"
        cycles += 1
        if codes.inj_en:
            assert not codes.hold
            lengths.append(cycles + 1)
            cycles = -1
            if len(lengths) == trials:
                return lengths
        else:
            assert codes.hold
    raise AssertionError(f"{len(lengths)} fine trials in 400 cycles")


def test_fine_trials_wait_for_the_dac(params):
    """A pass from BAND starts at mid and waits from its second trial on, a
    pass after a band step starts from an end code and waits from its first."""
    controller = Controller(params, 32, trim=(8, 32))
    controller.band = 8
    controller.start()
    controller.end_band()
    lengths = fine_trials(controller, q=1, trials=20)
    assert lengths[:10] == [3, 9, 9, 7, 6, 5, 4, 3, 3, 3]
    assert lengths[10:] == [9, 9, 9, 7, 6, 5, 4, 3, 3, 3]
    assert (sum(lengths[:10]), sum(lengths[10:])) == (52, 58)
    assert controller.band == 7 and controller.sar_code == 0


def test_late_miss_in_acquire_aligns_the_ring_again(params):
    controller = running(params)
    act(controller, sample(q=1, late=1))
    assert controller.issued[-1].hold and not controller.issued[-1].inj_en

    # the cycle in flight is decided but aligns nothing more
    before = controller.integrator
    act(controller, sample(q=1, late=1))
    assert controller.m1 and controller.integrator < before
    assert not controller.issued[-1].hold and controller.issued[-1].inj_en

    # the restart edge is no decision, the free cycle after it is
    before = controller.integrator
    act(controller, sample(q=1, late=1))
    assert not controller.m1 and controller.integrator == before
    act(controller, sample(q=0))
    assert controller.m1 and controller.integrator > before
    assert controller.state == "ACQUIRE"


def code_at(params, band, delta_s, ratio=32):
    """Fine code at which N * T_O - T_R equals delta_s."""
    table = np.interp(np.arange(params.fine_codes), params.ring_codes, params.ring_table[band])
    return float(np.interp(ratio / (params.ref_period_s + delta_s), table, np.arange(params.fine_codes)))


@pytest.mark.parametrize("error", [-80e-12, -120e-12])
def test_acquire_from_a_late_start_does_not_overshoot(params, error):
    """Started past the window's late bound, ACQUIRE must not drive the code
    far beyond the lock point to wind the ring's phase back."""
    tau, band = 25e-12, 12
    lock = code_at(params, band, delta_s=-tau)
    code = round(code_at(params, band, delta_s=error - tau))
    plant = Plant(params, 32, seed=7, tau_s=tau, fine_start=code)
    controller = Controller(params, 32)
    controller.band, controller.fine, controller.integrator = band, code, code << 6
    controller.enter("ALIGN")
    run(plant, controller, 1500, until=lambda c: c.locked)
    acquire = [step.fine for step in controller.trace if step.state == "ACQUIRE"]
    assert controller.locked
    assert lock - 8 < min(acquire) and max(acquire) == code


@pytest.mark.parametrize("state", ["GEAR", "LOCKED"])
@pytest.mark.parametrize("latch", ["early", "late"])
def test_only_a_late_miss_in_acquire_aligns(params, state, latch):
    controller = running(params, state)
    act(controller, sample(q=1, **{latch: 1}))
    assert not controller.issued[-1].hold
    controller = running(params)
    act(controller, sample(q=0, early=1))
    assert not controller.issued[-1].hold


def test_two_m1_misses_in_a_row_lose_lock(params):
    controller = running(params, "LOCKED")
    act(controller, sample(early=1))
    assert controller.state == "LOCKED"
    act(controller, sample(early=1))
    assert controller.state == "BAND" and controller.loss_of_lock


def half_rate_locked(params, converged=False):
    """Locked in half rate, tracking, the next sample acted on an m = 2 window."""
    controller = running(params, "LOCKED", half_rate=True, cal_en=True, coarse_step=44)
    controller.locked = True
    controller.attempt_active, controller.attempt_converged = True, converged
    for _ in range(3):
        act(controller, sample(q=controller.cycle % 2))
    while not (controller.issued[-2].inj_en and controller.sample_m() == 2):
        act(controller, sample(q=controller.cycle % 2))
    return controller


def m2_window(controller, given):
    """Act on given at the next m = 2 window."""
    while not (controller.issued[-2].inj_en and controller.sample_m() == 2):
        act(controller, sample(q=controller.cycle % 2))
    act(controller, given)
    assert controller.m2


def test_m2_misses_steer_the_trim_before_convergence(params):
    controller = half_rate_locked(params)
    trim = controller.trim
    for _ in range(4):
        m2_window(controller, sample(early=1))
    assert controller.state == "LOCKED" and not controller.loss_of_lock
    assert controller.trim == trim + 4 * controller.offset_step

    for _ in range(4):
        m2_window(controller, sample(q=0, late=1))
    assert controller.trim == trim


def test_m2_misses_count_once_converged(params):
    controller = half_rate_locked(params, converged=True)
    m2_window(controller, sample(early=1))
    assert controller.state == "LOCKED"
    m2_window(controller, sample(early=1))
    assert controller.loss_of_lock


def test_late_m2_miss_leaves_the_next_sample_out(params):
    controller = half_rate_locked(params)
    m2_window(controller, sample(late=1))
    assert controller.own_edge
    before = controller.integrator
    act(controller, sample(q=0))
    assert not controller.m1 and controller.integrator == before

    controller = half_rate_locked(params)
    m2_window(controller, sample(early=1))
    assert not controller.own_edge
    before = controller.integrator
    act(controller, sample(q=0))
    assert controller.m1 and controller.integrator > before


def stuck_in_acquire(params, cycles, **knobs):
    """ALIGN, then a detector that never reverses: no lock flag."""
    controller = running(params, half_rate=True, cal_en=True, **knobs)
    for _ in range(cycles):
        act(controller, sample(q=0))
    return controller


def test_lock_timeout_from_align_fails_an_attempt(params):
    controller = stuck_in_acquire(params, LOCK_TIMEOUT_CYCLES - 20)
    assert controller.failed_attempts == 0
    controller = stuck_in_acquire(params, LOCK_TIMEOUT_CYCLES + 20)
    assert controller.failed_attempts == 1 and not controller.cal_fail
    controller = stuck_in_acquire(params, 2 * LOCK_TIMEOUT_CYCLES + 20)
    assert controller.cal_fail


def test_no_timeout_without_cal_en(params):
    controller = running(params, half_rate=True)
    for _ in range(3 * LOCK_TIMEOUT_CYCLES):
        act(controller, sample(q=0))
    assert controller.failed_attempts == 0 and not controller.cal_fail


def test_cal_fail_holds_the_trim_in_full_rate(params):
    controller = half_rate_locked(params)
    controller.cal_fail = True
    held = (controller.coarse, controller.trim)
    issued = [act(controller, sample(q=cycle % 2, early=cycle % 3 == 0)) for cycle in range(32)]
    assert all(codes.inj_en for codes in issued[1:])
    assert (controller.coarse, controller.trim) == held


def test_calibration_on_the_measured_set():
    from khoris.model.analysis import calibrated_offset, completed_table
    measured, _ = completed_table(Parameters.load(MEASURED))
    fine_step = measured.fine_delays_s[1] - measured.fine_delays_s[0]
    result = calibrated_offset(measured, 32, seed=1)
    assert not result["cal_fail"]
    assert abs(result["trim_s"] + measured.tau_untrimmed_s) < 2 * fine_step
    assert abs(result["offset_s"] - result["tap_term_s"]) < 1.5 * fine_step


# ---- Coarse-step measurement -------------------------------------------------

def comparator(params, step, balance, drift=0.0, decisions=4000):
    """m = 2 decisions from an ideal detector: 1 while the trim, in fine
    codes with coarse codes of step, lies past a balance that drifts."""
    controller = Controller(params, 32, half_rate=True, cal_en=True)
    for count in range(decisions):
        position = controller.coarse * step + controller.trim / (1 << TRIM_FRACTION_BITS)
        controller.calibrate(int(position > balance + drift * count))
    return controller


@pytest.mark.parametrize("step,coarse,fine", [(40, 8, 50), (30, 7, 5), (20, 8, 40)])
def test_walk_with_room_measures_the_step(params, step, coarse, fine):
    controller = comparator(params, step, coarse * step + fine)
    assert controller.step_exact and controller.phase == "TRACK"
    assert abs(controller.coarse_step - step) <= 1


@pytest.mark.parametrize("coarse,fine,walked", [(10, 33, 34), (8, 20, 43)])
def test_walk_that_meets_the_fine_end_guesses_and_returns(params, coarse, fine, walked):
    controller = comparator(params, 44, coarse * 44 + fine, decisions=8000)
    assert controller.step_measured and not controller.step_exact
    assert (controller.step_down, controller.step_up) == guessed_steps(walked)
    assert (controller.coarse, controller.trim >> TRIM_FRACTION_BITS) == (coarse, fine)


@pytest.mark.parametrize("step", [36, 44, 47])
@pytest.mark.parametrize("drift", [0.0005, -0.0005])
def test_first_carry_measures_the_step_again(params, step, drift):
    controller = comparator(params, step, 10 * step + 31, drift, decisions=80000)
    measured = controller.step_up if drift > 0 else controller.step_down
    assert (controller.down_exact, controller.up_exact) == (drift < 0, drift > 0)
    assert abs(measured - step) <= 1


def test_each_direction_measures_its_own_move_back(params):
    """A balance drifting down and then up carries both ways: each move-back
    is measured at its own first carry and the other is left alone until
    then."""
    controller = comparator(params, 44, 10 * 44 + 31, -0.0005, decisions=80000)
    assert controller.down_exact and not controller.up_exact
    assert controller.step_up == STEP_UP_RESET
    balance = 10 * 44 + 31 - 0.0005 * 80000
    for count in range(120000):
        position = controller.coarse * 44 + controller.trim / (1 << TRIM_FRACTION_BITS)
        controller.calibrate(int(position > balance + 0.0005 * count))
    assert controller.down_exact and controller.up_exact
    assert abs(controller.step_up - 44) <= 1 and abs(controller.step_down - 44) <= 1


@pytest.mark.parametrize("step, down, up", [(44, 45, 46), (47, 46, 47), (48, 47, 48), (40, 41, 42), (23, 24, 25)])
def test_bounded_move_backs(step, down, up):
    assert bounded_steps(step) == (down, up)


@pytest.mark.parametrize("lower, down, up", [(20, STEP_DOWN_RESET, STEP_UP_RESET), (46, 47, 47), (55, 56, 56),
                                             (63, 63, 63)])
def test_guessed_move_backs(lower, down, up):
    assert guessed_steps(lower) == (down, up)


def test_carries_use_the_move_back_of_their_direction(params):
    controller = Controller(params, 32, half_rate=True, cal_en=True, coarse_step=44)
    controller.step_down, controller.step_up = 43, 46
    controller.coarse, controller.trim = 8, 0
    assert controller.move_trim(up=False, whole=True)
    assert (controller.coarse, controller.trim >> TRIM_FRACTION_BITS) == (7, 42)
    controller.trim = (TRIM_CODES << TRIM_FRACTION_BITS) - 1
    assert controller.move_trim(up=True, whole=True)
    assert (controller.coarse, controller.trim >> TRIM_FRACTION_BITS) == (8, TRIM_CODES - 46)


# ---- Offset search -----------------------------------------------------------

def searched(params, tau):
    """Cold start in half rate with calibration on, up to the ALIGN that
    follows the offset search."""
    plant = Plant(params, 32, seed=6, tau_s=tau)
    controller = Controller(params, 32, half_rate=True, cal_en=True)
    run(plant, controller, 8000, until=lambda c: c.offset_found or c.range_error)
    return controller, plant


@pytest.mark.parametrize("tau", [-130e-12, -110e-12, -41e-12, 0.0, 17e-12, 30e-12, 95e-12])
def test_offset_search_cancels_the_path_offset(params, tau):
    controller, plant = searched(params, tau)
    assert controller.state == "ALIGN" and controller.offset_found
    fine_step = params.fine_delays_s[1] - params.fine_delays_s[0]
    residual = plant.tau(plant.trim_delay(controller.coarse, controller.trim >> TRIM_FRACTION_BITS), True)
    assert abs(residual) < 2 * fine_step


@pytest.mark.parametrize("tau", [-130e-12, -110e-12, -41e-12, 0.0, 17e-12, 30e-12, 95e-12])
def test_offset_search_measures_or_bounds_the_step(params, tau):
    from khoris.model.analysis import coarse_step_codes
    controller, _ = searched(params, tau)
    balance = controller.trim >> TRIM_FRACTION_BITS
    true_step = coarse_step_codes(params)
    assert controller.step_measured
    assert not controller.step_exact
    steps = (controller.step_down, controller.step_up)
    bounds = [code for code in (balance, TRIM_CODES - 1 - balance) if code < true_step + 2]
    guessed = [guessed_steps(code) for code in bounds]
    assert steps in guessed or abs(controller.step_down - true_step) <= 2 <= controller.step_up - true_step + 4


def test_written_trim_skips_the_search(params):
    plant = Plant(params, 32, seed=6, tau_s=40e-12)
    controller = Controller(params, 32, half_rate=True, cal_en=True, trim=(8, 32))
    run(plant, controller, 2000, until=lambda c: c.state == "ALIGN")
    assert "OFFSET" not in [step.state for step in controller.trace]
    assert (controller.coarse, controller.trim >> TRIM_FRACTION_BITS) == (8, 32)
