# -----------------------------------------------------------------------------
# bench.py    case set-up, start-up and results of the logic bench
# -----------------------------------------------------------------------------

import functools
import json
import os
import traceback
from pathlib import Path

import numpy as np

from khoris.model.analysis import completed_table
from khoris.model.parameters import ParameterError, Parameters
from khoris.model.plant import Plant

from . import registers as reg
from .driver import Loop, Timing
from .measure import MeasurementError

# Detector timing of every case: 0.4 ns for a clear input, growing as the
# input shrinks like a regenerative latch's, to 2.7 ns at 1 fs.
DETECTOR_S     = 0.4e-9
REGENERATION_S = 0.333e-9

# A start through SETTLE, FINE, ALIGN, ACQUIRE, GEAR and the first density
# windows takes a few hundred cycles; one through BAND up to 4,700.
START_CYCLES = 1500
SEARCH_CYCLES = 6000


# loops of the running case, whose traces are kept on request
LOOPS = []


class CaseError(RuntimeError):
    """A case that could not reach the point where it is judged."""


# ---- Parameters and plant ----------------------------------------------------

def parameters():
    path = os.environ.get("KHORIS_LOGIC_PARAMS")
    if not path:
        raise CaseError("KHORIS_LOGIC_PARAMS is not set")
    return Parameters.load(path)


def plant(params, ratio, seed, **options):
    options.setdefault("detector_delay_s", DETECTOR_S)
    options.setdefault("regeneration_s", REGENERATION_S)
    return Plant(params, ratio=ratio, seed=seed, **options)


def target_hz(params, ratio):
    return ratio / params.ref_period_s


def lock_hz(params, ratio):
    """Free-running frequency of the full-rate lock point, where the ring's
    own edge lies -tau from the reference (Delta = -tau)."""
    return ratio / (params.ref_period_s - params.tau_untrimmed_s)


def complete_table(params, bands=16):
    """The parameter set with every band of the band code in its ring table,
    filled as the model bench fills it, and the bands it added."""
    try:
        return completed_table(params, bands)
    except ParameterError as error:
        raise CaseError(str(error)) from error


def frequency(params, band, code, shift_pct=0.0):
    return float(np.interp(code, params.ring_codes, params.ring_table[band])) * (1 + shift_pct / 100)


def nearest_band(params, ratio, shift_pct=0.0):
    """The band whose mid-code frequency lies nearest the target, as the
    band search picks it."""
    mid = params.fine_codes // 2
    target = target_hz(params, ratio)
    return min(params.ring_table, key=lambda band: abs(frequency(params, band, mid, shift_pct) / target - 1))


def lock_code(params, band, ratio, shift_pct=0.0, delta_s=0.0):
    """Fine code at which N * T_O - T_R equals delta_s."""
    wanted = ratio / (params.ref_period_s + delta_s)
    codes = np.arange(params.fine_codes)
    table = np.interp(codes, params.ring_codes, params.ring_table[band]) * (1 + shift_pct / 100)
    if not table[0] <= wanted <= table[-1]:
        raise CaseError(f"band {band} does not reach {wanted / 1e9:.4f} GHz")
    return float(np.interp(wanted, table, codes))


def fine_width(params):
    width = int(params.fine_codes).bit_length() - 1
    if params.fine_codes != 1 << width:
        raise CaseError(f"{params.fine_codes} DAC codes is not a power of two")
    return width


# ---- Start-up ----------------------------------------------------------------

async def start(dut, model, ratio, band=None, fine=None, half_rate=False, cal_en=False, tracking=5,
                timing=None, trim=None):
    """Reset, write the registers and enable the sequencer. A band or fine
    code given is forced."""
    loop = Loop(dut, model, timing or Timing())
    LOOPS.append(loop)
    await loop.reset()
    fields = dict(ratio=ratio, half_rate=int(half_rate), cal_en=int(cal_en), force_band=int(band is not None),
                  force_fine=int(fine is not None), tracking=tracking)
    await loop.write(reg.CTRL, reg.ctrl_word(enable=0, **fields))
    if band is not None:
        await loop.write(reg.BAND, band)
    if fine is not None:
        await loop.write(reg.FINE, int(round(fine)))
    if trim is not None:
        await loop.write(reg.TRIM, reg.trim_word(*trim))
    await loop.write(reg.CTRL, reg.ctrl_word(enable=1, **fields))
    loop.fields = fields
    loop.started = len(loop.trace)
    if loop.now["ratio"] != ratio:
        raise CaseError(f"ratio output reads {loop.now['ratio']} after N = {ratio} was written")
    return loop


async def wait_locked(loop, cycles):
    """Step until the locked flag is set; the index of that cycle."""
    await loop.run(cycles, until=lambda run: run.now["locked"])
    if not loop.now["locked"]:
        states = loop.trace.column("state")
        raise CaseError(f"not locked within {cycles} cycles (state {states[-1]}, "
                        f"range_error {await status(loop, 'range_error')})")
    return len(loop.trace) - 1


async def status(loop, field):
    return reg.status_fields(await loop.read(reg.STATUS))[field]


# ---- Results -----------------------------------------------------------------

def record(name, figure, passed, text, unit=""):
    folder = os.environ.get("KHORIS_LOGIC_RESULTS")
    if not folder:
        raise CaseError("KHORIS_LOGIC_RESULTS is not set")
    entry = {"case": name, "figure": figure, "unit": unit, "passed": bool(passed), "text": text}
    Path(folder, f"{name}.json").write_text(json.dumps(entry, indent=1))
    return entry


def keep_traces(name):
    """Traces of the case's loops as text, where KHORIS_LOGIC_TRACES names a
    folder."""
    folder = os.environ.get("KHORIS_LOGIC_TRACES")
    if folder:
        for index, loop in enumerate(LOOPS):
            loop.trace.save(Path(folder) / f"{name}_{index}.txt")


def case(name):
    """A cocotb test body that records its own result. A case that raises is
    recorded as failed with its error, so a crash is never a pass."""
    def wrap(body):
        @functools.wraps(body)
        async def run(dut):
            LOOPS.clear()
            try:
                entry = await body(dut)
            except (CaseError, MeasurementError, ValueError, KeyError) as error:
                record(name, None, False, f"could not be judged: {error}")
                raise
            except Exception:
                record(name, None, False, "crashed: " + traceback.format_exc(limit=3).replace("\n", " | "))
                raise
            finally:
                keep_traces(name)
            assert entry["passed"], entry["text"]
        return run
    return wrap
