# -----------------------------------------------------------------------------
# analysis.py    figures of the model bench
# -----------------------------------------------------------------------------

import copy
import dataclasses
import math

import numpy as np
from scipy import integrate, signal

from .control import (FRACTION_BITS, TRACKING_SHIFT, TRIM_FRACTION_BITS, TRIM_STEP_SHIFT, Controller,
                      run)
from .parameters import ParameterError
from .plant import Plant

OUTPUT_HZ        = 3.2e9
JITTER_BAND      = (10e3, 50e6)
LOCK_RATIOS      = (16, 24, 32)
START_PHASES     = 64
START_ERRORS_PCT = tuple(np.linspace(-6.0, 6.0, 7))
LOCK_LIMIT       = 1000         # cycles from the end of BAND before a start counts as failed
DENSITY_COUNT    = 1024
BLOCK_CYCLES     = 1000
CALIBRATION_CYCLES = 60000      # cold start to a converged attempt, at most
STANDING_CYCLES  = 4000         # after convergence, for the trim to stand

# Crystal reference assumed for the jitter figure, printed with it
REFERENCE_HZ     = 100e6
REFERENCE_CLOSE  = (1e3, -130.0)        # dBc/Hz at offset Hz
REFERENCE_SLOPE  = -20.0                # dB a decade down to the floor
REFERENCE_FLOOR  = -160.0
REFERENCE_NOTE   = ("crystal at 100 MHz, -130 dBc/Hz at 1 kHz falling 20 dB a decade "
                    "to a -160 dBc/Hz floor")


# ---- Helpers -----------------------------------------------------------------

def worst(cases, key):
    """The case with the largest key; a case that failed counts as infinite."""
    if not cases:
        raise ParameterError("no cases to pick the worst of")
    return max(cases, key=lambda case: math.inf if key(case) is None else key(case))


def completed_table(params, bands=16):
    """The parameter set with every band code in its ring table, and the
    bands it added. A missing band takes the geometric mean of its measured
    neighbours at each code, weighted by distance, and one beyond the
    measured bands the spacing of the two nearest. The band search passes
    through such bands, so their frequencies only need to lie on the right
    side of the target."""
    table = {band: np.log(row) for band, row in params.ring_table.items()}
    known = sorted(table)
    if len(known) < 2:
        raise ParameterError(f"the ring table holds {len(known)} band, two are needed to fill the others")
    added = [band for band in range(bands) if band not in table]
    for band in added:
        below = [measured for measured in known if measured < band]
        above = [measured for measured in known if measured > band]
        if below and above:
            low, high = below[-1], above[0]
        elif above:
            low, high = above[0], above[1]
        else:
            low, high = below[-2], below[-1]
        share = (band - low) / (high - low)
        table[band] = table[low] + share * (table[high] - table[low])
    ring_table = {band: tuple(float(value) for value in np.exp(table[band])) for band in sorted(table)}
    return dataclasses.replace(params, ring_table=ring_table), added


def lock_point(params, ratio):
    """Band and fine code (fractional) where the ring runs at ratio times the
    reference, the band whose code lies nearest mid."""
    target = ratio / params.ref_period_s
    best = None
    for band, row in params.ring_table.items():
        if not row[0] <= target <= row[-1]:
            continue
        code = float(np.interp(target, row, params.ring_codes))
        if best is None or abs(code - params.fine_codes / 2) < abs(best[1] - params.fine_codes / 2):
            best = (band, code)
    if best is None:
        raise ParameterError(f"no band reaches {target / 1e9:.3g} GHz")
    return best


def delta_per_lsb(params, ratio, band=None, code=None):
    """|d Delta / d code| in seconds at the lock point: T_R times the relative
    frequency step of one LSB."""
    if band is None:
        band, code = lock_point(params, ratio)
    row = params.ring_table[band]
    slope = np.interp(code, params.ring_codes[1:], np.diff(row) / np.diff(params.ring_codes))
    frequency = np.interp(code, params.ring_codes, row)
    return params.ref_period_s * float(slope / frequency)


def detector_sigma(params):
    """Total jitter at the detector: the noise terms and the bbpd's own."""
    return math.sqrt(sum(term.rms_s ** 2 for term in params.noise) + params.detector_noise_s ** 2)


def dac_response(params):
    """Per-period mean of the DAC filter against the code, as b, a of z^-1."""
    period, tau = params.ref_period_s, params.filter_tau_s
    decay = math.exp(-period / tau)
    share = tau / period * (1 - decay)
    # (1 - c) + c (1 - a) z^-1 / (1 - a z^-1)
    return np.array([1 - share, (1 - decay) * share - (1 - share) * decay]), np.array([1.0, -decay])


# ---- Lock time ---------------------------------------------------------------

@dataclasses.dataclass
class Start:
    ratio: int
    error_pct: float           # ring frequency at the end of BAND, fine at mid, against N f_ref
    phase: float               # ring phase at the end of BAND, in divider periods
    band: int
    lock_time_s: float         # None when it did not lock
    band_steps: int
    range_error: bool
    bands: tuple = ()          # bands the run drove the ring on


def end_of_band(params, ratio, error_pct):
    """Controller just past BAND on the lock point's band, and the band table
    shift that puts that band's mid code error_pct from N f_ref."""
    band, _ = lock_point(params, ratio)
    middle = float(np.interp(params.fine_codes // 2, params.ring_codes, params.ring_table[band]))
    shift_pct = (ratio / params.ref_period_s * (1 + error_pct / 100) / middle - 1) * 100
    controller = Controller(params, ratio, record=False)
    controller.band = band
    controller.end_band()
    return controller, shift_pct


def cold_start(params, ratio, error_pct, phase, seed=1):
    """FINE, ACQUIRE, GEAR and the lock density from the end of BAND; the
    lock time runs from there to the locked flag."""
    controller, shift_pct = end_of_band(params, ratio, error_pct)
    plant = Plant(params, ratio, seed=seed, band_shift_pct=shift_pct, start_phase=phase)
    run(plant, controller, LOCK_LIMIT, until=lambda c: c.locked or c.range_error)
    time = None
    if controller.locked:
        time = (controller.lock_cycle - controller.band_end_cycle) * params.ref_period_s
    return Start(ratio, error_pct, phase, controller.band, time, controller.band_steps, controller.range_error,
                 tuple(sorted(plant.bands_used)))


def lock_time(params, ratios=LOCK_RATIOS, phases=START_PHASES, errors_pct=START_ERRORS_PCT, seed=1):
    """Cold starts over ratio, start error and start phase; the worst and all."""
    starts = [cold_start(params, ratio, error, index / phases, seed + index)
              for ratio in ratios for error in errors_pct for index in range(phases)]
    return worst(starts, key=lambda start: start.lock_time_s), starts


# ---- Density -----------------------------------------------------------------

def locked_run(params, ratio=32, seed=1, extra_cycles=0, half_rate=False, cal_en=False, plant_params=None):
    """Cold start to the lock flag, then extra_cycles more with the trace kept."""
    plant = Plant(plant_params or params, ratio, seed=seed)
    controller = Controller(params, ratio, half_rate=half_rate, cal_en=cal_en, record=False)
    run(plant, controller, 20000, until=lambda c: c.locked)
    if not controller.locked:
        raise ParameterError(f"the model did not lock at N = {ratio}")
    controller.record = True
    run(plant, controller, extra_cycles)
    return controller, plant


def density(decisions):
    """Ones in percent of the decisions given."""
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise ParameterError("no decisions for a density")
    return float(decisions.mean() * 100)


def ones_density(params, ratio=32, count=DENSITY_COUNT, seed=1):
    """Density of the first count m = 1 decisions after the lock flag."""
    controller, _ = locked_run(params, ratio, seed, extra_cycles=count + 8)
    decisions = [step.decision for step in controller.trace if step.m == 1][:count]
    if len(decisions) < count:
        raise ParameterError(f"{len(decisions)} m = 1 decisions in lock, {count} needed")
    return density(decisions)


# ---- Tracking bandwidth ------------------------------------------------------

def loop_polynomials(gain, ref_period_s, filter_tau_s=None):
    """Open-loop numerator and denominator of loop_bandwidth's L(z), and
    their sum, the closed-loop denominator, as coefficients of z^-1."""
    if filter_tau_s:
        decay = math.exp(-ref_period_s / filter_tau_s)
        share = filter_tau_s / ref_period_s * (1 - decay)
        filter_b = np.array([1 - share, (1 - decay) * share - (1 - share) * decay])
        filter_a = np.array([1.0, -decay])
    else:
        filter_b, filter_a = np.array([1.0]), np.array([1.0])
    open_b = gain * np.convolve([0.0, 0.0, 1.0], filter_b)
    open_a = np.convolve([1.0, -1.0], filter_a)
    closed_a = np.zeros(max(len(open_a), len(open_b)))
    closed_a[:len(open_a)] += open_a
    closed_a[:len(open_b)] += open_b
    return open_b, open_a, closed_a


def loop_bandwidth(gain, ref_period_s, filter_tau_s=None):
    """-3 dB frequency of the linearised bang-bang loop with loop gain
    'gain' a cycle: L(z) = gain z^-2 F(z) / (1 - z^-1), one cycle of capture
    latency, one of the period's own, and F the DAC filter's period mean."""
    open_b, _, closed_a = loop_polynomials(gain, ref_period_s, filter_tau_s)
    frequencies = np.logspace(3, math.log10(0.5 / ref_period_s), 4000)
    _, response = signal.freqz(open_b, closed_a, worN=frequencies, fs=1 / ref_period_s)
    below = np.nonzero(np.abs(response) < 1 / math.sqrt(2))[0]
    if below.size == 0:
        return frequencies[-1]
    return float(frequencies[below[0]])


def tracking_terms(params, ratio=32, shift=TRACKING_SHIFT):
    """Detector gain a second of Delta, and the Delta step a decision."""
    return math.sqrt(2 / math.pi) / detector_sigma(params), delta_per_lsb(params, ratio) * 2.0 ** -shift


def tracking_bandwidth(params, ratio=32, shift=TRACKING_SHIFT):
    """Bandwidth from the detector gain of the total jitter at the detector,
    the Delta step per decision at the tracking gain and the DAC filter."""
    detector_gain, delta_step = tracking_terms(params, ratio, shift)
    terms = {"detector_gain_per_ps": detector_gain * 1e-12, "delta_step_ps": delta_step * 1e12,
             "detector_sigma_ps": detector_sigma(params) * 1e12}
    return loop_bandwidth(detector_gain * delta_step, params.ref_period_s, params.filter_tau_s), terms


# ---- Offsets -----------------------------------------------------------------

def offset_terms(params):
    """Each term of the untrimmed path offset, in seconds, and their sum."""
    terms = {
        "injection_path":   params.injection_path_s,
        "tap_converter":    params.tap_converter_s,
        "detector_path":    -params.detector_path_s,
        "detector_offset":  params.detector_offset_s,
        "mux_skew":         params.mux_skew_s,
    }
    terms["total"] = sum(terms.values())
    return terms


def trim_position(plant, controller):
    """Injection-branch delay of the trim accumulator against mid codes, with its fraction."""
    whole = controller.trim >> TRIM_FRACTION_BITS
    fraction = (controller.trim % (1 << TRIM_FRACTION_BITS)) / (1 << TRIM_FRACTION_BITS)
    fine_step = plant.trim_delay(controller.coarse, min(whole + 1, controller.trim_top)) - \
        plant.trim_delay(controller.coarse, whole) if whole < controller.trim_top else 0.0
    return plant.trim_delay(controller.coarse, whole) + fraction * fine_step


def calibrated_offset(params, ratio=32, seed=1, tau_s=None, full_cycles=1024):
    """Half-rate calibration from the end of BAND on the lock band at mid
    trim, with the path offset of the parameters (or tau_s), until an
    attempt converges and the trim stands, then full rate. The offset is
    the mean |Delta| that full rate leaves, the jump of the injected edge
    against the ring's own.

    A loss of lock sends the loop through the band search again, which
    drives the ring on every band below the lock band; a band that the
    table lacks then raises ParameterError."""
    band, _ = lock_point(params, ratio)
    plant = Plant(params, ratio, seed=seed, tau_s=tau_s)
    controller = Controller(params, ratio, half_rate=True, cal_en=True, record=False)
    controller.band = band
    controller.end_band()
    run(plant, controller, CALIBRATION_CYCLES, until=lambda c: c.cal_fail or c.range_error or
        (c.attempt_converged and c.locked))
    if controller.range_error:
        raise ParameterError("the model flagged a range error in the calibration run")

    # the trim stands when it moves less than a fine step over a block of
    # locked cycles after convergence
    fine_step = abs(params.fine_delays_s[1] - params.fine_delays_s[0])
    before = trim_position(plant, controller)
    for _ in range(CALIBRATION_CYCLES // STANDING_CYCLES):
        if controller.cal_fail:
            break
        run(plant, controller, STANDING_CYCLES)
        now = trim_position(plant, controller)
        settled = controller.locked and controller.attempt_converged and controller.calibrating()
        if settled and abs(now - before) < fine_step:
            break
        before = now
    trim_s = trim_position(plant, controller)

    controller.half_rate = False
    run(plant, controller, 256, until=lambda c: c.locked)
    controller.record = True
    run(plant, controller, full_cycles)
    deltas = [step.delta_s for step in controller.trace[full_cycles // 4:] if step.locked]
    if not deltas:
        raise ParameterError("no locked full-rate cycles after calibration")
    untrimmed = params.tau_untrimmed_s if tau_s is None else tau_s
    return {
        "offset_s":          abs(float(np.mean(deltas))),
        "tap_term_s":        2 * (params.tap_delay_open_s - params.tap_delay_closed_s),
        "untrimmed_s":       untrimmed,
        "trim_s":            trim_s,
        "cal_fail":          int(controller.cal_fail),
        "loss_of_lock":      int(controller.loss_of_lock),
        "converged_cycle":   controller.converged_cycle if controller.attempt_converged else None,
        "cycles":            controller.cycle,
        "coarse":            controller.coarse,
        "trim_fine":         controller.trim >> TRIM_FRACTION_BITS,
        "coarse_step_codes": controller.coarse_step,
        "coarse_step_true":  coarse_step_codes(params),
        "bands":             tuple(sorted(plant.bands_used)),
        "band":              controller.band,
    }


def coarse_step_codes(params):
    """Mean coarse step of the trim lines in fine trim codes."""
    coarse, fine = params.coarse_delays_s, params.fine_delays_s
    return (coarse[-1] - coarse[0]) / (len(coarse) - 1) / ((fine[-1] - fine[0]) / (len(fine) - 1))


def offset_step_ratio(params, ratio=32, shift=TRACKING_SHIFT):
    """Offset step per m = 2 decision over the integrator's Delta step per m = 1 decision."""
    fine_step = (params.fine_delays_s[-1] - params.fine_delays_s[0]) / (len(params.fine_delays_s) - 1)
    return fine_step * 2.0 ** -(shift + TRIM_STEP_SHIFT) / (delta_per_lsb(params, ratio) * 2.0 ** -shift)


# ---- Jitter ------------------------------------------------------------------

def phase_noise_jitter(frequencies, dbc, carrier_hz, band=JITTER_BAND):
    """rms jitter in seconds from single-sideband phase noise L(f) in dBc/Hz,
    integrated over band on a log-linear interpolation."""
    frequencies = np.asarray(frequencies, float)
    dbc = np.asarray(dbc, float)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise ParameterError("phase noise needs two rising offset frequencies or more")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2000)
    level = np.interp(np.log10(grid), np.log10(frequencies), dbc)
    power = integrate.trapezoid(2 * 10 ** (level / 10), grid)
    return math.sqrt(power) / (2 * math.pi * carrier_hz)


def reference_mask(band=JITTER_BAND):
    """Offsets and L(f) of the assumed crystal at its own carrier."""
    corner = REFERENCE_CLOSE[0] * 10 ** ((REFERENCE_FLOOR - REFERENCE_CLOSE[1]) / REFERENCE_SLOPE)
    frequencies = [REFERENCE_CLOSE[0] / 10, REFERENCE_CLOSE[0], corner, max(band[1], corner) * 10]
    levels = [REFERENCE_CLOSE[1] - REFERENCE_SLOPE, REFERENCE_CLOSE[1], REFERENCE_FLOOR, REFERENCE_FLOOR]
    return np.array(frequencies), np.array(levels)


def reference_jitter(band=JITTER_BAND):
    """Reference crystal as assumed, at its own carrier: the MDLL passes its
    phase in time units unchanged to the output within the band."""
    return phase_noise_jitter(*reference_mask(band), REFERENCE_HZ, band)


def delta_jitter(params, ratio, deltas):
    """Output jitter in band from a sequence of Delta deviations: within a
    period the edges drift linearly to the deviation, so the slow part of the
    edge error is (N - 1) / 2N of it; the sawtooth itself lies at f_ref."""
    deltas = np.asarray(deltas, float)
    return float(np.std(deltas) * (ratio - 1) / (2 * ratio))


def sigma_delta_error(fraction, cycles=4096):
    """Code minus integrator value of a first-order delta-sigma on a constant
    fraction of an LSB, in LSB."""
    steps = 1 << FRACTION_BITS
    value = round(fraction * steps)
    sigma, error = 0, []
    for _ in range(cycles):
        total = sigma + value
        sigma = total % steps
        error.append(total // steps - value / steps)
    return np.array(error)


def quantization_deltas(params, ratio=32):
    """Delta deviations in seconds from the tuning quantization after the
    DAC filter, at the fraction that gives the most jitter."""
    filter_b, filter_a = dac_response(params)
    step = delta_per_lsb(params, ratio)
    sequences = []
    for value in range(1, 1 << FRACTION_BITS):
        filtered = signal.lfilter(filter_b, filter_a, sigma_delta_error(value / (1 << FRACTION_BITS)))
        sequences.append(filtered[256:] * step)
    return max(sequences, key=lambda deltas: delta_jitter(params, ratio, deltas))


def quantization_jitter(params, ratio=32):
    """Tuning quantization after the DAC filter, at the worst fraction."""
    return delta_jitter(params, ratio, quantization_deltas(params, ratio))


def bbpd_deltas(params, ratio=32, seed=1, cycles=2048):
    """Delta deviations in seconds from the wander of the integrator in lock
    with the detector noise alone, through the DAC filter, from a model run.
    The delta-sigma is left out here, because the quantization carries it."""
    quiet = dataclasses.replace(params, noise=[])
    controller, _ = locked_run(params, ratio, seed, extra_cycles=cycles, plant_params=quiet)
    codes = np.array([step.integrator for step in controller.trace])
    filter_b, filter_a = dac_response(params)
    filtered = signal.lfilter(filter_b, filter_a, codes - codes.mean())
    return filtered[128:] * delta_per_lsb(params, ratio)


def bbpd_jitter(params, ratio=32, seed=1, cycles=2048):
    """Wander of the integrator in lock through the DAC filter."""
    return delta_jitter(params, ratio, bbpd_deltas(params, ratio, seed, cycles))


def jitter(params, ratio=32, seed=1):
    """Jitter over 10 kHz to 50 MHz by source and their root sum of squares."""
    sources = {term.name: term.rms_s for term in params.noise}
    sources["tuning quantization"] = quantization_jitter(params, ratio)
    sources["bbpd through the loop"] = bbpd_jitter(params, ratio, seed)
    sources["reference"] = reference_jitter()
    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    return total, sources


# ---- Phase noise -------------------------------------------------------------
# Each source as single-sideband L(f) at the output over the jitter band, so
# that phase_noise_jitter of a curve gives that source's figure in jitter().

BANDS_PER_DECADE = 10
SHAPE_POINTS     = 200
STEP_GAP         = 1e-9         # relative gap between the two points of a step


def level_dbc(density_s2, carrier_hz=OUTPUT_HZ):
    """L(f) in dBc/Hz of a one-sided edge-error density in s^2/Hz."""
    return 10 * np.log10((2 * math.pi * carrier_hz) ** 2 * np.asarray(density_s2, float) / 2)


def sequence_phase_noise(params, ratio, deltas, band=JITTER_BAND, per_decade=BANDS_PER_DECADE):
    """L(f) of a sequence of Delta deviations, one a reference period.

    The periodogram of the slow part of the edge error, as delta_jitter takes
    it, is summed over bands a tenth of a decade wide, and each band is drawn
    flat. The bands hold the whole variance in the band, and a tone keeps its
    power spread over its band. A band without a periodogram bin joins the
    band above it."""
    deltas = np.asarray(deltas, float)
    if deltas.size < 16 or not np.all(np.isfinite(deltas)) or np.ptp(deltas) == 0:
        raise ParameterError(f"a sequence of {deltas.size} Delta values with no spread has no phase noise")
    edge_error = (deltas - deltas.mean()) * (ratio - 1) / (2 * ratio)
    bins, density = signal.periodogram(edge_error, fs=1 / params.ref_period_s, window="boxcar",
                                       detrend="constant", scaling="density")
    low, high = band
    inside = (bins >= low) & (bins <= high * (1 + STEP_GAP))
    bins, power = bins[inside], density[inside] * (bins[1] - bins[0])
    if bins.size == 0:
        raise ParameterError("no periodogram bin lies in the band: the sequence is too short")

    edges = np.geomspace(low, high, round(math.log10(high / low) * per_decade) + 1)
    kept = [low]
    for edge in edges[1:-1]:
        if np.any((bins >= kept[-1]) & (bins < edge)):
            kept.append(edge)
    if not np.any(bins >= kept[-1]):
        kept.pop()
    kept = np.array(kept + [high])
    index = np.clip(np.searchsorted(kept, bins, side="right") - 1, 0, kept.size - 2)
    level = np.bincount(index, power, kept.size - 1) / np.diff(kept)
    level = np.maximum(level, np.max(level) * 1e-20)

    frequencies = np.column_stack([kept[:-1], kept[1:] * (1 - STEP_GAP)]).ravel()
    return frequencies, level_dbc(np.repeat(level, 2))


def flat_shape(params, ratio, frequencies):
    """An edge error drawn afresh every reference period: the ring's walk
    restarts at each injection, and the injected edge is its own. The
    sequence is white, so its density is flat up to f_ref/2."""
    return np.ones_like(frequencies)


def dac_shape(params, ratio, frequencies):
    """White device noise behind the DAC filter moves the ring's frequency,
    which the integrator follows and cancels below the tracking bandwidth:
    |F|^2 of the filter's period mean times |1 / (1 + L)|^2 of the
    linearised loop of tracking_bandwidth."""
    rate = 1 / params.ref_period_s
    detector_gain, delta_step = tracking_terms(params, ratio)
    _, open_a, closed_a = loop_polynomials(detector_gain * delta_step, params.ref_period_s, params.filter_tau_s)
    _, error = signal.freqz(open_a, closed_a, worN=frequencies, fs=rate)
    _, dac = signal.freqz(*dac_response(params), worN=frequencies, fs=rate)
    return np.abs(dac) ** 2 * np.abs(error) ** 2


SHAPES = {"ring": flat_shape, "injection": flat_shape, "dac": dac_shape}


def shaped_phase_noise(params, ratio, term, band=JITTER_BAND):
    """L(f) of a noise term that carries only its rms, in its shape from
    SHAPES, scaled so that its jitter over the band is that rms."""
    if term.name not in SHAPES:
        raise ParameterError(f"noise term {term.name!r} has no phase noise shape; known: {', '.join(SHAPES)}")
    if not (term.rms_s > 0 and math.isfinite(term.rms_s)):
        raise ParameterError(f"noise term {term.name!r} has no rms ({term.rms_s})")
    frequencies = np.geomspace(band[0], band[1], SHAPE_POINTS)
    shape = level_dbc(SHAPES[term.name](params, ratio, frequencies))
    scale = 20 * math.log10(term.rms_s / phase_noise_jitter(frequencies, shape, OUTPUT_HZ, band))
    return frequencies, shape + scale


def phase_noise(params, ratio=32, seed=1, band=JITTER_BAND):
    """L(f) at the output by source, as (offsets, dBc/Hz), the same sources
    as jitter(). The ring, injection and DAC terms must all be present."""
    missing = set(SHAPES) - {term.name for term in params.noise}
    if missing:
        raise ParameterError(f"the parameter set lacks the noise terms {', '.join(sorted(missing))}")
    curves = {term.name: shaped_phase_noise(params, ratio, term, band) for term in params.noise}
    curves["tuning quantization"] = sequence_phase_noise(params, ratio, quantization_deltas(params, ratio), band)
    curves["bbpd through the loop"] = sequence_phase_noise(params, ratio, bbpd_deltas(params, ratio, seed), band)
    frequencies, levels = reference_mask(band)
    curves["reference"] = frequencies, levels + 20 * math.log10(OUTPUT_HZ / REFERENCE_HZ)
    return curves


def total_phase_noise(curves, band=JITTER_BAND, points=2000):
    """Power sum of the curves on one grid, each read as phase_noise_jitter reads it."""
    if not curves:
        raise ParameterError("no phase noise curves to add")
    grid = np.geomspace(band[0], band[1], points)
    power = sum(10 ** (np.interp(np.log10(grid), np.log10(frequencies), levels) / 10)
                for frequencies, levels in curves.values())
    return grid, 10 * np.log10(power)


# ---- Comparison with a transistor run ----------------------------------------

@dataclasses.dataclass
class SettlingRun:
    """A settling run: start codes and the fine code and injected-edge error
    of every reference cycle from the release of ALIGN."""
    band: int
    fine_start: int
    fine: list
    error_s: list
    coarse: int = None
    trim_fine: int = None
    step_s: float = 0.0        # reference phase step
    step_cycle: int = None
    tracking_shift: int = 2
    ratio: int = 32


def normalised(values, tail=8):
    """(y - y_end) / (y_0 - y_end), with y_end the mean of the last tail values."""
    values = np.asarray(values, float)
    if values.size <= tail:
        raise ParameterError(f"{values.size} cycles, more than {tail} needed")
    end = values[-tail:].mean()
    span = values[0] - end
    if abs(span) < 1e-12 * max(1.0, abs(end)) or not math.isfinite(span):
        raise ParameterError("the run does not settle: its start equals its end")
    return (values - end) / span


def settle_error_pct(model, transistor, tail=8):
    """Worst difference of two normalised settling curves over the run, in percent."""
    length = min(len(model), len(transistor))
    if length <= tail:
        raise ParameterError("runs too short to compare")
    difference = normalised(model[:length], tail) - normalised(transistor[:length], tail)
    return float(np.max(np.abs(difference)) * 100)


def model_settling(params, start, seed=1):
    """The model on the start of a transistor run, its error matched at the
    first sample. Noise is off, as in a transient run."""
    plant = Plant(params, start.ratio, seed=seed, noise=False, fine_start=start.fine_start)
    controller = Controller(params, start.ratio, tracking_shift=start.tracking_shift)
    controller.band, controller.fine = start.band, start.fine_start
    if start.coarse is not None:
        controller.coarse = start.coarse
    if start.trim_fine is not None:
        controller.trim = start.trim_fine << TRIM_FRACTION_BITS
    first = plant.ring_frequency(start.band, start.fine_start)
    delta = start.ratio / first - params.ref_period_s
    plant.tau_override_s = start.error_s[0] - delta - plant.trim_delay(controller.coarse, controller.trim >> TRIM_FRACTION_BITS)
    controller.enter("ALIGN")

    fine, error = [], []
    codes = controller.start()
    for cycle in range(len(start.fine) + 3):
        if start.step_cycle is not None and cycle == start.step_cycle:
            plant.shift_reference(start.step_s)
        sample = plant.cycle(codes)
        codes = controller.step(sample)
        if sample.m == 1:
            fine.append(codes.fine)
            error.append(sample.e_s)
    return fine[:len(start.fine)], error[:len(start.error_s)]


def compare_settling(params, start, seed=1):
    """settle_error_pct of the fine code and of the injected-edge error, and the worse."""
    fine, error = model_settling(params, start, seed)
    figures = {
        "settle_error_fine_pct":  settle_error_pct(fine, start.fine),
        "settle_error_edge_pct":  settle_error_pct(error, start.error_s),
    }
    figures["settle_error_pct"] = max(figures.values())
    return figures
