#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# mring.py    highest ring frequency of the drawn ring alone
# -----------------------------------------------------------------------------

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khoris.ring import BANDS, FINE_CODES, measure   # noqa: E402
from khoris.spice import corner                      # noqa: E402


def main():
    started = time.process_time()
    where = corner()
    folder = where["folder"] / "mring"
    folder.mkdir(parents=True, exist_ok=True)

    # The configuration lists the ring alone, so its bias and DAC come in
    # here as schematics, as the ring bench of the whole design has them.
    netlist = folder / "cells.spice"
    netlist.write_text(f'.include "{where["netlist"]}"\n'
                       f'.include "{ROOT / "circuits" / "bias.sp"}"\n'
                       f'.include "{ROOT / "circuits" / "tune_dac.sp"}"\n')
    where = dict(where, netlist=netlist)

    band, code = BANDS - 1, FINE_CODES - 1
    top = measure(where, band, code, folder / "high")
    print(f"f_high_ghz = {top['frequency'] / 1e9:.6g}")
    print(f"power_mw = {top['power'] * 1e3:.6g}")
    print(f"swing_mv = {top['swing'] * 1e3:.6g}")
    print(f"band = {band}")
    print(f"fine = {code}")
    print(f"ngspice_elapsed_s = {top['cpu']:.6g}")
    print(f"cpu_s = {time.process_time() - started + top['cpu']:.6g}")


if __name__ == "__main__":
    main()
