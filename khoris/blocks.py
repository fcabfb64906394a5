# -----------------------------------------------------------------------------
# blocks.py    block figures of the phase-domain model at one corner
# -----------------------------------------------------------------------------

import dataclasses
import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import delay, loopbench, loopdeck, ring
from .model.parameters import Parameters
from .spice import ROOT, SimulationError, run_timed, values
from .waveform import WaveformError, crossings, read_table

TARGETS        = (1.6e9, 2.4e9, 3.2e9)
TAP_TARGET     = 3.2e9
RING_CODES     = (0, ring.FINE_CODES // 2, ring.FINE_CODES - 1)
END_CODES      = (RING_CODES[0], RING_CODES[-1])
REF_PERIOD     = 10e-9

# One cycle skipped and two measured, against the ring bench's two and three,
# moved the frequencies by 0.2 % at most (band 12, tt). A side band runs at the
# fine ends only and takes its mid code from the shape of the band beside it.
# Against side bands run at every code, that shape put the mid code within
# 0.21 % at tt, slow and fast (the blocks bench's first sets), and the whole
# table moved by 0.28 % at most against those sets.
RING_CYCLES    = (1, 2)

# The detector's noise is not measured here. The field holds the detector's
# limit from the architecture until a noise run replaces it.
DETECTOR_NOISE = 0.3e-12

# The deck starts at power-up from zero, because its operating point at full
# supply did not converge at slow, with the loop's preset voltages on the bias
# line and the DAC until BRANCH_RELEASE. Then two reference edges: the falling
# one makes the ring's output rise, which times the tap converter's first
# edge, and the rising one times both branches. Against a release at 6 ns and
# edges 2 ns later, the earlier ones moved each branch by 0.3 ps at most and
# their difference by 0.11 ps at tt and 0.19 ps at slow (scratch runs).
BRANCH_RELEASE = 4.0e-9
BRANCH_FALL    = 6.0e-9
BRANCH_RISE    = 6.7e-9
BRANCH_STOP    = 9.23e-9               # off the step grid: a stop on it ended two runs in a 5e-24 s step
BRANCH_STEP    = 4e-12
BRANCH_REACH   = 2.4e-9
BRANCH_COLUMNS = ["ref_buf", "ref", "det_clk", "ring", "tap"]

# A 4 ps largest step instead of the delay bench's 2 ps halves the trim runs.
# Over one share of the codes at tt the delays moved by 0.08 ps at most, and
# the fine steps by 0.01 ps (scratch runs).
TRIM_STEP_PS   = 4

# The dtc's steps fall smoothly from 0.68 to 0.60 ps over the codes at tt
# (0.88 to 0.79 at slow, 0.51 to 0.45 at fast), so the fine line runs at
# every fourth code and the top one, and the codes between are interpolated.
# Against every code run (the blocks bench's first sets) that moved no delay
# and no step by more than 0.02 ps at any of the three corners.
FINE_STRIDE    = 4

PULSER_SPAN    = 12                    # ring periods between windows, 3.75 ns at 3.2 GHz
PULSER_HIGH    = 1.8e-9                # reference high time
PULSER_READ    = 3.3e-9                # flags read this long after each expected edge
PULSER_WINDOWS = 6
PULSER_PROBES  = 3                     # offsets a flag for each run
PULSER_STAGES  = 3                     # runs at most
PULSER_SPACING = 10e-12
PULSER_WIDTH   = 11e-12                # widest final bracket, so thresholds within 5.5 ps

# The first run probes 10 ps either side of each flag's threshold from the
# blocks bench's first sets and ends the search when it brackets both, so a
# threshold is found within 5.5 ps, against 2.5 ps in two runs from the design
# range. Any other corner, or a threshold out of reach, goes on from the
# design bounds. Note that the same corner gave thresholds up to 7 ps apart
# with other probe sequences, more than either bracket (tt and fast).
PULSER_GUESS   = {"tt": (71.6e-12, 66.0e-12), "slow": (71.9e-12, 81.6e-12), "fast": (80.8e-12, 55.1e-12)}
QUIET_END      = 40e-12                # both flags stay quiet 40 ps either side (pulser rows)
FIRED_END      = 100e-12               # and fire 100 ps out


@dataclasses.dataclass
class Run:
    """One ngspice process and what it gave. The ring's own functions time
    their processes by ngspice's elapsed time, every other run by its CPU."""
    name: str
    cpu_s: float
    gave: str


# ---- Decks ------------------------------------------------------------------

def with_corner(where, text, cells=False):
    """A bench deck with the corner's header and netlist, and the kit's
    standard cells if asked, included after its title line."""
    title, _, rest = text.partition("\n")
    if not title.strip() or not rest.strip():
        raise SimulationError("bench deck without a title line and a body")
    includes = [where["header"], where["netlist"]] + ([loopdeck.STDCELLS] if cells else [])
    return "\n".join([title] + [f'.include "{path}"' for path in includes] + [rest])


def bench_text(name):
    path = ROOT / "benches" / name
    if not path.is_file():
        raise SimulationError(f"no bench deck {path}")
    return path.read_text()


def set_params(text, settings):
    """text with each named .param line set to a new value. A name that the
    deck does not define once raises."""
    for name, value in settings.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.M | re.I)
        if len(pattern.findall(text)) != 1:
            raise SimulationError(f"the deck does not define .param {name} exactly once")
        text = pattern.sub(f".param {name} = {value}", text)
    return text


# ---- Ring -------------------------------------------------------------------

def ring_bands(corner_name, targets=TARGETS):
    """Bands nearest each target at the mid code by the ring's sizing
    estimate, with one band either side."""
    middle = ring.FINE_CODES // 2
    chosen = set()
    for target in targets:
        nearest = min(range(ring.BANDS), key=lambda band: abs(math.log(ring.guess(band, middle, corner_name) / target)))
        chosen.update(band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < ring.BANDS)
    return sorted(chosen)


def centre_bands(corner_name, targets=TARGETS):
    """Band nearest each target at the mid code by the ring's sizing estimate."""
    middle = ring.FINE_CODES // 2

    def distance(band, target):
        return abs(math.log(ring.guess(band, middle, corner_name) / target))

    return sorted({min(range(ring.BANDS), key=lambda band: distance(band, target)) for target in targets})


def nearest_band(table, target, column=1):
    """The band of the table whose frequency at the given code column lies nearest the target."""
    if not table:
        raise SimulationError("empty ring table")
    return min(table, key=lambda band: abs(math.log(table[band][column] / target)))


def band_rows(sweeps):
    """Frequencies of each band at RING_CODES, or at END_CODES for a band run
    at its fine ends only, from every sweep of it. sweeps maps a band to
    futures of ring_band."""
    rows = {}
    for band, futures in sweeps.items():
        found = {}
        for future in futures:
            found |= {row["code"]: row for row in future.result()[0]}
        codes = RING_CODES if set(RING_CODES) <= set(found) else END_CODES
        if not set(codes) <= set(found):
            raise SimulationError(f"band {band} was run at fine codes {sorted(found)}, not at both ends")
        rows[band] = {code: found[code] for code in codes}
    return rows


def missing_neighbours(table, targets=TARGETS):
    """Bands either side of each target's nearest measured band that the table lacks."""
    missing = set()
    for target in targets:
        band = nearest_band(table, target)
        missing.update(side for side in (band - 1, band + 1) if 0 <= side < ring.BANDS and side not in table)
    return sorted(missing)


def ring_band(where, band, folder, codes=RING_CODES):
    results = ring.measure_codes(where, band, codes, Path(folder) / f"band{band}", cycles=RING_CYCLES)
    cpu = sum(result["cpu"] for result in results)
    return results, Run(f"ring band {band}", cpu, f"ring_table[{band}] at fine codes {tuple(codes)} (elapsed time)")


def filled_middle(ends, beside):
    """A row at RING_CODES from a band's frequencies at the fine ends, its mid
    code placed between them as in the full row of the band beside it."""
    low, high = ends
    if len(beside) != len(RING_CODES) or not beside[0] < beside[1] < beside[2]:
        raise SimulationError(f"the band beside does not rise over the fine codes: {beside}")
    if not 0 < low < high:
        raise SimulationError(f"fine ends {low:.4g} and {high:.4g} Hz do not rise")
    share = (beside[1] - beside[0]) / (beside[2] - beside[0])
    return (low, low + share * (high - low), high)


def completed_rows(rows):
    """Rows at RING_CODES for every band, from rows that hold either every
    code or the fine ends only. An end-only band takes its mid code from a
    full band beside it, the lower one where both are."""
    full = {band: tuple(row) for band, row in rows.items() if len(row) == len(RING_CODES)}
    table = dict(full)
    for band, row in rows.items():
        if band in full:
            continue
        if len(row) != len(END_CODES):
            raise SimulationError(f"band {band} holds {len(row)} frequencies, "
                                  f"not {len(RING_CODES)} or {len(END_CODES)}")
        beside = [other for other in (band - 1, band + 1) if other in full]
        if not beside:
            raise SimulationError(f"band {band} was run at its fine ends only and has no full band beside it")
        table[band] = filled_middle(row, full[beside[0]])
    return table


def tap_runs(where, band, closed, folder):
    """Ring held open at the multiplexer at the closed run's own period."""
    step = ring.timing(closed["frequency"])[0]
    held = ring.open_run(where, band, closed["code"], Path(folder) / "open", 1 / closed["frequency"], step)
    if held["edges_held"]:
        raise SimulationError(f"the ring ran on with sel open: {held['edges_held']} out edges with ref held low")
    return held, Run(f"ring open, band {band}", held["cpu"], "tap_delay_open_s, mux_skew_s (elapsed time)")


# ---- DAC filter and detector ------------------------------------------------

def time_constant(corner_hz):
    """Time constant of a single pole at this corner frequency."""
    if not corner_hz > 0 or not math.isfinite(corner_hz):
        raise SimulationError(f"filter corner {corner_hz} Hz is not a positive number")
    return 1 / (2 * math.pi * corner_hz)


# ---- Fast-settle wiring ------------------------------------------------------

TOP       = ROOT / "circuits" / "khoris.sp"
FAST_PORT = "fast"
FAST_PIN  = "l_fast"


def netlist_lines(text):
    """Statements of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ", 1)[0].split("\t$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Ports and body statements of one .subckt."""
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for statement in lines[index + 1:]:
                first = statement.split()
                if first[0].lower() == ".ends" and first[1:2] in ([], [name]):
                    return ports, body
                if first[0].lower() in (".ends", ".subckt"):
                    break
                body.append(statement)
            raise SimulationError(f"subcircuit {name} has no .ends")
    raise SimulationError(f"no subcircuit {name}")


def instances(body, cell):
    """Node lists of every instance of cell in a subcircuit body."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX" and words[-1] == cell:
            found.append(words[1:-1])
    return found


def fast_settle_wiring(netlist, top=None, cosim=None):
    """Whether the controller's fast_settle reaches a switch port of the DAC:
    the tune_dac of the run's netlist has a fast port, the top level drives
    it from a level_up whose input is the kit inverter on the l_fast pin,
    and the loop deck connects the controller's output to that pin. Returns
    the answer and the reason."""
    cells = netlist_lines(netlist)
    dac_ports, _ = subcircuit(cells, "tune_dac")
    if FAST_PORT not in dac_ports:
        return False, f"tune_dac has no {FAST_PORT} port"

    top_ports, body = subcircuit(netlist_lines(TOP.read_text() if top is None else top), "khoris")
    dacs = instances(body, "tune_dac")
    if len(dacs) != 1 or len(dacs[0]) != len(dac_ports):
        raise SimulationError(f"the top level holds {len(dacs)} tune_dac instances, or one with the wrong node count")
    net = dacs[0][dac_ports.index(FAST_PORT)]

    shifter_ports, _ = subcircuit(cells, "level_up")
    shifters = [nodes for nodes in instances(body, "level_up") if nodes[shifter_ports.index("out")] == net]
    if len(shifters) != 1:
        return False, f"the DAC's {FAST_PORT} net {net} is not driven by one level_up"
    low = shifters[0][shifter_ports.index("in")]
    drivers = [nodes for nodes in instances(body, "sg13g2_inv_1") if nodes[0] == low]
    if len(drivers) != 1 or drivers[0][1] != FAST_PIN or FAST_PIN not in top_ports:
        return False, f"the level_up into {net} is not driven from the top-level pin {FAST_PIN}"

    mapped = (loopdeck.COSIM_TO_PIN if cosim is None else cosim).get("fast_settle")
    if mapped != FAST_PIN:
        return False, f"the loop deck drives {FAST_PIN} from {mapped or 'nothing'}, not from the controller's fast_settle"
    return True, f"fast_settle drives the DAC's {FAST_PORT} port through {FAST_PIN} and level_up"


# The settle deck steps the code by half scale around mid code each way with
# the bypass closed, then opens it with the code held.
SETTLE_STEPS  = ((30e-9, 130e-9), (130e-9, 230e-9))  # step time and the end of its window
SETTLE_OPEN   = 230e-9
SETTLE_STOP   = 260e-9
SETTLE_CODES  = 256                                   # codes between the two levels
SETTLE_LEVEL  = 5e-9                                  # levels are means over the window's last 5 ns
SETTLE_FLAT   = 0.01                                  # of the step, across that last stretch
SETTLE_KICK   = REF_PERIOD                            # the ring averages the opening over a period


def level(time, value, start, stop):
    inside = (time >= start) & (time < stop)
    if not inside.any():
        raise WaveformError(f"no samples between {start:.3g} and {stop:.3g} s")
    return float(value[inside].mean())


def settled_at(time, error, bound):
    """Time after which |error| stays within bound, interpolated."""
    outside = np.flatnonzero(np.abs(error) > bound)
    if not len(outside):
        return float(time[0])
    last = outside[-1]
    if last + 1 >= len(time):
        raise WaveformError(f"the error never stays within {bound:.3g}")
    high, low = abs(error[last]), abs(error[last + 1])
    return float(time[last] + (time[last + 1] - time[last]) * (high - bound) / (high - low))


def step_tau(time, value, start, stop, settle=SETTLE_LEVEL):
    """First-order time constant of a step at start that has settled by stop:
    half the time from 1/e to 1/e^3 of its error."""
    before, after = level(time, value, start - settle, start), level(time, value, stop - settle, stop)
    if not abs(before - after) > 0:
        raise WaveformError("the step does not move the output")
    drift = np.interp(stop, time, value) - np.interp(stop - settle, time, value)
    if abs(drift) > SETTLE_FLAT * abs(before - after):
        raise WaveformError(f"the step at {start:.3g} s has not settled by {stop:.3g} s")
    window = (time >= start) & (time < stop - settle)
    error = (value[window] - after) / (before - after)
    first, third = settled_at(time[window], error, math.exp(-1)), settled_at(time[window], error, math.exp(-3))
    if not third > first:
        raise WaveformError("the step settles out of order")
    return (third - first) / 2


def settle_figures(time, value):
    """Slower of the two step time constants, each step's, and the move of
    the output's mean over the period after the bypass opens, in LSB of the
    steps. The switch's own spike lasts a fraction of a nanosecond, so the
    period's mean is what moves the ring."""
    (rise, rise_end), (fall, fall_end) = SETTLE_STEPS
    lsb = abs(level(time, value, rise - SETTLE_LEVEL, rise) - level(time, value, rise_end - SETTLE_LEVEL, rise_end))
    lsb /= SETTLE_CODES
    if not lsb > 0:
        raise WaveformError("the code steps do not move the output")
    taus = (step_tau(time, value, rise, rise_end), step_tau(time, value, fall, fall_end))
    held = level(time, value, SETTLE_OPEN - SETTLE_LEVEL, SETTLE_OPEN)
    opened = (time >= SETTLE_OPEN) & (time < SETTLE_OPEN + SETTLE_KICK)
    if not opened.any() or time[-1] < SETTLE_OPEN + SETTLE_KICK:
        raise WaveformError("the run ends inside the period after the bypass opens")
    span, levels = time[opened], value[opened]
    mean = np.sum(np.diff(span) * (levels[1:] + levels[:-1]) / 2) / (span[-1] - span[0])
    return max(taus), taus, abs(float(mean) - held) / lsb


def dac_settle(where, folder):
    """The settle deck at the corner and its figures."""
    text, cpu = run_timed(with_corner(where, bench_text("dac_settle.sp")), folder, "settle", minutes=5)
    time, columns = read_table(Path(folder) / "settle.txt", ["vtune"])
    if time[-1] < SETTLE_STOP * 0.999:
        raise WaveformError(f"the settle run stopped at {time[-1]:.3g} s")
    tau, taus, kick = settle_figures(time, columns["vtune"])
    return tau, taus, kick, Run("tune_dac settle, bypass closed", cpu, "fast_tau_s")


def fast_settle(where, filter_tau, folder):
    """DAC filter time constant in fast-settle mode as the top level wires it,
    the source of that figure, the opening kick in LSB (None unwired) and the
    run (None unwired)."""
    wired, wiring = fast_settle_wiring(Path(where["netlist"]).read_text())
    if not wired:
        return filter_tau, (f"no fast-settle switch as wired ({wiring}), so the DAC filter stays in circuit in "
                            "fast-settle mode: fast_tau_s is filter_tau_s"), None, None
    tau, (rising, falling), kick, run = dac_settle(where, folder)
    source = (f"settle deck on the schematic, {wiring}: codes 128 to 384 and back with the bypass closed, "
              f"half the time from 1/e to 1/e^3 of each step, the slower of {rising * 1e9:.2f} and "
              f"{falling * 1e9:.2f} ns; the mean over the period after the bypass opens moves by {kick:.2f} LSB")
    return tau, source, kick, run


def dac_filter(where, folder):
    text, cpu = run_timed(with_corner(where, bench_text("tune_dac.sp")), folder, "dac", minutes=5)
    tau = time_constant(values(text, ["filter_mhz"])["filter_mhz"] * 1e6)
    return tau, Run("tune_dac filter", cpu, "filter_tau_s")


def detector_offset(offset_ps):
    """The bbpd bench's offset is the tap-to-clock skew at which the decision
    flips. A ring edge that skew late still reads as on time, so as a delay of
    the ring edge the detector's offset is its negative."""
    if not math.isfinite(offset_ps):
        raise SimulationError("detector offset is not a number")
    return -offset_ps * 1e-12


# The bbpd bench sweeps the skew in 5 ps steps and bisects the flip five
# times. A 10 ps sweep with five bisections takes four runs fewer and finds
# the offset within 0.16 ps, against 0.08 ps.
DETECTOR_SEARCH = {
    "let npoint   = 14": "let npoint   = 10",
    "foreach s -20p -15p -10p -5p 0 5p 10p 15p 20p": "foreach s -20p -10p 0 10p 20p",
    "(decision[8] ne 0)": "(decision[4] ne 0)",
    "let s_lo   = -20p + 5p*lo": "let s_lo   = -20p + 10p*lo",
    "let s_hi   = -20p + 5p*hi": "let s_hi   = -20p + 10p*hi",
}


def detector_deck(where):
    """The bbpd bench's sweep and bisection on a coarser sweep, without its
    supply current run, which would cost a quarter of the deck."""
    text = bench_text("bbpd.sp")
    search, found, _ = text.partition("* supply current over one reference period")
    if not found:
        raise SimulationError("the bbpd bench has no supply current run after its search")
    for old, new in DETECTOR_SEARCH.items():
        if search.count(old) != 1:
            raise SimulationError(f"the bbpd bench's search does not hold '{old}' exactly once")
        search = search.replace(old, new)
    return with_corner(where, search + "let offset_ps = (pin_lo + pin_hi)/2*1e12\nprint offset_ps\n.endc\n\n.end\n",
                       cells=True)


def detector(where, folder):
    text, cpu = run_timed(detector_deck(where), folder, "bbpd", minutes=10)
    return detector_offset(values(text, ["offset_ps"])["offset_ps"]), Run("bbpd offset search", cpu, "detector_offset_s")


# ---- Reference branches -----------------------------------------------------

def ramp_source(name, node, volts, ramp=loopdeck.RAMP):
    return f"{name} {node} 0 PWL(0 0 {ramp:.3e} {volts:g})"


def reference_source(vdd, fall=BRANCH_FALL, rise=BRANCH_RISE, ramp=loopdeck.REF_EDGE):
    points = [(0.0, 0.0), (loopdeck.RAMP, vdd), (fall, vdd), (fall + ramp, 0.0), (rise, 0.0), (rise + ramp, vdd)]
    return "Vsource source 0 PWL(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")"


def pins(bits, high):
    return " ".join(high if bit else "0" for bit in bits)


def branch_deck(where, band, presets):
    """Reference buffer, both branches from it and their loads, as in the top level.

    The injection branch sits at mid trim and drives the ring's multiplexer,
    which is held open so that the reference pair carries the current as it
    does while it injects, and the pulser, with its injection enabled and mod
    low. The replica drives the detector's clock, whose data input is the
    tap converter on the ring. presets holds the preset lines of the bias
    line and the DAC at the mid fine code.
    """
    vdd, vcc = where["vdd"], where["vcc"]
    coarse = pins(delay.coarse_code(delay.COARSE_MID), "vdd")
    fine = pins(delay.fine_code(delay.FINE_MID), "vdd")
    tune = pins([ring.FINE_CODES // 2 >> bit & 1 for bit in range(ring.FINE_BITS)], "vcc")
    band_pins = pins([band >> bit & 1 for bit in range(4)], "vcc")
    lines = [
        "* reference branches from the reference buffer at mid trim",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f'.include "{loopdeck.STDCELLS}"',
        "",
        "* supplies, ramped from zero",
        ramp_source("Vvdd", "vdd", vdd),
        ramp_source("Vvcc", "vcc", vcc),
        "",
        "* reference oscillator, 50 ohm, pad and ESD diodes",
        reference_source(vdd),
        "Rsource source pad 50",
        "XCpad pad 0 cparasitic c=940f",
        "Xesd_up vdd pad 0 diodevdd_2kv",
        "Xesd_down vdd pad 0 diodevss_2kv",
        "",
        "* reference buffer and bias",
        "Xrefbuf pad ref_buf vdd 0 refbuf",
        "Xclkin l_clk ref_buf vdd 0 sg13g2_inv_1",
        "XCw_ref ref_buf 0 cparasitic c=12f",
        "Xbias nbias vcc 0 bias",
        "XCw_bias nbias 0 cparasitic c=20f",
        "",
        "* injection branch",
        f"Xdcdl_i ref_buf inj_c {coarse} vdd 0 dcdl",
        f"Xdtc_i inj_c inj_f {fine} vdd 0 dtc",
        "Xc2c_i inj_f ref_p ref_n nbias vdd vcc 0 cmos2cml",
        "XCw_rp ref_p 0 cparasitic c=8f",
        "XCw_rn ref_n 0 cparasitic c=8f",
        "",
        "* detector branch, the replica at its fixed codes",
        "Xdcdl_d ref_buf det_c 0 0 0 vdd vdd 0 dcdl",
        "Xdtc_d det_c det_f 0 0 0 vdd vdd vdd vdd 0 0 0 vdd 0 dtc",
        "Xc2c_d det_f rep_p rep_n nbias vdd vcc 0 cmos2cml",
        "XCw_dp rep_p 0 cparasitic c=8f",
        "XCw_dn rep_n 0 cparasitic c=8f",
        "Xc2m_d rep_p rep_n det_clk nbias vdd vcc 0 cml2cmos",
        "",
        "* ring with sel held open, CML levels through 300 ohm, DAC at mid code",
        ramp_source("Vselp", "selp", vcc),
        ramp_source("Vseln", "seln", vcc - ring.SWING),
        "Rselp selp sel_p 300",
        "Rseln seln sel_n 300",
        f"Xdac vtune {tune} 0 nbias vcc 0 tune_dac",
        f"Xring ring_p ring_n ph_p ph_n ref_p ref_n sel_p sel_n {band_pins} vtune nbias vcc 0 mring",
        "XCw_op ring_p 0 cparasitic c=10f",
        "XCw_on ring_n 0 cparasitic c=10f",
        "XCw_pp ph_p 0 cparasitic c=6f",
        "XCw_pn ph_n 0 cparasitic c=6f",
        "",
        "* tap converter and detector",
        "Xc2m_t ring_p ring_n tap nbias vdd vcc 0 cml2cmos",
        "Xbbpd det_clk tap q vdd 0 bbpd",
        "Xqin l_q q vdd 0 sg13g2_inv_1",
        "XCw_tap tap 0 cparasitic c=4f",
        "XCw_clk det_clk 0 cparasitic c=4f",
        "",
        "* pulser on ref, injection enabled, mod low through the divider cell's load",
        ramp_source("Vmodp", "smodp", vcc - 0.4),
        ramp_source("Vmodn", "smodn", vcc),
        "XRmodp smodp mod_p 0 rppd w=0.5u l=3.6u",
        "XRmodn smodn mod_n 0 rppd w=0.5u l=3.6u",
        "XCw_mp mod_p 0 cparasitic c=8f",
        "XCw_mn mod_n 0 cparasitic c=8f",
        "Xpulser psel_p psel_n early late mod_p mod_n ph_p ph_n ring_p ring_n ref_p ref_n vcc 0 "
        "nbias vdd vcc 0 pulser",
        "Xearlyin l_early early vdd 0 sg13g2_inv_1",
        "Xlatein l_late late vdd 0 sg13g2_inv_1",
        "",
        "* preset voltages of the bias line and the DAC",
        *presets,
        "",
        loopdeck.OPTIONS,
        ".control",
        f"tran 1p {BRANCH_STOP:.4g} 0 {BRANCH_STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let ref = v(ref_p) - v(ref_n)",
        "let det_clk = v(det_clk)",
        "let ref_buf = v(ref_buf)",
        "let ring = v(ring_p) - v(ring_n)",
        "let tap = v(tap)",
        "wrdata branches.txt " + " ".join(BRANCH_COLUMNS),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def following(anchors, edges, reach):
    """Time from each anchor to the first edge after it. An anchor with none
    within reach raises."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for anchor in anchors:
        later = edges[edges > anchor]
        if not later.size or later[0] - anchor > reach:
            raise WaveformError(f"no edge within {reach * 1e9:g} ns after {anchor * 1e9:.3f} ns")
        found.append(later[0] - anchor)
    return np.array(found)


def path_delays(time, columns, vdd, reach=BRANCH_REACH, start=BRANCH_FALL - 1e-9):
    """Delays from the rising reference buffer edge to the next rising edge
    of the multiplexer's reference input and of the detector clock, and of
    the tap converter from the ring's rising output, which the falling
    reference edge makes, to the detector's data input. Edges before start,
    those of the power-up, are left out."""
    rising = crossings(time, columns["ref_buf"], vdd / 2)
    falling = crossings(time, columns["ref_buf"], vdd / 2, rising=False)
    rising, falling = rising[rising > start], falling[falling > start]
    if len(rising) != 1 or len(falling) != 1 or not falling[0] < rising[0]:
        raise WaveformError(f"{len(falling)} falling and {len(rising)} rising reference edges, "
                            "one of each, falling first, expected")
    injection = following(rising, crossings(time, columns["ref"]), reach)[0]
    detector = following(rising, crossings(time, columns["det_clk"], vdd / 2), reach)[0]
    ring_edge = falling[0] + following(falling, crossings(time, columns["ring"]), reach)[0]
    tap = following([ring_edge], crossings(time, columns["tap"], vdd / 2), reach)[0]
    return {"injection": float(injection), "detector": float(detector), "tap_converter": float(tap)}


def guessed_code(band, target, corner_name):
    """Fine code at which the ring's sizing estimate runs the band at target."""
    return min(range(ring.FINE_CODES), key=lambda code: abs(math.log(ring.guess(band, code, corner_name) / target)))


def converter_point(where, band, code, folder, estimate, attempts=2):
    """One converter run, run again from the measured frequency when the
    estimate left too few steps a cycle. Returns the run and its CPU seconds."""
    cpu = 0.0
    for attempt in range(attempts):
        found = ring.converter_run(where, band, code, Path(folder) / f"fine{code}_{attempt}", estimate)
        cpu += found["cpu"]
        if found["frequency"] * found["step"] * ring.STEPS_PER_CYCLE <= 1.0:
            return found, cpu
        estimate = found["frequency"]
    raise SimulationError(f"band {band}, fine {code}: the converter run kept too few steps a cycle")


def converter(where, band, folder, target=TAP_TARGET):
    """Tap converter delay with the ring running free at target, the CPU
    seconds and the runs' frequencies in GHz by fine code. A run at the code
    that the sizing estimate gives is followed by one at the code corrected
    by its error, and the delay is interpolated between the two in
    frequency."""
    name = where.get("name", "")
    code = guessed_code(band, target, name)
    first, cpu = converter_point(where, band, code, folder, ring.guess(band, code, name))
    corrected = guessed_code(band, ring.guess(band, code, name) * target / first["frequency"], name)
    if corrected == code:
        return first["converter"], cpu, {code: round(float(first["frequency"]) / 1e9, 4)}
    second, more = converter_point(where, band, corrected, folder, ring.guess(band, corrected, name))
    low, high = sorted((first, second), key=lambda found: found["frequency"])
    if not low["frequency"] < high["frequency"]:
        raise SimulationError(f"band {band}: the ring ran no faster at the higher fine code")
    share = (target - low["frequency"]) / (high["frequency"] - low["frequency"])
    runs = {code: round(float(first["frequency"]) / 1e9, 4), corrected: round(float(second["frequency"]) / 1e9, 4)}
    return low["converter"] + share * (high["converter"] - low["converter"]), cpu + more, runs


def branches(where, band, folder):
    """Both reference branches from power-up, after the loop's bias and DAC
    deck has given the preset voltages, and the tap converter.

    The converter is timed with the ring running free near 3.2 GHz, because
    the branches deck holds the ring still until its one edge, and a
    converter that toggles at the ring's rate crosses earlier than on that
    first edge: at slow its output no longer falls to ground, and its delay
    moves by 2.4 ps for each percent of ring frequency. The branches deck's
    own figure is kept as tap_first.
    """
    setup = loopdeck.Setup(where["vdd"], where["vcc"], ring.FINE_CODES // 2, band)
    cells = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    _, voltages, preset_cpu = loopbench.presets(setup, cells, Path(folder) / "preset")
    presets = loopdeck.preset_sources(voltages, prefix="", release=BRANCH_RELEASE)
    _, cpu = run_timed(branch_deck(where, band, presets), folder, "branches", minutes=15)
    time, columns = read_table(Path(folder) / "branches.txt", BRANCH_COLUMNS)
    found = path_delays(time, columns, where["vdd"])
    found["tap_first"] = found["tap_converter"]
    found["tap_converter"], converter_cpu, found["converter_runs"] = converter(where, band, folder)
    return found, Run("reference branches", preset_cpu + cpu + converter_cpu,
                      "injection_path_s, detector_path_s, tap_converter_s (ring run elapsed time)")


# ---- Trim lines -------------------------------------------------------------

def fine_run_codes(stride=FINE_STRIDE):
    return sorted(set(range(0, delay.FINE_CODES, stride)) | {delay.FINE_CODES - 1})


def trim_run_codes(stride=FINE_STRIDE):
    """Each coarse code at fine 0 and the fine codes run at the coarse mid code."""
    codes = [(coarse, 0) for coarse in range(delay.COARSE_CODES)]
    return codes + [(delay.COARSE_MID, fine) for fine in fine_run_codes(stride) if fine]


def trim_shares(runs=2, stride=FINE_STRIDE):
    """The trim codes split over runs, each led by the longest code, whose
    stop time serves the others and which every run measures."""
    longest = (delay.COARSE_CODES - 1, delay.FINE_CODES - 1)
    codes = trim_run_codes(stride)
    return [[longest] + codes[part::runs] for part in range(runs)]


def trim_delays(delays, stride=FINE_STRIDE):
    """Coarse delays, the whole line at fine code 0, and fine delays, the
    delay that the dtc adds over its code 0 at the coarse mid code, so that
    coarse[c] + fine[f] is the line's delay at (c, f). Fine codes that were
    not run are interpolated between those that were."""
    missing = [code for code in trim_run_codes(stride) if code not in delays]
    if missing:
        raise WaveformError(f"no delay for codes {missing[:4]}{' ...' if len(missing) > 4 else ''}")
    coarse = [delays[(code, 0)] for code in range(delay.COARSE_CODES)]
    run = sorted(fine for coarse_code, fine in delays if coarse_code == delay.COARSE_MID)
    line = [delays[(delay.COARSE_MID, fine)] for fine in run]
    if not all(math.isfinite(value) for value in coarse + line):
        raise WaveformError("a trim delay is not a finite number")
    fine = np.interp(range(delay.FINE_CODES), run, line) - delays[(delay.COARSE_MID, 0)]
    return tuple(coarse), tuple(float(value) for value in fine)


def trim_share(where, codes, folder, part):
    found, cpu = delay.run_share(where, codes, Path(folder) / f"delay_{part}", f"delay_{part}", TRIM_STEP_PS)
    return found, Run(f"trim lines, part {part}", cpu, f"{len(codes)} trim codes")


# ---- Pulser window ----------------------------------------------------------

def bench_param(text, name):
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise SimulationError(f"the deck gives no plain value for .param {name}")
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    word = match[1].lower()
    try:
        return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)
    except ValueError:
        raise SimulationError(f".param {name} = {match[1]} is not a number") from None


def expected_edges(text, span=PULSER_SPAN, windows=PULSER_WINDOWS):
    """Expected ring edges of the windows, from the deck's start and period."""
    start, period = bench_param(text, "t0"), bench_param(text, "T")
    return [start + (window + 1) * span * period for window in range(windows)]


def pulser_deck(where, offsets):
    """The pulser bench's circuit with a window every PULSER_SPAN ring periods,
    one reference offset for each, injection enabled throughout, and its own
    short calibration run."""
    if len(offsets) != PULSER_WINDOWS:
        raise ValueError(f"{len(offsets)} offsets for {PULSER_WINDOWS} windows")
    text = bench_text("pulser.sp")
    circuit, marker, control = text.partition("\n.control\n")
    calibration, found, _ = control.partition("* ---- Main run")
    if not marker or not found:
        raise SimulationError("the pulser bench has no calibration run ahead of its main run")
    edges = expected_edges(text)
    period = bench_param(text, "T")
    settings = {"span": PULSER_SPAN, "high": f"{PULSER_HIGH:.4g}", "tinj": 1, "thld": 1}
    settings |= {f"o{window + 1}": f"{offset:.6g}" for window, offset in enumerate(offsets)}
    settings["o7"] = 0
    lines = [with_corner(where, set_params(circuit, settings), cells=True), ".control", calibration.rstrip(), "",
             "* ---- Windows", f"tran 1p {edges[-1] + PULSER_READ + 0.1e-9:.6g} 0 4p",
             "let vout = v(out_p) - v(out_n)", "let vsel = v(sel_p) - v(sel_n)", "let vref = v(ref_p) - v(ref_n)"]
    for window, edge in enumerate(edges, 1):
        lines += [f"meas tran te{window} when vout=0 rise=1 from={edge - 0.15e-9:.6g}",
                  f"meas tran tr{window} when vref=0 rise=1 from={edge - 0.4e-9:.6g}",
                  f"meas tran tso{window} when vsel=0 rise=1 from={edge - period:.6g}",
                  f"meas tran ve{window} find v(early) at={edge + PULSER_READ:.6g}",
                  f"meas tran vl{window} find v(late) at={edge + PULSER_READ:.6g}"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def pulser_windows(text, vdd, windows=PULSER_WINDOWS):
    """Reference offset, flags and sel lead of each window from the log."""
    names = [f"{kind}{window}" for window in range(1, windows + 1) for kind in ("te", "tr", "tso", "ve", "vl")]
    found = values(text, names)
    flags = [found[f"{kind}{window}"] for window in range(1, windows + 1) for kind in ("ve", "vl")]
    if any(0.2 * vdd < level < 0.8 * vdd for level in flags):
        raise SimulationError("a window flag had not settled to a logic level when it was read")
    result = []
    for window in range(1, windows + 1):
        edge = found[f"te{window}"]
        result.append({"offset": found[f"tr{window}"] - edge,
                       "early": found[f"ve{window}"] > vdd / 2,
                       "late": found[f"vl{window}"] > vdd / 2,
                       "lead": edge - found[f"tso{window}"]})
    return result


def bracket(probes, quiet_end=QUIET_END, fired_end=FIRED_END):
    """From (distance, fired) probes of one flag, the largest quiet and the
    smallest firing distance from the expected edge, each with whether a probe
    showed it. Where no probe did, the design bound stands in. A flag that
    fires nearer than it stays quiet raises."""
    quiet = [distance for distance, fired in probes if not fired]
    fired = [distance for distance, fired in probes if fired]
    if quiet and fired and max(quiet) >= min(fired):
        raise SimulationError(f"the flag fires at {min(fired) * 1e12:.1f} ps but not at {max(quiet) * 1e12:.1f} ps")
    return (max(quiet) if quiet else quiet_end, bool(quiet)), (min(fired) if fired else fired_end, bool(fired))


def next_distances(probes, count=PULSER_PROBES):
    """Distances to try next: evenly inside the bracket, with a design bound
    that no probe has shown taken as one of them."""
    (low, low_seen), (high, high_seen) = bracket(probes)
    if low_seen and high_seen:
        return list(np.linspace(low, high, count + 2)[1:-1])
    if not low_seen and not high_seen:
        return list(np.linspace(low, high, count))
    if not low_seen:
        return [low] + list(np.linspace(low, high, count + 1)[1:-1])
    return list(np.linspace(low, high, count + 1)[1:-1]) + [high]


def threshold(probes):
    """Middle of the final bracket. Both of its ends must have been shown."""
    (low, low_seen), (high, high_seen) = bracket(probes)
    if not (low_seen and high_seen):
        raise SimulationError(f"the flag's threshold is not bracketed by the runs ({low * 1e12:.1f} to "
                              f"{high * 1e12:.1f} ps, quiet end {'shown' if low_seen else 'not shown'}, "
                              f"firing end {'shown' if high_seen else 'not shown'})")
    return (low + high) / 2


def first_distances(guess, count=PULSER_PROBES, spacing=PULSER_SPACING):
    """Evenly spaced distances centred on a guess."""
    return [guess + (index - (count - 1) / 2) * spacing for index in range(count)]


def narrow(probes, width=PULSER_WIDTH):
    """Whether both ends of the flag's bracket were shown, no wider than width."""
    (low, low_seen), (high, high_seen) = bracket(probes)
    return low_seen and high_seen and high - low <= width


def pulser_window(where, folder, stages=PULSER_STAGES):
    """Early and late thresholds as distances from the expected edge, and the
    sel lead. The first run probes around the corner's guess, or the design
    range without one, and each further run narrows each flag's bracket until
    both are narrow. Distances are the measured offsets of the reference
    edges, not the asked ones."""
    guess = PULSER_GUESS.get(where.get("name", ""))
    early, late, leads, runs = [], [], [], []
    for stage in range(stages):
        if stage:
            asked_early, asked_late = next_distances(early), next_distances(late)
        elif guess:
            asked_early, asked_late = first_distances(guess[0]), first_distances(guess[1])
        else:
            asked_early = asked_late = list(np.linspace(50e-12, 90e-12, PULSER_PROBES))
        offsets = [value for pair in zip([-distance for distance in asked_early], asked_late) for value in pair]
        text, cpu = run_timed(pulser_deck(where, offsets), Path(folder) / f"stage{stage}", "pulser", minutes=15)
        windows = pulser_windows(text, where["vdd"])
        for index, window in enumerate(windows):
            if index % 2:
                late.append((window["offset"], window["late"]))
            else:
                early.append((-window["offset"], window["early"]))
            leads.append(window["lead"])
        runs.append(Run(f"pulser, stage {stage}", cpu, "early_threshold_s, late_threshold_s, window_lead_s"))
        if narrow(early) and narrow(late):
            break
    return (threshold(early), threshold(late), float(np.mean(leads))), runs


# ---- All blocks -------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_parameters(where, folder, workers=3, offsets_only=False):
    """Every block figure of the phase-domain model at the corner, from at most
    workers ngspice processes at once. With offsets_only the ring runs on the
    band nearest 3.2 GHz alone, which is all that the calibrated offset needs.

    The result carries cpu_s, the CPU seconds of its ngspice processes, runs,
    one Run for each process, and sources, the run or budget behind each
    field.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = child_cpu()
    name = where.get("name", "")
    bands = ring_bands(name)
    centres = centre_bands(name)
    guessed = min(bands, key=lambda band: abs(math.log(ring.guess(band, ring.FINE_CODES // 2, name) / TAP_TARGET)))
    if offsets_only:
        bands, centres = [guessed], {guessed}

    with ThreadPoolExecutor(workers) as pool:
        pulser = pool.submit(pulser_window, where, folder / "pulser")
        sweeps = {band: [pool.submit(ring_band, where, band, folder / "ring",
                                     RING_CODES if band in centres else END_CODES)] for band in bands}
        parts = trim_shares(2)
        trims = [pool.submit(trim_share, where, parts[part], folder / "trim", part) for part in range(2)]
        paths = pool.submit(branches, where, guessed, folder / "branches")
        offset = pool.submit(detector, where, folder / "bbpd")
        dac = pool.submit(dac_filter, where, folder / "dac")

        # a measured nearest band run at its ends gets its mid code, and its
        # neighbours that were not run get their ends
        for _ in range(3):
            rows = band_rows(sweeps)
            if offsets_only:
                table = {band: [row["frequency"] for row in row_codes.values()] for band, row_codes in rows.items()}
                break
            table = completed_rows({band: [row["frequency"] for row in row_codes.values()]
                                    for band, row_codes in rows.items()})
            full = {band for band in rows if len(rows[band]) == len(RING_CODES)}
            short = {nearest_band(table, target) for target in TARGETS} - full
            extra = missing_neighbours(table)
            if not short and not extra:
                break
            for band in sorted(short):
                sweeps[band].append(pool.submit(ring_band, where, band, folder / "ring" / "middle", (RING_CODES[1],)))
            for band in extra:
                sweeps[band] = [pool.submit(ring_band, where, band, folder / "ring", END_CODES)]
        else:
            raise SimulationError("the ring table did not settle on a nearest band for each target in three passes")
        filled = sorted(band for band in rows if len(rows[band]) != len(RING_CODES))

        # tap and multiplexer at the measured band nearest 3.2 GHz, mid code
        tap_band = guessed if offsets_only else nearest_band(table, TAP_TARGET)
        closed = rows[tap_band][RING_CODES[1]]
        held = pool.submit(tap_runs, where, tap_band, closed, folder / "ring")

        found = [trim.result() for trim in trims]
        coarse, fine = trim_delays(delay.merge([result for result, _ in found]))
        (early, late, lead), pulser_runs = pulser.result()
        paths, paths_run = paths.result()
        detector_offset_s, offset_run = offset.result()
        filter_tau, dac_run = dac.result()
        held, held_run = held.result()

    fast_tau_s, fast_source, fast_kick, settle_run = fast_settle(where, filter_tau, folder / "dac")

    runs = [future.result()[1] for band in sorted(sweeps) for future in sweeps[band]]
    runs += [held_run, paths_run, offset_run, dac_run] + ([settle_run] if settle_run else [])
    runs += [run for _, run in found] + pulser_runs
    parameters = Parameters(
        corner=name,
        ring_codes=RING_CODES,
        ring_table={band: table[band] for band in sorted(table)},
        fine_codes=ring.FINE_CODES,
        filter_tau_s=filter_tau,
        fast_tau_s=fast_tau_s,
        fast_source=fast_source,
        tap_delay_open_s=held["stage_delay"],
        tap_delay_closed_s=closed["stage_delay"],
        mux_skew_s=held["mux_delay"] - closed["mux_delay"],
        tap_converter_s=paths["tap_converter"],
        injection_path_s=paths["injection"],
        detector_path_s=paths["detector"],
        detector_offset_s=detector_offset_s,
        detector_noise_s=DETECTOR_NOISE,
        coarse_delays_s=coarse,
        fine_delays_s=fine,
        early_threshold_s=early,
        late_threshold_s=late,
        window_lead_s=lead,
    )
    parameters.cpu_s = child_cpu() - started
    parameters.runs = runs
    parameters.tap_first_s = paths["tap_first"]
    parameters.fast_kick_lsb = fast_kick
    pulser_source = (f"pulser bench circuit, {len(pulser_runs)} run{'s' if len(pulser_runs) > 1 else ''} of "
                     f"{PULSER_WINDOWS} windows, bracket "
                     f"{PULSER_WIDTH * 1e12:g} ps or narrower (within {PULSER_WIDTH / 2 * 1e12:g} ps); other probe "
                     "sequences gave thresholds up to 7 ps apart at tt and fast")
    parameters.sources = {
        "ring_table": (f"ring decks with their tune_dac, {RING_CYCLES[0]} cycle skipped and {RING_CYCLES[1]} measured; "
                       f"bands {sorted(set(table) - set(filled))} at fine codes {RING_CODES}, bands {filled} at "
                       f"{END_CODES} with the mid code from the shape of the band beside; within 0.28 % of "
                       "runs at every code over two skipped and three measured cycles"),
        "filter_tau_s": "tune_dac bench, filter corner at mid code, single pole",
        "fast_tau_s": fast_source,
        "tap_delay_closed_s": (f"ring deck, band {tap_band}, fine {closed['code']}, last stage running free over the "
                               "ring table's cycles (within 0.05 ps of two skipped and three measured)"),
        "tap_delay_open_s": f"ring deck, band {tap_band}, fine {closed['code']}, sel held open, ref at the ring's period",
        "mux_skew_s": (f"band {tap_band}: ref to multiplexer output with sel open, less out to it running free "
                       "(within 0.04 ps of the closed run at two skipped and three measured cycles)"),
        "injection_path_s": (f"reference branches deck (ring band {guessed} as load), refbuf output to ref_p - ref_n "
                             f"at mid trim, presets released at {BRANCH_RELEASE * 1e9:g} ns (within 0.3 ps)"),
        "detector_path_s": (f"reference branches deck, refbuf output to det_clk through the replica, presets "
                            f"released at {BRANCH_RELEASE * 1e9:g} ns (within 0.3 ps, and 0.19 ps against the "
                            "injection path)"),
        "tap_converter_s": (f"ring deck with the tap's cml2cmos and a bbpd load in place of its input pair, band "
                            f"{guessed} running free, rising out to the converter output, interpolated to "
                            f"{TAP_TARGET / 1e9:g} GHz between runs {paths['converter_runs']} (fine code: GHz); it "
                            "moved by 0.08 ps from 50 to 200 steps a cycle at slow, and by 2.4 ps for each percent "
                            "of ring frequency there. The branches deck's single edge after the ring stood still "
                            f"gave {paths['tap_first'] * 1e12:.1f} ps"),
        "detector_offset_s": ("bbpd bench offset search on a 10 ps sweep with five bisections (within 0.16 ps), "
                              "negated to a delay of the ring edge"),
        "detector_noise_s": "not measured: the architecture's bbpd limit of 0.3 ps rms stands in",
        "coarse_delays_s": "delay bench deck, dcdl and dtc at each coarse code and fine 0",
        "fine_delays_s": (f"delay bench deck, at coarse 8 less its delay at fine 0, run at every {FINE_STRIDE}th "
                          "code and the top one, the codes between interpolated (within 0.02 ps)"),
        "early_threshold_s": pulser_source,
        "late_threshold_s": pulser_source,
        "window_lead_s": "pulser bench circuit, mean sel opening before the expected edge over every window",
    }
    return parameters
