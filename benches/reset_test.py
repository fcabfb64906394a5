#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# reset_test.py    unknown outputs of khoris_ctrl from reset in Icarus
# -----------------------------------------------------------------------------

import argparse
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "tests" / "rtl" / "tb_khoris_reset.sv"
CONTROL = ROOT / "rtl" / "khoris_ctrl.sv"
MINUTES = 5


class ResetTestError(RuntimeError):
    """A reset test that could not run or whose result could not be read."""


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise ResetTestError(f"{Path(command[0]).name} ran past {MINUTES} minutes") from error
    if done.returncode != 0:
        raise ResetTestError(f"{Path(command[0]).name} failed: {(done.stdout + done.stderr).strip()[-500:]}")
    return done.stdout


def unknown_outputs(control):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    if not Path(control).is_file():
        raise ResetTestError(f"no controller source at {control}")
    with tempfile.TemporaryDirectory(prefix="reset_test_") as folder:
        image = Path(folder) / "reset.vvp"
        run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(control)], folder)
        text = run(["vvp", "-n", str(image)], folder)

    # every sample must have been taken and counted
    samples = re.findall(r"^samples = (\d+)\s*$", text, re.M)
    unknown = re.findall(r"^x_outputs = (\d+)\s*$", text, re.M)
    if len(samples) != 1 or len(unknown) != 1 or int(samples[0]) == 0:
        raise ResetTestError(f"no result in the bench output: {text.strip()[-300:]}")
    return int(unknown[0])


def main():
    parser = argparse.ArgumentParser(description="Count the outputs of khoris_ctrl that are ever unknown from reset.")
    parser.add_argument("--source", default=str(CONTROL), help="khoris_ctrl source to test")
    arguments = parser.parse_args()
    count = unknown_outputs(arguments.source)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"x_outputs = {count}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.3g}")


if __name__ == "__main__":
    try:
        main()
    except ResetTestError as error:
        print(f"reset_test.py: {error}", file=sys.stderr)
        sys.exit(1)
