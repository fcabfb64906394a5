# -----------------------------------------------------------------------------
# divider.py    divider edge counting and ratio check
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short to judge."""


@dataclass
class RatioCheck:
    ratio: int
    counts: list
    correct: bool


# ---- Waveform files ----------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 3:
        raise WaveformError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    waves = {"time": time}
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], time):
            raise WaveformError(f"{path}: column {name} has its own time axis")
        waves[name] = data[:, 2 * index + 1]
    return waves


# ---- Edges -------------------------------------------------------------------

def rising_edges(time, value, low, high):
    """Times at which value rises through the middle of low and high.

    An edge counts only once the signal has been below low and then passes
    high, so ringing near the threshold is never counted twice."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds values that are not finite")
    if not low < high:
        raise WaveformError(f"low threshold {low} is not below high threshold {high}")
    middle = 0.5 * (low + high)
    edges = []
    armed = value[0] < low
    for index in range(1, len(value)):
        if value[index] < low:
            armed = True
        elif armed and value[index] > high:
            armed = False
            cross = index
            while cross > 0 and value[cross - 1] >= middle:
                cross -= 1
            if cross == 0:
                edges.append(time[0])
                continue
            before, after = value[cross - 1], value[cross]
            fraction = (middle - before) / (after - before)
            edges.append(time[cross - 1] + fraction * (time[cross] - time[cross - 1]))
    return np.array(edges)


def counts_between(input_edges, output_edges):
    """Input edges in each interval (previous output edge, next output edge]."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if np.any(np.diff(input_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise WaveformError("edge times must increase")
    return [int(np.count_nonzero((input_edges > start) & (input_edges <= stop)))
            for start, stop in zip(output_edges[:-1], output_edges[1:])]


def check_ratio(input_edges, output_edges, ratio, periods, skip=1):
    """Whether the output divides the input by ratio over the given periods.

    The first skip output periods after reset are left out. Fewer complete
    periods than asked for is an error, not a pass."""
    if ratio < 1 or periods < 1 or skip < 0:
        raise ValueError("ratio and periods must be positive and skip not negative")
    counts = counts_between(input_edges, output_edges)[skip:]
    if len(counts) < periods:
        raise WaveformError(f"only {len(counts)} output periods after the first {skip}, {periods} needed")
    counts = counts[:periods]
    return RatioCheck(ratio, counts, all(count == ratio for count in counts))


# ---- Delay -------------------------------------------------------------------

def delay_after(input_edges, output_edge):
    """Time from the latest input edge at or before output_edge to output_edge."""
    input_edges = np.asarray(input_edges, dtype=float)
    earlier = input_edges[input_edges <= output_edge]
    if not len(earlier) or not math.isfinite(output_edge):
        raise WaveformError("no input edge before the output edge")
    return float(output_edge - earlier[-1])


# ---- Modulus handshake -------------------------------------------------------

def latest_before(edges, moment):
    """The latest edge at or before moment, or None."""
    earlier = edges[edges <= moment]
    return float(earlier[-1]) if len(earlier) else None


def handshake_settling(input_edges, launch_edges, clock_falls, modin_rises, modin_falls):
    """Settling time of each modin transition of the first cell.

    A modin transition follows the falling clock edge of the second cell
    before it. That edge follows the falling output edge of the first cell
    before it, and that in turn the input edge before it. The settling time
    runs from that input edge to the transition. Falling output edges of the
    first cell come a whole output period apart, so the search holds for a
    converter delay of up to two input periods."""
    arrays = [np.asarray(edges, dtype=float)
              for edges in (input_edges, launch_edges, clock_falls, modin_rises, modin_falls)]
    for edges in arrays:
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise WaveformError("edge times must be finite and increase")
    inputs, launches, clocks, rises, falls = arrays
    if not len(rises) or not len(falls):
        raise WaveformError(f"{len(rises)} rising and {len(falls)} falling modin transitions, one of each needed")
    settling = []
    for moment in np.sort(np.concatenate([rises, falls])):
        clock = latest_before(clocks, moment)
        launch = None if clock is None else latest_before(launches, clock)
        start = None if launch is None else latest_before(inputs, launch)
        if start is None:
            raise WaveformError(f"no clock, output and input edge before the modin transition at {moment:.4g} s")
        settling.append(moment - start)
    return settling


def allowance(input_edges, share=0.8):
    """Two input periods less 20 %, from the median input period."""
    periods = np.diff(np.asarray(input_edges, dtype=float))
    if len(periods) < 2 or np.any(periods <= 0):
        raise WaveformError("too few input edges, or edges out of order")
    return 2 * share * float(np.median(periods))


# ---- Restart clock -----------------------------------------------------------

def clock_edges(start, first, count, second, stop):
    """Edge times of a clock that leaves its standing level at start, runs
    count periods of first, and then periods of second until stop. The edge
    that ends the count periods is the last one at the first period."""
    if first <= 0 or second <= 0 or count < 1 or not start < stop:
        raise ValueError("periods must be positive, count at least 1 and start before stop")
    edges = [start + index * first / 2 for index in range(2 * count + 1)]
    switch = edges[-1]
    index = 1
    while switch + index * second / 2 < stop:
        edges.append(switch + index * second / 2)
        index += 1
    return edges


# ---- First period after a restart --------------------------------------------

def first_period(restart_edges, falling_edges, mod_edges):
    """Restart edges before the first mod edge that follows the first restart
    edge, counting that restart edge, and the time from the latest falling
    input edge to that mod edge.

    The run must go on past the mod edge by one restart edge, so that a mod
    edge cut off by the end of the run is an error and not a short period."""
    arrays = [np.asarray(edges, dtype=float) for edges in (restart_edges, falling_edges, mod_edges)]
    for edges in arrays:
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise WaveformError("edge times must be finite and increase")
    restarts, falls, mods = arrays
    if not len(restarts):
        raise WaveformError("no restart edge")
    later = mods[mods > restarts[0]]
    if not len(later):
        raise WaveformError("no mod edge after the restart edge")
    first = later[0]
    if restarts[-1] <= first:
        raise WaveformError("the input stops before the first mod edge")
    earlier = falls[falls < first]
    if not len(earlier):
        raise WaveformError("no falling input edge before the first mod edge")
    return int(np.count_nonzero(restarts < first)), float(first - earlier[-1])


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    offsets = [float(offset) for offset in offsets]
    if not offsets or not all(math.isfinite(offset) for offset in offsets):
        raise ValueError("no offsets, or one that is not finite")
    return max(offsets, key=abs)


# ---- Supply current ----------------------------------------------------------

def worst_current(currents):
    """The largest supply current in magnitude. ngspice gives a supply that
    delivers current as a negative branch current."""
    currents = [float(current) for current in currents]
    if not currents or not all(math.isfinite(current) for current in currents):
        raise ValueError("no supply currents, or one that is not finite")
    return max(abs(current) for current in currents)
