#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py    closed loop at N = 32, one corner, as the specification's split
# -----------------------------------------------------------------------------

# The whole transistor deck takes about 91 CPU s a reference cycle at tt, too
# long for acquisition, gear and the judged cycles in one run, so the bench
# makes the specification's split: a settling run with the ring and divider
# fitted at the corner, and ten transistor cycles started near lock.

import dataclasses
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris import loopdeck                      # noqa: E402
from khoris.blocks import measure_parameters     # noqa: E402
from khoris.loopbench import (DIVIDER_NOMINAL, RING_NOMINAL, START_OFFSET_LSB, TRACKING_SHIFT,   # noqa: E402
                              child_cpu, compare_with_model, fit_models, free_run, lock_code, loop_lock_point,
                              mean_offset, report, run_loop, settling_figures, transistor_figures, trim_coarse)
from khoris.ring import lock_point, pick_band    # noqa: E402
from khoris.spice import corner                  # noqa: E402
from khoris.model.parameters import ParameterError   # noqa: E402
from khoris.waveform import LostEdgeError, WaveformError   # noqa: E402

TARGET = loopdeck.RATIO / loopdeck.REF_PERIOD

# The block measurements for the model run beside the ring bench and the
# free-running runs on one process, so the bench stays within three.
BLOCK_WORKERS = 1


def transistor_run(setup, cells, code, top, folder):
    """Ten injected cycles of the whole transistor deck from the fast side of
    the lock point."""
    trial = dataclasses.replace(setup, fine_start=code + START_OFFSET_LSB, cycles=loopdeck.TRANSISTOR_CYCLES,
                                step_cycle=None)
    cpu = run_loop(folder, trial, cells, "KHORIS loop, whole transistor deck", top)
    result, reasons, trajectory = transistor_figures(folder, trial, code, cpu)
    return result, reasons, trajectory, trial


def settling_run(setup, cells, runs, code, folder):
    """Fit the behavioural ring and divider, find the fitted circuit's own lock
    point from its free-running runs, and run the settling run from the fast
    side of it.

    A first fit takes one run at the nominal parameters, a second the runs of
    the first fit at the two transistor codes nearest the lock point. The
    runs of the second fit at those codes give the fit's error and the
    fitted circuit's lock point."""
    codes = sorted(sorted(runs, key=lambda known: abs(known - code))[:2])
    transistor = [runs[known] for known in codes]

    def free_runs(ring, divider, name, at):
        top = loopdeck.fitted_top(folder / f"khoris_{name}.sp", ring, divider)
        with ThreadPoolExecutor(len(at)) as pool:
            found = pool.map(lambda known: free_run(setup, cells, known, folder / name / f"fine{known}", top), at)
        return dict(zip(at, found)), top

    nominal, _ = free_runs(RING_NOMINAL, DIVIDER_NOMINAL, "nominal", [code])
    first = fit_models(transistor, list(nominal.values()), RING_NOMINAL, DIVIDER_NOMINAL)
    tried, _ = free_runs(*first, "first_fit", codes)
    ring, divider = fit_models(transistor, list(tried.values()), *first)
    fitted, top = free_runs(ring, divider, "fitted", codes)

    low, high = codes
    gain = (fitted[high].frequency - fitted[low].frequency) / (high - low)
    offset = mean_offset(fitted)
    settled = lock_code(fitted, gain, offset)
    delta_per_lsb = loopdeck.RATIO * gain / TARGET ** 2

    # A run that loses an injected edge in the judged cycles has not held
    # lock, so it is judged unlocked with its reason. A run that stops raises.
    trial = dataclasses.replace(setup, fine_start=settled + START_OFFSET_LSB)
    cpu = run_loop(folder / "loop", trial, cells, "KHORIS loop, settling run with the fitted ring and divider", top)
    try:
        result, reasons = settling_figures(folder / "loop", trial, settled, delta_per_lsb, cpu)
    except LostEdgeError as error:
        result = {"locked": 0, "fine_start": trial.fine_start, "fine_lock_point": settled}
        reasons = [f"the ring lost an injected edge: {error}"]
    result |= {f"fit_ring_{name}": value for name, value in ring.items()}
    result |= {
        "fit_divider_clock_delay_ps":    divider["clock_delay"] * 1e12,
        "fit_divider_swing":             divider["swing"],
        "fit_frequency_error_ppm":       max(abs(fitted[known].frequency / runs[known].frequency - 1) for known in codes) * 1e6,
        "fit_gain_error_pct":            (gain / ((runs[high].frequency - runs[low].frequency) / (high - low)) - 1) * 100,
        "fit_mod_delay_error_ps":        max(abs(fitted[known].mod_delay - runs[known].mod_delay) for known in codes) * 1e12,
        "free_running_offset_ps":        offset * 1e12,
        "delta_per_lsb_ps":              delta_per_lsb * 1e12,
    }
    return result, reasons


def full_run(setup, cells, code, delta_per_lsb, top, folder):
    """The whole transistor deck through acquisition, gear, the phase step
    and the eight judged cycles."""
    trial = dataclasses.replace(setup, fine_start=code + START_OFFSET_LSB)
    cpu = run_loop(folder, trial, cells, "KHORIS loop, whole transistor deck through acquisition", top, minutes=150)
    result, reasons = settling_figures(folder, trial, code, delta_per_lsb, cpu)
    result["cpu_s"] = child_cpu()
    report({f"full_{name}": value for name, value in result.items()}, [f"full run: {reason}" for reason in reasons])


def block_parameters(where, folder):
    """The model's parameters from the block benches at the corner, with the
    CPU seconds of their own runs and the wall seconds they took."""
    started = time.monotonic()
    params = measure_parameters(where, folder, workers=BLOCK_WORKERS)
    return params, sum(run.cpu_s for run in params.runs), time.monotonic() - started


def main():
    started = time.monotonic()
    where = corner()
    folder = where["folder"]

    # make loop-full runs the whole deck through instead, without the model
    full = os.environ.get("KHORIS_LOOP_FULL") == "1"
    blocks_pool = ThreadPoolExecutor(1)
    blocks = None if full else blocks_pool.submit(block_parameters, where, folder / "blocks")

    # band and first guess from the ring alone
    band = pick_band(TARGET, where, folder / "ring")
    guess, _ = lock_point(band, TARGET, where, folder / "ring")

    # lock point of the whole circuit running free from power-up
    cells = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    top = loopdeck.top_level(folder)
    setup = loopdeck.Setup(where["vdd"], where["vcc"], guess, band, gain_shift=TRACKING_SHIFT)
    code, gain, runs, offset = loop_lock_point(setup, cells, guess, folder / "free", top)
    delta_per_lsb = loopdeck.RATIO * gain / TARGET ** 2

    # coarse trim that brings the path offset nearest zero, and the lock point there
    coarse, trimmed, coarse_step = trim_coarse(setup, cells, code, offset, folder / "free", top)
    code = lock_code(runs, gain, trimmed)
    setup = dataclasses.replace(setup, coarse=coarse)

    if full:
        full_run(setup, cells, code, delta_per_lsb, top, folder / "full")
        return

    # The block measurements end before the loop runs start, so that no more
    # than three ngspice processes run at once. A settling run that stops, a
    # failed block measurement or a failed comparison fails the bench, but
    # only once the figures of the other runs are printed.
    failures = []
    params, blocks_cpu, blocks_wall = None, 0.0, 0.0
    if blocks.exception() is None:
        params, blocks_cpu, blocks_wall = blocks.result()
    else:
        failures.append(f"block measurements: {blocks.exception()}")
    blocks_pool.shutdown()

    with ThreadPoolExecutor(2) as pool:
        transistor = pool.submit(transistor_run, setup, cells, code, top, folder / "transistor")
        settling = pool.submit(settling_run, setup, cells, runs, code, folder / "settling")
        transistor, transistor_reasons, (codes, errors), trial = transistor.result()
        stopped = settling.exception()
        settling, settling_reasons = ({}, []) if stopped else settling.result()

    result = {}
    if stopped:
        failures.append(f"settling run: {stopped}")
    else:
        result["locked"] = int(settling["locked"] and transistor["right"])
        result["power_mw"] = transistor["power_mw"]
    result |= {
        "band":                            band,
        "fine_lock_point_ring_bench":      guess,
        "free_running_low_ghz":            min(found.frequency for found in runs.values()) / 1e9,
        "free_running_high_ghz":           max(found.frequency for found in runs.values()) / 1e9,
        "ring_gain_mhz_per_lsb":           gain / 1e6,
        "free_running_offset_ps":          offset * 1e12,
        "trim_coarse":                     coarse,
        "trim_coarse_step_ps":             coarse_step * 1e12,
        "free_running_offset_trimmed_ps":  trimmed * 1e12,
        "delta_per_lsb_ps":                delta_per_lsb * 1e12,
    }
    result |= {f"settling_{name}": value for name, value in settling.items()}
    result |= {f"transistor_{name}": value for name, value in transistor.items()}
    reasons = ([f"settling run: {reason}" for reason in settling_reasons]
               + [f"transistor run: {reason}" for reason in transistor_reasons])

    # the model from the transistor run's start, beside its figures
    if params is not None:
        model_started = time.process_time()
        try:
            agreement, model = compare_with_model(params, trial, codes, errors, code)
            result |= agreement | model
        except (ParameterError, WaveformError) as error:
            failures.append(f"comparison with the model: {error}")
        result["model_cpu_s"] = time.process_time() - model_started
        result |= {"blocks_cpu_s": blocks_cpu, "blocks_wall_s": blocks_wall}

    result["cycles"] = loopdeck.SETTLING_CYCLES + loopdeck.TRANSISTOR_CYCLES
    result["cpu_s"] = child_cpu()
    result["wall_s"] = time.monotonic() - started
    report(result, reasons)
    if failures:
        raise SystemExit("; ".join(failures))


if __name__ == "__main__":
    main()
