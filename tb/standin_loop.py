#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# standin_loop.py    loop run with behavioural stand-ins, development only
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris import loopdeck                # noqa: E402
from khoris.loopbench import DIVIDER_NOMINAL, RING_NOMINAL, report, run_loop, settling_figures   # noqa: E402
from khoris.spice import ROOT              # noqa: E402

BLOCKS = ["bias", "mring", "tune_dac", "level_up", "pulser", "cmos2cml", "cml2cmos", "refbuf",
          "dcdl", "dtc", "bbpd", "outbuf", "divider"]
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "tt":   ("tt", "typ", "typ", "typ", 1.2, 2.5, 27),
    "slow": ("ss", "wcs", "wcs", "wcs", 1.14, 2.375, 125),
    "fast": ("ff", "bcs", "bcs", "bcs", 1.26, 2.625, -40),
}


def header(corner):
    process, res, cap, hbt, vdd, vcc, temp = CORNERS[corner]
    dio = process if process in ("ss", "ff") else "tt"
    return "\n".join([
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_{res}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/models/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/models/cornerDIO.lib dio_{dio}",
        f".temp {temp}", f".param vdd={vdd} vcc={vcc}", ""]), vdd, vcc


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--transistor", default="", help="blocks taken from circuits/, with commas")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--fine", type=int, default=256)
    parser.add_argument("--lock-point", type=int, default=256)
    parser.add_argument("--delta-per-lsb", type=float, default=2.5e-12)
    args = parser.parse_args()

    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {MODELS}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    text, vdd, vcc = header(args.corner)
    (folder / "header.spice").write_text(text)

    transistor = set(filter(None, args.transistor.split(",")))
    unknown = transistor - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    # The behavioural ring and divider are the settling run's fitted models,
    # here at their nominal parameters.
    fitted = {"mring", "divider"} - transistor
    cells = [f'.include "{folder / "header.spice"}"']
    for block in BLOCKS:
        if block not in fitted:
            source = ROOT / ("circuits" if block in transistor else "tb/behavioural") / f"{block}.sp"
            cells.append(f'.include "{source}"')
    cells.append(f'.include "{ROOT / "circuits/serializer_load.sp"}"')
    text = loopdeck.strip_includes((ROOT / "circuits/khoris.sp").read_text())
    if "mring" in fitted:
        text = loopdeck.fit_instance(text, "Xring", "mring", RING_NOMINAL)
    if "divider" in fitted:
        text = loopdeck.fit_instance(text, "Xdiv", "divider", DIVIDER_NOMINAL)
    top = folder / "khoris_top.sp"
    top.write_text("".join((loopdeck.FIT / f"{name}_fit.sp").read_text() for name in sorted(fitted)) + text)

    setup = loopdeck.Setup(vdd, vcc, args.fine, args.band)
    cpu = run_loop(folder, setup, cells, f"KHORIS loop with stand-ins at {args.corner}", top)
    result, reasons = settling_figures(folder, setup, args.lock_point, args.delta_per_lsb, cpu)
    report(result, reasons)


if __name__ == "__main__":
    main()
