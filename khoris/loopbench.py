# -----------------------------------------------------------------------------
# loopbench.py    whole transistor loop run and its figures
# -----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np

from . import loopdeck
from .lock import Cycle, judge
from .spice import ROOT, SimulationError, cpu_seconds, run, values
from .waveform import WaveformError, crossings, mean_power, read_table

START_OFFSET_LSB = 4
RTL = [ROOT / "rtl/khoris_cosim.sv", ROOT / "rtl/khoris_ctrl.sv"]


# ---- Logic image -------------------------------------------------------------

def build_logic(folder, setup):
    """The cosimulation image with this run's presets."""
    presets = {"FINE_PRESET": setup.fine_start, "BAND_PRESET": setup.band, "COARSE_PRESET": setup.coarse,
               "TRIM_FINE_PRESET": setup.trim_fine, "GAIN_SHIFT": setup.gain_shift, "RESET_CYCLES": 1}
    image = folder / "khoris_cosim.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [f"-Pkhoris_cosim.{name}={value}" for name, value in presets.items()]
    done = subprocess.run(command + [str(path) for path in RTL], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return image


def read_log(path):
    """The logic's edge log: time_ps state m1 q fine inj_en early late."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no logic log {path}")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["#", "time_ps", "state", "m1", "q", "fine", "inj_en", "early", "late"]:
        raise WaveformError(f"{path}: unknown header {lines[0] if lines else ''!r}")
    cycles = []
    for line in filter(str.strip, lines[1:]):
        words = line.split()
        if len(words) != 8 or not all(word.isdigit() for word in words):
            raise WaveformError(f"{path}: garbled line {line!r}")
        value = list(map(int, words))
        cycles.append(Cycle(value[0] * 1e-12, value[1], bool(value[2]), value[3], value[4]))
    if not cycles:
        raise WaveformError(f"{path}: no reference edge logged")
    return cycles


# ---- Preset voltages ---------------------------------------------------------

def dac_voltage(where, code, folder):
    """vtune of tune_dac at a fine code, from an operating point of bias and the DAC.

    The whole deck starts with its filter capacitor at this voltage, since the
    logic's outputs are unknown in the operating point and the filter would
    otherwise take several reference periods to settle from a wrong code.
    """
    bits = " ".join(f"f{bit}" for bit in range(9))
    deck = "\n".join([
        f"* tune_dac at code {code}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f"Vcc vcc 0 {where['vcc']}",
        *[f"Vf{bit} f{bit} 0 {where['vcc'] if code >> bit & 1 else 0}" for bit in range(9)],
        "Xbias nbias vcc 0 bias",
        f"Xdac vtune {bits} nbias vcc 0 tune_dac",
        ".control", "op", "let vtune_volts = v(vtune)", "print vtune_volts", ".endc", ".end", ""])
    return values(run(deck, folder, "dac"), ["vtune_volts"])["vtune_volts"]


# ---- Figures -----------------------------------------------------------------

def offset_terms(time, columns, vdd, ref_edges, ring_edges, window):
    """Path delays that make up the untrimmed offset, from one run."""
    start, stop = window
    source = np.array([edge + loopdeck.REF_EDGE / 2 for edge in loopdeck.edge_times()])
    source = source[(source >= start - 2e-9) & (source < stop - 2e-9)]

    def after(edges, anchors):
        edges = np.asarray(edges)
        return np.array([edges[edges > anchor][0] - anchor for anchor in anchors])

    injection = after(ref_edges, source)
    detector = after(crossings(time, columns["det_clk"], vdd / 2), source)
    ring_at_mux = [edge for edge in ring_edges if start <= edge < stop]
    tap = after(crossings(time, columns["tap"], vdd / 2), ring_at_mux)
    paths = detector.mean() - injection.mean() - tap.mean()
    return {
        "offset_injection_path_ps": injection.mean() * 1e12,
        "offset_detector_path_ps":  detector.mean() * 1e12,
        "offset_tap_path_ps":       tap.mean() * 1e12,
        "offset_paths_ps":          paths * 1e12,
    }


def figures(folder, setup, lock_point, delta_per_lsb, cpu):
    time, columns = read_table(folder / "waves.txt", loopdeck.COLUMNS)
    cycles = read_log(folder / "khoris_ctrl.log")
    ref_edges = crossings(time, columns["ref"])
    ring_edges = crossings(time, columns["ring"])
    out_edges = crossings(time, columns["out"])
    edges = loopdeck.edge_times()
    window = (edges[loopdeck.STEP_CYCLE] - 1e-9, edges[-1] + loopdeck.REF_PERIOD - 1e-9)
    verdict = judge(cycles, ref_edges, ring_edges, out_edges, loopdeck.RATIO, loopdeck.REF_PERIOD, window,
                    setup.fine_start, lock_point, delta_per_lsb)
    result = verdict.figures()
    result["error_mean_ps"] = float(np.mean(verdict.error_ps))
    result |= offset_terms(time, columns, setup.vdd, ref_edges, ring_edges, window)
    result["offset_detector_ps"] = result["error_mean_ps"] - result["offset_paths_ps"]
    vcc_power = mean_power(time, columns["ivcc"], setup.vcc, *window)
    vdd_power = mean_power(time, columns["ivdd"], setup.vdd, *window)
    result |= {"power_mw": (vcc_power + vdd_power) * 1e3, "power_vcc_mw": vcc_power * 1e3, "power_vdd_mw": vdd_power * 1e3}
    result["cpu_s_per_cycle"] = cpu / (loopdeck.stop_time() / loopdeck.REF_PERIOD)
    result["cpu_s"] = cpu
    return result, verdict.reasons


# ---- Run ---------------------------------------------------------------------

def run_loop(folder, setup, cells, start, lock_point, delta_per_lsb, title, top=loopdeck.ROOT / "circuits/khoris.sp", minutes=90):
    folder.mkdir(parents=True, exist_ok=True)
    image = build_logic(folder, setup)
    text = loopdeck.deck(setup, cells, loopdeck.logic(setup.vdd, image.name, "khoris_ctrl.log"), start, title, top)
    log = run(text, folder, "loop", minutes=minutes)
    try:
        cpu = cpu_seconds(log)
    except SimulationError:
        cpu = float("nan")
    return figures(folder, setup, lock_point, delta_per_lsb, cpu)
