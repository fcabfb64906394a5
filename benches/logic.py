#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic.py    khoris_ctrl closed around the model, and its reset test
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khoris.blocks import measure_parameters       # noqa: E402
from khoris.logicbench import report, runner      # noqa: E402
from khoris.logicbench.measure import MeasurementError  # noqa: E402
from khoris.noise import measure_noise            # noqa: E402
from khoris.spice import corner, process_cpu_seconds  # noqa: E402

RESET_TEST = ROOT / "benches" / "reset_test.py"


def reset_unknowns(folder):
    """Outputs left unknown after reset, from the Icarus reset test."""
    done = subprocess.run([sys.executable, str(RESET_TEST)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    Path(folder, "reset_test.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"reset test exited {done.returncode}")
    return report.figure(done.stdout, "x_outputs")


def main():
    where = corner()
    folder = where["folder"]

    # block measurements at this corner give the model its parameters
    params = measure_parameters(where, folder / "blocks")
    blocks_cpu = process_cpu_seconds()

    # jitter terms of the same corner, so that every case runs with them
    params.noise = list(measure_noise(where, folder / "noise", params))
    params.check()
    params_path = folder / "parameters.json"
    params.save(params_path)
    noise_cpu = process_cpu_seconds() - blocks_cpu

    results, problems = runner.run_cases(params, params_path, folder / "logic")
    broken = list(problems)
    figures = {"failures": report.failures(results)}
    # the read error is printed as a size, since a limit with no lower bound would pass any negative error
    for name, prefix in (("lol_cycles", "lol_"), ("freq_read_error_pct", "bist_read_")):
        try:
            figures[name] = abs(report.worst_of(results, prefix))
        except MeasurementError as error:
            broken.append(f"{name}: {error}")
    try:
        figures["x_outputs"] = reset_unknowns(folder)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        broken.append(f"x_outputs: {error}")
    figures["cpu_s"] = process_cpu_seconds()
    figures["blocks_cpu_s"] = blocks_cpu
    figures["noise_cpu_s"] = noise_cpu

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in report.lines(results):
        print(line)
    for problem in broken:
        print(f"# not measured: {problem}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
