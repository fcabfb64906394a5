# -----------------------------------------------------------------------------
# ring.py    ring frequency measurement and lock-point search
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from .spice import SimulationError, prepare, run, run_retried, values
from .waveform import WaveformError, crossings

BANDS           = 16
FINE_CODES      = 512
FINE_BITS       = 9
STEPS_PER_CYCLE = 50
SEL_CLOSE       = 50e-12       # sel closes here and the ring starts from rest
SKIP_TIME       = 0.15e-9
SKIP_CYCLES     = 2
MEASURE_CYCLES  = 3
LOCK_CYCLES     = (4, 12)      # the lock search resolves one LSB, near 0.05 % of f
STEP_MARGIN     = 1.08
STOP_MARGIN     = 0.92
LOCK_RUNS       = 10
GAIN_SPAN       = 16           # least code span for the gain, above the run-to-run scatter
SWING           = 0.35         # CML swing of the bench's ref and sel sources
TIGHT_RELTOL    = 1e-4         # second try of a failed operating point

OPERATING_POINT_FAILED = "operating point could not be simulated"
REF_START       = 0.1e-9
REF_EDGE        = 30e-12

# Period of the typical corner against band and fine code, used only to size
# time steps and run lengths: a quadratic in the bands below the top, each
# term with a part that grows toward fine code 0. Each measurement is checked
# against the step that it ran with.
PERIOD_TERMS    = ((0.176e-9, 0.047e-9), (28.5e-12, 12.8e-12), (0.33e-12, 0.14e-12))
CORNER_SPEED    = {"tt": 1.01, "slow": 0.80, "fast": 1.23}


class MeasurementError(ValueError):
    """A waveform that is missing, garbled or too short to give a frequency."""


# ---- Waveforms ---------------------------------------------------------------

def read_waveform(path):
    """Time and value columns of an ngspice 'wrdata' file of one vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if number == 1:
                    continue
                raise MeasurementError(f"{path}:{number}: not numbers: {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data")
    if any(len(row) != 2 for row in rows):
        raise MeasurementError(f"{path}: expected two columns, time and value")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise, or a value is not finite")
    return time, value


def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, by linear interpolation."""
    try:
        return crossings(time, value, level, rising=True)
    except WaveformError as error:
        raise MeasurementError(str(error)) from None


def frequency(time, value, skip=0.0, min_periods=4):
    """Mean frequency over the whole periods between rising crossings after skip."""
    edges = rising_crossings(time, value)
    edges = edges[edges >= skip]
    if edges.size < min_periods + 1:
        raise MeasurementError(f"{edges.size} rising crossings after {skip * 1e9:.3g} ns, "
                               f"{min_periods + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def delays(start_time, start_value, end_time, end_value, skip=0.0):
    """Time from each rising crossing of one waveform to the next rising crossing of another."""
    starts = rising_crossings(start_time, start_value)
    ends = rising_crossings(end_time, end_value)
    result = [ends[ends > start][0] - start for start in starts[starts >= skip] if np.any(ends > start)]
    if not result:
        raise MeasurementError("no pair of rising crossings for a delay")
    return np.array(result)


# ---- Band table --------------------------------------------------------------

def band_figures(table):
    """Coverage figures from {band: {code: Hz}} holding code 0, the mid code and full code.

    Overlap is (f_max(b) - f_min(b+1)) / f_min(b+1), spacing is taken at the mid
    code, and the fine range is f_max / f_min of each band, all in percent.
    """
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise MeasurementError(f"bands {bands} are not a run of at least two")
    low, middle, high = 0, FINE_CODES // 2, FINE_CODES - 1
    for band in bands:
        missing = {low, middle, high} - set(table[band])
        if missing:
            raise MeasurementError(f"band {band} lacks fine codes {sorted(missing)}")
        if not all(value > 0 and math.isfinite(value) for value in table[band].values()):
            raise MeasurementError(f"band {band} holds a frequency that is not a positive number")
    fine = [(table[band][high] / table[band][low] - 1) * 100 for band in bands]
    overlap = [(table[band][high] - table[band + 1][low]) / table[band + 1][low] * 100 for band in bands[:-1]]
    spacing = [(table[band + 1][middle] / table[band][middle] - 1) * 100 for band in bands[:-1]]
    return {
        "f_low_ghz":            table[bands[0]][low] / 1e9,
        "f_high_ghz":           table[bands[-1]][high] / 1e9,
        "overlap_min_pct":      min(overlap),
        "band_spacing_max_pct": max(spacing),
        "fine_range_min_pct":   min(fine),
    }


def lsb_max_pct(table):
    """Largest mean step per fine LSB over each half of the code range, in percent of f."""
    middle, high = FINE_CODES // 2, FINE_CODES - 1
    steps = []
    for codes in table.values():
        steps.append((codes[middle] - codes[0]) / middle / codes[middle] * 100)
        steps.append((codes[high] - codes[middle]) / (high - middle) / codes[middle] * 100)
    if not steps:
        raise MeasurementError("empty band table")
    return max(steps)


# ---- Ring deck ---------------------------------------------------------------

def guess(band, code, corner_name=""):
    """Rough frequency for a band and fine code, for run lengths only."""
    down = (FINE_CODES - 1 - code) / (FINE_CODES - 1)
    below = BANDS - 1 - band
    period = sum((fixed + slope * down) * below ** power for power, (fixed, slope) in enumerate(PERIOD_TERMS))
    return CORNER_SPEED.get(corner_name, 1.0) / period


def elapsed_seconds(text):
    """Whole run time of one ngspice process from 'rusage all'.

    The analysis time that ngspice reports covers the last analysis only, so a
    process that runs several transients is timed by its elapsed time, which
    for one thread is close to its CPU time.
    """
    match = re.search(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise SimulationError("no 'Total elapsed time' in the log: 'rusage all' missing from the control block")
    return float(match[1])


def ring_deck(where, band, runs, vcc=None, temp=None, sel_open=False, ref_clock=None, converter=False,
              reltol=None):
    """Bias, tune_dac and mring with their loads, one transient for each (code, stop, step).

    The band is strapped to the rails. The fine code comes from DC sources that
    each run sets again, so one ngspice process serves every code of a band.
    With converter, the tap's cml2cmos itself, loaded by a bbpd data input,
    stands in place of its input pair on out.
    """
    vcc = where["vcc"] if vcc is None else vcc
    high, low = vcc, vcc - SWING
    bits = " ".join("vring" if band >> bit & 1 else "0" for bit in range(4))
    first = runs[0][0]
    if sel_open:
        sel = [f"Vselp selp 0 {high:g}", f"Vseln seln 0 {low:g}"]
    else:
        close = SEL_CLOSE + 20e-12
        sel = [f"Vselp selp 0 pwl(0 {high:g} {SEL_CLOSE:g} {high:g} {close:g} {low:g})",
               f"Vseln seln 0 pwl(0 {low:g} {SEL_CLOSE:g} {low:g} {close:g} {high:g})"]
    if ref_clock:
        period, count = ref_clock
        points = [(0.0, 0.0)]
        for cycle in range(count):
            rise = REF_START + cycle * period
            points += [(rise, 0.0), (rise + REF_EDGE, 1.0), (rise + period / 2, 1.0), (rise + period / 2 + REF_EDGE, 0.0)]
        ref = [f"Vref{side} ref{side} 0 pwl(" + " ".join(f"{time:.6g} {start + (end - start) * level:g}"
                                                          for time, level in points) + ")"
               for side, start, end in (("p", low, high), ("n", high, low))]
    else:
        ref = [f"Vrefp refp 0 {low:g}", f"Vrefn refn 0 {high:g}"]
    loads = []
    if converter:
        loads += [f"Vdd vdd 0 {where['vdd']:g}", "Vclk clk 0 0",
                  "Xtap out_p out_n tap nbias vdd vcc 0 cml2cmos",
                  "Xdetector clk tap q vdd 0 bbpd",
                  "XCw_tap tap 0 cparasitic c=4f"]
    for index in range(2 if converter else 3):
        loads += [f"XQL{index}p vload out_p tl{index} 0 npn13G2 Nx=3",
                  f"XQL{index}n vload out_n tl{index} 0 npn13G2 Nx=3",
                  f"XML{index} tl{index} nbias 0 0 sg13_hv_nmos w=80u l=1u ng=8 "
                  "ad=15.2p as=18.2p pd=83.04u ps=103.6u"]
    control = []
    for index, (code, stop, step) in enumerate(runs):
        if index:
            control += [f"alterparam c{bit}={code >> bit & 1}" for bit in range(FINE_BITS)] + ["reset"]
        control += [
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            "let out = v(out_p) - v(out_n)",
            "let feed = v(xring.q_p) - v(xring.q_n)",
            "let mux = v(xring.m_n) - v(xring.m_p)",
            "let inject = v(ref_p) - v(ref_n)",
            f"wrdata out{index}.txt out",
            f"wrdata feed{index}.txt feed",
            f"wrdata mux{index}.txt mux",
            f"wrdata inject{index}.txt inject",
            *([f"wrdata tap{index}.txt v(tap)"] if converter else []),
            f"meas tran iring{index} avg i(vring) from={SKIP_TIME:g} to={stop:.6g}",
            f"meas tran icore{index} avg i(vcc) from={SKIP_TIME:g} to={stop:.6g}",
            f"meas tran swing{index} pp v(out_p) from={SKIP_TIME:g} to={stop:.6g}",
        ]
    lines = [
        f"* ring band {band}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        *([f".temp {temp:g}"] if temp is not None else []),
        ".param " + " ".join(f"c{bit}={first >> bit & 1}" for bit in range(FINE_BITS)),
        "",
        "* supplies",
        f"Vcc vcc 0 {vcc:g}",
        f"Vring vring 0 {vcc:g}",
        f"Vload vload 0 {vcc:g}",
        "",
        "* bias and fine code",
        "Xbias nbias vcc 0 bias",
        *[f"Vf{bit} f{bit} 0 {{{vcc:g}*c{bit}}}" for bit in range(FINE_BITS)],
        "Xdac vtune " + " ".join(f"f{bit}" for bit in range(FINE_BITS)) + " 0 nbias vcc 0 tune_dac",
        "",
        "* reference and sel, CML sources through 300 ohm",
        *ref, *sel,
        "Rrefp refp ref_p 300",
        "Rrefn refn ref_n 300",
        "Rselp selp sel_p 300",
        "Rseln seln sel_n 300",
        "",
        f"Xring out_p out_n ph_p ph_n ref_p ref_n sel_p sel_n {bits} vtune nbias vring 0 mring",
        "",
        "* div23_cml, outbuf and tap cml2cmos inputs on out, pulser input on ph",
        *loads,
        "XQPp vload ph_p tp 0 npn13G2 Nx=2",
        "XQPn vload ph_n tp 0 npn13G2 Nx=2",
        "XMP tp nbias 0 0 sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u",
        "",
        ".options method=trap noopiter" + (f" reltol={reltol:g}" if reltol else ""),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def timing(estimate, cycles=(SKIP_CYCLES, MEASURE_CYCLES)):
    """Time step, start of the measurement and stop time for a ring of roughly this frequency."""
    step = 1 / (STEPS_PER_CYCLE * estimate * STEP_MARGIN)
    skip = SKIP_TIME + cycles[0] / estimate
    stop = skip + (cycles[1] + 1.2) / (STOP_MARGIN * estimate)
    return step, skip, stop


def measure_codes(where, band, codes, folder, estimates=None, vcc=None, temp=None, attempts=3,
                  cycles=(SKIP_CYCLES, MEASURE_CYCLES)):
    """Free-running ring at several fine codes of one band, in one ngspice process.

    Returns one dict for each code: frequency, power of the ring core (mring,
    bias and tune_dac), peak-to-peak swing of out_p, the mean delay of the
    last stage, which drives out and so the tap, and the mean delay of the
    multiplexer from its ring input (out) to its output. A run with too few periods,
    or with fewer than 50 steps a cycle, is run again from its measured
    frequency.
    """
    if not 0 <= band < BANDS or not all(0 <= code < FINE_CODES for code in codes):
        raise ValueError(f"band {band} or fine codes {codes} out of range")
    folder = prepare(folder)
    supply = where["vcc"] if vcc is None else vcc
    estimates = list(estimates or [guess(band, code, where.get("name", "")) for code in codes])
    results = [None] * len(codes)
    cpu = 0.0
    processes = 0
    for _ in range(attempts):
        pending = [index for index, result in enumerate(results) if result is None]
        if not pending:
            break
        processes += 1
        runs = []
        for index in pending:
            step, _, stop = timing(estimates[index], cycles)
            runs.append((codes[index], stop, step))
        # Some codes and temperatures end gmin and source stepping with NaN in
        # the npn13G2 thermal node, and a tighter reltol reaches the point there.
        text = run_retried(lambda reltol: ring_deck(where, band, runs, vcc, temp, reltol=reltol), folder, "ring",
                           None, TIGHT_RELTOL, OPERATING_POINT_FAILED)
        cpu += elapsed_seconds(text)
        for slot, index in enumerate(pending):
            step, skip, _ = timing(estimates[index], cycles)
            time, out = read_waveform(folder / f"out{slot}.txt")
            try:
                hz = frequency(time, out, skip, cycles[1])
            except MeasurementError:
                edges = rising_crossings(time, out)
                if edges.size < 3:
                    raise
                estimates[index] = (edges.size - 1) / (edges[-1] - edges[0])
                continue
            if hz * step * STEPS_PER_CYCLE > 1.0:
                estimates[index] = hz
                continue
            figures = values(text, [f"iring{slot}", f"icore{slot}", f"swing{slot}"])
            feed_time, feed = read_waveform(folder / f"feed{slot}.txt")
            mux_time, mux = read_waveform(folder / f"mux{slot}.txt")
            results[index] = {
                "code": codes[index],
                "frequency": hz,
                "power": -(figures[f"iring{slot}"] + figures[f"icore{slot}"]) * supply,
                "swing": figures[f"swing{slot}"],
                "stage_delay": float(np.mean(delays(feed_time, feed, time, out, skip))),
                "mux_delay": float(np.mean(delays(time, out, mux_time, mux, skip))),
            }
    failed = [codes[index] for index, result in enumerate(results) if result is None]
    if failed:
        raise SimulationError(f"band {band}, fine codes {failed}: no run with {cycles[1]} whole "
                              f"periods at {STEPS_PER_CYCLE} steps a cycle after {attempts} tries")
    for result in results:
        result["cpu"] = cpu / len(results)
        result["processes"] = processes
    return results


def measure(where, band, code, folder, estimate=None, vcc=None, temp=None, cycles=(SKIP_CYCLES, MEASURE_CYCLES)):
    """One free-running run of the ring at one band and fine code."""
    return measure_codes(where, band, [code], folder, [estimate] if estimate else None, vcc, temp,
                         cycles=cycles)[0]


def open_run(where, band, code, folder, period, step, count=6, hold=3):
    """Ring held open at the multiplexer and driven from ref at the ring's own period.

    Returns the mean delay of the last stage (its input to out, rising) and of
    the multiplexer from ref to its output while ref toggles, and the rising
    out edges counted while ref then stays low for hold periods, which must be
    none.
    """
    folder = prepare(folder)
    quiet = REF_START + count * period
    stop = quiet + hold * period
    text = run(ring_deck(where, band, [(code, stop, step)], sel_open=True, ref_clock=(period, count)), folder, "open")
    time, out = read_waveform(folder / "out0.txt")
    feed_time, feed = read_waveform(folder / "feed0.txt")
    skip = REF_START + 2 * period
    lag = delays(feed_time, feed, time, out, skip)
    lag = lag[lag < period / 2]
    if not lag.size:
        raise MeasurementError("no tap-to-out delay while ref toggles")
    inject_time, inject = read_waveform(folder / "inject0.txt")
    mux_time, mux = read_waveform(folder / "mux0.txt")
    through = delays(inject_time, inject, mux_time, mux, skip)
    through = through[through < period / 2]
    if not through.size:
        raise MeasurementError("no ref-to-multiplexer delay while ref toggles")
    edges = rising_crossings(time, out)
    return {
        "stage_delay": float(np.mean(lag)),
        "mux_delay": float(np.mean(through)),
        "edges_held": int(np.count_nonzero(edges > quiet + period)),
        "cpu": elapsed_seconds(text),
    }


def converter_run(where, band, code, folder, estimate, steps=STEPS_PER_CYCLE, cycles=(SKIP_CYCLES, MEASURE_CYCLES)):
    """Ring running free with the tap's cml2cmos on out.

    Returns the frequency, the largest time step and the mean delay from
    each rising out crossing after the skip to the next rising crossing of
    the converter's output through half the logic supply. The caller checks
    the steps a cycle against the frequency.
    """
    folder = prepare(folder)
    step, skip, stop = timing(estimate, cycles)
    step *= STEPS_PER_CYCLE / steps
    text = run(ring_deck(where, band, [(code, stop, step)], converter=True), folder, "converter")
    time, out = read_waveform(folder / "out0.txt")
    hz = frequency(time, out, skip, cycles[1])
    tap_time, tap = read_waveform(folder / "tap0.txt")
    lag = converter_delays(time, out, tap_time, tap, where["vdd"] / 2, skip, 1 / hz, cycles[1])
    return {"frequency": hz, "step": step, "converter": float(np.mean(lag)), "cpu": elapsed_seconds(text)}


def converter_delays(time, out, tap_time, tap, level, skip, period, count):
    """Delay from each rising out crossing after skip to the next rising tap
    crossing of level, when that comes within a period. Fewer than count
    raises."""
    starts = rising_crossings(time, out)
    ends = rising_crossings(tap_time, tap, level)
    lag = [ends[ends > start][0] - start for start in starts[starts >= skip] if np.any(ends > start)]
    lag = np.array([value for value in lag if value < period])
    if lag.size < count:
        raise MeasurementError(f"{lag.size} tap edges within a period of out, {count} needed")
    return lag


# ---- Band and lock point -----------------------------------------------------

def pick_band(target_hz, where, folder):
    """The band whose mid fine code runs nearest the target, by bisection over bands."""
    middle = FINE_CODES // 2
    seen = {}

    def at(band):
        if band not in seen:
            seen[band] = measure(where, band, middle, Path(folder) / f"band{band}")["frequency"]
        return seen[band]

    low, high = 0, BANDS - 1
    if at(low) >= target_hz:
        return low
    if at(high) <= target_hz:
        return high
    while high - low > 1:
        band = (low + high) // 2
        if at(band) <= target_hz:
            low = band
        else:
            high = band
    return min((low, high), key=lambda band: abs(math.log(at(band) / target_hz)))


def lock_point(band, target_hz, where, folder, runs=LOCK_RUNS):
    """Fine code nearest the target in a band, and the ring gain in Hz per LSB.

    The search brackets the target between the fine ends and narrows the
    bracket by interpolation, halving instead when a step fails to halve it.
    The gain is taken over the narrowest bracket of at least GAIN_SPAN codes,
    or over GAIN_SPAN codes from the result when every bracket is wide.
    """
    folder = Path(folder)
    points = {}

    def at(code):
        if code not in points:
            if len(points) >= runs:
                raise SimulationError(f"lock point of band {band}: more than {runs} runs")
            points[code] = measure(where, band, code, folder / f"fine{code}", cycles=LOCK_CYCLES)["frequency"]
        return points[code]

    low, high = 0, FINE_CODES - 1
    f_low, f_high = at(low), at(high)
    if not f_low < f_high:
        raise SimulationError(f"band {band}: fine code does not raise the frequency "
                              f"({f_low / 1e9:.4g} GHz at 0, {f_high / 1e9:.4g} GHz at {high})")
    if target_hz <= f_low or target_hz >= f_high:
        return (low if target_hz <= f_low else high), (f_high - f_low) / (high - low)

    halve = False
    while high - low > 1 and len(points) < runs:
        if halve:
            code = (low + high) // 2
        else:
            code = low + round((target_hz - points[low]) / (points[high] - points[low]) * (high - low))
            code = min(max(code, low + 1), high - 1)
        width = high - low
        if at(code) <= target_hz:
            low = code
        else:
            high = code
        halve = high - low > width / 2

    best = min(points, key=lambda code: abs(points[code] - target_hz))
    below = [code for code in points if points[code] <= target_hz]
    above = [code for code in points if points[code] > target_hz]
    pairs = [(lower, upper) for lower in below for upper in above if upper - lower >= GAIN_SPAN]
    lower, upper = min(pairs, key=lambda pair: pair[1] - pair[0])
    if upper - lower > 4 * GAIN_SPAN and len(points) < runs:
        other = best + GAIN_SPAN if best + GAIN_SPAN < FINE_CODES else best - GAIN_SPAN
        at(other)
        lower, upper = sorted((best, other))
    return best, (points[upper] - points[lower]) / (upper - lower)
