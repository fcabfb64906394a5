# -----------------------------------------------------------------------------
# measure.py    figures of the logic bench from its cycle traces
# -----------------------------------------------------------------------------

import math

import numpy as np


class MeasurementError(ValueError):
    """A trace that cannot give the figure asked of it."""


def _array(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty")
    return array


# ---- Flags and latencies -----------------------------------------------------

def first_set(flags, start=0):
    """Index of the first cycle at or after start whose flag is set."""
    flags = _array(flags, "flag trace")
    if not 0 <= start < flags.size:
        raise MeasurementError(f"start {start} outside the trace of {flags.size} cycles")
    hits = np.flatnonzero(flags[start:])
    if hits.size == 0:
        raise MeasurementError(f"flag never set in {flags.size - start} cycles from {start}")
    return start + int(hits[0])


def latency(flags, start):
    """Reference cycles from the cycle start to the first cycle with the flag
    set: 0 when it is already set in the cycle start."""
    return first_set(flags, start) - start


def worst(values, key=abs):
    """The value of largest key; a missing value (None or NaN) is an error."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to take the worst of")
    for value in values:
        if value is None or (isinstance(value, float) and math.isnan(value)):
            raise MeasurementError("a value is missing")
    return max(values, key=key)


# ---- Decisions ---------------------------------------------------------------

def decisions(q, m, start=0, stop=None):
    """The detector decisions of m = 1 samples, in order."""
    q = _array(q, "decision trace")
    m = _array(m, "sample-kind trace")
    if q.size != m.size:
        raise MeasurementError("decision and sample-kind traces differ in length")
    return q[start:stop][m[start:stop] == 1]


def density(q, m, count, start=0):
    """Ones among the first count m = 1 decisions from start."""
    ones = decisions(q, m, start)
    if ones.size < count:
        raise MeasurementError(f"only {ones.size} m = 1 decisions, {count} asked")
    return float(np.mean(ones[:count]))


def first_reversal(q, m, start=0):
    """Trace index of the first m = 1 decision that differs from the m = 1
    decision before it."""
    q = _array(q, "decision trace")
    index = np.flatnonzero(_array(m, "sample-kind trace") == 1)
    index = index[index >= start]
    changes = np.flatnonzero(q[index][1:] != q[index][:-1])
    if changes.size == 0:
        raise MeasurementError("no sign reversal of the m = 1 decisions")
    return int(index[changes[0] + 1])


def first_leave(states, state, start=0):
    """Index of the first cycle after start that is not in state, once the
    trace has entered it."""
    states = _array(states, "state trace")
    inside = np.flatnonzero(states[start:] == state)
    if inside.size == 0:
        raise MeasurementError(f"state {state} never entered")
    entered = start + int(inside[0])
    outside = np.flatnonzero(states[entered:] != state)
    if outside.size == 0:
        raise MeasurementError(f"state {state} never left")
    return entered + int(outside[0])


# ---- Self-test ---------------------------------------------------------------

def frequency_error_pct(count, true_hz, window_cycles, ref_period_s):
    """Error of a divider count over window_cycles reference periods against
    the plant's true divider rate."""
    if count is None or not true_hz > 0 or window_cycles <= 0:
        raise MeasurementError("count, true rate or window missing")
    expected = true_hz * window_cycles * ref_period_s
    return (count / expected - 1) * 100


def divider_rate(edges, ref_period_s):
    """Mean divider rate of a run of reference cycles from the plant's edge
    counts in each."""
    edges = _array(edges, "divider edge counts")
    return float(np.sum(edges)) / (edges.size * ref_period_s)


# ---- Launch edge -------------------------------------------------------------

def launch_edges(times_s, period_s, rising_s):
    """For each transition time, the clock edge it follows ("rising" or
    "falling") and its delay after that edge. rising_s is the time of one
    rising edge; falling edges lie half a period from the rising ones. Times
    are taken to the picosecond, so that a change at an edge belongs to it."""
    times = _array(times_s, "transition times")
    period = round(period_s * 1e12)
    rising = round(rising_s * 1e12)
    if period <= 0 or period % 2:
        raise MeasurementError(f"period of {period} ps cannot be split in two halves")
    result = []
    for time in times:
        phase = (round(time * 1e12) - rising) % period
        if phase < period // 2:
            result.append(("rising", phase * 1e-12))
        else:
            result.append(("falling", (phase - period // 2) * 1e-12))
    return result


# ---- Trim --------------------------------------------------------------------

def carry_jumps(coarse, delays_s):
    """Change of the injection-branch delay at each coarse carry: pairs of
    (trace index, jump), the jump signed."""
    coarse = _array(coarse, "coarse trace")
    delays = _array(delays_s, "trim delay trace")
    if coarse.size != delays.size:
        raise MeasurementError("coarse and delay traces differ in length")
    carries = np.flatnonzero(coarse[1:] != coarse[:-1]) + 1
    return [(int(index), float(delays[index] - delays[index - 1])) for index in carries]


def settled_mean(values, count):
    """Mean of the last count values."""
    values = _array(values, "trace")
    if values.size < count:
        raise MeasurementError(f"only {values.size} values, {count} asked")
    return float(np.mean(values[-count:]))
