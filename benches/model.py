#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py    block measurements, then the phase-domain model
# -----------------------------------------------------------------------------

import argparse
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.model import analysis                # noqa: E402
from khoris.model.parameters import Noise, Parameters   # noqa: E402

RATIO = 32


def cpu_seconds():
    """This process and every finished child, ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def name_of(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def figures(params):
    """The model's figures and their terms, in print order, with the CPU of each analysis."""
    result, notes, cpu = {}, [], {}

    def timed(label, function, *args, **kwargs):
        start = time.process_time()
        value = function(*args, **kwargs)
        cpu[label] = time.process_time() - start
        return value

    # offsets
    terms = analysis.offset_terms(params)
    calibrated = timed("offset", analysis.calibrated_offset, params, RATIO)
    result["offset_cal_ps"] = calibrated["offset_s"] * 1e12
    result["offset_cal_tap_term_ps"] = calibrated["tap_term_s"] * 1e12
    result["offset_cal_fail"] = calibrated["cal_fail"]
    result["offset_step_ratio"] = analysis.offset_step_ratio(params, RATIO)
    result["offset_untrimmed_ps"] = abs(terms["total"]) * 1e12
    for name, value in terms.items():
        if name != "total":
            result[f"offset_term_{name}_ps"] = value * 1e12

    # jitter at 3.2 GHz
    total, sources = timed("jitter", analysis.jitter, params, RATIO)
    result["jitter_ps"] = total * 1e12
    for name, value in sources.items():
        result[f"jitter_{name_of(name)}_ps"] = value * 1e12
    notes.append(f"reference assumed: {analysis.REFERENCE_NOTE}")
    notes += [f"jitter term {term.name}: {term.source}" for term in params.noise]

    # lock time from the end of BAND
    slowest, starts = timed("lock_time", analysis.lock_time, params)
    failed = [start for start in starts if start.lock_time_s is None]
    if slowest.lock_time_s is None:
        limit = analysis.LOCK_LIMIT * params.ref_period_s
        notes.append(f"{len(failed)} starts did not lock within {limit * 1e6:.3g} us; lock_time_us gives that limit")
        result["lock_time_us"] = limit * 1e6
    else:
        result["lock_time_us"] = slowest.lock_time_s * 1e6
    result["lock_starts"] = len(starts)
    result["lock_failed_starts"] = len(failed)
    notes.append(f"slowest start: N = {slowest.ratio}, start error {slowest.error_pct:+.1f}%, "
                 f"phase {slowest.phase:.4f}, band {slowest.band}, band steps {slowest.band_steps}")

    # density and bandwidth
    result["ones_density_pct"] = timed("density", analysis.ones_density, params, RATIO)
    bandwidth, loop_terms = timed("bandwidth", analysis.tracking_bandwidth, params, RATIO)
    result["track_bw_mhz"] = bandwidth / 1e6
    for name, value in loop_terms.items():
        result[f"track_{name}"] = value

    for label, seconds in cpu.items():
        result[f"model_cpu_{label}_s"] = seconds
    return result, notes


def report(result, notes):
    for note in notes:
        print(f"# {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--parameters", help="run the model alone on this parameter file")
    arguments = parser.parse_args()

    if arguments.parameters:
        params = Parameters.load(arguments.parameters)
        print(f"# model alone on {arguments.parameters}, no block runs")
    else:
        from khoris.blocks import measure_parameters
        from khoris.noise import measure_noise
        from khoris.spice import corner

        where = corner()
        folder = where["folder"] / "model"
        params = measure_parameters(where, folder / "blocks")
        params.noise = [term if isinstance(term, Noise) else Noise(**term)
                        for term in measure_noise(where, folder / "noise")]
        params.check()
        params.save(folder / "parameters.json")

    result, notes = figures(params)
    result["cpu_s"] = cpu_seconds()
    report(result, notes)


if __name__ == "__main__":
    main()
