# -----------------------------------------------------------------------------
# test_logicbench.py    measurements and harness of the logic bench
# -----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from khoris.logicbench import measure, registers, report
from khoris.logicbench.driver import FIELDS, thermometer_code, unpack
from khoris.logicbench.measure import MeasurementError

ROOT   = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model" / "tt.json"


# ---- Flags and latencies -----------------------------------------------------

def test_latency_counts_from_the_forced_cycle():
    flags = [0, 0, 0, 0, 1, 1, 0]
    assert measure.latency(flags, 1) == 3
    assert measure.latency(flags, 4) == 0
    assert measure.first_set(flags) == 4


def test_latency_of_a_flag_never_set_fails():
    with pytest.raises(MeasurementError):
        measure.latency([0, 0, 0], 0)
    with pytest.raises(MeasurementError):
        measure.latency([0, 1], 5)
    with pytest.raises(MeasurementError):
        measure.latency([], 0)


def test_worst_in_both_orders():
    assert measure.worst([3, -7, 5]) == -7
    assert measure.worst([5, -7, 3]) == -7
    assert measure.worst([2, 16, 4]) == 16
    assert measure.worst([4, 16, 2]) == 16


def test_worst_with_a_missing_value_fails():
    with pytest.raises(MeasurementError):
        measure.worst([1.0, None])
    with pytest.raises(MeasurementError):
        measure.worst([float("nan"), 2.0])
    with pytest.raises(MeasurementError):
        measure.worst([])


# ---- Decisions ---------------------------------------------------------------

def test_density_takes_m1_decisions_only():
    q = [1, 1, 0, 1, 0, 0, 1, 1]
    m = [1, 2, 1, 2, 1, 1, 2, 1]
    # m = 1 decisions: 1, 0, 0, 0, 1
    assert measure.density(q, m, 4) == pytest.approx(0.25)
    assert measure.density(q, m, 5) == pytest.approx(0.4)
    assert measure.density(q, m, 2, start=2) == pytest.approx(0.0)


def test_density_short_or_mismatched_fails():
    with pytest.raises(MeasurementError):
        measure.density([1, 0], [1, 1], 3)
    with pytest.raises(MeasurementError):
        measure.density([1, 0, 1], [1, 1], 1)


def test_first_reversal_skips_m2_samples():
    q = [1, 0, 1, 1, 0]
    m = [1, 2, 1, 1, 1]
    assert measure.first_reversal(q, m) == 4
    assert measure.first_reversal([0, 0, 1], [1, 1, 1]) == 2
    assert measure.first_reversal([1, 1, 0], [1, 1, 1]) == 2


def test_no_reversal_fails():
    with pytest.raises(MeasurementError):
        measure.first_reversal([1, 1, 1], [1, 1, 1])


def test_first_leave():
    states = [0, 5, 5, 6, 5, 7]
    assert measure.first_leave(states, 5) == 3
    assert measure.first_leave(states, 5, start=4) == 5
    with pytest.raises(MeasurementError):
        measure.first_leave(states, 3)
    with pytest.raises(MeasurementError):
        measure.first_leave([5, 5], 5)


# ---- Self-test ---------------------------------------------------------------

def test_frequency_error_known_answer():
    assert measure.frequency_error_pct(1026, 100e6, 1024, 10e-9) == pytest.approx(100 * 2 / 1024)
    assert measure.frequency_error_pct(1022, 100e6, 1024, 10e-9) == pytest.approx(-100 * 2 / 1024)
    # a count of the divider's both edges reads twice the rate
    assert measure.frequency_error_pct(2048, 100e6, 1024, 10e-9) == pytest.approx(100.0)


def test_frequency_error_missing_input_fails():
    with pytest.raises(MeasurementError):
        measure.frequency_error_pct(None, 100e6, 1024, 10e-9)
    with pytest.raises(MeasurementError):
        measure.frequency_error_pct(1024, 0.0, 1024, 10e-9)


def test_divider_rate():
    assert measure.divider_rate([1, 1, 1, 1], 10e-9) == pytest.approx(100e6)
    assert measure.divider_rate([2, 0, 1, 0], 10e-9) == pytest.approx(75e6)
    with pytest.raises(MeasurementError):
        measure.divider_rate([], 10e-9)


# ---- Launch edge -------------------------------------------------------------

def test_launch_edges_known_answer():
    # rising edges at 5 ns + k * 10 ns, falling edges at k * 10 ns
    edges = measure.launch_edges([20e-9, 25.3e-9, 30.4e-9], 10e-9, 5e-9)
    assert edges[0] == ("falling", 0.0)
    assert edges[1][0] == "rising" and edges[1][1] == pytest.approx(0.3e-9)
    assert edges[2][0] == "falling" and edges[2][1] == pytest.approx(0.4e-9)


def test_launch_edges_missing_input_fails():
    with pytest.raises(MeasurementError):
        measure.launch_edges([], 10e-9, 5e-9)
    with pytest.raises(MeasurementError):
        measure.launch_edges([1e-9], 9e-12, 0.0)


# ---- Trim --------------------------------------------------------------------

def test_carry_jumps_signed_at_each_carry():
    coarse = [8, 8, 7, 7, 8]
    delays = [0.0, -1e-12, -0.5e-12, -0.5e-12, 6.9e-12]
    jumps = measure.carry_jumps(coarse, delays)
    assert [index for index, _ in jumps] == [2, 4]
    assert jumps[0][1] == pytest.approx(0.5e-12)
    assert jumps[1][1] == pytest.approx(7.4e-12)


def test_carry_jumps_mismatched_fails():
    with pytest.raises(MeasurementError):
        measure.carry_jumps([8, 7], [0.0])


def held_trim_text(tau_s, coarse_step=0):
    from khoris.logicbench.calibration import out_of_window
    from khoris.model.parameters import Parameters
    from khoris.model.plant import Plant

    params = Parameters.load(PARAMS)
    model = Plant(params, tau_s=tau_s)
    return out_of_window(model, model.coarse_mid + coarse_step, model.trim_mid), params


def test_held_offset_beyond_each_bound():
    late, params = held_trim_text(130e-12)
    assert "+130.0 ps" in late and "after" in late and f"late bound of {params.late_threshold_s * 1e12:.1f}" in late
    early, _ = held_trim_text(-130e-12)
    assert "-130.0 ps" in early and "before" in early and f"early bound of {params.early_threshold_s * 1e12:.1f}" in early


def test_held_offset_counts_the_held_codes():
    text, params = held_trim_text(130e-12, coarse_step=-4)
    mid = len(params.coarse_delays_s) // 2
    left = 130e-12 + params.coarse_delays_s[mid - 4] - params.coarse_delays_s[mid]
    assert f"{left * 1e12:+.1f} ps" in text
    assert "inside the window" in text


# ---- Report ------------------------------------------------------------------

def test_figure_reads_one_line():
    assert report.figure("samples = 40\nx_outputs = 0\n", "x_outputs") == 0
    assert report.figure("x_outputs = 3", "x_outputs") == 3


def test_figure_missing_garbled_or_twice_fails():
    with pytest.raises(MeasurementError):
        report.figure("samples = 40\n", "x_outputs")
    with pytest.raises(MeasurementError):
        report.figure("x_outputs = three\n", "x_outputs")
    with pytest.raises(MeasurementError):
        report.figure("x_outputs = 0\nx_outputs = 0\n", "x_outputs")


def entry(name, figure, passed=True):
    return {"case": name, "figure": figure, "unit": "", "passed": passed, "text": ""}


def test_worst_of_a_group_in_both_orders():
    one = {"lol_a": entry("lol_a", 3), "lol_b": entry("lol_b", 17), "other": entry("other", 99)}
    two = {"lol_a": entry("lol_a", 17), "lol_b": entry("lol_b", 3), "other": entry("other", 99)}
    assert report.worst_of(one, "lol_") == 17
    assert report.worst_of(two, "lol_") == 17


def test_worst_of_with_a_missing_figure_fails():
    with pytest.raises(MeasurementError):
        report.worst_of({"lol_a": entry("lol_a", 3), "lol_b": entry("lol_b", None)}, "lol_")
    with pytest.raises(MeasurementError):
        report.worst_of({"other": entry("other", 3)}, "lol_")


def test_failures_count_and_lines():
    results = {"a": entry("a", 1.0), "b": entry("b", None, False), "c": entry("c", 2.5, False)}
    assert report.failures(results) == 2
    text = report.lines(results)
    assert "a = 1" in text and "c = 2.5" in text
    assert not any(line.startswith("b =") for line in text)
    assert "# b: FAIL: " in text


# ---- Harness words -----------------------------------------------------------

def test_thermometer_code():
    assert thermometer_code(0b0000111, 5) == 29
    assert thermometer_code(0, 0) == 0
    assert thermometer_code(0b1111111, 7) == 63
    with pytest.raises(ValueError):
        thermometer_code(0b0000101, 0)


def test_unpack_known_word():
    values = {"fine": 700, "band": 12, "coarse": 9, "dtc_b": 3, "dtc_u": 0b0011111, "inj_en": 1, "hold": 0,
              "div_rst": 1, "fast_settle": 0, "ratio": 32, "state": 7, "locked": 1, "loss_of_lock": 0,
              "cal_fail": 1, "rdata": 0xBEEF}
    word, shift = 0, 0
    for name, width in FIELDS:
        word |= values[name] << shift
        shift += width
    assert unpack(word) == values


def test_ctrl_word_positions():
    assert registers.ctrl_word(enable=1, ratio=32) == 0x41
    assert registers.ctrl_word(half_rate=1, cal_en=1) == 0x180
    assert registers.ctrl_word(bist_start=1, tracking=5) == 0x5800
    with pytest.raises(ValueError):
        registers.ctrl_word(ratio=64)
    assert registers.status_fields(0x0703)["state"] == 7
    assert registers.status_fields(0x0703)["loss_of_lock"] == 1


# ---- Harness run -------------------------------------------------------------

def test_harness_runs_one_case(tmp_path):
    """One short case through iverilog, vvp and cocotb: the launch-edge case
    must report, and pass, on the landed controller."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    from khoris.logicbench import runner
    from khoris.model.parameters import Parameters

    params = Parameters.load(PARAMS)
    found, problems = runner.run_cases(params, PARAMS, tmp_path, jobs=[("selftest", ["inj_en_launch"])], workers=1)
    assert problems == []
    result = found["inj_en_launch"]
    assert result["figure"] == 0, result["text"]
    assert result["passed"], result["text"]
