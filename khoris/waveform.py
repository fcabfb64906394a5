# -----------------------------------------------------------------------------
# waveform.py    edge times, counts and power from transient data
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short for the measurement."""


class LostEdgeError(WaveformError):
    """A reference edge with no edge of the other waveform within reach."""


# ---- Reading -----------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice 'wrdata' file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable data ({error})") from None
    if not header or data.size == 0:
        raise WaveformError(f"{path}: empty waveform")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise, or a value is not finite")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return time, {name: columns[name.lower()] for name in names}


# ---- Edges -------------------------------------------------------------------

def crossings(time, value, level=0.0, rising=True):
    """Times where value crosses level, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value differ in length, or hold under two points")
    below, above = (value[:-1] < 0) & (value[1:] >= 0), (value[:-1] >= 0) & (value[1:] < 0)
    index = np.nonzero(below if rising else above)[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def count_between(edges, start, stop):
    """Edges in [start, stop)."""
    edges = np.asarray(edges)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def nearest_offsets(reference, edges, reach):
    """For each reference time, the nearest edge minus that time; an edge farther than reach is a miss."""
    edges = np.asarray(edges)
    if edges.size == 0:
        raise WaveformError("no edges to compare with the reference")
    offsets = []
    for moment in reference:
        index = int(np.argmin(np.abs(edges - moment)))
        offset = edges[index] - moment
        if abs(offset) > reach:
            raise LostEdgeError(f"no edge within {reach * 1e12:.0f} ps of the reference edge at {moment * 1e9:.3f} ns")
        offsets.append(offset)
    return np.array(offsets)


def mean_period(edges):
    """Mean period over whole periods between the first and last edge."""
    edges = np.asarray(edges)
    if edges.size < 3:
        raise WaveformError(f"{edges.size} edges are too few for a period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


# ---- Power -------------------------------------------------------------------

def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop]. ngspice's source current is negative when it delivers."""
    time, current = np.asarray(time), np.asarray(current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"power window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    charge = np.trapezoid(samples, grid) if hasattr(np, "trapezoid") else np.trapz(samples, grid)
    power = -volts * charge / (stop - start)
    if not math.isfinite(power):
        raise WaveformError("power is not finite")
    return power
