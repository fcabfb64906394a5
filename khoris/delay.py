# -----------------------------------------------------------------------------
# delay.py    edge timing and delay-line step figures
# -----------------------------------------------------------------------------

import math

import numpy as np

from khoris.waveform import WaveformError, crossings

COARSE_CODES = 16
FINE_CODES = 64
COARSE_MID = 8
FINE_MID = 32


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
