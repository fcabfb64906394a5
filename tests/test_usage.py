# -----------------------------------------------------------------------------
# test_usage.py    known-answer tests of the CPU time from a log
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from khoris.usage import UsageError, analysis_seconds

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cpu.py"

LOG = """\
Total analysis time (seconds) = 3.25
 cal_ref             =  4.047374e-10
Total elapsed time (seconds) = 131.869
Total analysis time (seconds) = 127.113
Transient analysis time = 126.239
"""


# ---- Parsing -----------------------------------------------------------------

def test_both_analyses_add_up():
    assert analysis_seconds(LOG) == pytest.approx(130.363)


def test_elapsed_and_transient_lines_are_not_counted():
    assert analysis_seconds(LOG) != pytest.approx(131.869 + 3.25)
    assert analysis_seconds(LOG) != pytest.approx(127.113 + 126.239 + 3.25)


def test_a_log_without_the_time_fails():
    with pytest.raises(UsageError):
        analysis_seconds("Total elapsed time (seconds) = 131.869\n")


def test_a_garbled_time_fails():
    with pytest.raises(UsageError):
        analysis_seconds("Total analysis time (seconds) = nan s\n")


# ---- Script ------------------------------------------------------------------

def run_script(environment):
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_the_figure(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run_script({**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert result.stdout.strip() == "cpu_s = 130.4"


def test_script_fails_without_a_log(tmp_path):
    result = run_script({**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout


def test_script_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script(environment)
    assert result.returncode != 0
