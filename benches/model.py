#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py    block measurements, then the phase-domain model
# -----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.model import analysis                        # noqa: E402
from khoris.model.parameters import Noise, ParameterError, Parameters   # noqa: E402
from khoris.spice import process_cpu_seconds               # noqa: E402

RATIO = 32


def name_of(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def timed(cpu, label, function, *args, **kwargs):
    start = time.process_time()
    value = function(*args, **kwargs)
    cpu[label] = time.process_time() - start
    return value


# ---- Offsets -----------------------------------------------------------------

def offset_figures(params, cpu):
    """Untrimmed offset with its terms, and the offset after a calibration
    run that starts from it at mid trim."""
    result, notes = {}, []
    terms = analysis.offset_terms(params)
    result["offset_untrimmed_ps"] = abs(terms["total"]) * 1e12
    for name, value in terms.items():
        if name != "total":
            result[f"offset_term_{name}_ps"] = value * 1e12

    calibrated = timed(cpu, "offset", analysis.calibrated_offset, params, RATIO)
    result["offset_cal_ps"] = calibrated["offset_s"] * 1e12
    result["offset_cal_tap_term_ps"] = calibrated["tap_term_s"] * 1e12
    result["offset_cal_trim_ps"] = calibrated["trim_s"] * 1e12
    result["offset_cal_coarse"] = calibrated["coarse"]
    result["offset_cal_trim_fine"] = calibrated["trim_fine"]
    result["offset_cal_coarse_step_codes"] = calibrated["coarse_step_codes"]
    result["offset_cal_coarse_step_true_codes"] = calibrated["coarse_step_true"]
    converged = calibrated["converged_cycle"]
    result["offset_cal_converged_us"] = math.nan if converged is None else converged * params.ref_period_s * 1e6
    result["offset_cal_fail"] = calibrated["cal_fail"]
    result["offset_cal_loss_of_lock"] = calibrated["loss_of_lock"]
    result["offset_step_ratio"] = analysis.offset_step_ratio(params, RATIO)
    fine_step = (params.fine_delays_s[-1] - params.fine_delays_s[0]) / (len(params.fine_delays_s) - 1)
    notes.append(f"calibration run from the end of BAND on band {calibrated['band']} at mid trim, untrimmed "
                 f"offset {calibrated['untrimmed_s'] * 1e12:+.2f} ps, ring driven on bands {list(calibrated['bands'])}; "
                 "offset_cal_converged_us runs from the end of BAND to the convergence of the attempt that held")
    notes.append("offset_cal_tap_term_ps is 2(t_o - t_c), the offset that a balance of the m = 2 decisions "
                 "leaves in full rate; offset_cal_ps differs from it by the trim's rest on a whole fine code "
                 f"({fine_step * 1e12:.3f} ps a code)")
    return result, notes


# ---- Every other figure ------------------------------------------------------

def loop_figures(params, cpu, added):
    """Jitter by source, lock time, density and bandwidth."""
    result, notes = {}, []

    total, sources = timed(cpu, "jitter", analysis.jitter, params, RATIO)
    result["jitter_ps"] = total * 1e12
    for name, value in sources.items():
        result[f"jitter_{name_of(name)}_ps"] = value * 1e12
    notes.append(f"reference assumed: {analysis.REFERENCE_NOTE}")
    notes += [f"jitter term {term.name}: {term.source}" for term in params.noise]
    if not params.noise:
        notes.append("no ring, injection or DAC noise terms in this parameter set: jitter_ps holds the "
                     "tuning quantization, the bbpd through the loop and the reference alone")

    slowest, starts = timed(cpu, "lock_time", analysis.lock_time, params)
    locked_on_added = [start for start in starts if start.lock_time_s is not None and start.band in added]
    if locked_on_added:
        raise ParameterError(f"{len(locked_on_added)} lock-time starts locked on bands that the ring table "
                             f"lacks: {sorted({start.band for start in locked_on_added})}")
    failed = [start for start in starts if start.lock_time_s is None]
    if slowest.lock_time_s is None:
        limit = analysis.LOCK_LIMIT * params.ref_period_s
        notes.append(f"{len(failed)} starts did not lock within {limit * 1e6:.3g} us; lock_time_us gives that limit")
        result["lock_time_us"] = limit * 1e6
    else:
        result["lock_time_us"] = slowest.lock_time_s * 1e6
    result["lock_starts"] = len(starts)
    result["lock_failed_starts"] = len(failed)
    visiting = [start for start in starts if set(start.bands) & set(added)]
    notes.append(f"slowest start: N = {slowest.ratio}, start error {slowest.error_pct:+.1f}%, "
                 f"phase {slowest.phase:.4f}, band {slowest.band}, band steps {slowest.band_steps}")
    notes.append(f"{len(visiting)} of {len(starts)} lock-time starts drove the ring on a filled band; "
                 "every one locked on a measured band")

    result["ones_density_pct"] = timed(cpu, "density", analysis.ones_density, params, RATIO)
    bandwidth, loop_terms = timed(cpu, "bandwidth", analysis.tracking_bandwidth, params, RATIO)
    result["track_bw_mhz"] = bandwidth / 1e6
    for name, value in loop_terms.items():
        result[f"track_{name}"] = value
    return result, notes


def figures(params):
    """Every figure of a nominal run, in print order."""
    cpu = {}
    full, added = analysis.completed_table(params)
    notes = []
    if added:
        notes.append(f"ring bands {added} are not in the measured table ({sorted(params.ring_table)}); the "
                     "model fills them geometrically from their measured neighbours, and the band search "
                     "and band steps drive the ring on them")
    result, offset_notes = offset_figures(full, cpu)
    loop, loop_notes = loop_figures(full, cpu, added)
    result |= loop
    for label, seconds in cpu.items():
        result[f"model_cpu_{label}_s"] = seconds
    return result, notes + offset_notes + loop_notes


# ---- Block runs --------------------------------------------------------------

def noise_terms(entries):
    return [term if isinstance(term, Noise) else Noise(**term) for term in entries]


def nominal_blocks(where, folder):
    """Every block figure at the corner and the jitter sources."""
    from khoris.blocks import measure_parameters
    from khoris.noise import measure_noise

    params = measure_parameters(where, folder / "blocks")
    terms = measure_noise(where, folder / "noise", params)
    params.noise = noise_terms(terms)
    params.check()
    notes = [f"block runs: {params.cpu_s:.1f} CPU s, noise runs: {terms.cpu_s:.1f} CPU s",
             f"fast_tau_s: {params.sources['fast_tau_s']}"]
    return params, notes


def dac_figures(params):
    """The DAC filter's time constants, and the bypass's opening kick where one is wired."""
    result = {"dac_filter_tau_ns": params.filter_tau_s * 1e9, "dac_fast_tau_ns": params.fast_tau_s * 1e9}
    if getattr(params, "fast_kick_lsb", None) is not None:
        result["dac_fast_kick_lsb"] = params.fast_kick_lsb
    return result


def guessed_bands(params):
    """The ring table with every other band from the ring's sizing
    estimate, scaled at each code to the measured band."""
    from khoris import ring

    (measured, row), = params.ring_table.items()
    scale = [hz / ring.guess(measured, code, params.corner) for code, hz in zip(params.ring_codes, row)]
    table = {band: [ring.guess(band, code, params.corner) * factor for code, factor in zip(params.ring_codes, scale)]
             for band in range(16)}
    table[measured] = list(row)
    return dataclasses.replace(params, ring_table=table), measured


def sample_figures(params):
    """Offsets alone. The calibration starts after the band search on the
    measured band; a loss of lock sends it through the search again, over
    bands taken from the sizing estimate."""
    cpu = {}
    params, measured = guessed_bands(params)
    result, notes = offset_figures(params, cpu)
    notes.insert(0, f"ring band {measured} measured; every other band is the ring's sizing estimate scaled to "
                    "it, which only a band search after a loss of lock drives the ring on")
    for label, seconds in cpu.items():
        result[f"model_cpu_{label}_s"] = seconds
    return result, notes


# ---- Report ------------------------------------------------------------------

def report(result, notes):
    for note in notes:
        print(f"# {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def load_noise(path):
    data = json.loads(Path(path).read_text())
    entries = data["terms"] if isinstance(data, dict) else data
    if not entries:
        raise ParameterError(f"no noise terms in {path}")
    return noise_terms(entries)


def main():
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--parameters", help="run the model alone on this parameter file")
    parser.add_argument("--noise", help="with --parameters: noise terms from this file (a list, or under 'terms')")
    arguments = parser.parse_args()
    seed = os.environ.get("SIGNOFF_SEED", "").strip()

    if arguments.parameters:
        params = Parameters.load(arguments.parameters)
        notes = [f"run: model alone on {arguments.parameters}, no block runs"]
        if arguments.noise:
            params.noise = load_noise(arguments.noise)
            notes.append(f"noise terms from {arguments.noise}")
        result, more = figures(params)
    elif seed:
        from khoris.blocks import measure_parameters
        from khoris.spice import corner
        where = corner()
        folder = where["folder"] / "model"
        params = measure_parameters(where, folder / "blocks", offsets_only=True)
        params.save(folder / "parameters.json")
        notes = [f"run: mismatch sample, seed {seed}, offsets alone",
                 "left out: the other ring bands, the noise runs, jitter, lock time, density and bandwidth; "
                 "a mismatch sample is judged on offset_cal_ps alone, and every other figure on the nominal run"]
        result, more = sample_figures(params)
    else:
        from khoris.spice import corner
        where = corner()
        folder = where["folder"] / "model"
        params, notes = nominal_blocks(where, folder)
        params.save(folder / "parameters.json")
        notes.insert(0, "run: nominal, every block and noise run")
        result, more = figures(params)
        result |= dac_figures(params)

    result["cpu_s"] = process_cpu_seconds()
    report(result, notes + more)


if __name__ == "__main__":
    main()
