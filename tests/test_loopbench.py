# -----------------------------------------------------------------------------
# test_loopbench.py    known-answer tests of the loop bench's lock point and fit
# -----------------------------------------------------------------------------

import dataclasses
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from khoris import loopbench, loopdeck
from khoris.loopbench import (DIVIDER_NOMINAL, RING_NOMINAL, RTL, TRACKING_SHIFT, FreeRun, build_logic, clock_delay,
                              compare_with_model, fit_models, line, lock_code, logic_presets, loop_lock_point,
                              model_run, read_log, trim_coarse)
from khoris.model.parameters import Parameters
from khoris.spice import ROOT, SimulationError
from khoris.waveform import WaveformError

TARGET = loopdeck.RATIO / loopdeck.REF_PERIOD
SETUP = loopdeck.Setup(1.2, 2.5, 186, 12)


def free(code, frequency, offset=0.0, vtune=0.9, mod_delay=180e-12, ring_swing=0.5, mod_swing=0.6):
    return FreeRun(code, frequency, offset, vtune, mod_delay, ring_swing, mod_swing)


# ---- Clock-to-output delay ---------------------------------------------------

def test_the_clock_delay_is_taken_from_the_latest_clock_edge():
    clocks = np.arange(40) * 312.5e-12
    outputs = clocks[[5, 21, 37]] + 177e-12
    assert clock_delay(clocks, outputs, skip=0.0) == pytest.approx(177e-12)


def test_the_clock_delay_skips_edges_before_skip():
    clocks = np.arange(40) * 312.5e-12
    outputs = np.array([clocks[3] + 20e-12, clocks[20] + 100e-12])
    assert clock_delay(clocks, outputs, skip=2e-9) == pytest.approx(100e-12)


def test_a_missing_clock_delay_raises():
    with pytest.raises(WaveformError):
        clock_delay(np.array([5e-9]), np.array([1e-9]), skip=0.0)
    with pytest.raises(WaveformError):
        clock_delay(np.arange(10) * 1e-10, np.array([]), skip=0.0)


# ---- Line and lock code ------------------------------------------------------

def test_the_line_has_the_right_slope_and_intercept():
    assert line([(1.0, 5.0), (3.0, 9.0)]) == pytest.approx((3.0, 2.0))
    assert line([(3.0, 9.0), (1.0, 5.0)]) == pytest.approx((3.0, 2.0))


def test_a_line_through_one_abscissa_raises():
    with pytest.raises(SimulationError):
        line([(1.0, 5.0), (1.0, 6.0)])


def test_the_lock_code_lands_where_n_periods_fill_the_reference_period():
    gain = 2e6
    runs = {100: free(100, TARGET - 40 * gain), 140: free(140, TARGET)}
    assert lock_code(runs, gain, 0.0) == 140
    # a positive offset lengthens the cycle to be filled, so the ring runs slower
    late = TARGET * (1 - 20e-12 / loopdeck.REF_PERIOD)
    assert lock_code(runs, gain, 20e-12) == 140 + round((late - TARGET) / gain)


def test_a_lock_code_outside_the_fine_range_raises():
    with pytest.raises(SimulationError):
        lock_code({500: free(500, TARGET - 40e6)}, 1e6, 0.0)


def fake_ring(centre, gain, offset=0.0, offset_step=27e-12):
    """Free-running runs of a ring with a known lock point and coarse step."""
    made = []

    def runner(setup, cells, code, folder, top):
        made.append(code)
        return free(code, TARGET + (code - centre) * gain, offset + (8 - setup.coarse) * offset_step)
    return runner, made


@pytest.mark.parametrize("centre", [160, 210])
def test_the_loop_lock_point_comes_from_two_runs_near_the_guess(centre):
    runner, made = fake_ring(centre, 2e6)
    code, gain, runs, offset = loop_lock_point(SETUP, [], 186, Path("unused"), None, runner=runner)
    assert code == centre and gain == pytest.approx(2e6) and len(made) == 2 and offset == 0.0


def test_a_far_lock_point_takes_a_third_run_there():
    runner, made = fake_ring(300, 2e6)
    code, _, runs, _ = loop_lock_point(SETUP, [], 186, Path("unused"), None, runner=runner)
    assert code == 300 and made == [170, 202, 300]


def test_a_ring_that_slows_with_the_code_raises():
    runner, _ = fake_ring(186, -2e6)
    with pytest.raises(SimulationError):
        loop_lock_point(SETUP, [], 186, Path("unused"), None, runner=runner)


@pytest.mark.parametrize("offset, coarse", [(-22e-12, 7), (60e-12, 10), (5e-12, 8)])
def test_the_coarse_trim_brings_the_offset_nearest_zero(offset, coarse):
    runner, _ = fake_ring(186, 2e6, offset=offset)
    found, trimmed, step = trim_coarse(SETUP, [], 186, offset, Path("unused"), None, runner=runner)
    assert found == coarse and step == pytest.approx(27e-12)
    assert trimmed == pytest.approx(offset + (8 - coarse) * 27e-12)


def test_a_coarse_step_that_moves_the_offset_down_raises():
    runner, _ = fake_ring(186, 2e6, offset_step=-27e-12)
    with pytest.raises(SimulationError):
        trim_coarse(SETUP, [], 186, 0.0, Path("unused"), None, runner=runner)


# ---- Fit of the behavioural ring and divider ---------------------------------

def behavioural(vtune, scale, ring, band_factor=1.0):
    return scale * band_factor * ring["stage_rate"] * (1 + ring["fine_gain"] * (vtune - ring["fine_mid"]))


@pytest.mark.parametrize("slope", [-1.5e9, 0.8e9])
def test_the_fitted_ring_runs_at_the_transistor_frequencies(slope):
    scale = 0.173
    transistor = [free(130, 3.20e9 + slope * (0.86 - 0.9), vtune=0.86), free(170, 3.20e9 + slope * (0.94 - 0.9), vtune=0.94)]
    nominal = free(130, behavioural(0.86, scale, RING_NOMINAL), vtune=0.86, ring_swing=0.4, mod_swing=0.4)
    ring, _ = fit_models(transistor, [nominal], RING_NOMINAL, DIVIDER_NOMINAL)
    for run in transistor:
        assert behavioural(run.vtune, scale, ring) == pytest.approx(run.frequency, rel=1e-9)
    assert ring["fine_mid"] == RING_NOMINAL["fine_mid"]


def test_a_second_fit_takes_out_an_error_that_does_not_scale():
    """Behavioural runs whose intercept and slope carry different scales, as
    a time-step error can make them: the second fit lands on the transistor
    line again."""
    def runs_of(ring, scale_intercept, scale_slope):
        rate, gain, mid = ring["stage_rate"], ring["fine_gain"], ring["fine_mid"]
        return [free(code, scale_intercept * rate * (1 - gain * mid) + scale_slope * rate * gain * vtune, vtune=vtune)
                for code, vtune in ((130, 1.0066), (170, 0.9909))]
    transistor = [free(130, 3.2020e9, vtune=1.0066), free(170, 3.2871e9, vtune=0.9909)]
    first = dict(RING_NOMINAL, stage_rate=1.5e10, fine_gain=-1.47)
    ring, _ = fit_models(transistor, runs_of(first, 0.214, 0.212), first, DIVIDER_NOMINAL)
    for fitted, wanted in zip(runs_of(ring, 0.214, 0.212), transistor):
        assert fitted.frequency == pytest.approx(wanted.frequency, rel=1e-9)


def test_the_fitted_swings_scale_with_the_transistor_swings():
    transistor = [free(130, 3.1e9, vtune=0.86, ring_swing=0.6, mod_swing=0.5),
                  free(170, 3.3e9, vtune=0.94, ring_swing=0.6, mod_swing=0.5)]
    nominal = free(130, 3.0e9, vtune=0.86, ring_swing=0.4, mod_swing=0.25)
    ring, divider = fit_models(transistor, [nominal], RING_NOMINAL, DIVIDER_NOMINAL)
    assert ring["swing"] == pytest.approx(RING_NOMINAL["swing"] * 1.5)
    assert divider["swing"] == pytest.approx(DIVIDER_NOMINAL["swing"] * 2)


@pytest.mark.parametrize("transistor_delay, nominal_delay", [(180e-12, 35e-12), (35e-12, 30e-12)])
def test_the_fitted_divider_delay_moves_by_the_difference(transistor_delay, nominal_delay):
    transistor = [free(130, 3.1e9, vtune=0.86, mod_delay=transistor_delay),
                  free(170, 3.3e9, vtune=0.94, mod_delay=transistor_delay)]
    _, divider = fit_models(transistor, [free(130, 3.0e9, vtune=0.86, mod_delay=nominal_delay)], RING_NOMINAL,
                            DIVIDER_NOMINAL)
    assert divider["clock_delay"] == pytest.approx(DIVIDER_NOMINAL["clock_delay"] + transistor_delay - nominal_delay)


def test_a_divider_faster_than_the_model_can_be_raises():
    transistor = [free(130, 3.1e9, vtune=0.86, mod_delay=20e-12), free(170, 3.3e9, vtune=0.94, mod_delay=20e-12)]
    with pytest.raises(SimulationError):
        fit_models(transistor, [free(130, 3.0e9, vtune=0.86, mod_delay=35e-12)], RING_NOMINAL, DIVIDER_NOMINAL)


def test_a_fit_from_one_code_raises():
    with pytest.raises(SimulationError):
        fit_models([free(130, 3.1e9, vtune=0.86)], [free(130, 3.0e9, vtune=0.86)], RING_NOMINAL, DIVIDER_NOMINAL)


# ---- Deck schedule and fitted top level --------------------------------------

def test_the_phase_step_moves_only_the_edges_from_its_cycle():
    setup = dataclasses.replace(SETUP, cycles=12, step_cycle=8)
    edges = np.array(loopdeck.edge_times(setup))
    plain = loopdeck.FIRST_EDGE + np.arange(13) * loopdeck.REF_PERIOD
    assert len(edges) == 13
    assert edges[:8] == pytest.approx(plain[:8], abs=1e-15)
    assert edges[8:] - plain[8:] == pytest.approx([loopdeck.PHASE_STEP] * 5, abs=1e-15)


def test_a_run_with_no_step_has_even_edges():
    setup = dataclasses.replace(SETUP, cycles=loopdeck.TRANSISTOR_CYCLES, step_cycle=None)
    assert np.diff(loopdeck.edge_times(setup)) == pytest.approx([loopdeck.REF_PERIOD] * loopdeck.TRANSISTOR_CYCLES)


def test_the_fitted_instance_takes_its_parameters():
    text = "Xring a b mring\nXdivin c d inv\n"
    fitted = loopdeck.fit_instance(text, "Xring", "mring", {"stage_rate": 2e10})
    assert fitted.splitlines()[0] == "Xring a b mring_fit stage_rate=2e+10"
    assert fitted.splitlines()[1] == "Xdivin c d inv"


@pytest.mark.parametrize("text", ["Xdiv a b inv\n", "Xring a b mring\nXring c d mring\n"])
def test_a_missing_or_repeated_instance_raises(text):
    with pytest.raises(ValueError):
        loopdeck.fit_instance(text, "Xring", "mring", {})


# ---- Logic image and its start -----------------------------------------------

START = ROOT / "tests/cases/loop_start.sv"
BENCH_SETUP = dataclasses.replace(SETUP, gain_shift=TRACKING_SHIFT)
ALIGN, ACQUIRE = 4, 5


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_the_logic_image_builds_with_the_bench_presets(tmp_path):
    tool("iverilog")
    assert build_logic(tmp_path, BENCH_SETUP).is_file()


def test_a_wrapper_parameter_that_is_gone_fails_the_build(tmp_path, monkeypatch):
    tool("iverilog")
    monkeypatch.setattr(loopbench, "logic_presets", lambda setup: {"GEAR_HITS": 8})
    with pytest.raises(SimulationError):
        build_logic(tmp_path, BENCH_SETUP)


@pytest.fixture(scope="module")
def start_log(tmp_path_factory):
    """Edge log of the wrapper started with the bench's presets."""
    folder = tmp_path_factory.mktemp("loop_start")
    image = folder / "loop_start.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image)]
    command += [f"-Ploop_start.{name}={value}" for name, value in logic_presets(BENCH_SETUP).items()]
    done = subprocess.run(command + [str(START)] + [str(path) for path in RTL], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"iverilog failed:\n{done.stdout}{done.stderr}")
    done = subprocess.run([tool("vvp"), "-n", str(image), "+ctrl_log+start.log"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    if done.returncode != 0:
        pytest.fail(f"vvp failed:\n{done.stdout}{done.stderr}")
    return read_log(folder / "start.log")


def test_align_takes_the_edge_before_the_restart_edge(start_log):
    states = [cycle.state for cycle in start_log]
    restart = loopdeck.FIRST_INJECTED
    assert states[:restart - 1] == [0] * (restart - 1)
    assert states[restart - 1] == ALIGN
    assert states[restart] == ACQUIRE


def test_the_first_decision_lands_two_edges_after_the_restart_edge(start_log):
    """The detector reads fast throughout, so the code falls by 1 LSB at each
    decision from the first, which is about the edge after the restart."""
    first = loopdeck.FIRST_INJECTED + 2
    assert [cycle.m1 for cycle in start_log].index(True) == first
    fine = [cycle.fine for cycle in start_log]
    assert fine[:first] == [BENCH_SETUP.fine_start] * first
    assert fine[first:first + 3] == [BENCH_SETUP.fine_start - step for step in (1, 2, 3)]


# ---- Comparison with the model -----------------------------------------------

PARAMS      = Parameters.load(ROOT / "tests/cases/model/tt.json")
MODEL_SETUP = loopdeck.Setup(1.2, 2.5, 417, 12, gain_shift=TRACKING_SHIFT, cycles=loopdeck.TRANSISTOR_CYCLES,
                             step_cycle=None)
EARLY       = -40e-12


def made_by_model(start_error, lag, cycles=9):
    """A transistor run that the model made itself: codes from the restart
    edge, errors from the edge after it, the first late by a restart lag."""
    found = model_run(PARAMS, MODEL_SETUP, start_error, cycles)
    return [MODEL_SETUP.fine_start] + found.fine, [found.error[0] + lag] + found.error[1:]


@pytest.mark.parametrize("lag", [0.0, 70e-12, -30e-12])
def test_a_run_that_the_model_made_agrees_whatever_its_restart_lag(lag):
    codes, errors = made_by_model(EARLY, lag)
    agreement, model = compare_with_model(PARAMS, MODEL_SETUP, codes, errors, 409)
    assert agreement == pytest.approx({"settle_error_pct": 0.0, "settle_error_fine_pct": 0.0,
                                       "settle_error_edge_pct": 0.0}, abs=1e-9)
    assert model["model_error_start_ps"] == pytest.approx(errors[1] * 1e12)
    assert model["model_cycles"] == 8


def test_the_model_ring_is_scaled_to_the_start_error_and_keeps_its_own_path_offset():
    """N ring periods fill T_R + x, so two start errors scale the ring in the
    ratio of those two spans, the later error to a slower ring."""
    early, late = (model_run(PARAMS, MODEL_SETUP, error, 3) for error in (EARLY, 30e-12))
    ratio = (1 + early.ring_shift_pct / 100) / (1 + late.ring_shift_pct / 100)
    assert ratio == pytest.approx((loopdeck.REF_PERIOD + 30e-12) / (loopdeck.REF_PERIOD + EARLY), rel=1e-9)
    assert early.error[0] == pytest.approx(EARLY, abs=1e-15) and late.error[0] == pytest.approx(30e-12, abs=1e-15)
    assert early.path_offset == pytest.approx(PARAMS.tau_untrimmed_s, abs=1e-15)
    lower = model_run(PARAMS, dataclasses.replace(MODEL_SETUP, coarse=7), EARLY, 3)
    assert lower.path_offset - early.path_offset == pytest.approx(
        PARAMS.coarse_delays_s[7] - PARAMS.coarse_delays_s[8], abs=1e-15)


@pytest.mark.parametrize("start_error, lock_point", [(EARLY, 409), (-EARLY, 425)])
def test_the_model_corrects_toward_the_side_its_start_error_gives(start_error, lock_point):
    codes, errors = made_by_model(start_error, 0.0)
    _, model = compare_with_model(PARAMS, MODEL_SETUP, codes, errors, lock_point)
    assert np.sign(model["model_fine_final"] - MODEL_SETUP.fine_start) == np.sign(start_error)
    assert model["model_right_sign"] == 1


def test_a_code_that_stood_for_four_cycles_gives_the_known_fine_error():
    """The model's code falls 1 LSB a cycle, 416 to 409 over the eight
    compared edges, so normalised to the mean of its last four it runs
    (5.5 - i) / 5.5. A transistor code standing at 417 for four edges and at
    416 for four normalises to 1 then 0, and the worst difference is
    1 - 2.5 / 5.5 at the fourth edge."""
    codes, errors = made_by_model(EARLY, 0.0)
    assert codes[2:] == list(range(416, 408, -1))
    codes[2:] = [417] * 4 + [416] * 4
    agreement, _ = compare_with_model(PARAMS, MODEL_SETUP, codes, errors, 409)
    assert agreement["settle_error_fine_pct"] == pytest.approx(100 * (1 - 2.5 / 5.5))
    assert agreement["settle_error_edge_pct"] == pytest.approx(0.0, abs=1e-9)
    assert agreement["settle_error_pct"] == agreement["settle_error_fine_pct"]


@pytest.mark.parametrize("change", ["codes", "errors", "short", "nan"])
def test_a_garbled_transistor_run_raises(change):
    codes, errors = made_by_model(EARLY, 0.0)
    if change == "codes":
        codes = codes[:-1]
    elif change == "errors":
        errors = errors + [errors[-1]]
    elif change == "short":
        codes, errors = codes[:6], errors[:5]
    else:
        errors[4] = float("nan")
    with pytest.raises(WaveformError):
        compare_with_model(PARAMS, MODEL_SETUP, codes, errors, 409)
