# -----------------------------------------------------------------------------
# runner.py    builds the harness and runs the cases in parallel
# -----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .bench import fine_width

ROOT    = Path(__file__).resolve().parents[2]
HARNESS = Path(__file__).with_name("tb_logic.sv")
RTL     = ROOT / "rtl" / "khoris_ctrl.sv"
WORKERS = 4

# Every case, by the module that holds it. A job is one simulator run of
# some cases of a module; the long ones get a job of their own.
JOBS = [
    ("lock_loss",   ["locked_1ms"]),
    ("lock_loss",   ["lol_n16_up", "lol_n16_down"]),
    ("lock_loss",   ["lol_n32_up", "lol_n32_down"]),
    ("search",      ["band_shift_down_n32", "band_shift_up_n16", "band_step_up_n32", "band_step_down_n16",
                     "band_no_coverage", "band_two_steps"]),
    ("search",      ["cold_start_n16", "cold_start_n24", "cold_start_n32", "gear_after_reversal"]),
    ("search",      ["acquire_lsb_0p025", "acquire_lsb_0p08"]),
    ("calibration", ["calibrate_plus40", "calibrate_minus40", "calibrate_30ps", "calibrate_60ps"]),
    ("calibration", ["calibrate_130ps"]),
    ("calibration", ["capture_insertion_25ps"]),
    ("calibration", ["cal_fail_150ps", "cal_fail_40ps", "lock_entry_40ps"]),
    ("calibration", ["trim_carries"]),
    ("selftest",    ["bist_read_n16", "bist_read_n24", "bist_read_n32", "bist_read_off_lock", "bist_read_slipping",
                     "lock_declared", "inj_en_launch"]),
]


class BenchError(RuntimeError):
    """A build or simulator run that failed outright."""


def cases():
    return [name for _, names in JOBS for name in names]


# ---- Build -------------------------------------------------------------------

def build(params, folder):
    """Compile the RTL in its harness with FINE_WIDTH at the DAC's code count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "tb_logic",
               f"-Ptb_logic.FINE_WIDTH={fine_width(params)}",
               f"-Ptb_logic.PERIOD_PS={round(params.ref_period_s * 1e12)}", str(RTL), str(HARNESS)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stderr}")
    return image


# ---- Runs --------------------------------------------------------------------

def simulate(image, module, names, params_path, results, folder, minutes=20):
    """One vvp run of the named cases of a module under cocotb."""
    from cocotb_tools import config
    from find_libpython import find_libpython

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.update({
        "COCOTB_TEST_MODULES": f"khoris.logicbench.{module}",
        "COCOTB_TEST_FILTER":  "|".join(rf"\.{name}$" for name in names),
        "COCOTB_TOPLEVEL":     "tb_logic",
        "TOPLEVEL_LANG":       "verilog",
        "COCOTB_RANDOM_SEED":  "1",
        "COCOTB_RESULTS_FILE": str(folder / "results.xml"),
        "PYTHONPATH":          os.pathsep.join([str(ROOT)] + sys.path),
        "KHORIS_LOGIC_PARAMS": str(params_path),
        "KHORIS_LOGIC_RESULTS": str(results),
        "GPI_USERS":           ";".join([find_libpython(), config.pygpi_entry_point()]),
        "PYGPI_PYTHON_BIN":    sys.executable,
        "PATH":                os.pathsep.join([env.get("PATH", ""), str(config.libs_dir)]),
    })
    command = ["vvp", "-m", config.lib_entry("vpi", "icarus"), str(image), "-none"]
    with open(folder / "sim.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            return f"{module} {names}: ran past {minutes} minutes"
    if done.returncode != 0:
        return f"{module} {names}: vvp exit {done.returncode}"
    return None


def run_cases(params, params_path, folder, jobs=JOBS, workers=WORKERS):
    """Build once, run every job, and collect one result a case. A case that
    left no result is a failure."""
    folder = Path(folder)
    image = build(params, folder / "build")
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()

    def job(item):
        index, (module, names) = item
        return simulate(image, module, names, params_path, results, folder / "runs" / f"{index:02d}_{module}")

    with ThreadPoolExecutor(workers) as pool:
        problems = [problem for problem in pool.map(job, enumerate(jobs)) if problem]

    found = {}
    for module, names in jobs:
        for name in names:
            path = results / f"{name}.json"
            if path.is_file():
                found[name] = json.loads(path.read_text())
            else:
                found[name] = {"case": name, "figure": None, "unit": "", "passed": False,
                               "text": "left no result: the simulator run stopped before the case ended"}
    return found, problems
