# -----------------------------------------------------------------------------
# delay.py    edge timing and delay-line step figures
# -----------------------------------------------------------------------------

import math

import numpy as np

from khoris import spice
from khoris.waveform import WaveformError, crossings, read_table

COARSE_CODES = 16
FINE_CODES = 64
COARSE_MID = 8
FINE_MID = 32

PERIOD_NS = 10.0
FIRST_NS  = 3.0
MARGIN_NS = 0.2
STEP_PS   = 2
SIGNALS   = ["v(start)", "v(stop)"]


# ---- Edge timing -------------------------------------------------------------

def first_crossing(time, value, level, rising=True, after=-math.inf):
    """The first crossing after a given time. Raises when there is none."""
    found = crossings(time, value, level, rising)
    found = found[found > after]
    if len(found) == 0:
        direction = "rising" if rising else "falling"
        raise WaveformError(f"no {direction} crossing of {level:g} after {after:g} s")
    return float(found[0])


def edge_delay(time, start, stop, level, rising=True):
    """Delay from the first edge of start to the next edge of stop in the same
    direction, both taken at level."""
    begin = first_crossing(time, start, level, rising)
    return first_crossing(time, stop, level, rising, after=begin) - begin


# ---- Bench deck --------------------------------------------------------------

BENCH = """\
* ---- Supplies ----------------------------------------------------------------
Vdd    vdd    0      {{vdd}}

* ---- Reference edge through a refbuf-sized stage -----------------------------
Vref   src    0      pulse(0 {{vdd}} 0.1n 40p 40p {half}n {period}n)
Rsrc   src    s      50
XMr1   r      s      0      0      sg13_lv_nmos w=1u  l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMr2   r      s      vdd    vdd    sg13_lv_pmos w=2u  l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMr3   start  r      0      0      sg13_lv_nmos w=2u  l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMr4   start  r      vdd    vdd    sg13_lv_pmos w=4u  l=0.13u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* ---- Trim code, driven like logic outputs ------------------------------------
{codes}
* ---- Delay lines -------------------------------------------------------------
Xdcdl  start  mid    c0 c1 c2 c3 vdd 0 dcdl
Xdtc   mid    stop   b0 b1 b2 u0 u1 u2 u3 u4 u5 u6 vdd 0 dtc

* ---- Load: cmos2cml input stage ----------------------------------------------
* The switch pair stands on fixed tail and drain levels, so the gates load
* the dtc as they do in the converter.
XMl1   x      stop   0      0      sg13_lv_nmos w=3u  l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMl2   x      stop   vdd    vdd    sg13_lv_pmos w=6u  l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
XMl3   drain  stop   tail   0      sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMl4   drain  x      tail   0      sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Vtail  tail   0      0.45
Vdrain drain  0      0.9
"""

CODE_PINS = ["c0", "c1", "c2", "c3", "b0", "b1", "b2", "u0", "u1", "u2", "u3", "u4", "u5", "u6"]


def levels(coarse, fine):
    return dict(zip(CODE_PINS, coarse_code(coarse) + fine_code(fine)))


def deck(place, codes, name, step_ps=STEP_PS):
    sources = "".join(f"V{pin:<5} {pin}_s  0      0\nR{pin:<5} {pin}_s  {pin:<6} 1k\n" for pin in CODE_PINS)
    lines = [f"* {name}: dcdl and dtc at {len(codes)} trim codes",
             f".include {place['header']}",
             f".include {place['netlist']}",
             BENCH.format(codes=sources, half=PERIOD_NS / 2 - 0.04, period=PERIOD_NS),
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    # Only the first rising edge after the operating point is timed. A second
    # edge one period later came within 1 fs of it at tt, slow and fast.
    # The first code is the longest, and its output edge sets the stop time
    # of the runs that follow.
    for index, (coarse, fine) in enumerate(codes):
        for pin, level in levels(coarse, fine).items():
            lines.append(f"alter V{pin} dc={level * place['vdd']:g}")
        stop = f"{FIRST_NS}n" if index == 0 else "$stop"
        lines += [f"tran 1p {stop} 0 {step_ps}p",
                  f"wrdata {wave_name(coarse, fine)} {' '.join(SIGNALS)}"]
        if index == 0:
            lines += [f"meas tran tlast when v(stop)={place['vdd'] / 2:g} rise=1",
                      f"let tend = tlast + {MARGIN_NS}e-9",
                      "set stop = $&tend"]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wave_name(coarse, fine):
    return f"code_{coarse:02d}_{fine:02d}.txt"


def read_delays(folder, codes, supply):
    found = {}
    for coarse, fine in codes:
        path = folder / wave_name(coarse, fine)
        time, columns = read_table(path, SIGNALS)
        found[(coarse, fine)] = edge_delay(time, columns["v(start)"], columns["v(stop)"], supply / 2)
    return found


def shares(runs):
    """Trim codes split over runs, the longest code first in each, so that
    its stop time serves the others and every run measures it."""
    codes = trim_codes()
    longest = (COARSE_CODES - 1, FINE_CODES - 1)
    codes.remove(longest)
    return [[longest] + codes[part::runs] for part in range(runs)]


def run_share(place, codes, folder, name, step_ps=STEP_PS):
    """One ngspice process over some trim codes, at a largest time step of
    step_ps: the delay at each and the CPU seconds of the process."""
    folder = spice.prepare(folder)
    for old in folder.glob("code_*.txt"):
        old.unlink()
    _, cpu = spice.run_timed(deck(place, codes, name, step_ps), folder, name, minutes=20)
    return read_delays(folder, codes, place["vdd"]), cpu


def merge(results):
    """Delays of every share in one mapping. Every run holds the same netlist
    and seed, so a mismatch sample is the same instance in each, and the
    longest code, measured in every share, must agree within 10 fs."""
    longest = (COARSE_CODES - 1, FINE_CODES - 1)
    spread = max(result[longest] for result in results) - min(result[longest] for result in results)
    if spread > 1e-14:
        raise spice.SimulationError(f"delay at codes {longest} differs by {spread * 1e12:.3f} ps between runs")
    delays = {}
    for result in results:
        delays.update(result)
    return delays


# ---- Step figures ------------------------------------------------------------

def steps(delays):
    """Differences between the delays of adjacent codes."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) < 2 or not np.all(np.isfinite(delays)):
        raise WaveformError("need at least two finite delays")
    return np.diff(delays)


def fine_code(fine):
    """Levels of b0 b1 b2 and u0..u6 for a six-bit fine code: b is the low
    three bits, u the thermometer of the high three."""
    if not 0 <= fine < FINE_CODES:
        raise ValueError(f"fine code {fine} outside 0..{FINE_CODES - 1}")
    binary = [(fine >> bit) & 1 for bit in range(3)]
    thermometer = [1 if unit < fine >> 3 else 0 for unit in range(7)]
    return binary + thermometer


def coarse_code(coarse):
    """Levels of c0..c3 for a four-bit coarse code."""
    if not 0 <= coarse < COARSE_CODES:
        raise ValueError(f"coarse code {coarse} outside 0..{COARSE_CODES - 1}")
    return [(coarse >> bit) & 1 for bit in range(4)]


def trim_codes():
    """Every (coarse, fine) pair that the figures need: each coarse code at
    fine 0, each fine code at the coarse mid code, and the top of the trim."""
    codes = [(coarse, 0) for coarse in range(COARSE_CODES)]
    codes += [(COARSE_MID, fine) for fine in range(FINE_CODES) if (COARSE_MID, fine) not in codes]
    codes.append((COARSE_CODES - 1, FINE_CODES - 1))
    return codes


def figures(delays):
    """Delay-line figures in ps from a mapping (coarse, fine) -> delay in s."""
    missing = [code for code in trim_codes() if code not in delays]
    if missing:
        raise WaveformError(f"no delay for codes {missing[:4]}{' ...' if len(missing) > 4 else ''}")
    coarse = steps([delays[(code, 0)] for code in range(COARSE_CODES)]) * 1e12
    fine = steps([delays[(COARSE_MID, code)] for code in range(FINE_CODES)]) * 1e12
    lowest = delays[(0, 0)]
    middle = delays[(COARSE_MID, FINE_MID)]
    highest = delays[(COARSE_CODES - 1, FINE_CODES - 1)]
    largest_coarse = float(coarse.max())
    fine_range = float(fine.sum())
    return {
        "fine_step_max_ps": float(np.abs(fine).max()),
        "fine_step_min_ps": float(fine.min()),
        "fine_range_ps": fine_range,
        "fine_over_coarse": fine_range / largest_coarse if largest_coarse > 0 else -math.inf,
        "trim_minus_ps": (middle - lowest) * 1e12,
        "trim_plus_ps": (highest - middle) * 1e12,
        "coarse_step_min_ps": float(coarse.min()),
        "coarse_step_max_ps": largest_coarse,
        "coarse_span_ps": float(coarse.sum()),
        "delay_mid_ps": middle * 1e12,
    }
