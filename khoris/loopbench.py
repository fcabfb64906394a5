# -----------------------------------------------------------------------------
# loopbench.py    whole transistor loop run and its figures
# -----------------------------------------------------------------------------

import dataclasses
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loopdeck
from .lock import Cycle, judge
from .spice import ROOT, SimulationError, run
from .waveform import WaveformError, crossings, mean_period, mean_power, read_table

# The start lies on the fast side of the lock point. After ALIGN the ring's
# first edge from standing lags a running edge by about 70 ps at tt, so from
# the slow side the first reference edge came about 86 ps before the ring's
# own edge, which it cut to a runt (design failures).
START_OFFSET_LSB = 8
TRACKING_SHIFT   = 2            # 1/4 LSB a decision once geared down
RTL = [ROOT / "rtl/khoris_cosim.sv", ROOT / "rtl/khoris_ctrl.sv"]


# ---- Logic image -------------------------------------------------------------

def build_logic(folder, setup):
    """The cosimulation image with this run's presets."""
    presets = {"FINE_PRESET": setup.fine_start, "BAND_PRESET": setup.band, "COARSE_PRESET": setup.coarse,
               "TRIM_FINE_PRESET": setup.trim_fine, "GAIN_SHIFT": setup.gain_shift,
               "GEAR_HITS": loopdeck.GEAR_HITS, "RESET_CYCLES": loopdeck.RESET_CYCLES}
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

PRESET_VALUE = re.compile(r"^v\((\S+)\)\s*=\s*(\S+)\s*$", re.M)


def preset_values(text):
    """Node voltages that the bias and DAC deck printed. A missing or
    unreadable node raises."""
    found = {}
    for name, value in PRESET_VALUE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise SimulationError(f"preset {name} reads {value!r}") from None
    missing = [name for name in loopdeck.PRESET_NODES if name not in found]
    if missing:
        raise SimulationError(f"the bias and DAC deck gave no value for {', '.join(missing)}")
    return found


def presets(setup, cells, folder):
    text = run(loopdeck.preset_deck(setup, cells, f"bias and DAC at fine {setup.fine_start}"), folder, "preset", minutes=5)
    return loopdeck.preset_sources(preset_values(text))


# ---- Lock point with the loop's own loads ------------------------------------

def free_frequency(setup, cells, code, folder, top):
    """Free-running ring frequency of the whole circuit at one fine code, from
    power-up, with the path offset of the same run in seconds."""
    trial = dataclasses.replace(setup, fine_start=code)
    sources = presets(trial, cells, folder / "preset")
    run(loopdeck.free_running_deck(trial, cells, sources, f"free-running ring at fine {code}", top), folder, "free")
    time, columns = read_table(folder / "ring.txt", loopdeck.FREE_COLUMNS)
    edges = crossings(time, columns["ring"])
    # the window ends a nanosecond early, so every ring edge in it has its tap edge
    terms = offset_terms(time, columns, setup.vdd, crossings(time, columns["ref"]), edges,
                         (loopdeck.FREE_RELEASE, loopdeck.FREE_STOP - 1e-9))
    return 1 / mean_period(edges[edges > loopdeck.FREE_SKIP]), terms["offset_paths_ps"] * 1e-12


def loop_lock_point(setup, cells, guess, folder, top, span=16):
    """Fine code at which the whole circuit locks, with the ring gain in Hz
    per LSB and the runs made, from the ring running free with every block
    that loads it in the loop.

    In lock the detector sees the ring's edge through the tap converter and
    the reference through the replica branch, so the injected edge leads or
    trails the free-running ring edge by the path offset, and N times the
    ring period equals the reference period plus that offset. Two runs span
    the guess, side by side. Where the line through them points farther than
    span from both, one more run at that code replaces the farther of the two.
    """
    seen, offsets = {}, {}

    def measure(codes):
        codes = [min(max(code, 0), 511) for code in codes if code not in seen]
        with ThreadPoolExecutor(max(1, len(codes))) as pool:
            found = list(pool.map(lambda code: free_frequency(setup, cells, code, folder / f"fine{code}", top), codes))
        for code, (frequency, offset) in zip(codes, found):
            seen[code], offsets[code] = frequency, offset

    def line(low, high):
        gain = (seen[high] - seen[low]) / (high - low)
        if gain <= 0:
            raise SimulationError(f"the ring does not speed up with the fine code ({low}: {seen[low]:.6g} Hz, "
                                  f"{high}: {seen[high]:.6g} Hz)")
        target = loopdeck.RATIO / (loopdeck.REF_PERIOD + float(np.mean(list(offsets.values()))))
        return round(low + (target - seen[low]) / gain), gain

    measure([guess - span, guess + span])
    low, high = sorted(seen)
    code, gain = line(low, high)
    if min(abs(code - low), abs(code - high)) > span and 0 <= code <= 511:
        measure([code])
        nearest = sorted(seen, key=lambda known: abs(known - code))[:2]
        if len(nearest) == 2:
            code, gain = line(*sorted(nearest))
    if not 0 <= code <= 511:
        raise SimulationError(f"the lock point, fine code {code}, lies outside the fine range")
    return code, gain, seen, float(np.mean(list(offsets.values())))


def lock_code(seen, gain, offset):
    """Fine code at which N ring periods equal the reference period plus
    offset, on the line through the nearest free-running run."""
    target = loopdeck.RATIO / (loopdeck.REF_PERIOD + offset)
    known = min(seen, key=lambda code: abs(seen[code] - target))
    code = round(known + (target - seen[known]) / gain)
    if not 0 <= code <= 511:
        raise SimulationError(f"the lock point, fine code {code}, lies outside the fine range")
    return code


def trim_coarse(setup, cells, code, offset, folder, top):
    """Coarse trim code that brings the path offset nearest zero, with the
    offset at that code and the change of offset for one coarse step down.

    The offset calibration is not built yet, so the loop starts from a coarse
    preset instead. One more free-running run, one coarse code lower,
    measures how much a coarse step shortens the injection path. The
    detector's own offset stays in the loop, and the run prints it."""
    lower = dataclasses.replace(setup, coarse=setup.coarse - 1)
    _, moved = free_frequency(lower, cells, code, folder / f"coarse{lower.coarse}", top)
    step = moved - offset
    if step <= 0:
        raise SimulationError(f"a coarse step down moved the path offset by {step * 1e12:.3g} ps, not up")
    coarse = min(max(setup.coarse + round(offset / step), 0), 15)
    return coarse, offset + (setup.coarse - coarse) * step, step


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


def by_edge(cycles, edges, delay=2e-9):
    """The logged cycle of each source edge. The logic sees an edge through the
    reference buffer, well within the delay allowed here."""
    found = []
    for edge in edges:
        near = [cycle for cycle in cycles if edge <= cycle.time < edge + delay]
        if len(near) != 1:
            raise WaveformError(f"{len(near)} logged edges within {delay * 1e9:g} ns after the source edge at {edge * 1e9:.3f} ns")
        found.append(near[0])
    return found


def figures(folder, setup, lock_point, delta_per_lsb, cpu):
    time, columns = read_table(folder / "waves.txt", loopdeck.COLUMNS)
    cycles = read_log(folder / "khoris_ctrl.log")
    ref_edges = crossings(time, columns["ref"])
    ring_edges = crossings(time, columns["ring"])
    out_edges = crossings(time, columns["out"])
    edges = loopdeck.edge_times()
    first = loopdeck.CYCLES - loopdeck.WINDOW

    # Codes in force over the window's cycles, and the decisions about its
    # edges, which the log gives one edge later
    logged = by_edge(cycles, edges[first:])
    codes = [cycle.fine for cycle in logged[:-1]]
    decisions = [cycle.decision for cycle in logged[1:] if cycle.m1]
    injected = np.array([edge for edge in ref_edges if edges[first] <= edge < edges[-1]])
    if len(injected) != loopdeck.WINDOW:
        raise WaveformError(f"{len(injected)} injected edges in the last {loopdeck.WINDOW} cycles")
    verdict = judge(decisions, codes, injected, ring_edges, out_edges, loopdeck.RATIO, loopdeck.REF_PERIOD,
                    setup.fine_start, lock_point, delta_per_lsb)
    window = (edges[first], edges[-1])
    result = verdict.figures()
    result["error_mean_ps"] = float(np.mean(verdict.error_ps))
    result |= offset_terms(time, columns, setup.vdd, ref_edges, ring_edges, window)
    result["offset_detector_ps"] = result["error_mean_ps"] - result["offset_paths_ps"]
    vcc_power = mean_power(time, columns["ivcc"], setup.vcc, *window)
    vdd_power = mean_power(time, columns["ivdd"], setup.vdd, *window)
    result |= {"power_mw": (vcc_power + vdd_power) * 1e3, "power_vcc_mw": vcc_power * 1e3, "power_vdd_mw": vdd_power * 1e3}
    result["cpu_s_per_cycle"] = cpu / loopdeck.CYCLES
    result["cpu_s"] = cpu
    return result, verdict.reasons


# ---- Run ---------------------------------------------------------------------

def run_loop(folder, setup, cells, lock_point, delta_per_lsb, title, top, minutes=90):
    folder.mkdir(parents=True, exist_ok=True)
    image = build_logic(folder, setup)
    before = child_cpu()
    sources = presets(setup, cells, folder / "preset")
    logic = loopdeck.logic(setup.vdd, image.name, "khoris_ctrl.log")
    run(loopdeck.deck(setup, cells, logic, sources, title, top), folder, "loop", minutes=minutes)
    return figures(folder, setup, lock_point, delta_per_lsb, child_cpu() - before)


def child_cpu():
    """CPU seconds of the finished child processes, parse and set-up included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(result, reasons):
    """Figures as 'name = number' lines, then the reasons a run is not locked."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for reason in reasons:
        print(f"# not locked: {reason}")
