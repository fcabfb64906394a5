# -----------------------------------------------------------------------------
# selftest.py    self-test reads, lock declaration and inj_en launch
# -----------------------------------------------------------------------------

import dataclasses

import cocotb
import numpy as np
from cocotb.triggers import ValueChange
from cocotb.utils import get_sim_time

from . import measure
from . import registers as reg
from .bench import (START_CYCLES, CaseError, case, frequency, nearest_band, parameters, plant, record, start,
                    wait_locked)

WINDOW         = 1024
READ_LIMIT_PCT = 0.2
POLL           = 64


async def self_test(loop):
    """Start the self-test, wait for bist_done and read its registers.
    Returns the count, the ones, the flags and the trace span it covered."""
    begin = len(loop.trace)
    await loop.write(reg.CTRL, reg.ctrl_word(enable=1, bist_start=1, **loop.fields))
    flags = {}
    for _ in range(3 * WINDOW // POLL):
        await loop.run(POLL)
        flags = reg.status_fields(await loop.read(reg.STATUS))
        if flags["bist_done"]:
            break
    end = len(loop.trace)
    if not flags.get("bist_done"):
        raise measure.MeasurementError(f"bist_done not set {end - begin} cycles after bist_start")
    count = await loop.read(reg.BIST_COUNT)
    ones = await loop.read(reg.BIST_DENSITY)
    return count, ones, flags, begin, end


def true_rate(loop, model, begin, end):
    """The plant's divider rate over the cycles the self-test spanned."""
    return measure.divider_rate(loop.trace.column("edges", begin, end), model.params.ref_period_s)


# ---- Reads of a locked loop --------------------------------------------------

async def locked_read(dut, name, ratio):
    params = parameters()
    model = plant(params, ratio, seed=300 + ratio)
    loop = await start(dut, model, ratio, band=nearest_band(params, ratio))
    await wait_locked(loop, START_CYCLES)
    await loop.run(256)
    count, ones, flags, begin, end = await self_test(loop)
    rate = true_rate(loop, model, begin, end)
    error = measure.frequency_error_pct(count, rate, WINDOW, params.ref_period_s)
    passed = abs(error) <= READ_LIMIT_PCT and not flags["bist_freq_error"] and not flags["bist_phase_error"]
    return record(name, error, passed,
                  f"N = {ratio} locked: BIST_COUNT {count} against {rate * WINDOW * params.ref_period_s:.2f} "
                  f"divider edges of the plant in {WINDOW} cycles ({error:+.3f}%, limit {READ_LIMIT_PCT}%), "
                  f"BIST_DENSITY {ones}, frequency flag {flags['bist_freq_error']}, phase flag "
                  f"{flags['bist_phase_error']} (both must be clear)", unit="%")


@cocotb.test()
@case("bist_read_n16")
async def bist_read_n16(dut):
    return await locked_read(dut, "bist_read_n16", 16)


@cocotb.test()
@case("bist_read_n24")
async def bist_read_n24(dut):
    return await locked_read(dut, "bist_read_n24", 24)


@cocotb.test()
@case("bist_read_n32")
async def bist_read_n32(dut):
    return await locked_read(dut, "bist_read_n32", 32)


# ---- Reads of a loop held off lock -------------------------------------------

def short_band(params, ratio, band, top_hz):
    """The parameter set with the band's tuning curve scaled so that its
    fastest code runs at top_hz."""
    top = frequency(params, band, params.fine_codes - 1)
    table = dict(params.ring_table)
    table[band] = tuple(value * top_hz / top for value in params.ring_table[band])
    return dataclasses.replace(params, ring_table=table)


async def held_off(dut, name, top_delta, text, expect_frequency_flag):
    """N = 24 in a band whose fastest code leaves the per-cycle error Delta at
    top_delta(params), short of the full-rate lock point (Delta = -tau),
    entered through ALIGN at a forced code: the integrator runs to its top
    code and every decision reads late, so the loop stays off lock."""
    ratio = 24
    base = parameters()
    band = nearest_band(base, ratio)
    delta = top_delta(base)
    if delta <= -base.tau_untrimmed_s:
        raise CaseError(f"Delta of {delta * 1e12:.1f} ps is not short of the lock point")
    params = short_band(base, ratio, band, ratio / (base.ref_period_s + delta))
    model = plant(params, ratio, seed=310)
    loop = await start(dut, model, ratio, band=band, fine=params.fine_codes - 8)
    await loop.run(512)
    count, ones, flags, begin, end = await self_test(loop)
    rate = true_rate(loop, model, begin, end)
    error = measure.frequency_error_pct(count, rate, WINDOW, params.ref_period_s)
    states = set(loop.trace.column("state", begin, end).tolist())
    phase_ok = flags["bist_phase_error"] == 1 or expect_frequency_flag
    passed = (abs(error) <= READ_LIMIT_PCT and phase_ok and flags["bist_freq_error"] == int(expect_frequency_flag)
              and reg.LOCKED not in states)
    return record(name, error, passed,
                  f"N = 24, band {band} scaled so its top code leaves Delta = {delta * 1e12:.1f} ps against the lock "
                  f"point's {-base.tau_untrimmed_s * 1e12:.1f} ps ({text}), held off lock (states {sorted(states)}): "
                  f"BIST_COUNT {count} against {rate * WINDOW * params.ref_period_s:.2f} divider edges of the plant "
                  f"({error:+.3f}%, limit {READ_LIMIT_PCT}%), BIST_DENSITY {ones}, phase flag "
                  f"{flags['bist_phase_error']} "
                  f"({'not judged: a slipping ring aliases the detector' if expect_frequency_flag else 'must be set'}), "
                  f"frequency flag {flags['bist_freq_error']} (must be {int(expect_frequency_flag)})", unit="%")


@cocotb.test()
@case("bist_read_off_lock")
async def bist_read_off_lock(dut):
    """Delta midway between the lock point and the window's early bound: the
    window takes every reference edge, so the divider runs at the reference
    rate while the decisions all read late."""
    return await held_off(dut, "bist_read_off_lock",
                          lambda params: (params.early_threshold_s - params.tau_untrimmed_s) / 2,
                          "midway to the window's early bound", expect_frequency_flag=False)


@cocotb.test()
@case("bist_read_slipping")
async def bist_read_slipping(dut):
    """Delta 3% of the reference period beyond the lock point: the reference
    lands before the window opens, so each edge is pulled in by the window's
    lead only and the divider slips. The detector then reads an aliased
    phase near 50%, so only the frequency flag is judged."""
    return await held_off(dut, "bist_read_slipping",
                          lambda params: 0.03 * params.ref_period_s - params.tau_untrimmed_s,
                          "3% of the period beyond it", expect_frequency_flag=True)


# ---- Lock declaration and density (R13, V9) ----------------------------------

@cocotb.test()
@case("lock_declared")
async def lock_declared(dut):
    """The locked flag must rise at the end of a 32-decision half of
    LOCKED, at least two halves in: m = 1 decisions from LOCKED to the flag,
    less the capture latency, are a whole number of halves. The density
    over the next 1,024 m = 1 decisions must read 40 to 60%."""
    params = parameters()
    ratio = 32
    model = plant(params, ratio, seed=320)
    loop = await start(dut, model, ratio, band=nearest_band(params, ratio))
    locked_at = await wait_locked(loop, START_CYCLES)
    entry = measure.first_set(loop.trace.column("state") == reg.LOCKED, loop.started)
    m = loop.trace.column("m")
    counted = int(np.count_nonzero(m[entry:locked_at] == 1))
    halves, extra = divmod(counted, 32)
    await loop.run(2 * WINDOW + 64)
    value = measure.density(loop.trace.column("q"), loop.trace.column("m"), WINDOW, locked_at)
    passed = halves >= 2 and extra <= 3 and 0.40 <= value <= 0.60
    return record("lock_declared", value * 100, passed,
                  f"N = 32: {counted} m = 1 decisions from LOCKED to the locked flag ({halves} halves of 32 and "
                  f"{extra} more, at most 3 for the capture latency); ones over the next {WINDOW} m = 1 "
                  f"decisions {value * 100:.1f}% (40 to 60%)", unit="%")


# ---- inj_en launch edge (X2) -------------------------------------------------

LAUNCH_LIMIT_S = 1e-9


@cocotb.test()
@case("inj_en_launch")
async def inj_en_launch(dut):
    """In half-rate mode inj_en toggles every cycle. Every change must follow
    a falling reference edge within 1 ns."""
    params = parameters()
    ratio = 32
    model = plant(params, ratio, seed=330)
    band = nearest_band(params, ratio)
    loop = await start(dut, model, ratio, band=band, half_rate=True)
    await loop.run(START_CYCLES, until=lambda run: run.now["state"] == reg.LOCKED)
    times = []

    async def monitor():
        while True:
            await ValueChange(dut.inj_en)
            times.append(get_sim_time("ps") * 1e-12)

    task = cocotb.start_soon(monitor())
    await loop.run(256)
    task.cancel()
    period = params.ref_period_s
    edges = measure.launch_edges(times, period, rising_s=period / 2) if times else []
    wrong = [(edge, delay) for edge, delay in edges if edge != "falling" or delay > LAUNCH_LIMIT_S]
    passed = len(edges) >= 128 and not wrong
    return record("inj_en_launch", len(wrong), passed,
                  f"N = 32 half rate, LOCKED: {len(edges)} inj_en changes in 256 cycles, {len(wrong)} not within "
                  f"1 ns after a falling reference edge" + (f" (first {wrong[0][0]} + {wrong[0][1] * 1e9:.2f} ns)"
                                                           if wrong else ""), unit="changes")
