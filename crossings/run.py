#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run.py    block benches at every corner crossing
# -----------------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

CONFIG    = "crossings/khoris_crossings.toml"
CROSSINGS = ("slow_cold", "fast_hot", "passives_slow", "passives_fast")
SLOTS     = 3

# ngspice processes each bench keeps running at once, longest benches first
BENCHES = {
    "ring":      2,
    "divider":   2,
    "delay":     2,
    "pulser":    1,
    "dacglitch": 1,
    "dac":       1,
    "bias":      1,
    "divcml":    1,
    "converter": 1,
    "levelup":   1,
    "bbpd":      1,
    "outbuf":    1,
    "refbuf":    1,
    "injector":  1,
}


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def start(job, out):
    crossing, bench = job
    folder = out / crossing
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--out", str(folder / bench), "-j", "1"]
    log = open(folder / f"{bench}.out", "w")
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return {"crossing": crossing, "bench": bench, "command": command, "process": process,
            "started": time.time()}


def finish(run, status, usage, out, commit, dirty):
    record = {
        "crossing":  run["crossing"],
        "bench":     run["bench"],
        "command":   " ".join(run["command"]),
        "exit":      os.waitstatus_to_exitcode(status),
        "cpu_s":     round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s":    round(time.time() - run["started"], 1),
        "commit":    commit,
        "dirty":     dirty,
    }
    path = out / run["crossing"] / f"{run['bench']}.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    run["process"].returncode = record["exit"]
    print(f"{run['crossing']:14s} {run['bench']:10s} exit {record['exit']:3d}  "
          f"cpu {record['cpu_s']:8.1f} s  wall {record['wall_s']:8.1f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description="run every block bench at every corner crossing")
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    arguments = parser.parse_args()

    crossings = arguments.crossings.split(",")
    benches = arguments.benches.split(",")
    unknown = [name for name in crossings if name not in CROSSINGS] + [name for name in benches if name not in BENCHES]
    if unknown:
        sys.exit(f"run.py: unknown crossing or bench: {', '.join(unknown)}")

    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    (out / "started.json").write_text(json.dumps({"commit": commit, "dirty": dirty, "config": CONFIG}) + "\n")

    # bench-major order, so the long ring runs start first
    waiting = [(crossing, bench) for bench in benches for crossing in crossings]
    running = {}
    while waiting or running:
        free = SLOTS - sum(BENCHES[run["bench"]] for run in running.values())
        for job in list(waiting):
            if BENCHES[job[1]] <= free:
                run = start(job, out)
                running[run["process"].pid] = run
                waiting.remove(job)
                free -= BENCHES[job[1]]
        pid, status, usage = os.wait4(-1, 0)
        if pid in running:
            finish(running.pop(pid), status, usage, out, commit, dirty)


if __name__ == "__main__":
    main()
