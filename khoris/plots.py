# -----------------------------------------------------------------------------
# plots.py    datasheet plots from bench run folders
# -----------------------------------------------------------------------------

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

from . import loopdeck                                  # noqa: E402
from .loopbench import read_log, run_data               # noqa: E402
from .model import Parameters                           # noqa: E402
from .model import analysis                             # noqa: E402
from .waveform import crossings, nearest_offsets        # noqa: E402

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


def lock(folder, path, run):
    """Fine code and injected-edge error of the loop bench's transistor run,
    read from its folder as the bench reads it. run names the run in the
    stamp (commit, corner, ring source)."""
    folder = Path(folder)
    setup = loopdeck.Setup(vdd=None, vcc=None, fine_start=None, band=None,
                           cycles=loopdeck.TRANSISTOR_CYCLES, step_cycle=None)
    time, columns, codes, _, _, injected, _ = run_data(folder, setup, loopdeck.FIRST_INJECTED)
    reach = loopdeck.REF_PERIOD / loopdeck.RATIO / 2
    errors = nearest_offsets(injected[1:], crossings(time, columns["ring"]), reach)
    logged = read_log(folder / "khoris_ctrl.log")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.step([cycle.time * 1e9 for cycle in logged], [cycle.fine for cycle in logged], where="post")
    for axes in (upper, lower):
        axes.axvline(injected[0] * 1e9, color="grey", lw=0.5, ls="--")
    upper.set_ylabel("fine code")
    upper.set_title(f"Transistor loop at N = {loopdeck.RATIO}, {len(injected)} injected cycles", fontsize=10)
    lower.plot(injected[1:] * 1e9, errors * 1e12, "o-", ms=3)
    lower.axhline(0, color="grey", lw=0.5)
    lower.set_ylabel("ring - injected edge (ps)")
    lower.set_xlabel("time (ns), dashed: first injected edge")
    figure.text(0.01, 0.01, STAMP.format(f"{run}, {folder}"), fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    return codes, errors


def phase_noise(parameters, path, run, ratio=32):
    """L(f) at the output by source from the model on a parameter set with
    its noise terms, the ring table completed as the model bench does."""
    params, _ = analysis.completed_table(Parameters.load(parameters))
    total, sources = analysis.jitter(params, ratio)
    curves = analysis.phase_noise(params, ratio)
    grid, summed = analysis.total_phase_noise(curves)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, (frequencies, levels) in curves.items():
        axes.semilogx(frequencies, levels, lw=1, label=f"{name} {sources[name] * 1e12:.2f} ps")
    axes.semilogx(grid, summed, "k", lw=1.5, label=f"total {total * 1e12:.2f} ps")
    axes.set_xlim(*analysis.JITTER_BAND)
    axes.set_ylim(-175, -90)
    axes.grid(True, which="both", lw=0.3)
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at N = {ratio}, model, rms over 10 kHz to 50 MHz", fontsize=10)
    axes.legend(fontsize=6, loc="lower left", ncol=2)
    shapes = ("shapes assumed: ring and injection flat to f_ref/2, DAC white behind its filter through the "
              "tracking loop\nquantization and bbpd from model sequences, in tenth-decade bands; "
              f"reference {analysis.REFERENCE_NOTE}")
    figure.text(0.01, 0.035, shapes, fontsize=5)
    figure.text(0.01, 0.01, STAMP.format(f"{run}, {parameters}"), fontsize=5)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)
    return total, sources


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--tuning", nargs="*", default=[], help="ring bench table.json files")
    parser.add_argument("--lock", help="transistor run folder of the loop bench")
    parser.add_argument("--lock-run", help="the loop run for the stamp: commit, corner, ring source")
    parser.add_argument("--phase-noise", help="model parameter file with its noise terms")
    parser.add_argument("--phase-noise-run", help="the run that wrote the parameter file, for the stamp")
    parser.add_argument("--source", default="schematic", help="schematic or extracted, for the tuning plot's title")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.tuning:
        tuning(args.tuning, args.out / "tuning.png", args.source)
    if args.lock:
        if not args.lock_run:
            parser.error("--lock needs --lock-run to name the run in the stamp")
        lock(args.lock, args.out / "lock.png", args.lock_run)
    if args.phase_noise:
        if not args.phase_noise_run:
            parser.error("--phase-noise needs --phase-noise-run to name the run in the stamp")
        total, sources = phase_noise(args.phase_noise, args.out / "phase_noise.png", args.phase_noise_run)
        for name, value in sources.items():
            print(f"jitter_{name.replace(' ', '_')}_ps = {value * 1e12:.4g}")
        print(f"jitter_ps = {total * 1e12:.4g}")


if __name__ == "__main__":
    main()
