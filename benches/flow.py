#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow.py    khoris_ctrl through the OpenROAD flow and its timing
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khoris import flow  # noqa: E402
from khoris.spice import process_cpu_seconds  # noqa: E402

CONFIG  = ROOT / "flow" / "config.mk"
SDC     = ROOT / "flow" / "khoris_ctrl.sdc"
REPORT  = ROOT / "flow" / "report.tcl"
THREADS = 2

# kept inside the bench's own 75 minutes in the sign-off configuration
FLOW_TIMEOUT_S   = 70 * 60
REPORT_TIMEOUT_S = 10 * 60


def build_folder():
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given).resolve() if given else ROOT / "build" / "flow"


def run(command, log, environment, timeout):
    """One tool run with its output in log; any failure ends the bench."""
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=log.parent, env=environment, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise flow.FlowError(f"{command[0]} ran past {timeout} s, see {log}") from None
        except OSError as error:
            raise flow.FlowError(f"{command[0]} did not start: {error}") from None
    if done.returncode != 0:
        raise flow.FlowError(f"{command[0]} exited {done.returncode}, see {log}")


def main():
    start = time.monotonic()
    folder = build_folder()
    work = folder / "orfs"
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise flow.FlowError("FLOW_HOME does not hold the OpenROAD flow")

    # ---- Flow ----------------------------------------------------------------

    # Start from an empty work folder, so that no stage of an older run is kept.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ)
    run(["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", "finish"],
        folder / "flow.log", environment, FLOW_TIMEOUT_S)
    flow_s = time.monotonic() - start

    results = work / "results" / "ihp-sg13g2" / "khoris_ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "khoris_ctrl" / "base"
    logs    = work / "logs" / "ihp-sg13g2" / "khoris_ctrl" / "base"

    # ---- Timing, checks and power --------------------------------------------

    environment.update(KHORIS_RESULTS=str(results), KHORIS_SDC=str(SDC),
                       PLATFORM_DIR=str(Path(home, "platforms", "ihp-sg13g2")))
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(REPORT)],
        folder / "report.txt", environment, REPORT_TIMEOUT_S)
    report = flow.read(folder / "report.txt")

    drc      = flow.drc_violations(flow.read(reports / "5_route_drc.rpt"))
    antenna  = flow.antenna_violations(flow.read(logs / "5_2_route.log"))
    checks   = flow.electrical_violations(report)
    slacks   = flow.slack_table(report)
    setup, setup_corner = flow.worst_slack(slacks, "setup")
    hold, hold_corner   = flow.worst_slack(slacks, "hold")
    power    = flow.power_mw(report)
    size     = flow.size(report)

    # ---- Figures -------------------------------------------------------------

    figures = {
        "violations":            drc + antenna + checks,
        "drc_violations":        drc,
        "antenna_violations":    antenna,
        "electrical_violations": checks,
        "setup_slack_ns":        setup,
        "hold_slack_ns":         hold,
    }
    for corner in sorted(slacks):
        figures[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        figures[f"hold_slack_{corner}_ns"]  = slacks[corner][1]
    figures.update({
        "power_mw":      power,
        "cells":         size["cells"],
        "core_area_um2": size["core_um2"],
        "cell_area_um2": size["cell_um2"],
        "flow_wall_s":   flow_s,
        "wall_s":        time.monotonic() - start,
        "cpu_s":         process_cpu_seconds(),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}, of {' and '.join(flow.TIMED_CORNERS)}")
    print("# power at typical: both clocks at 100 MHz, other inputs toggling once in ten cycles")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flow.FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
