# -----------------------------------------------------------------------------
# plots.py    datasheet plots from bench run folders
# -----------------------------------------------------------------------------

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

from .loopbench import read_log                 # noqa: E402
from .waveform import crossings, read_table     # noqa: E402

STAMP = "made by khoris/plots.py from run {}"


def tuning(tables, path, label="schematic"):
    """Frequency against band at the fine ends and mid code, one line set a corner."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for source in tables:
        data = json.loads(Path(source).read_text())
        bands = sorted(data["table"], key=int)
        codes = sorted(data["table"][bands[0]], key=int)
        for code, style in zip(codes, (":", "-", "--")):
            axes.plot([int(band) for band in bands], [data["table"][band][code] / 1e9 for band in bands], style,
                      label=f"{data['corner']} fine {code}")
    axes.axhline(3.2, color="grey", lw=0.5)
    axes.axhline(1.6, color="grey", lw=0.5)
    axes.set_xlabel("band")
    axes.set_ylabel("GHz")
    axes.set_title(f"mring tuning, {label}", fontsize=10)
    axes.legend(fontsize=6, ncol=3)
    runs = ", ".join(str(Path(*Path(source).parts[-5:-1])) for source in tables)
    figure.text(0.01, 0.01, STAMP.format(runs), fontsize=5)
    figure.tight_layout()
    figure.savefig(path)


def lock(folder, path, ratio=32):
    """Fine code and injected-edge error over the loop run."""
    folder = Path(folder)
    cycles = read_log(folder / "khoris_ctrl.log")
    time, columns = read_table(folder / "waves.txt", ["ref", "ring"])
    references, ring = crossings(time, columns["ref"]), crossings(time, columns["ring"])
    errors = []
    for edge in references:
        nearest = ring[np.argmin(np.abs(ring - edge))]
        if abs(nearest - edge) < 10e-9 / ratio / 2:
            errors.append((edge, nearest - edge))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.step([cycle.time * 1e9 for cycle in cycles], [cycle.fine for cycle in cycles], where="post")
    upper.set_ylabel("fine code")
    upper.set_title("Transistor loop at N = 32, schematic", fontsize=10)
    lower.plot([edge * 1e9 for edge, _ in errors], [error * 1e12 for _, error in errors], "o-", ms=3)
    lower.axhline(0, color="grey", lw=0.5)
    lower.set_ylabel("ring edge - reference (ps)")
    lower.set_xlabel("time (ns)")
    figure.text(0.01, 0.01, STAMP.format(folder), fontsize=5)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--tuning", nargs="*", default=[], help="ring bench table.json files")
    parser.add_argument("--lock", help="loop run folder")
    parser.add_argument("--source", default="schematic", help="schematic or extracted, for the tuning plot's title")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.tuning:
        tuning(args.tuning, args.out / "tuning.png", args.source)
    if args.lock:
        lock(args.lock, args.out / "lock.png")


if __name__ == "__main__":
    main()
