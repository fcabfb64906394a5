# -----------------------------------------------------------------------------
# noise.py    jitter sources from sensitivities and device noise
# -----------------------------------------------------------------------------

import json
import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ring
from .delay import COARSE_MID, FINE_MID, coarse_code, fine_code
from .model.parameters import Noise
from .spice import NUMBER, SimulationError, prepare, run_timed, values
from .waveform import WaveformError, crossings, read_table

TARGET          = 3.2e9
RATIO           = 32
REF_PERIOD      = 10e-9
BAND            = (10e3, 50e6)
STEPS_PER_CYCLE = 200

# Ring kicks. A kick is a 10 ps trapezoid, and two ring periods let the
# amplitude settle before the next one.
KICK_RISE       = 3e-12
KICK_FLAT       = 4e-12
OUTPUT_CHARGE   = 2e-15
TAIL_CHARGE     = 5e-15
OUTPUT_KICKS    = 20
TAIL_KICKS      = 8
KICK_SPACING    = 2
WARMUP          = 2e-9
STAGES          = 4            # three delay stages and the multiplexer, taken as a fourth
PHASES          = 8            # bias points over one ring period for .noise
HOLD_INDUCTANCE = 100          # H, holds a node at DC and leaves it free in the noise band
HELD            = 1e-3         # ohm, hold resistor of a held node
RELEASED        = 1e12         # ohm, hold resistor of a released node
SPECTRUM        = (1e3, 50e9)  # .noise sweep; its top reads the node capacitance
FIT             = (10e3, 1e9)  # white and flicker fit of a noise current

# Injection branch
PAD_EDGE        = 250e-12
REF_HIGH        = 4.75e-9
CHAIN_STOP      = 2.8e-9
CHAIN_STEP      = 1e-12
CODE_SPAN       = 16           # fine codes either side of the lock point for the vtune gain

SOURCE          = "estimate from simulated sensitivities and device noise"
SCHEMATIC_RING  = Path(__file__).resolve().parent.parent / "circuits" / "mring.sp"


class NoiseError(ValueError):
    """A noise measurement whose input is missing, garbled or out of its range."""


# ---- Integration ------------------------------------------------------------

def integrate(freq, density, low, high):
    """Integral of a one-sided density over low..high, each segment taken as a
    power law between its points, so that flat and 1/f densities come out exact."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != density.shape:
        raise NoiseError("a density needs two points or more, one value at each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must rise and every value be finite")
    if np.any(freq <= 0) or np.any(density < 0):
        raise NoiseError("a frequency or a density is not positive")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or not low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz outside the swept {freq[0]:g} to {freq[-1]:g} Hz")
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], density[:-1], density[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        power = math.log(s2 / s1) / math.log(f2 / f1) if s1 > 0 and s2 > 0 else math.inf
        if abs(power) > 20:
            # a zero or a steep notch: a straight line is safer than a power law
            at_a = s1 + (s2 - s1) * (a - f1) / (f2 - f1)
            at_b = s1 + (s2 - s1) * (b - f1) / (f2 - f1)
            total += (at_a + at_b) / 2 * (b - a)
        elif abs(power + 1) < 1e-9:
            total += s1 * f1 * math.log(b / a)
        else:
            total += s1 * f1 / (power + 1) * ((b / f1) ** (power + 1) - (a / f1) ** (power + 1))
    return total


def sampled_variance(freq, density, band=BAND):
    """Variance in the band of a noise sampled once a reference period.

    The part above the band folds into 0 to half the sampling rate, evenly for
    a white density, so its share below the band's low edge is dropped.
    """
    low, high = band
    inside = integrate(freq, density, low, high)
    above = integrate(freq, density, high, freq[-1]) if freq[-1] > high else 0.0
    return inside + above * (1 - low / high)


def walk_density(freq, rate_density, ref_period=REF_PERIOD):
    """Density of the timing walk accumulated over one reference period from a
    density of the relative frequency error (1/Hz): T_ref^2 sinc^2(pi f T_ref) times it."""
    freq = np.asarray(freq, dtype=float)
    return ref_period ** 2 * np.sinc(freq * ref_period) ** 2 * np.asarray(rate_density, dtype=float)


# ---- Flicker and white parts ------------------------------------------------

def split_density(freq, density, band=FIT):
    """White level A and flicker coefficient B of a density A + B/f, fitted by
    least squares on relative error over the fitting range."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise NoiseError("fewer than three points of the density lie in the band")
    f, s = freq[inside], density[inside]
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise NoiseError("a density in the band is not a positive number")
    matrix = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


# ---- Impulse sensitivity ----------------------------------------------------

def kick_phases(edges, kick_times):
    """Phase in 0..1 of each kick within the free-running period that holds it,
    counted from the rising edge before it."""
    edges = np.asarray(edges, dtype=float)
    result = []
    for time in kick_times:
        index = np.searchsorted(edges, time) - 1
        if index < 0 or index + 1 >= edges.size:
            raise NoiseError(f"kick at {time * 1e9:.4g} ns lies outside the free-running edges")
        result.append((time - edges[index]) / (edges[index + 1] - edges[index]))
    return np.array(result)


def kick_shifts(kicked, free, kick_times, period):
    """Steady edge shift caused by each kick, in s, later edges positive.

    Each shift is the mean lag of the kicked run's edges over the free run's in
    the last period before the next kick (or before the end), less that before
    the kick itself.
    """
    kicked = np.asarray(kicked, dtype=float)
    free = np.asarray(free, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if kicked.size != free.size or kicked.size < 3:
        raise NoiseError(f"{kicked.size} kicked edges against {free.size} free-running ones")
    lag = kicked - free
    if np.any(np.abs(lag) > period / 4):
        raise NoiseError("an edge moved by more than a quarter period: kick too large or an edge lost")
    if np.any(np.diff(kick_times) <= period):
        raise NoiseError("kicks closer than one period")
    ends = list(kick_times) + [free[-1] + period / 2]
    levels = []
    for end in ends:
        window = (free < end) & (free >= end - period)
        if not np.any(window):
            raise NoiseError(f"no edge in the period before {end * 1e9:.4g} ns")
        levels.append(float(np.mean(lag[window])))
    return np.diff(levels)


def paired_edges(kicked, free, stop, period):
    """Edges of the kicked and free runs before stop, one kicked edge for each
    free one. A kicked edge lags its free edge by less than a quarter period,
    so free edges within that of stop are left out, and the kicked run keeps
    as many edges as the free one."""
    kicked = np.asarray(kicked, dtype=float)
    free = np.asarray(free, dtype=float)
    free = free[free < stop - period / 4]
    kicked = kicked[kicked < stop]
    if kicked.size < free.size:
        raise NoiseError(f"{kicked.size} kicked edges against {free.size} free-running ones")
    return kicked[:free.size], free


def sensitivity(phases, shifts, charge, period):
    """Edge shift per unit charge, h = dt/dq in s/C, ordered by phase, with its
    normalised form Gamma / q_max = -2 pi h / T in rad/C and their averages."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.size < 4:
        raise NoiseError("a sensitivity needs four kicks or more, one shift each")
    if np.any((phases < 0) | (phases >= 1)) or charge == 0 or period <= 0:
        raise NoiseError("phase outside 0..1, or no charge or period")
    order = np.argsort(phases)
    h = shifts[order] / charge
    gamma = -2 * np.pi * h / period
    return {
        "phase":           phases[order],
        "h":               h,
        "gamma_per_c":     gamma,
        "gamma_rms_per_c": float(np.sqrt(periodic_mean(phases[order], gamma ** 2))),
        "gamma_dc_per_c":  float(periodic_mean(phases[order], gamma)),
        "period":          float(period),
    }


def periodic_mean(phases, samples):
    """Mean over one period of samples taken at phases 0..1, by the trapezoid
    rule round the circle."""
    phases = np.asarray(phases, dtype=float)
    samples = np.asarray(samples, dtype=float)
    closed = np.append(phases, phases[0] + 1)
    looped = np.append(samples, samples[0])
    return float(np.sum((looped[1:] + looped[:-1]) / 2 * np.diff(closed)) / (closed[-1] - closed[0]))


def at_phases(phases, known_phases, known):
    """Periodic linear interpolation of values known at some phases."""
    order = np.argsort(known_phases)
    return np.interp(phases, np.asarray(known_phases)[order], np.asarray(known)[order], period=1.0)


def white_jitter(isf, noise_phases, white, periods):
    """Timing jitter accumulated over a number of periods from a white current
    density that depends on phase (one-sided, A^2/Hz): variance
    periods * T * mean(h^2 S / 2), with T from the sensitivity's own period."""
    period = isf["period"]
    weight = isf["h"] ** 2 * at_phases(isf["phase"], noise_phases, white) / 2
    return math.sqrt(periods * period * periodic_mean(isf["phase"], weight))


def flicker_rate(isf, noise_phases, flicker):
    """Relative frequency error of the ring from a flicker current of density
    B(t)/f at the kicked node, in 1/sqrt(Hz) at 1 Hz: the mean of h(t) sqrt(B(t))
    over the period, since the edges drift by h i dt."""
    scaled = isf["h"] * np.sqrt(at_phases(isf["phase"], noise_phases, flicker))
    return periodic_mean(isf["phase"], scaled)


def flicker_jitter(rate, band=BAND, ref_period=REF_PERIOD):
    """Rms timing walk in the band over one reference period from a relative
    frequency error of density rate^2 / f."""
    freq = np.geomspace(band[0], band[1], 400)
    return math.sqrt(integrate(freq, walk_density(freq, rate ** 2 / freq, ref_period), *band))


# ---- Edge noise -------------------------------------------------------------

def edge_jitter(white, flicker, window, capacitance, slope, band=BAND):
    """Rms timing noise of one edge a reference period at one node.

    The node's noise current (white A^2/Hz and flicker coefficient B in A^2,
    one-sided) is integrated over the window in which the edge builds up, and
    the charge is divided by the node's charging current C dV/dt. The white
    part folds into the band once a reference period; the flicker part stays
    below the band's top.
    """
    if not (window > 0 and capacitance > 0 and slope != 0 and math.isfinite(slope)):
        raise NoiseError("edge jitter needs a positive window and capacitance and a finite slope")
    low, high = band
    freq = np.geomspace(low, high, 400)
    charge = white * window / 2 * (1 - low / high)
    charge += integrate(freq, window ** 2 * np.sinc(freq * window) ** 2 * flicker / freq, low, high)
    return math.sqrt(charge) / (capacitance * abs(slope))


def node_capacitance(freq, impedance):
    """Capacitance of a node from its impedance magnitude at the top of a sweep."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if freq.size < 2 or impedance[-1] <= 0 or not impedance[-1] < impedance[0]:
        raise NoiseError("node impedance does not fall with frequency: no capacitance to read")
    return 1 / (2 * np.pi * freq[-1] * impedance[-1])


def edge_timing(time, value, level, after=0.0, departure=0.1):
    """Slope (V/s) and time of the first crossing of level after a time, either
    way, and the window since the wave left its rail, taken where it passed the
    given fraction of its whole range."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    found = []
    for rising in (True, False):
        try:
            edges = crossings(time, value, level, rising=rising)
        except WaveformError:
            continue
        edges = edges[edges > after]
        if edges.size:
            found.append((float(edges[0]), rising))
    if not found:
        raise NoiseError(f"no crossing of {level:g} V after {after * 1e9:.4g} ns")
    when, rising = min(found)
    low, high = float(np.min(value)), float(np.max(value))
    start = low + departure * (high - low) if rising else high - departure * (high - low)
    left = crossings(time, value, start, rising=rising)
    left = left[left < when]
    if not left.size:
        raise NoiseError(f"the edge at {when * 1e9:.4g} ns never left its rail before its crossing")
    index = int(np.clip(np.searchsorted(time, when), 1, time.size - 1))
    slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    return slope, when, when - left[-1]


# ---- Logs -------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and the two density columns of a wrdata file of a noise run."""
    try:
        time, columns = read_table(path, ["inoise_spectrum", "onoise_spectrum"])
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    return time, columns["inoise_spectrum"] ** 2, columns["onoise_spectrum"] ** 2


# ---- Ring decks -------------------------------------------------------------

def band_bits(band):
    return " ".join("vring" if band >> bit & 1 else "0" for bit in range(4))


def kick_schedule(period, start=WARMUP):
    """(group, centre time) of every kick: each group spreads its kicks over one
    ring period, and kicks stand at least KICK_SPACING periods apart."""
    kicks = []
    time = start
    for group, count in (("output", OUTPUT_KICKS), ("tail", TAIL_KICKS), ("latch", TAIL_KICKS)):
        for index in range(count):
            if kicks:
                time += KICK_SPACING * period + (period / count if index else 0.0)
            kicks.append((group, time))
    return kicks


KICK_SOURCES = {
    "output": ("Ikout",   "ph_n", "ph_p",  OUTPUT_CHARGE),   # into ph_p, out of ph_n
    "tail":   ("Iktail",  "0",    "xd1.e", TAIL_CHARGE),     # into the switching pair's tail
    "latch":  ("Iklatch", "0",    "xd1.f", TAIL_CHARGE),     # into the latch pair's tail
}


# ---- Drawn ring -------------------------------------------------------------
# An extracted mring is one flat subcircuit, in which the stage's tail xd1/e
# is the net xd1_e, and which holds no mring_stage or mring_bank of its own.

def ring_is_flat(where):
    text = Path(where["netlist"]).read_text().lower()
    return ".subckt mring " in text and ".subckt mring_stage " not in text


def ring_node(where, node):
    """An inner node of the ring instance xring, as the netlist names it."""
    return "xring." + (node.replace(".", "_") if ring_is_flat(where) else node)


def ring_source(where):
    return "extracted ring" if ring_is_flat(where) else "schematic"


def schematic_stage():
    """mring_stage and mring_bank from the schematic, for the stage noise deck
    of an extracted ring, which has neither."""
    lines, keep = [], False
    for line in SCHEMATIC_RING.read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and words[1:2] in (["mring_stage"], ["mring_bank"]):
            keep = True
        if keep:
            lines.append(line)
        if keep and words[:1] == [".ends"]:
            keep = False
    if sum(line.lower().startswith(".subckt") for line in lines) != 2:
        raise NoiseError(f"{SCHEMATIC_RING} lacks mring_stage or mring_bank")
    return lines


RING_WAVES = ["v(xring.m_p)", "v(xring.m_n)", "v(ph_p)", "v(ph_n)", "v(xring.q_p)", "v(xring.q_n)"]


def kick_pulse(name, plus, minus, charge, times):
    level = charge / (KICK_RISE + KICK_FLAT)
    points = ["0 0"]
    for centre in times:
        begin = centre - KICK_RISE - KICK_FLAT / 2
        for offset, high in ((0, 0), (KICK_RISE, 1), (KICK_RISE + KICK_FLAT, 1), (2 * KICK_RISE + KICK_FLAT, 0)):
            points.append(f"{begin + offset:.6e} {{kick*{level * high:.6e}}}")
    lines = [f"{name} {plus} {minus} pwl("]
    lines += ["+ " + " ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    lines.append("+ )")
    return lines


def ring_kick_deck(where, band, vtune, kicks, stop, step):
    """The ring with its loads, bias and an ideal vtune, run kicked and then free.

    vtune stands at the DAC's output for the code, so the DAC adds no
    capacitance or recovery to the kick response, and is silent in any case.
    """
    vcc = where["vcc"]
    high, low = vcc, vcc - ring.SWING
    close = ring.SEL_CLOSE + 20e-12
    pulses = []
    for group, (name, plus, minus, charge) in KICK_SOURCES.items():
        times = [time for kind, time in kicks if kind == group]
        minus = minus if group == "output" else ring_node(where, minus)
        pulses += kick_pulse(name, plus, minus, charge, times)
    loads = []
    for index in range(3):
        loads += [f"XQL{index}p vload out_p tl{index} 0 npn13G2 Nx=3",
                  f"XQL{index}n vload out_n tl{index} 0 npn13G2 Nx=3",
                  f"XML{index} tl{index} nbias 0 0 sg13_hv_nmos w=80u l=1u ng=8 "
                  "ad=15.2p as=18.2p pd=83.04u ps=103.6u"]
    settled = f"from={WARMUP / 2:.4e} to={stop:.4e}"
    lines = [
        f"* ring kicks, band {band}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        ".param kick=1",
        "",
        "* supplies, bias and tuning",
        f"Vcc   vcc   0 {vcc:g}",
        f"Vring vring 0 {vcc:g}",
        f"Vload vload 0 {vcc:g}",
        "Xbias nbias vcc 0 bias",
        f"Vtune vtune 0 {vtune:.6g}",
        "",
        "* reference held low, sel closed after the start",
        f"Vrefp refp 0 {low:g}",
        f"Vrefn refn 0 {high:g}",
        f"Vselp selp 0 pwl(0 {high:g} {ring.SEL_CLOSE:g} {high:g} {close:g} {low:g})",
        f"Vseln seln 0 pwl(0 {low:g} {ring.SEL_CLOSE:g} {low:g} {close:g} {high:g})",
        "Rrefp refp ref_p 300",
        "Rrefn refn ref_n 300",
        "Rselp selp sel_p 300",
        "Rseln seln sel_n 300",
        "",
        f"Xring out_p out_n ph_p ph_n ref_p ref_n sel_p sel_n {band_bits(band)} vtune nbias vring 0 mring",
        "",
        "* div23_cml, outbuf and tap cml2cmos inputs on out, pulser input on ph",
        *loads,
        "XQPp vload ph_p tp 0 npn13G2 Nx=2",
        "XQPn vload ph_n tp 0 npn13G2 Nx=2",
        "XMP tp nbias 0 0 sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u",
        "",
        "* charge kicks",
        *pulses,
        "",
        ".options method=trap noopiter",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "let out = v(out_p) - v(out_n)",
        "wrdata kicked.txt out",
        "alterparam kick=0",
        "reset",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "let out = v(out_p) - v(out_n)",
        "wrdata free.txt out " + " ".join(RING_WAVES),
        f"meas tran vinj avg v({ring_node(where, 'vinj')}) {settled}",
        f"meas tran vbias avg v(nbias) {settled}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stage_noise_deck(where, band, levels, points):
    """One delay stage with the next as its load, its inputs held at the ring's
    voltages at each phase and its outputs held there through inductors, so
    that each .noise runs at that bias point and the outputs stay free in the
    noise band. nbias, vtune and vinj are ideal: their noise is a term of its own."""
    vcc = where["vcc"]
    holds = []
    for node in ("ph_p", "ph_n", "q_p", "q_n"):
        holds += [f"Vh_{node} h_{node} 0 0", f"Lh_{node} h_{node} {node} {HOLD_INDUCTANCE}"]
    control = []
    for index, point in enumerate(points):
        control += [f"alter Vm_p dc = {point['v(xring.m_p)']:.6g}",
                    f"alter Vm_n dc = {point['v(xring.m_n)']:.6g}"]
        for node in ("ph_p", "ph_n"):
            control.append(f"alter Vh_{node} dc = {point[f'v({node})']:.6g}")
        for node in ("q_p", "q_n"):
            control.append(f"alter Vh_{node} dc = {point[f'v(xring.{node})']:.6g}")
        for run, (output, source) in enumerate((("v(ph_p,ph_n)", "Iout"), ("v(xd1.e)", "Itail"),
                                                 ("v(xd1.f)", "Ilatch"))):
            control += [f"noise {output} {source} dec 5 {SPECTRUM[0]:g} {SPECTRUM[1]:g}",
                        "setplot previous",
                        f"wrdata {('output', 'tail', 'latch')[run]}{index}.txt inoise_spectrum onoise_spectrum"]
    switches = [f"Vs{bit} s{bit} 0 {0 if band >> bit & 1 else vcc:g}" for bit in range(4)]
    lines = [
        f"* ring stage noise at {len(points)} bias points, band {band}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        *(["", "* stage and bank of the schematic, with the estimated wire load below"] + schematic_stage()
          if ring_is_flat(where) else []),
        "",
        f"Vcc   vcc   0 {vcc:g}",
        f"Vbias nbias 0 {levels['vbias']:.6g}",
        f"Vtune vtune 0 {levels['vtune']:.6g}",
        f"Vinj  vinj  0 {levels['vinj']:.6g}",
        "Vm_p m_p 0 0",
        "Vm_n m_n 0 0",
        *holds,
        "",
        "Xd1 ph_p ph_n m_p m_n vtune vinj nbias vcc 0 mring_stage",
        "Xd2 q_p q_n ph_p ph_n vtune vinj nbias vcc 0 mring_stage",
        "Xbank ph_p ph_n s0 s1 s2 s3 0 mring_bank",
        *switches,
        "XCwp ph_p 0 cparasitic c=5f",
        "XCwn ph_n 0 cparasitic c=5f",
        "",
        "* noise inputs",
        "Iout   ph_n ph_p   dc 0 ac 1",
        "Itail  0    xd1.e  dc 0 ac 1",
        "Ilatch 0    xd1.f  dc 0 ac 1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- DAC decks --------------------------------------------------------------

def dac_deck(where, codes, noise_code=None):
    """bias and tune_dac with the fine code on ideal sources: the operating
    vtune at each code, then .noise at vtune for one code."""
    vcc = where["vcc"]
    control = []
    for index, code in enumerate(codes):
        control += [f"alter Vf{bit} dc = {vcc * (code >> bit & 1):g}" for bit in range(ring.FINE_BITS)]
        control += ["op", f"print v(vtune) > vtune{index}.txt"]
    if noise_code is not None:
        control += [f"alter Vf{bit} dc = {vcc * (noise_code >> bit & 1):g}" for bit in range(ring.FINE_BITS)]
        control += [f"noise v(vtune) Iprobe dec 5 {SPECTRUM[0]:g} {SPECTRUM[1]:g}",
                    "setplot previous",
                    "wrdata dac.txt inoise_spectrum onoise_spectrum"]
    lines = [
        "* bias and tuning DAC",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f"Vcc vcc 0 {vcc:g}",
        "Xbias nbias vcc 0 bias",
        *[f"Vf{bit} f{bit} 0 0" for bit in range(ring.FINE_BITS)],
        "Xdac vtune " + " ".join(f"f{bit}" for bit in range(ring.FINE_BITS)) + " 0 nbias vcc 0 tune_dac",
        "* ring tails on vtune",
        *[f"XMt{index} t{index} vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u"
          for index in range(4)],
        *[f"Vt{index} t{index} 0 1" for index in range(4)],
        "Iprobe 0 vtune dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_printed(path, name):
    """A value written by 'print name > file'."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no file {path}")
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", path.read_text(), re.M | re.I)
    if not match:
        raise NoiseError(f"{path}: no value of {name}")
    return float(match[1])


# ---- Injection branch decks -------------------------------------------------

# Nodes that the reference edge passes in each block, in order. A pair is a
# differential node, crossing at zero.
CHAIN = {
    "refbuf":   ["xrefbuf.stage1", "xrefbuf.stage2", "xrefbuf.stage3", "ref_buf"],
    "dcdl":     ["xdcdl_i.n1", "xdcdl_i.r1", "xdcdl_i.n2", "xdcdl_i.r2", "xdcdl_i.n3", "xdcdl_i.r3",
                 "xdcdl_i.n4", "inj_c"],
    "dtc":      ["xdtc_i.a", "xdtc_i.y", "xdtc_i.z", "inj_f"],
    "cmos2cml": ["xc2c_i.x", ("ref_p", "ref_n")],
}
RELEASED_NODES = ("ref_p", "ref_n")
TRIM_PINS = ["c0", "c1", "c2", "c3", "b0", "b1", "b2", "u0", "u1", "u2", "u3", "u4", "u5", "u6"]


def chain_nodes():
    return [node for block in CHAIN.values() for item in block
            for node in (item if isinstance(item, tuple) else (item,))]


def injection_circuit(where, nbias=None):
    """refbuf from its pad with the logic clock and the detector line on its
    output, the injection dcdl and dtc at mid codes, and cmos2cml into the
    ring's reference pair."""
    vdd, vcc = where["vdd"], where["vcc"]
    trim = dict(zip(TRIM_PINS, coarse_code(COARSE_MID) + fine_code(FINE_MID)))
    return [
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        "",
        "* supplies and bias",
        f"Vdd vdd 0 {vdd:g}",
        f"Vcc vcc 0 {vcc:g}",
        "Xbias nbias vcc 0 bias" if nbias is None else f"Vnbias nbias 0 {nbias:.6g}",
        *[f"V{pin} {pin} 0 {vdd * level:g}" for pin, level in trim.items()],
        "",
        "* reference pad: 250 ps ramp through 50 ohm, ESD pair and 0.94 pF estimated",
        f"Vref ref_src 0 pulse(0 {vdd:g} 1n {PAD_EDGE:g} {PAD_EDGE:g} {REF_HIGH:g} {REF_PERIOD:g})",
        "Rref ref_src pad 50",
        "XDup vdd pad 0 diodevdd_2kv",
        "XDdn vdd pad 0 diodevss_2kv",
        "XCpad pad 0 cparasitic c=0.94p",
        "",
        "Xrefbuf pad ref_buf vdd 0 refbuf",
        "XCw_ref ref_buf 0 cparasitic c=12f",
        "XLp ref_clk ref_buf vdd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u",
        "XLn ref_clk ref_buf 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.14p as=0.14p pd=1.5u ps=1.5u",
        "* first inverter of the detector's dcdl",
        "XLdp det_n1 ref_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "XLdn det_n1 ref_buf 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "Xdcdl_i ref_buf inj_c c0 c1 c2 c3 vdd 0 dcdl",
        "Xdtc_i inj_c inj_f b0 b1 b2 u0 u1 u2 u3 u4 u5 u6 vdd 0 dtc",
        "Xc2c_i inj_f ref_p ref_n nbias vdd vcc 0 cmos2cml",
        "XCw_rp ref_p 0 cparasitic c=8f",
        "XCw_rn ref_n 0 cparasitic c=8f",
        "",
        "* ring multiplexer reference pair",
        "XQl1 cp ref_p el 0 npn13G2 Nx=2",
        "XQl2 cn ref_n el 0 npn13G2 Nx=2",
        "XRl1 vcc cp 0 rppd w=2u l=4.44u",
        "XRl2 vcc cn 0 rppd w=2u l=4.44u",
        "XMl el nbias 0 0 sg13_hv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u",
    ]


def chain_edge_deck(where):
    lines = ["* injection branch, one rising reference edge", *injection_circuit(where), "",
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {CHAIN_STEP:g} {CHAIN_STOP:g} 0 {CHAIN_STEP:g}",
             "wrdata chain.txt v(pad) v(nbias) " + " ".join(f"v({node})" for node in chain_nodes()),
             "rusage all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def chain_noise_deck(where, points):
    """.noise at each node of the chain as the edge crosses it.

    Every node of the chain and the pad are held at their voltages of that
    moment through a resistor and an inductor, which set the operating point,
    and all but the node under test also through a 1 F capacitor, which holds
    them in the noise band too, so that the node under test sees only the
    devices that drive and load it. The CML output pair is released by raising
    its hold resistor while another node is under test, because held at its
    quiet levels it left the operating point without a solution at the slow
    corner. nbias is an ideal
    source at its level in the edge run: with the bias cell and its start-up
    in the deck, some operating points failed at the slow corner.
    """
    nodes = ["pad"] + chain_nodes()
    holds = []
    for index, node in enumerate(nodes):
        holds += [f"Vh{index} h{index} 0 0", f"Rh{index} h{index} l{index} {RELEASED:g}",
                  f"Lh{index} l{index} {node} {HOLD_INDUCTANCE}",
                  f"Ch{index} {node} 0 1", f"Ip{index} 0 {node} dc 0 ac 1"]
    control = []
    for run, (names, levels) in enumerate(points):
        for index, node in enumerate(nodes):
            released = node in RELEASED_NODES and node not in names
            control += [f"alter Vh{index} dc = {levels[node]:.6g}",
                        f"alter Rh{index} = {RELEASED if released else HELD:g}",
                        f"alter Ch{index} = {1e-21 if released or node in names else 1:g}"]
        if len(names) == 1:
            output, source = f"v({names[0]})", f"Ip{nodes.index(names[0])}"
        else:
            output, source = f"v({names[0]},{names[1]})", "Ipair"
        control += [f"noise {output} {source} dec 5 {SPECTRUM[0]:g} {SPECTRUM[1]:g}",
                    "setplot previous",
                    f"wrdata node{run}.txt inoise_spectrum onoise_spectrum"]
    lines = ["* injection branch noise at each crossing", *injection_circuit(where, points[0][1]["nbias"]), "",
             "* holds and noise inputs",
             *holds,
             "Ipair ref_n ref_p dc 0 ac 1",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             *control,
             "rusage all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# ---- Lock point -------------------------------------------------------------

def table_point(params, target=TARGET):
    """Band, fine code, frequency and gain in Hz per LSB where the loop runs.

    The band is the one the band search picks at mid code: the first band
    upward whose frequency reaches the target, or the band below it where
    that one lies nearer. Several bands cover the target, and the DAC term
    scales with the gain at the code, so the nearest table point would pick
    a band the loop never uses."""
    codes = np.array(params.ring_codes, dtype=float)
    rows = {int(band): np.array(row, dtype=float) for band, row in params.ring_table.items()}
    for band, row in rows.items():
        if np.any(np.diff(row) <= 0):
            raise NoiseError(f"band {band}: frequency does not rise with the fine code")
    middle = (codes[0] + codes[-1]) / 2

    bands = sorted(rows)
    at_middle = {band: float(np.interp(middle, codes, rows[band])) for band in bands}
    reaching = [band for band in bands if at_middle[band] >= target]
    band = reaching[0] if reaching else bands[-1]
    below = band - 1
    if reaching and below in rows and target - at_middle[below] < at_middle[band] - target:
        band = below

    row = rows[band]
    code = int(round(np.clip(np.interp(target, row, codes), codes[0], codes[-1])))
    low = min(int(np.searchsorted(codes, code, side="right")) - 1, len(codes) - 2)
    gain = (row[low + 1] - row[low]) / (codes[low + 1] - codes[low])
    hz = row[low] + gain * (code - codes[low])
    return band, code, float(hz), float(gain)


def search_point(where, folder, target=TARGET):
    """Band and fine code from ring runs, as the loop bench finds them."""
    band = ring.pick_band(target, where, folder / "band")
    code, gain = ring.lock_point(band, target, where, folder / "lock")
    hz = ring.measure(where, band, code, folder / "point")["frequency"]
    return band, code, hz, gain


# ---- Measurement ------------------------------------------------------------

def ring_isf(folder, kicks, period_guess):
    """Sensitivities of the three kicked nodes from the kicked and free runs."""
    try:
        time, kicked = read_table(folder / "kicked.txt", ["out"])
        free_time, free = read_table(folder / "free.txt", ["out"] + RING_WAVES)
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    kicked_edges = crossings(time, kicked["out"], 0.0, rising=True)
    free_edges = crossings(free_time, free["out"], 0.0, rising=True)
    settled = free_edges[(free_edges > WARMUP / 2) & (free_edges < kicks[0][1])]
    if settled.size < 3:
        raise NoiseError("fewer than three free-running edges before the first kick")
    period = float(np.mean(np.diff(settled)))
    if abs(period / period_guess - 1) > 0.1:
        raise NoiseError(f"ring ran at {1 / period / 1e9:.4g} GHz, not near {1 / period_guess / 1e9:.4g} GHz")
    stop = min(time[-1], free_time[-1]) - period / 2
    kicked_edges, free_edges = paired_edges(kicked_edges, free_edges, stop, period)
    times = np.array([moment for _, moment in kicks])
    shifts = kick_shifts(kicked_edges, free_edges, times, period)
    phases = kick_phases(free_edges, times)
    result = {}
    for group, (_, _, _, charge) in KICK_SOURCES.items():
        chosen = np.array([kind == group for kind, _ in kicks])
        result[group] = sensitivity(phases[chosen], shifts[chosen], charge, period)

    # bias points over the last whole period before the first kick
    last = settled[-2], settled[-1]
    points = []
    for index in range(PHASES):
        moment = last[0] + index / PHASES * (last[1] - last[0])
        points.append({name: float(np.interp(moment, free_time, free[name])) for name in RING_WAVES})
    differential = free["v(ph_p)"] - free["v(ph_n)"]
    settled_wave = differential[(free_time > last[0]) & (free_time < last[1])]
    amplitude = float(np.max(settled_wave) - np.min(settled_wave)) / 2
    return result, period, points, amplitude


def stage_spectra(folder, kind):
    """White level and flicker coefficient of the noise current at each phase."""
    white, flicker = [], []
    for index in range(PHASES):
        freq, current, _ = read_spectrum(folder / f"{kind}{index}.txt")
        a, b = split_density(freq, current)
        white.append(a)
        flicker.append(b)
    return np.arange(PHASES) / PHASES, np.array(white), np.array(flicker)


def output_capacitance(folder):
    """Differential capacitance of the kicked node, the mean over the phases."""
    found = []
    for index in range(PHASES):
        freq, current, voltage = read_spectrum(folder / f"output{index}.txt")
        found.append(node_capacitance(freq, np.sqrt(voltage / current)))
    return float(np.mean(found))


def ring_term(isf, spectra, ratio=RATIO, stages=STAGES):
    """Accumulated jitter of one reference period from every stage.

    The white part comes from the output node alone, whose noise current holds
    every device of the stage as it reaches the differential output. The
    flicker part adds the tails, whose flicker reaches the output with a sign
    that follows the state and so is averaged away at the output node.
    """
    phases, white, flicker = spectra["output"]
    white_stage = white_jitter(isf["output"], phases, white, ratio)
    flicker_stage = {}
    for kind in isf:
        phases, _, flicker = spectra[kind]
        flicker_stage[kind] = flicker_jitter(flicker_rate(isf[kind], phases, flicker))
    white_total = math.sqrt(stages * white_stage ** 2 * (1 - BAND[0] / BAND[1]))
    flicker_total = math.sqrt(stages * sum(value ** 2 for value in flicker_stage.values()))
    return white_total, flicker_total, white_stage, flicker_stage


def chain_crossings(folder_edge, where):
    """Slope, time and build-up window of each node's crossing in the edge run,
    following the edge down the chain, with every chain level at that moment."""
    try:
        time, waves = read_table(folder_edge / "chain.txt",
                                 ["v(pad)", "v(nbias)"] + [f"v({node})" for node in chain_nodes()])
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    vdd = where["vdd"]
    after = float(edge_timing(time, waves["v(pad)"], vdd / 2)[1])
    crossings_found = []
    for block, items in CHAIN.items():
        for item in items:
            names = item if isinstance(item, tuple) else (item,)
            wave = waves[f"v({names[0]})"] - (waves[f"v({names[1]})"] if len(names) > 1 else 0)
            level = 0.0 if len(names) > 1 else vdd / 2
            slope, when, window = edge_timing(time, wave, level, after)
            levels = {node: float(np.interp(when, time, waves[f"v({node})"]))
                      for node in ["pad", "nbias"] + chain_nodes()}
            crossings_found.append((block, names, slope, when, window, levels))
            after = when
    return crossings_found


def injection_figures(crossings_found, folder_noise):
    """Jitter of each node's crossing from its noise current, by block."""
    blocks = {}
    for run, (block, names, slope, when, window, _) in enumerate(crossings_found):
        freq, current, voltage = read_spectrum(folder_noise / f"node{run}.txt")
        white, flicker = split_density(freq, current)
        capacitance = node_capacitance(freq, np.sqrt(voltage / current))
        jitter = edge_jitter(white, flicker, window, capacitance, slope)
        blocks.setdefault(block, []).append({"node": ",".join(names), "jitter_s": jitter, "slope_v_per_s": slope,
                                             "window_s": window, "capacitance_f": capacitance,
                                             "white_a2_per_hz": white, "flicker_a2": flicker})
    return blocks


def measure_noise(where, folder, params=None, workers=2):
    """Jitter sources at 3.2 GHz at one corner, each as rms s over 10 kHz to
    50 MHz with the runs that gave it.

    Returns a list of Noise terms (ring, injection, dac) that also carries
    cpu_s, the CPU seconds of its ngspice processes, and figures, which are
    written to noise.json in the folder too. A failed run or a waveform or
    spectrum that cannot be read raises SimulationError.
    """
    try:
        return measure(where, prepare(folder), params, workers)
    except (NoiseError, WaveformError, ring.MeasurementError) as error:
        raise SimulationError(f"noise: {error}") from error


def measure(where, folder, params, workers):
    cpu = {}

    # lock point
    if params is not None:
        band, code, hz, gain = table_point(params)
        origin = "the ring table"
    else:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        band, code, hz, gain = search_point(where, folder / "ring")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu["lock_point"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        origin = "ring runs (pick_band, lock_point)"
    if not 0 < code < ring.FINE_CODES - 1:
        raise NoiseError(f"3.2 GHz lies at fine code {code} of band {band}, at the end of its range")
    period = 1 / hz

    # DAC: vtune at the code and either side, and its noise
    span = [max(code - CODE_SPAN, 0), code, min(code + CODE_SPAN, ring.FINE_CODES - 1)]
    _, cpu["dac"] = run_timed(dac_deck(where, span, code), folder / "dac", "dac")
    vtunes = [read_printed(folder / "dac" / f"vtune{index}.txt", "v(vtune)") for index in range(3)]
    volts_per_lsb = (vtunes[2] - vtunes[0]) / (span[2] - span[0])
    if volts_per_lsb == 0:
        raise NoiseError("vtune does not move with the fine code")
    hz_per_volt = gain / volts_per_lsb

    # ring kicks beside the injection branch
    kicks = kick_schedule(period)
    stop = kicks[-1][1] + (KICK_SPACING + 0.5) * period
    step = period / STEPS_PER_CYCLE

    def kicked():
        return run_timed(ring_kick_deck(where, band, vtunes[1], kicks, stop, step), folder / "kicks", "kicks")

    def injection():
        _, edge_cpu = run_timed(chain_edge_deck(where), folder / "chain", "chain")
        found = chain_crossings(folder / "chain", where)
        points = [(names, levels) for _, names, _, _, _, levels in found]
        _, noise_cpu = run_timed(chain_noise_deck(where, points), folder / "chain_noise", "chain_noise")
        return found, edge_cpu, noise_cpu

    with ThreadPoolExecutor(max(1, min(workers, 2))) as pool:
        kick_job = pool.submit(kicked)
        injection_job = pool.submit(injection)
        kick_text, cpu["kicks"] = kick_job.result()
        found, cpu["chain"], cpu["chain_noise"] = injection_job.result()

    # ring stage noise at the cycle's bias points
    printed = values(kick_text, ["vinj", "vbias"])
    isf, ring_period, points, amplitude = ring_isf(folder / "kicks", kicks, period)
    levels = {"vtune": vtunes[1], "vinj": printed["vinj"], "vbias": printed["vbias"]}
    _, cpu["stage_noise"] = run_timed(stage_noise_deck(where, band, levels, points), folder / "stage", "stage")
    spectra = {kind: stage_spectra(folder / "stage", kind) for kind in KICK_SOURCES}
    capacitance = output_capacitance(folder / "stage")
    q_max = capacitance * amplitude
    white, flicker, white_stage, flicker_stage = ring_term(isf, spectra)
    blocks = injection_figures(found, folder / "chain_noise")
    block_rms = {block: math.sqrt(sum(node["jitter_s"] ** 2 for node in nodes)) for block, nodes in blocks.items()}
    injection = math.sqrt(sum(value ** 2 for value in block_rms.values()))

    # DAC and bias noise as a period-length phase walk
    freq, _, vtune_noise = read_spectrum(folder / "dac" / "dac.txt")
    dac = math.sqrt(sampled_variance(freq, walk_density(freq, (hz_per_volt / hz) ** 2 * vtune_noise)))
    dac_white, dac_flicker = split_density(freq, vtune_noise, BAND)
    walk = walk_density(freq, (hz_per_volt / hz) ** 2 * vtune_noise)
    dac_above = math.sqrt(sampled_variance(freq, walk, (1e6, BAND[1])))

    cpu_s = sum(cpu.values())
    corner_name = where.get("name", "")
    run_name = f"noise run at {corner_name}, band {band}, fine {code} ({origin}), {1 / ring_period / 1e9:.4g} GHz"
    output = isf["output"]
    terms = NoiseTerms([
        Noise("ring", math.hypot(white, flicker),
              f"{SOURCE}, {ring_source(where)}; {run_name}. Ring jitter accumulated over {RATIO} free-running periods, last edge "
              f"before injection: white {white * 1e12:.3g} ps from the output node's sensitivity "
              f"({OUTPUT_KICKS} kicks of {KICK_SOURCES['output'][3] * 1e15:g} fC into ph; Gamma_rms "
              f"{output['gamma_rms_per_c'] * q_max:.3g}, Gamma_dc {output['gamma_dc_per_c'] * q_max:.3g} with q_max "
              f"{q_max * 1e15:.3g} fC, {capacitance * 1e15:.3g} fF times {amplitude * 1e3:.3g} mV) "
              f"and .noise of the first delay stage at {PHASES} bias points of the cycle; flicker "
              f"{flicker * 1e12:.3g} ps from the output node and both tails ({TAIL_KICKS} kicks of "
              f"{KICK_SOURCES['tail'][3] * 1e15:g} fC each); {STAGES} stages taken alike, the multiplexer as a "
              "delay stage"),
        Noise("injection", injection,
              f"{SOURCE}, schematic; {run_name}. Injection branch at mid codes (coarse {COARSE_MID}, fine {FINE_MID}), "
              "per rising reference edge: noise current of each node from .noise at its crossing with "
              "the chain held at that moment, integrated over the edge's build-up and divided by C dV/dt; "
              + ", ".join(f"{block} {value * 1e12:.3g} ps" for block, value in block_rms.items())),
        Noise("dac", dac,
              f"{SOURCE}, schematic DAC into the {ring_source(where)}; {run_name}. .noise at vtune of tune_dac with its filter, fed by bias, at fine {code}, "
              f"times the ring's {abs(hz_per_volt) / 1e9:.3g} GHz/V ({gain / 1e6:.3g} MHz per LSB over "
              f"{volts_per_lsb * 1e3:.3g} mV per LSB), as a phase walk over one reference period"),
    ])
    terms.cpu_s = cpu_s
    terms.figures = {
        "corner": corner_name, "band": band, "fine": code, "frequency_hz": 1 / ring_period,
        "lock_point_from": origin, "gain_hz_per_lsb": gain, "vtune_v": vtunes, "hz_per_volt": hz_per_volt,
        "terms_s": {term.name: term.rms_s for term in terms},
        "ring_white_s": white, "ring_flicker_s": flicker,
        "ring_white_stage_s": white_stage, "ring_flicker_stage_s": flicker_stage,
        "output_capacitance_f": capacitance, "output_amplitude_v": amplitude, "q_max_c": q_max,
        "isf": {kind: {"phase": value["phase"].tolist(), "h_s_per_c": value["h"].tolist(),
                       "gamma_rms_per_c": value["gamma_rms_per_c"], "gamma_dc_per_c": value["gamma_dc_per_c"]}
                for kind, value in isf.items()},
        "stage_noise": {kind: {"white_a2_per_hz": value[1].tolist(), "flicker_a2": value[2].tolist()}
                        for kind, value in spectra.items()},
        "injection_blocks_s": block_rms, "injection_nodes": blocks,
        "dac_vtune_white_v2_per_hz": dac_white, "dac_vtune_flicker_v2": dac_flicker,
        "dac_walk_above_1mhz_s": dac_above,
        "dac_vtune_spectrum": {"freq_hz": freq.tolist(), "v2_per_hz": vtune_noise.tolist()},
        "cpu_s": cpu, "cpu_total_s": cpu_s,
    }
    (folder / "noise.json").write_text(json.dumps(terms.figures, indent=1))
    return terms


class NoiseTerms(list):
    """The Noise terms of one corner, with the CPU seconds and the figures behind them."""
    cpu_s = 0.0
    figures = None
