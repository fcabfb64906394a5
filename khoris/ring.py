# -----------------------------------------------------------------------------
# ring.py    ring frequency measurement and lock-point search
# -----------------------------------------------------------------------------

import math
import re
import resource
from pathlib import Path

import numpy as np

from . import loopdeck
from .loopbench import preset_values as read_presets
from .loopdeck import STDCELLS
from .spice import SimulationError, prepare, run, values
from .waveform import WaveformError, crossings, mean_power, read_table

BANDS           = 16
FINE_CODES      = 512
FINE_BITS       = 9
COLUMNS         = ["out", "feed", "sel", "outp", "iring", "icore"]

# run lengths and steps
STEPS_PER_CYCLE = 50
STEP_MARGIN     = 1.04
STOP_MARGIN     = 0.95
STOP_EXTRA      = 1.1          # a window of N + 1.1 periods holds N whole ones at any phase
FIRST_STEP      = 1e-12        # held clock followers let go at the first time point
SKIP_TIME       = 0.25e-9
SKIP_CYCLES     = 1
MEASURE_CYCLES  = 2

# band sweep
SWEEP_GROUP     = 4            # bands stepped through in one run
SWEEP_CYCLES    = (1, 1)
SWITCH_SETTLE   = 60e-12       # band bits and the bank switch inverters
SWITCH_CYCLES   = 1.0          # periods skipped after a band step

# lock point and tap delays
LOCK_CYCLES     = (4, 12)      # the lock search resolves one LSB, near 0.05 % of f
LOCK_RUNS       = 10
GAIN_SPAN       = 16           # least code span for the gain, above the run-to-run scatter
FIT_CYCLES      = (1, 4)
FIT_SPAN        = 24           # lock_fit's runs lie this far either side of the estimate
FIT_MARGIN      = 1.02         # the run at guess + FIT_SPAN is the fastest
SETTLE_CYCLES   = (14, 5)      # self-heating moves f by 0.6 % over the first 14 periods
AGE_WINDOW      = (4, 10)      # periods after start over which both tap delays are taken
SEL_HELD        = 0.5          # a steering pair at half its swing passes over 95 % of its tail

# sources
SEL_CLOSE       = 0.1e-9       # hold falls here, sel closes and the ring starts from rest
HOLD_EDGE       = 0.1e-9       # as level_up drives hold
BIT_EDGE        = 20e-12
REF_START       = 0.1e-9
REF_EDGE        = 30e-12
SOURCE_OHM      = 300          # logic and level_up outputs

# Direct iteration always fails on the ring with its loads, so the operating
# point goes straight to gmin stepping.
OPTIONS         = "noopiter"

# Numerical aids for the operating point, tried in turn where gmin stepping
# fails: the shunt from every node to ground, and the levels at which the
# divider cell's clock followers are held, those of a clock 0.0752 and
# 0.4233 V below vcc, one follower Vbe lower, moved by a shift. The Vbe is
# 0.8005 V at 27 C and falls 0.87 mV/K. A shift of None holds nothing. The
# aid that last worked is tried first.
CLOCK_LEVELS    = (0.0752, 0.4233)
FOLLOWER_VBE    = (0.8005, 0.87e-3)
AIDS            = tuple((shunt, shift) for shift in (None, 0.0, 0.03, -0.03) for shunt in (1e8, 1e7))
# Last resort: no operating point at full supply. The run starts from the
# solution at zero supply, with the bias and DAC nodes preset until
# POWER_RELEASE, and the supplies ramp up over POWER_RAMP with gear
# integration. A 20 ps or 100 ps ramp collapsed the time step in the
# multiplexer's npn at slow.
POWER_UP        = (1e8, "power-up")
POWER_RAMP      = 0.2e-9
POWER_SEL_CLOSE = 0.5e-9       # sel closes once the supplies stand, or the step collapses at slow
POWER_RELEASE   = 0.25e-9
_worked         = [AIDS[0]]

# Period of the typical corner against band and fine code, used only to size
# time steps and run lengths: a quadratic in the bands below the top, each
# term with a part that grows toward fine code 0. Each measurement is checked
# against the step that it ran with.
PERIOD_TERMS    = ((169.4e-12, 43.6e-12), (28.07e-12, 12.73e-12), (0.374e-12, 0.126e-12))
CORNER_SPEED    = {"tt": 1.0, "slow": 0.79, "fast": 1.22}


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


def frequency(time, value, skip=0.0, min_periods=4, stop=math.inf):
    """Mean frequency over the whole periods between rising crossings from skip to stop."""
    edges = rising_crossings(time, value)
    edges = edges[(edges >= skip) & (edges <= stop)]
    if edges.size < min_periods + 1:
        raise MeasurementError(f"{edges.size} rising crossings from {skip * 1e9:.3g} ns, "
                               f"{min_periods + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_pairs(start_time, start_value, end_time, end_value, skip=0.0):
    """Each rising crossing of one waveform after skip, with the next rising crossing of another."""
    starts = rising_crossings(start_time, start_value)
    ends = rising_crossings(end_time, end_value)
    starts = np.array([start for start in starts[starts >= skip] if np.any(ends > start)])
    if not starts.size:
        raise MeasurementError("no pair of rising crossings for a delay")
    return starts, np.array([ends[ends > start][0] for start in starts])


def delays(start_time, start_value, end_time, end_value, skip=0.0):
    """Time from each rising crossing of one waveform to the next rising crossing of another."""
    starts, ends = edge_pairs(start_time, start_value, end_time, end_value, skip)
    return ends - starts


def sel_held(time, sel, instants, opened):
    """Least share of its extreme level that sel keeps at the instants, on the open or closed side.

    sel is sel_p - sel_n, positive while the multiplexer passes ref. Raises if
    sel stands on the wrong side, or comes nearer than SEL_HELD to switching.
    """
    time, sel, instants = (np.asarray(array, float) for array in (time, sel, instants))
    if time.shape != sel.shape or time.size < 2 or instants.size == 0:
        raise MeasurementError("sel waveform or instants missing")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("an instant lies outside the sel waveform")
    sign = 1.0 if opened else -1.0
    extreme = np.max(sign * sel)
    state = "open" if opened else "closed"
    if not extreme > 0:
        raise MeasurementError(f"sel never {state}")
    share = float(np.min(sign * np.interp(instants, time, sel)) / extreme)
    if share < SEL_HELD:
        raise MeasurementError(f"sel not held {state}: {share:.2f} of its level at worst")
    return share


def read_run(path):
    """Time and the named columns of one run."""
    try:
        return read_table(path, COLUMNS)
    except WaveformError as error:
        raise MeasurementError(str(error)) from None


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


def child_cpu():
    """CPU seconds of the finished child processes, parse and set-up included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def library_cell(path, name):
    """One subcircuit of a SPICE library, .subckt to .ends, so a deck need not parse the whole file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no cell library {path}")
    lines, inside = [], False
    for line in path.read_text().split("\n"):
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1:2] == [name]:
            inside = True
        if inside:
            lines.append(line)
            if fields and fields[0].lower() == ".ends":
                return lines
    raise SimulationError(f"{path}: no complete subcircuit {name}")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def injector_source(vdd, clock):
    """The injector's CMOS input: low, or (period, high time, count) pulses from REF_START."""
    if clock is None:
        return f"Vinj injs 0 0"
    period, high, count = clock
    points = [(0.0, 0.0)]
    for cycle in range(count):
        rise = REF_START + cycle * period
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + high, vdd), (rise + high + REF_EDGE, 0.0)]
    return "Vinj injs 0 " + pwl(points)


def band_sources(schedule, vcc):
    """Band bit sources from a list of (time, band), each step taking BIT_EDGE."""
    if not schedule or schedule[0][0] != 0.0 or any(not 0 <= band < BANDS for _, band in schedule):
        raise ValueError(f"band schedule {schedule} must start at time 0 with bands 0 to {BANDS - 1}")
    lines = []
    for bit in range(4):
        levels = [(time, vcc if band >> bit & 1 else 0.0) for time, band in schedule]
        points = [(0.0, levels[0][1])]
        for time, level in levels[1:]:
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + BIT_EDGE, level)]
        source = pwl(points) if len(points) > 1 else f"{points[0][1]:g}"
        lines.append(f"Vb{bit}     b{bit}      0       {source}")
    return lines


LOADS = """\
* ---- Injector into ref --------------------------------------------------------
Rinj    injs    inj     {source_ohm}
Xc2c    inj     ref_p   ref_n   nbias   vdd     vload   0       cmos2cml
XCw_rp  ref_p   0       cparasitic c=8f
XCw_rn  ref_n   0       cparasitic c=8f

* ---- Pulser, sel to the multiplexer ------------------------------------------
Rinj_en inj_ens inj_h   {source_ohm}
Rhold   holds   hold_h  {source_ohm}
Xpulser sel_p   sel_n   early   late    mod_p   mod_n   ph_p    ph_n    out_p   out_n   ref_p   ref_n
+       inj_h   hold_h  nbias   vdd     vload   0       pulser
Xearly  l_early early   vdd     0       sg13g2_inv_1
Xlate   l_late  late    vdd     0       sg13g2_inv_1

* ---- First divider cell on ph, its modin held low ----------------------------
Rmodin  modins  mi0     {source_ohm}
Xcell0  ph_p    ph_n    f0_p    f0_n    mod_p   mod_n   mi0     0       0       nbias   vdd     vload   0   div23_cml
XQb1    b0_n    f0_p    eb      0       npn13G2 Nx=1
XQb2    b0_p    f0_n    eb      0       npn13G2 Nx=1
XRb1    vload   b0_p    0       rppd    w=0.5u  l=3.2u
XRb2    vload   b0_n    0       rppd    w=0.5u  l=3.2u
XMb0    eb      nbias   0       0       sg13_hv_nmos w=16u l=1u ng=2 ad=3.040p as=5.440p pd=16.76u ps=33.36u
XCw_b1  b0_p    0       cparasitic c=3f
XCw_b2  b0_n    0       cparasitic c=3f

* ---- Tap converter into the detector -----------------------------------------
Rclk    clks    det_clk {source_ohm}
Xc2m_t  out_p   out_n   tap     nbias   vdd     vload   0       cml2cmos
Xbbpd   det_clk tap     q       vdd     0       bbpd
Xqin    l_q     q       vdd     0       sg13g2_inv_1
XCw_tap tap     0       cparasitic c=4f
XCw_clk det_clk 0       cparasitic c=4f

* ---- Output buffer into the serializer clock input ---------------------------
* 60 fF a side behind 200 um of wire, 0.2 fF/um estimated, 30 ohm
Xout    out_p   out_n   so_p    so_n    nbias   vload   0       outbuf
XCwire1 so_p    0       cparasitic c=20f
XCwire2 so_n    0       cparasitic c=20f
XRwire1 so_p    far_p   0       rsil    w=1u    l=3u
XRwire2 so_n    far_n   0       rsil    w=1u    l=3u
XCwire3 far_p   0       cparasitic c=20f
XCwire4 far_n   0       cparasitic c=20f
XCload1 far_p   0       cap_cmim w=6.3u l=6.3u
XCload2 far_n   0       cap_cmim w=6.3u l=6.3u

* ---- Top-level wires, estimated ----------------------------------------------
XCw_op  out_p   0       cparasitic c=10f
XCw_on  out_n   0       cparasitic c=10f
XCw_pp  ph_p    0       cparasitic c=6f
XCw_pn  ph_n    0       cparasitic c=6f
XCw_bia nbias   0       cparasitic c=20f
"""


def hold_levels(vcc, temp, shift=0.0):
    """The divider cell's clock follower outputs, ck_p and ck_n, held for the operating point."""
    vbe = FOLLOWER_VBE[0] - FOLLOWER_VBE[1] * (temp - 27) + shift
    return tuple(vcc - level - vbe for level in CLOCK_LEVELS)


def ring_deck(where, band, runs, vcc=None, temp=None, clock=None, aid=AIDS[0]):
    """Bias, tune_dac and mring with the top level's next stages, one transient for each (code, stop, step).

    band is one band, or a list of (time, band) that steps the band bits
    during each run. The fine code comes from DC sources that each run sets
    again, so one ngspice process serves several codes.
    Without a clock the pulser holds sel open until SEL_CLOSE and then closes
    it for good, so the ring starts from rest and runs free. With a clock
    (period, high time, count) the pulser stays in hold, where sel is open
    while ref is low, and the injector drives the ring through the multiplexer.
    """
    vcc = where["vcc"] if vcc is None else vcc
    vdd = where["vdd"]
    schedule = [(0.0, band)] if isinstance(band, int) else list(band)
    first = runs[0][0]
    power_up = aid[1] == POWER_UP[1]
    supply = (lambda volts: f"PWL(0 0 {POWER_RAMP:.3g} {volts:g})") if power_up else (lambda volts: f"{volts:g}")
    presets = [preset_values(where, code, vcc) for code, _, _ in runs] if power_up else []
    if clock is None:
        close = POWER_SEL_CLOSE if power_up else SEL_CLOSE
        hold = pwl([(0.0, vcc), (close, vcc), (close + HOLD_EDGE, 0.0)])
    else:
        hold = f"{vcc:g}"
    control = []
    for index, (code, stop, step) in enumerate(runs):
        if index:
            control += [f"alterparam c{bit}={code >> bit & 1}" for bit in range(FINE_BITS)]
            if power_up:
                control += [f"alterparam pv{node}={level:.6g}" for node, level in enumerate(presets[index])]
            control += ["reset"]
        control += [
            f"tran {FIRST_STEP:.4g} {stop:.6g} 0 {step:.4g}",
            "let out = v(out_p) - v(out_n)",
            "let feed = v(xring.q_p) - v(xring.q_n)",
            "let sel = v(sel_p) - v(sel_n)",
            "let outp = v(out_p)",
            "let iring = i(vring)",
            "let icore = i(vcc)",
            f"wrdata wave{index}.txt out feed sel outp iring icore",
            f"meas tran iring{index} avg i(vring) from={SKIP_TIME:g} to={stop:.6g}",
            f"meas tran icore{index} avg i(vcc) from={SKIP_TIME:g} to={stop:.6g}",
            f"meas tran swing{index} pp v(out_p) from={SKIP_TIME:g} to={stop:.6g}",
        ]
    lines = [
        f"* ring band {band}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        *library_cell(STDCELLS, "sg13g2_inv_1"),
        *([f".temp {temp:g}"] if temp is not None else []),
        ".param " + " ".join(f"c{bit}={first >> bit & 1}" for bit in range(FINE_BITS)),
        *([".param " + " ".join(f"pv{node}={level:.6g}" for node, level in enumerate(presets[0]))] if power_up else []),
        "",
        "* ---- Supplies ----------------------------------------------------------------",
        "* The ring core, the loads and the 1.2 V side each have their own source.",
        f"Vcc     vcc     0       {supply(vcc)}",
        f"Vring   vring   0       {supply(vcc)}",
        f"Vload   vload   0       {supply(vcc)}",
        f"Vdd     vdd     0       {supply(vdd)}",
        "",
        "* ---- Bias and fine code ------------------------------------------------------",
        "Xbias   nbias   vcc     0       bias",
        *[f"Vf{bit}     f{bit}      0       {{{vcc:g}*c{bit}}}" for bit in range(FINE_BITS)],
        "Xdac    vtune " + " ".join(f"f{bit}" for bit in range(FINE_BITS)) + " nbias vcc 0 tune_dac",
        "",
        "* ---- Control levels, as level_up and the logic drive them -------------------",
        injector_source(vdd, clock),
        f"Vhold   holds   0       {hold}",
        f"Vinj_en inj_ens 0       {vcc:g}",
        "Vmodin  modins  0       0",
        "Vclk    clks    0       0",
        *band_sources(schedule, vcc),
        "",
        "Xring   out_p out_n ph_p ph_n ref_p ref_n sel_p sel_n b0 b1 b2 b3 vtune nbias vring 0 mring",
        "",
        LOADS.format(source_ohm=SOURCE_OHM),
        f".options method={'gear' if power_up else 'trap'} rshunt={aid[0]:g} {OPTIONS}",
        *(power_up_lines() if power_up else operating_point_lines(where, vcc, temp, aid)),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point_lines(where, vcc, temp, aid):
    return [
        "* The bias also has a zero-current solution, so the operating point is",
        "* pointed at its working one.",
        ".nodeset v(nbias)=1.105 v(xbias.d)=1.32 v(xbias.g)=0.745",
        "* With ph standing at its full swing, gmin stepping can fail in the first",
        "* divider cell. Its clock followers may be held at the levels of a 0.35 V",
        "* clock for the operating point only.",
        *([] if aid[1] is None else [".ic " + " ".join(
            f"v(xcell0.{node})={level:.4g}" for node, level in
            zip(("ck_p", "ck_n"), hold_levels(vcc, where["temp"] if temp is None else temp, aid[1])))]),
    ]


def power_up_lines():
    levels = {name: f"{{pv{node}}}" for node, name in enumerate(loopdeck.PRESET_NODES)}
    return ["* bias and DAC preset from zero supply", *loopdeck.preset_sources(levels, "", POWER_RELEASE)]


_presets = {}


def preset_values(where, code, vcc):
    """Bias and DAC node voltages at one fine code, from their own operating point."""
    key = (str(where["folder"]), code, vcc)
    if key not in _presets:
        setup = loopdeck.Setup(where["vdd"], vcc, code, 0)
        cells = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
        text = run(loopdeck.preset_deck(setup, cells, f"bias and DAC at fine {code}"),
                   Path(where["folder"]) / "presets" / f"fine{code}_vcc{vcc:g}", "preset", minutes=5)
        found = read_presets(text)
        _presets[key] = [found[name] for name in loopdeck.PRESET_NODES]
    return _presets[key]


def run_ring(make_deck, folder, name, aids=AIDS + (POWER_UP,)):
    """Run a ring deck, built again with the next numerical aid where its operating point fails."""
    order = sorted(aids, key=lambda aid: aid != _worked[0])
    for aid in order:
        try:
            text = run(make_deck(aid), folder, name)
            _worked[0] = aid
            return text
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            if not log.is_file() or "operating point could not be simulated" not in log.read_text(errors="replace"):
                raise
    raise SimulationError(f"{name}: no operating point with any of {len(aids)} numerical aids; see {log}")


def timing(estimate, cycles=(SKIP_CYCLES, MEASURE_CYCLES)):
    """Time step, start of the measurement and stop time for a ring of roughly this frequency."""
    step = 1 / (STEPS_PER_CYCLE * estimate * STEP_MARGIN)
    skip = SKIP_TIME + cycles[0] / estimate
    stop = skip + (cycles[1] + STOP_EXTRA) / (STOP_MARGIN * estimate)
    return step, skip, stop


def measure_codes(where, band, codes, folder, estimates=None, vcc=None, temp=None, attempts=3,
                  cycles=(SKIP_CYCLES, MEASURE_CYCLES)):
    """Free-running ring at several fine codes of one band, in one ngspice process.

    Returns one dict for each code: frequency, power of the ring core (mring,
    bias and tune_dac), peak-to-peak swing of out_p, and the mean delay of the
    last stage, which drives out and so the tap. A run with too few periods,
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
        text = run_ring(lambda aid: ring_deck(where, band, runs, vcc, temp, aid=aid), folder, "ring")
        cpu += elapsed_seconds(text)
        for slot, index in enumerate(pending):
            step, skip, _ = timing(estimates[index], cycles)
            time, wave = read_run(folder / f"wave{slot}.txt")
            out = wave["out"]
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
            sel_held(time, wave["sel"], time[time >= skip], opened=False)
            results[index] = {
                "code": codes[index],
                "frequency": hz,
                "power": -(figures[f"iring{slot}"] + figures[f"icore{slot}"]) * supply,
                "swing": figures[f"swing{slot}"],
                "stage_delay": float(np.mean(delays(time, wave["feed"], time, out, skip))),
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


def sweep_plan(estimates, cycles=(SKIP_CYCLES, MEASURE_CYCLES)):
    """(start, skip, end) of each band's window in a run that steps through bands of these frequencies.

    Each band after the first is switched in at its start, and its periods are
    measured from skip to end.
    """
    windows = []
    start = 0.0
    for index, hz in enumerate(estimates):
        skip = start + (SKIP_TIME + cycles[0] / hz if index == 0 else SWITCH_SETTLE + SWITCH_CYCLES / hz)
        end = skip + (cycles[1] + STOP_EXTRA) / (STOP_MARGIN * hz)
        windows.append((start, skip, end))
        start = end
    return windows


def gray_order(bands):
    """The bands in the order of a Gray count, so that a run of them steps one band bit at a time."""
    def position(band):
        return band ^ band >> 1 ^ band >> 2 ^ band >> 3
    return sorted(bands, key=position)


def measure_sweep(where, code, bands, folder, attempts=3, cycles=SWEEP_CYCLES):
    """Free-running ring at one fine code over several bands, stepped through in one run.

    The bands run in the order of gray_order, because a step of two band bits
    takes several periods to settle where a step of one takes one.

    Returns {band: dict} with the frequency, the power of the ring core (mring,
    bias and tune_dac), and the peak-to-peak swing of out_p. A band with too
    few periods, or with fewer than 50 steps a cycle, is run again from its
    measured frequency.
    """
    if not 0 <= code < FINE_CODES or not bands or not all(0 <= band < BANDS for band in bands):
        raise ValueError(f"fine code {code} or bands {bands} out of range")
    folder = prepare(folder)
    estimates = {band: guess(band, code, where.get("name", "")) for band in bands}
    results = {}
    for _ in range(attempts):
        pending = gray_order([band for band in bands if band not in results])
        if not pending:
            break
        windows = sweep_plan([estimates[band] for band in pending], cycles)
        step = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * max(estimates[band] for band in pending))
        schedule = [(start, band) for band, (start, _, _) in zip(pending, windows)]
        text = run_ring(lambda aid: ring_deck(where, schedule, [(code, windows[-1][2], step)], aid=aid),
                        folder, "sweep")
        time, wave = read_run(folder / "wave0.txt")
        edges = rising_crossings(time, wave["out"])
        for band, (start, skip, end) in zip(pending, windows):
            end = min(end, time[-1])
            try:
                hz = frequency(time, wave["out"], skip, cycles[1], end)
            except MeasurementError:
                seen = edges[(edges > start + SWITCH_SETTLE) & (edges <= end)]
                if seen.size < 2:
                    raise
                estimates[band] = (seen.size - 1) / (seen[-1] - seen[0])
                continue
            if hz * step * STEPS_PER_CYCLE > 1.0:
                estimates[band] = hz
                continue
            inside = (time >= skip) & (time <= end)
            sel_held(time, wave["sel"], time[inside], opened=False)
            try:
                power = (mean_power(time, wave["iring"], where["vcc"], skip, end)
                         + mean_power(time, wave["icore"], where["vcc"], skip, end))
            except WaveformError as error:
                raise MeasurementError(str(error)) from None
            results[band] = {
                "frequency": hz,
                "power": power,
                "swing": float(np.ptp(wave["outp"][inside])),
            }
    failed = [band for band in bands if band not in results]
    if failed:
        raise SimulationError(f"fine code {code}, bands {failed}: no run with {cycles[1]} whole "
                              f"periods at {STEPS_PER_CYCLE} steps a cycle after {attempts} tries")
    return results


def open_run(where, band, code, folder, period, step, count=5, hold=2):
    """Ring driven from ref through the multiplexer, with the pulser in hold.

    ref is high for half a ring period in every two, so sel is open from half
    a period before each rising out edge until a period after it, and the
    rising edges of out keep the spacing that they have in the free ring.
    Returns the mean delay of the last stage (its input to out, rising) with
    sel checked open at both ends of every delay, and the rising out edges
    counted while ref then stays low for hold periods, which must be none.
    """
    folder = prepare(folder)
    quiet = REF_START + count * 2 * period
    stop = quiet + hold * period
    text = run_ring(lambda aid: ring_deck(where, band, [(code, stop, step)], clock=(2 * period, period / 2, count),
                                          aid=aid), folder, "open")
    time, wave = read_run(folder / "wave0.txt")
    starts, ends = edge_pairs(time, wave["feed"], time, wave["out"], REF_START + AGE_WINDOW[0] * period)
    keep = (ends - starts < period / 2) & (ends < min(quiet, REF_START + AGE_WINDOW[1] * period))
    if not np.any(keep):
        raise MeasurementError("no tap-to-out delay while ref toggles")
    starts, ends = starts[keep], ends[keep]
    sel_held(time, wave["sel"], np.concatenate([starts, ends]), opened=True)
    edges = rising_crossings(time, wave["out"])
    return {
        "stage_delay": float(np.mean(ends - starts)),
        "delays": int(starts.size),
        "edges_held": int(np.count_nonzero(edges > quiet + period)),
        "cpu": elapsed_seconds(text),
    }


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


def nearest_band(table, target_hz):
    """The band of {band: {code: Hz}} whose mid fine code runs nearest the target, as pick_band takes it."""
    middle = FINE_CODES // 2
    bands = [band for band in table if middle in table[band]]
    if not bands:
        raise MeasurementError(f"no band holds the mid fine code {middle}")
    return min(bands, key=lambda band: abs(math.log(table[band][middle] / target_hz)))


def fine_estimate(codes, target_hz):
    """Fine code where a curve through {code: Hz} comes nearest the target.

    Three codes give a parabola and two a line. The result only places the
    runs that lock_fit takes, so it need not be exact.
    """
    if len(codes) < 2 or not all(value > 0 and math.isfinite(value) for value in codes.values()):
        raise MeasurementError(f"fine codes {sorted(codes)} do not give a curve")
    order = sorted(codes)
    curve = np.polyfit(order, [codes[code] for code in order], min(2, len(order) - 1))
    every = np.arange(FINE_CODES)
    return int(every[np.argmin(np.abs(np.polyval(curve, every) - target_hz))])


def lock_fit(points, target_hz, anchor=None):
    """Fine code nearest the target and the ring gain in Hz per LSB, from a line through {code: Hz}.

    With an anchor (code, Hz) the line takes its slope from the points and
    passes through the anchor.
    """
    if len(points) < 2 or not all(value > 0 and math.isfinite(value) for value in points.values()):
        raise MeasurementError(f"lock runs {sorted(points)} do not give a line")
    order = sorted(points)
    gain, offset = np.polyfit(order, [points[code] for code in order], 1)
    if not gain > 0:
        raise MeasurementError(f"fine code does not raise the frequency over codes {order}")
    if anchor is not None:
        code, hz = anchor
        if not (hz > 0 and math.isfinite(hz)):
            raise MeasurementError(f"anchor frequency {hz} is not a positive number")
        offset = hz - gain * code
    code = int(min(max(round((target_hz - offset) / gain), 0), FINE_CODES - 1))
    return code, float(gain)


def lock_runs(where, band, guess, target_hz, folder, span=FIT_SPAN, attempts=3):
    """Three runs about a fine code estimate, in one process.

    Short runs at guess - span and guess + span give the gain. A long run at
    guess gives the settled frequency, through which the line passes, and the
    power, swing and tap delay there. The tap delay is taken over AGE_WINDOW,
    as in open_run, because self-heating still moves the delays then.
    """
    if not span <= guess < FINE_CODES - span:
        raise ValueError(f"fine code {guess} lies within {span} of an end")
    folder = prepare(folder)
    plans = [(guess - span, FIT_CYCLES), (guess + span, FIT_CYCLES), (guess, SETTLE_CYCLES)]
    hz = target_hz
    for _ in range(attempts):
        step = timing(hz * FIT_MARGIN)[0]
        runs = [(code, timing(hz, cycles)[2], step) for code, cycles in plans]
        text = run_ring(lambda aid: ring_deck(where, band, runs, aid=aid), folder, "lock")
        found = []
        for slot, (code, cycles) in enumerate(plans):
            time, wave = read_run(folder / f"wave{slot}.txt")
            skip = timing(hz, cycles)[1]
            found.append((time, wave, frequency(time, wave["out"], skip, cycles[1]), skip))
        fastest = max(measured for _, _, measured, _ in found)
        if fastest * step * STEPS_PER_CYCLE <= 1.0:
            break
        hz = fastest
    else:
        raise SimulationError(f"band {band}: lock runs below {STEPS_PER_CYCLE} steps a cycle after {attempts} tries")
    time, wave, settled, skip = found[2]
    sel_held(time, wave["sel"], time[time >= SKIP_TIME + 1 / settled], opened=False)
    period = 1 / settled
    starts, ends = edge_pairs(time, wave["feed"], time, wave["out"], REF_START + AGE_WINDOW[0] * period)
    keep = ends < REF_START + AGE_WINDOW[1] * period
    if not np.any(keep):
        raise MeasurementError("no tap delay in the age window")
    stop = min(time[-1], skip + SETTLE_CYCLES[1] * period)
    try:
        power = (mean_power(time, wave["iring"], where["vcc"], skip, stop)
                 + mean_power(time, wave["icore"], where["vcc"], skip, stop))
    except WaveformError as error:
        raise MeasurementError(str(error)) from None
    code, gain = lock_fit({guess - span: found[0][2], guess + span: found[1][2]}, target_hz, anchor=(guess, settled))
    return {
        "code": code,
        "gain": gain,
        "frequency": settled,
        "power": power,
        "swing": float(np.ptp(wave["outp"][time >= skip])),
        "stage_delay": float(np.mean((ends - starts)[keep])),
        "delays": int(np.count_nonzero(keep)),
    }
