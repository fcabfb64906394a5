#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py    whole transistor loop at N = 32, one corner
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris import loopdeck                      # noqa: E402
from khoris.loopbench import START_OFFSET_LSB, dac_voltage, run_loop   # noqa: E402
from khoris.ring import RING_START, lock_point, pick_band  # noqa: E402
from khoris.spice import corner                  # noqa: E402

TARGET = loopdeck.RATIO / loopdeck.REF_PERIOD


def main():
    where = corner()
    folder = where["folder"]

    # ring alone for the lock point
    band = pick_band(TARGET, where, folder / "ring")
    code, gain = lock_point(band, TARGET, where, folder / "ring")
    delta_per_lsb = loopdeck.RATIO * gain / TARGET ** 2
    print(f"band = {band}")
    print(f"fine_lock_point = {code}")
    print(f"ring_gain_mhz_per_lsb = {gain / 1e6:.6g}")
    print(f"delta_per_lsb_ps = {delta_per_lsb * 1e12:.6g}")

    # whole deck
    setup = loopdeck.Setup(where["vdd"], where["vcc"], code - START_OFFSET_LSB, band)
    cells = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    start = [*RING_START, ("xtop.vtune", dac_voltage(where, setup.fine_start, folder / "dac"))]
    result, reasons = run_loop(folder / "loop", setup, cells, start, code, delta_per_lsb,
                               f"KHORIS loop at {where['name']}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for reason in reasons:
        print(f"# not locked: {reason}")


if __name__ == "__main__":
    main()
