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
from .divider import delay_after
from .lock import SETTLE_CYCLES, Cycle, judge, judge_start, right_way
from .model.analysis import delta_per_lsb, settle_error_pct
from .model.control import TRIM_FRACTION_BITS, Controller
from .model.plant import Plant
from .spice import ROOT, SimulationError, run, run_timed
from .waveform import WaveformError, crossings, mean_period, mean_power, nearest_offsets, read_table

# The start lies on the fast side of the lock point. After ALIGN the ring's
# first edge from standing lags a running edge by about 70 ps at tt, so from
# the slow side the first reference edge came about 86 ps before the ring's
# own edge, which it cut to a runt (design failures).
START_OFFSET_LSB = 8
TRACKING_SHIFT   = 2            # 1/4 LSB a decision once geared down
RTL = [ROOT / "rtl/khoris_cosim.sv", ROOT / "rtl/khoris_ctrl.sv"]


# ---- Logic image -------------------------------------------------------------

def logic_presets(setup):
    """Parameters of the cosimulation wrapper for this run."""
    return {"FINE_PRESET": setup.fine_start, "BAND_PRESET": setup.band, "COARSE_PRESET": setup.coarse,
            "TRIM_FINE_PRESET": setup.trim_fine, "GAIN_SHIFT": setup.gain_shift,
            "RESET_CYCLES": loopdeck.RESET_CYCLES}


def build_logic(folder, setup):
    """The cosimulation image with this run's presets."""
    image = Path(folder) / "khoris_cosim.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-Pkhoris_cosim.{name}={value}" for name, value in logic_presets(setup).items()]
    done = subprocess.run(command + [str(path) for path in RTL], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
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
    """Preset sources for a run at the setup's fine code, the node voltages
    that they hold, and the CPU seconds of the bias and DAC deck."""
    text, cpu = run_timed(loopdeck.preset_deck(setup, cells, f"bias and DAC at fine {setup.fine_start}"), folder,
                          "preset", minutes=5)
    values = preset_values(text)
    return loopdeck.preset_sources(values), values, cpu


# ---- Lock point with the loop's own loads ------------------------------------

@dataclasses.dataclass
class FreeRun:
    """One free-running run of the whole circuit at one fine code."""
    code: int
    frequency: float       # Hz
    offset: float          # path offset, s
    vtune: float           # V, from the bias and DAC deck
    mod_delay: float       # s, from a rising ph crossing to the rising mod crossing it clocks
    ring_swing: float      # V, peak of the differential ring output
    mod_swing: float       # V, peak-to-peak of mod_n


def free_run(setup, cells, code, folder, top):
    """The whole circuit running free from power-up at one fine code."""
    trial = dataclasses.replace(setup, fine_start=code)
    sources, values, _ = presets(trial, cells, folder / "preset")
    run(loopdeck.free_running_deck(trial, cells, sources, f"free-running ring at fine {code}", top), folder, "free")
    time, columns = read_table(folder / "ring.txt", loopdeck.FREE_COLUMNS)
    edges = crossings(time, columns["ring"])
    # the window ends a nanosecond early, so every ring edge in it has its tap edge
    terms = offset_terms(time, columns, setup, crossings(time, columns["ref"]), edges,
                         (loopdeck.FREE_RELEASE, loopdeck.FREE_STOP - 1e-9))
    settled = time > loopdeck.FREE_SKIP
    return FreeRun(code, 1 / mean_period(edges[edges > loopdeck.FREE_SKIP]), terms["offset_paths_ps"] * 1e-12,
                   values["vtune"], clock_delay(crossings(time, columns["ph"]), crossings(time, columns["mod"]),
                                                loopdeck.FREE_SKIP),
                   float(np.max(np.abs(columns["ring"][settled]))),
                   float(np.ptp(columns["mod_n"][settled])))


def clock_delay(clock_edges, output_edges, skip):
    """Mean time from the latest clock edge to each output edge after skip."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    delays = [delay_after(clock_edges, edge) for edge in np.asarray(output_edges, dtype=float)
              if edge > skip and np.any(clock_edges <= edge)]
    if not delays:
        raise WaveformError(f"no output edge after {skip * 1e9:g} ns with a clock edge before it")
    return float(np.mean(delays))


def line(points):
    """Intercept and slope of the straight line through (x, y) points, by
    least squares. Two distinct x at least."""
    x, y = (np.array(values, dtype=float) for values in zip(*points))
    if len(set(x)) < 2:
        raise SimulationError("a line needs points at two distinct codes or voltages at least")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def loop_lock_point(setup, cells, guess, folder, top, span=16, runner=None):
    """Fine code at which the whole circuit locks, with the ring gain in Hz
    per LSB and the runs made (code to FreeRun), from the ring running free
    with every block that loads it in the loop.

    In lock the detector sees the ring's edge through the tap converter and
    the reference through the replica branch, so the injected edge leads or
    trails the free-running ring edge by the path offset, and N times the
    ring period equals the reference period plus that offset. Two runs span
    the guess, side by side. Where the line through them points farther than
    span from both, one more run at that code replaces the farther of the two.
    runner makes one run; free_run by default.
    """
    runner = runner or free_run
    runs = {}

    def measure(codes):
        codes = [min(max(code, 0), 511) for code in codes if code not in runs]
        with ThreadPoolExecutor(max(1, len(codes))) as pool:
            found = list(pool.map(lambda code: runner(setup, cells, code, folder / f"fine{code}", top), codes))
        runs.update(zip(codes, found))

    def estimate(low, high):
        gain = (runs[high].frequency - runs[low].frequency) / (high - low)
        if gain <= 0:
            raise SimulationError(f"the ring does not speed up with the fine code ({low}: {runs[low].frequency:.6g} Hz, "
                                  f"{high}: {runs[high].frequency:.6g} Hz)")
        return lock_code({code: runs[code] for code in (low, high)}, gain, mean_offset(runs)), gain

    measure([guess - span, guess + span])
    low, high = sorted(runs)
    code, gain = estimate(low, high)
    if min(abs(code - low), abs(code - high)) > span:
        measure([min(max(code, 0), 511)])
        code, gain = estimate(*sorted(sorted(runs, key=lambda known: abs(known - code))[:2]))
    return code, gain, runs, mean_offset(runs)


def mean_offset(runs):
    return float(np.mean([found.offset for found in runs.values()]))


def lock_code(runs, gain, offset):
    """Fine code at which N ring periods equal the reference period plus
    offset, on the line through the nearest free-running run."""
    target = loopdeck.RATIO / (loopdeck.REF_PERIOD + offset)
    known = min(runs.values(), key=lambda found: abs(found.frequency - target))
    code = round(known.code + (target - known.frequency) / gain)
    if not 0 <= code <= 511:
        raise SimulationError(f"the lock point, fine code {code}, lies outside the fine range")
    return code


def trim_coarse(setup, cells, code, offset, folder, top, runner=None):
    """Coarse trim code that brings the path offset nearest zero, with the
    offset at that code and the change of offset for one coarse step down.

    The offset calibration is not built yet, so the loop starts from a coarse
    preset instead. One more free-running run, one coarse code lower,
    measures how much a coarse step shortens the injection path. The
    detector's own offset stays in the loop, and the run prints it."""
    runner = runner or free_run
    lower = dataclasses.replace(setup, coarse=setup.coarse - 1)
    moved = runner(lower, cells, code, folder / f"coarse{lower.coarse}", top).offset
    step = moved - offset
    if step <= 0:
        raise SimulationError(f"a coarse step down moved the path offset by {step * 1e12:.3g} ps, not up")
    coarse = min(max(setup.coarse + round(offset / step), 0), 15)
    return coarse, offset + (setup.coarse - coarse) * step, step


# ---- Fitted ring and divider of the settling run ---------------------------

# Parameters of the fitted models before fitting, as in benches/fit
RING_NOMINAL    = {"stage_rate": 1.818e10, "fine_gain": -0.5435, "fine_mid": 0.915, "swing": 0.4}
DIVIDER_NOMINAL = {"clock_delay": 10e-12, "swing": 0.4}
LEAST_DELAY     = 1e-12


def fit_models(transistor, behavioural, ring, divider):
    """Parameters of the fitted ring and divider.

    transistor holds free-running runs of the whole transistor circuit at two
    fine codes or more, behavioural runs of the circuit with the behavioural
    ring and divider at the parameters ring and divider. The behavioural ring
    runs at K * stage_rate * (1 + fine_gain * (vtune - fine_mid)), where K
    would be the same at every code if the time steps were, so one run gives
    K. Runs at two codes or more give the line of the behavioural circuit,
    a' + b' * vtune, and K apart for its intercept and its slope, which
    takes out the part of the time-step error that does not scale. The
    transistor runs give the line a + b * vtune, which sets stage_rate and
    fine_gain, with fine_mid kept. The swings scale in proportion, and the
    divider's clock delay moves by the difference of the two delays.
    """
    a, b = line([(found.vtune, found.frequency) for found in transistor])
    rate, gain, mid = ring["stage_rate"], ring["fine_gain"], ring["fine_mid"]
    if len({found.vtune for found in behavioural}) >= 2:
        a_fit, b_fit = line([(found.vtune, found.frequency) for found in behavioural])
        k_intercept, k_slope = a_fit / (rate * (1 - gain * mid)), b_fit / (rate * gain)
    else:
        found = behavioural[0]
        k_intercept = k_slope = found.frequency / (rate * (1 + gain * (found.vtune - mid)))
    if not k_intercept > 0 or not k_slope > 0:
        raise SimulationError(f"no ring fit: scales {k_intercept:.4g} and {k_slope:.4g}")
    rate = a / k_intercept + mid * b / k_slope
    if not rate > 0:
        raise SimulationError(f"no ring fit: stage rate {rate:.4g}")
    fitted_ring = {"stage_rate": rate, "fine_gain": b / k_slope / rate, "fine_mid": mid,
                   "swing": ring["swing"] * mean(transistor, "ring_swing") / mean(behavioural, "ring_swing")}
    delay = divider["clock_delay"] + mean(transistor, "mod_delay") - mean(behavioural, "mod_delay")
    if delay < LEAST_DELAY:
        raise SimulationError(f"the fitted divider needs a clock delay of {delay * 1e12:.3g} ps")
    fitted_divider = {"clock_delay": delay,
                      "swing": divider["swing"] * mean(transistor, "mod_swing") / mean(behavioural, "mod_swing")}
    return fitted_ring, fitted_divider


def mean(runs, name):
    return float(np.mean([getattr(found, name) for found in runs]))


# ---- Figures -----------------------------------------------------------------

def offset_terms(time, columns, setup, ref_edges, ring_edges, window):
    """Path delays that make up the untrimmed offset, from one run."""
    start, stop = window
    source = np.array([edge + loopdeck.REF_EDGE / 2 for edge in loopdeck.edge_times(setup)])
    source = source[(source >= start - 2e-9) & (source < stop - 2e-9)]

    def after(edges, anchors):
        edges = np.asarray(edges)
        return np.array([edges[edges > anchor][0] - anchor for anchor in anchors])

    injection = after(ref_edges, source)
    detector = after(crossings(time, columns["det_clk"], setup.vdd / 2), source)
    ring_at_mux = [edge for edge in ring_edges if start <= edge < stop]
    tap = after(crossings(time, columns["tap"], setup.vdd / 2), ring_at_mux)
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


def run_data(folder, setup, first):
    """Waveforms and log of a loop run, with the codes in force over the cycles
    from edge first on, the m = 1 decisions about their edges, which the log
    gives one edge later, and the injected edges at the multiplexer."""
    time, columns = read_table(folder / "waves.txt", loopdeck.COLUMNS)
    edges = loopdeck.edge_times(setup)
    logged = by_edge(read_log(folder / "khoris_ctrl.log"), edges[first:])
    codes = [cycle.fine for cycle in logged[:-1]]
    decisions = [cycle.decision for cycle in logged[1:] if cycle.m1]
    ref_edges = crossings(time, columns["ref"])
    injected = np.array([edge for edge in ref_edges if edges[first] <= edge < edges[-1]])
    if len(injected) != len(edges) - 1 - first:
        raise WaveformError(f"{len(injected)} injected edges in the last {len(edges) - 1 - first} cycles")
    return time, columns, codes, decisions, ref_edges, injected, (edges[first], edges[-1])


def common(time, columns, setup, ref_edges, window, cpu):
    """Offset terms, power and CPU of a run."""
    result = offset_terms(time, columns, setup, ref_edges, crossings(time, columns["ring"]), window)
    vcc_power = mean_power(time, columns["ivcc"], setup.vcc, *window)
    vdd_power = mean_power(time, columns["ivdd"], setup.vdd, *window)
    result |= {"power_mw": (vcc_power + vdd_power) * 1e3, "power_vcc_mw": vcc_power * 1e3, "power_vdd_mw": vdd_power * 1e3}
    result["cpu_s_per_cycle"] = cpu / setup.cycles
    result["cpu_s"] = cpu
    return result


def settling_figures(folder, setup, lock_point, delta_per_lsb, cpu):
    """Lock over the last WINDOW cycles of the settling run. The first value
    of the injected-edge error is taken two edges after the one that
    restarts the ring, because the ring's first period after standing is
    longer by its restart lag, and that cycle ends one period after the
    restart."""
    first = setup.cycles - loopdeck.WINDOW
    time, columns, codes, decisions, ref_edges, injected, window = run_data(folder, setup, first)
    ring_edges = crossings(time, columns["ring"])
    start = loopdeck.edge_times(setup)[loopdeck.FIRST_INJECTED + 2]
    first_injected = np.array([edge for edge in ref_edges if edge >= start][:1])
    first_error = nearest_offsets(first_injected, ring_edges, reach=loopdeck.REF_PERIOD / loopdeck.RATIO / 2)[0]
    verdict = judge(decisions, codes, injected, ring_edges, crossings(time, columns["out"]), loopdeck.RATIO,
                    loopdeck.REF_PERIOD, setup.fine_start, lock_point, delta_per_lsb, first_error)
    result = verdict.figures()
    result["error_mean_ps"] = float(np.mean(verdict.error_ps))
    result |= common(time, columns, setup, ref_edges, window, cpu)
    result["offset_detector_ps"] = result["error_mean_ps"] - result["offset_paths_ps"]
    return result, verdict.reasons


def transistor_figures(folder, setup, lock_point, cpu):
    """Count and sign of the correction over the injected cycles of the
    transistor run, from the first injected edge to the end. Also returns
    the fine codes in force over those cycles and the injected-edge errors
    in seconds from the second injected edge on, for the comparison with
    the model."""
    time, columns, codes, _, ref_edges, injected, window = run_data(folder, setup, loopdeck.FIRST_INJECTED)
    verdict = judge_start(codes, injected, crossings(time, columns["ring"]), crossings(time, columns["out"]),
                          loopdeck.RATIO, loopdeck.REF_PERIOD, setup.fine_start, lock_point)
    result = verdict.figures()
    result |= common(time, columns, setup, ref_edges, window, cpu)
    return result, verdict.reasons, (codes, [error * 1e-12 for error in verdict.error_ps])


# ---- Comparison with the model -----------------------------------------------

# The bench's injected-edge error is the ring's own edge against the
# reference at the multiplexer, the model's x, and the detector adds the path
# offset to it. The model keeps its own path offset from the block benches,
# and its ring is scaled so that its first error equals the transistor run's.
# The first injected edge restarts the ring, whose first period from standing
# is longer by its restart lag, which the model does not have, so the start
# is taken at the second edge after the restart, where the start code is
# still in force, and both runs are compared from that edge on. The end of a
# curve is the mean of its last SETTLE_CYCLES values, as for fine_final.
COMPARE_FROM = 2


@dataclasses.dataclass
class ModelRun:
    fine: list                  # code issued at each edge after the restart
    error: list                 # x at each of those edges, s
    ring_shift_pct: float       # scale of the model's ring that gives the start error
    path_offset: float          # the model's path offset at the first edge, s


def model_run(params, setup, start_error, cycles):
    """The phase-domain model from ALIGN at the setup's codes, noise off as in
    a transient run, over cycles edges after the restart, with its ring
    scaled so that the first error is start_error."""
    table = Plant(params, loopdeck.RATIO).ring_frequency(setup.band, setup.fine_start)
    shift = (loopdeck.RATIO / (params.ref_period_s + start_error) / table - 1) * 100
    plant = Plant(params, loopdeck.RATIO, noise=False, fine_start=setup.fine_start, band_shift_pct=shift)
    controller = Controller(params, loopdeck.RATIO, tracking_shift=setup.gain_shift)
    controller.band, controller.fine, controller.coarse = setup.band, setup.fine_start, setup.coarse
    controller.trim = setup.trim_fine << TRIM_FRACTION_BITS
    controller.enter("ALIGN")

    codes = controller.start()
    found = ModelRun([], [], shift, None)
    while len(found.fine) < cycles:
        held = codes.hold
        sample = plant.cycle(codes)
        codes = controller.step(sample)
        if not held:
            found.fine.append(codes.fine)
            found.error.append(sample.e_s - sample.tau_s)
            if found.path_offset is None:
                found.path_offset = sample.tau_s
    return found


def compare_with_model(params, setup, codes, errors, lock_point):
    """settle_error_pct of the fine code and of the injected-edge error, the
    worse of the two, and the model's own figures, for the transistor run's
    codes (from the first injected edge) and injected-edge errors in seconds
    (from the second)."""
    if len(codes) != len(errors) + 1:
        raise WaveformError(f"{len(codes)} codes and {len(errors)} injected-edge errors do not pair up")
    if len(errors) <= COMPARE_FROM + SETTLE_CYCLES:
        raise WaveformError(f"{len(errors)} injected-edge errors are too few to compare")
    if not all(np.isfinite(errors)):
        raise WaveformError("an injected-edge error is not a number")
    start = COMPARE_FROM - 1
    model = model_run(params, setup, errors[start], len(errors))
    fine, error = model.fine[start:], model.error[start:]
    parts = {
        "settle_error_fine_pct": settle_error_pct(fine, codes[COMPARE_FROM:], tail=SETTLE_CYCLES),
        "settle_error_edge_pct": settle_error_pct(error, errors[start:], tail=SETTLE_CYCLES),
    }
    final = float(np.mean(fine[-SETTLE_CYCLES:]))
    figures = {
        "model_fine_start":       setup.fine_start,
        "model_fine_final":       final,
        "model_right_sign":       right_way(setup.fine_start, final, lock_point),
        "model_error_start_ps":   error[0] * 1e12,
        "model_error_last_ps":    error[-1] * 1e12,
        "model_path_offset_ps":   model.path_offset * 1e12,
        "model_ring_shift_pct":   model.ring_shift_pct,
        "model_delta_per_lsb_ps": delta_per_lsb(params, loopdeck.RATIO, setup.band, setup.fine_start) * 1e12,
        "model_cycles":           len(error),
    }
    return {"settle_error_pct": max(parts.values())} | parts, figures


# ---- Run ---------------------------------------------------------------------

def run_loop(folder, setup, cells, title, top, minutes=90):
    """A whole loop run from power-up with the logic in d_cosim. Returns its
    CPU seconds, the bias and DAC deck's included."""
    folder.mkdir(parents=True, exist_ok=True)
    image = build_logic(folder, setup)
    sources, _, preset_cpu = presets(setup, cells, folder / "preset")
    logic = loopdeck.logic(setup.vdd, image.name, "khoris_ctrl.log")
    _, cpu = run_timed(loopdeck.deck(setup, cells, logic, sources, title, top), folder, "loop", minutes=minutes)
    return preset_cpu + cpu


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
