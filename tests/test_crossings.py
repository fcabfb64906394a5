# -----------------------------------------------------------------------------
# test_crossings.py    reading the corner crossing runs
# -----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "crossings" / "report.py"
spec = importlib.util.spec_from_file_location("crossings_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

OUTPUT = """\
bias slow_cold: i_ref_ua=407.4, i_min_ua=405.11, start_ns=14.306, cpu_s=2.36
row bias_start, met on the schematic: 14.30633 ns (at most 20) at slow_cold
row bias_current_low, missed on the schematic: 405.113 uA (at least 450) at slow_cold
row divider_ratios, met on the schematic: 0 (at most 0) at slow_cold
Not a sign-off. Schematic of bias; runs in /tmp/bias/spec
"""


# ---- Parsing -----------------------------------------------------------------

def test_figures_and_rows():
    figures, rows, _ = report.parse_output(OUTPUT, "bias", "slow_cold")
    assert figures == {"i_ref_ua": "407.4", "i_min_ua": "405.11", "start_ns": "14.306", "cpu_s": "2.36"}
    assert [row["name"] for row in rows] == ["bias_start", "bias_current_low", "divider_ratios"]
    assert rows[1]["value"] == "405.113" and rows[1]["unit"] == "uA" and rows[1]["limit"] == "at least 450"
    assert rows[1]["status"].startswith("missed") and rows[0]["status"].startswith("met")
    assert rows[2]["unit"] == "" and rows[2]["limit"] == "at most 0"


def test_other_bench_and_samples():
    text = ("delay slow_cold sample 2: fine_step_max_ps=0.77\n"
            "bias slow_cold: i_ref_ua=1\n"
            "delay slow_cold: fine_step_max_ps=0.91\n")
    figures, _, _ = report.parse_output(text, "delay", "slow_cold")
    assert figures == {"fine_step_max_ps (sample 2)": "0.77", "fine_step_max_ps": "0.91"}


def test_runs_at_other_temperatures():
    text = ("converter slow_cold temp=-40: swing_pct_2g0=100 and 1 more\n"
            "converter slow_cold temp=125: swing_pct_2g0=98 and 1 more\n")
    logs = {"slow_cold_temp_-40": ["tap_swing_min_pct = 100\n"],
            "slow_cold_temp_125": ["tap_swing_min_pct = 64.5\n"]}
    figures, _, faults = report.parse_output(text, "converter", "slow_cold", logs)
    assert faults == []
    assert figures == {"swing_pct_2g0 (temp=-40)": "100", "tap_swing_min_pct (temp=-40)": "100",
                       "swing_pct_2g0 (temp=125)": "98", "tap_swing_min_pct (temp=125)": "64.5"}
    with pytest.raises(report.ReportError):
        report.parse_output(text, "converter", "slow_cold", {"slow_cold_temp_-40": logs["slow_cold_temp_-40"]})


@pytest.mark.parametrize("line", [
    "row bias_start, met on the schematic: 14.3 ns at slow_cold",
    "row bias_start met",
    "bias slow_cold: i_ref_ua=407.4, i_min_ua",
    "bias slow_cold: i_ref_ua=, start_ns=1",
])
def test_garbled_lines_fail(line):
    with pytest.raises(report.ReportError):
        report.parse_output(line + "\n", "bias", "slow_cold")


# ---- Outcomes ----------------------------------------------------------------

def test_outcomes():
    figures, rows, _ = report.parse_output(OUTPUT, "bias", "slow_cold")
    assert report.outcome({"figures": figures, "rows": rows, "exit": 1}) == "missed bias_current_low"
    assert report.outcome({"figures": {}, "rows": [], "exit": 1}) == "crashed"
    assert report.outcome({"figures": figures, "rows": rows[:1], "exit": 1}) == "exit 1 with every row met"
    assert report.outcome({"figures": figures, "rows": [], "exit": 0}) == "ran"


def test_missing_runs_fail(tmp_path):
    with pytest.raises(report.ReportError, match="has not run"):
        report.load_runs(tmp_path)
    (tmp_path / "started.json").write_text(json.dumps({"commit": "0000000", "dirty": False}))
    with pytest.raises(report.ReportError, match="no runs"):
        report.load_runs(tmp_path)
    (tmp_path / "slow_cold").mkdir()
    (tmp_path / "slow_cold" / "bias.json").write_text(json.dumps({"bench": "bias", "crossing": "slow_cold"}))
    with pytest.raises(report.ReportError, match="no output"):
        report.load_runs(tmp_path)


def test_failed_simulation_is_an_outcome():
    text = "delay slow_cold: fine_step_max_ps=0.91\ndelay slow_cold mismatch: 1 of 5 runs failed: ngspice failed\n"
    figures, rows, faults = report.parse_output(text, "delay", "slow_cold")
    assert faults == ["delay slow_cold mismatch: 1 of 5 runs failed: ngspice failed"]
    assert report.outcome({"figures": figures, "rows": rows, "faults": faults, "exit": 1}) == "a simulation failed"
