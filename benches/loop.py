#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py    whole transistor loop at N = 32, one corner
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris import loopdeck                      # noqa: E402
from khoris.loopbench import START_OFFSET_LSB, loop_lock_point, report, run_loop   # noqa: E402
from khoris.ring import lock_point, pick_band    # noqa: E402
from khoris.spice import corner                  # noqa: E402

TARGET = loopdeck.RATIO / loopdeck.REF_PERIOD


# The whole deck takes about 40 CPU minutes a corner. Only the typical corner
# runs for now, and the other corners stay on the pending list.
CORNERS = ("tt",)


def main():
    where = corner()
    folder = where["folder"]
    if where["name"] not in CORNERS:
        sys.exit(f"the whole-loop run is not set up at corner {where['name']} yet; it runs at {', '.join(CORNERS)}")

    # ring alone for the band, then the whole circuit running free for the lock
    # point, since the ring bench's loads leave its frequency a few % off
    band = pick_band(TARGET, where, folder / "ring")
    guess, _ = lock_point(band, TARGET, where, folder / "ring")
    cells = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    setup = loopdeck.Setup(where["vdd"], where["vcc"], guess, band)
    code, gain, seen = loop_lock_point(setup, cells, guess, TARGET, folder / "free")
    delta_per_lsb = loopdeck.RATIO * gain / TARGET ** 2
    print(f"band = {band}")
    print(f"fine_lock_point_ring_bench = {guess}")
    print(f"fine_lock_point = {code}")
    print(f"free_running_ghz = {seen[code] / 1e9:.6g}")
    print(f"ring_gain_mhz_per_lsb = {gain / 1e6:.6g}")
    print(f"delta_per_lsb_ps = {delta_per_lsb * 1e12:.6g}")

    # whole deck, from a fine code off the lock point
    setup = loopdeck.Setup(where["vdd"], where["vcc"], code - START_OFFSET_LSB, band)
    result, reasons = run_loop(folder / "loop", setup, cells, code, delta_per_lsb,
                               f"KHORIS loop at {where['name']}", hint=folder / "free" / f"fine{guess}" / "start.ic")
    report(result, reasons)


if __name__ == "__main__":
    main()
