#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py    whole transistor loop at N = 32, one corner
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris import loopdeck                      # noqa: E402
from khoris.loopbench import (START_OFFSET_LSB, TRACKING_SHIFT, child_cpu,   # noqa: E402
                              lock_code, loop_lock_point, report, run_loop, trim_coarse)
from khoris.ring import lock_point, pick_band    # noqa: E402
from khoris.spice import corner                  # noqa: E402

TARGET = loopdeck.RATIO / loopdeck.REF_PERIOD

# The whole deck takes about 25 CPU minutes a corner, and the split run for
# the other corners is not built yet.
CORNERS = ("tt",)


def main():
    where = corner()
    folder = where["folder"]
    if where["name"] not in CORNERS:
        sys.exit(f"the whole-loop run is not set up at corner {where['name']} yet; it runs at {', '.join(CORNERS)}")

    # band and first guess from the ring alone
    band = pick_band(TARGET, where, folder / "ring")
    guess, _ = lock_point(band, TARGET, where, folder / "ring")

    # lock point of the whole circuit running free from power-up
    cells = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    top = loopdeck.top_level(folder)
    setup = loopdeck.Setup(where["vdd"], where["vcc"], guess, band, gain_shift=TRACKING_SHIFT)
    code, gain, seen, offset = loop_lock_point(setup, cells, guess, folder / "free", top)
    delta_per_lsb = loopdeck.RATIO * gain / TARGET ** 2

    # coarse trim that brings the path offset nearest zero, and the lock point there
    coarse, trimmed, coarse_step = trim_coarse(setup, cells, code, offset, folder / "free", top)
    code = lock_code(seen, gain, trimmed)

    # whole loop, from a fine code off the lock point on its fast side
    setup = loopdeck.Setup(where["vdd"], where["vcc"], code + START_OFFSET_LSB, band, coarse=coarse,
                           gain_shift=TRACKING_SHIFT)
    before = child_cpu()
    result, reasons = run_loop(folder / "loop", setup, cells, code, delta_per_lsb,
                               f"KHORIS loop at {where['name']}", top)
    result |= {
        "band":                       band,
        "fine_lock_point_ring_bench": guess,
        "free_running_low_ghz":       min(seen.values()) / 1e9,
        "free_running_high_ghz":      max(seen.values()) / 1e9,
        "ring_gain_mhz_per_lsb":      gain / 1e6,
        "free_running_offset_ps":     offset * 1e12,
        "trim_coarse":                coarse,
        "trim_coarse_step_ps":        coarse_step * 1e12,
        "free_running_offset_trimmed_ps": trimmed * 1e12,
        "delta_per_lsb_ps":           delta_per_lsb * 1e12,
        "cpu_s_loop_run":             child_cpu() - before,
    }
    result["cpu_s"] = child_cpu()
    report(result, reasons)


if __name__ == "__main__":
    main()
