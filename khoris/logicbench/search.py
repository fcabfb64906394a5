# -----------------------------------------------------------------------------
# search.py    band search, fine search and acquisition cases
# -----------------------------------------------------------------------------

import dataclasses

import cocotb
import numpy as np

from . import measure
from . import registers as reg
from .bench import (SEARCH_CYCLES, START_CYCLES, CaseError, case, complete_table, frequency, lock_code, lock_hz,
                    nearest_band, parameters, plant, record, start, status, target_hz, wait_locked)

# Lock within 3 us of the end of the band search, in reference cycles
LOCK_LIMIT = 300
STOP_CYCLES = 512


def entered(loop, state, start=0):
    return measure.first_set(loop.trace.column("state") == state, start)


async def settle_locked(loop, cycles=256):
    """Run on after lock; True when no loss-of-lock flag came."""
    await loop.run(cycles, until=lambda run: run.now["loss_of_lock"])
    return not loop.now["loss_of_lock"]


# ---- Band table shifted ------------------------------------------------------

async def shifted_search(dut, name, ratio, shift_pct):
    """Cold start through the band search on a band table shifted by
    shift_pct."""
    params, added = complete_table(parameters())
    model = plant(params, ratio, seed=20 + ratio, band_shift_pct=shift_pct)
    loop = await start(dut, model, ratio)
    locked_at = await wait_locked(loop, SEARCH_CYCLES)
    fine_at = entered(loop, reg.FINE_SEARCH)
    cycles = locked_at - fine_at
    held = await settle_locked(loop)
    error = await status(loop, "range_error")
    bands = loop.trace.column("band")
    passed = cycles <= LOCK_LIMIT and held and not error
    return record(name, cycles, passed,
                  f"N = {ratio}, band table shifted {shift_pct:+g}%: band search chose {bands[fine_at]}, "
                  f"locked in band {bands[-1]} {cycles} cycles after the band search (limit {LOCK_LIMIT}), "
                  f"{'held 256 cycles' if held else 'lost lock'}, range_error {error}{filled(added)}", unit="cycles")


def filled(added):
    return f"; bands {added} not in the measured table were filled in from their neighbours" if added else ""


@cocotb.test()
@case("band_shift_down_n32")
async def band_shift_down_n32(dut):
    return await shifted_search(dut, "band_shift_down_n32", 32, -4.0)


@cocotb.test()
@case("band_shift_up_n16")
async def band_shift_up_n16(dut):
    return await shifted_search(dut, "band_shift_up_n16", 16, +4.0)


# ---- FINE's band step --------------------------------------------------------

def uncovered_band(params, ratio, shift_pct, direction):
    """The band next to the covering ones on the side direction points away
    from: its whole fine range lies below (direction +1) or above (-1) the
    full-rate lock point, and one band step toward it covers the lock point."""
    target = lock_hz(params, ratio)
    top = params.fine_codes - 1
    for band in sorted(params.ring_table, reverse=direction > 0):
        low, high = frequency(params, band, 0, shift_pct), frequency(params, band, top, shift_pct)
        if (direction > 0 and high < target) or (direction < 0 and low > target):
            return band
    raise CaseError(f"no band wholly {'below' if direction > 0 else 'above'} the target at N = {ratio}")


async def band_step(dut, name, ratio, shift_pct, direction):
    """Start FINE in the band next to the target's, so that the fine search
    ends at a fine limit and steps one band toward the target."""
    params, added = complete_table(parameters())
    band = uncovered_band(params, ratio, shift_pct, direction)
    model = plant(params, ratio, seed=30 + ratio, band_shift_pct=shift_pct)
    loop = await start(dut, model, ratio, band=band)
    locked_at = await wait_locked(loop, START_CYCLES)
    cycles = locked_at - entered(loop, reg.FINE_SEARCH)
    held = await settle_locked(loop)
    error = await status(loop, "range_error")
    final = int(loop.trace.column("band")[-1])
    passed = final == band + direction and cycles <= LOCK_LIMIT and held and not error
    return record(name, cycles, passed,
                  f"N = {ratio}, table shifted {shift_pct:+g}%, FINE started in band {band}, whose fine range "
                  f"misses the lock point: locked in band {final} (expected {band + direction}) {cycles} cycles after "
                  f"FINE began (limit {LOCK_LIMIT}), {'held 256 cycles' if held else 'lost lock'}, range_error {error}"
                  f"{filled(added)}", unit="cycles")


@cocotb.test()
@case("band_step_up_n32")
async def band_step_up_n32(dut):
    return await band_step(dut, "band_step_up_n32", 32, -4.0, +1)


@cocotb.test()
@case("band_step_down_n16")
async def band_step_down_n16(dut):
    return await band_step(dut, "band_step_down_n16", 16, +4.0, -1)


# ---- No coverage -------------------------------------------------------------

async def range_stop(dut, name, model, ratio, band, text):
    """The sequencer must flag range_error and stop: no injection and no
    lock for STOP_CYCLES after the flag."""
    loop = await start(dut, model, ratio, band=band)
    await loop.run(SEARCH_CYCLES, until=lambda run: run.now["state"] == reg.RESET)
    stopped = len(loop.trace)
    await loop.run(STOP_CYCLES)
    error = await status(loop, "range_error")
    tail = slice(stopped, None)
    idle = (not loop.trace.column("inj_en")[tail].any() and not loop.trace.column("locked")[tail].any()
            and (loop.trace.column("state")[tail] == reg.RESET).all())
    bands = sorted(set(loop.trace.column("band")[loop.started:stopped].tolist()))
    return record(name, error, bool(error) and idle,
                  f"{text}: range_error {error}, bands tried {bands}, "
                  f"{'stopped in RESET with injection off' if idle else 'did not stop'} for {STOP_CYCLES} cycles"
                  f"{filled(model.added)}")


@cocotb.test()
@case("band_no_coverage")
async def band_no_coverage(dut):
    params, added = complete_table(parameters())
    model = plant(params, 32, seed=41, band_shift_pct=-50.0)
    model.added = added
    return await range_stop(dut, "band_no_coverage", model, 32, None,
                            "N = 32 on a band table shifted -50%, whose band 15 ends below 3.2 GHz")


@cocotb.test()
@case("band_two_steps")
async def band_two_steps(dut):
    params, added = complete_table(parameters())
    band = uncovered_band(params, 32, 0.0, +1) - 2
    model = plant(params, 32, seed=42)
    model.added = added
    return await range_stop(dut, "band_two_steps", model, 32, band,
                            f"N = 32 with FINE started in band {band}, three bands below the first that covers "
                            f"the lock point, so two band steps cannot reach it")


# ---- Cold start over the start error (W1) ------------------------------------

START_ERRORS_PCT = (-6.0, -3.0, 0.0, 3.0, 6.0)


async def start_error(dut, name, ratio):
    """The start error is the ring's frequency error at mid fine code in the
    band FINE starts from. The band is forced so that errors beyond half a
    band step reach FINE, and the table is shifted to give each error."""
    params = parameters()
    band = nearest_band(params, ratio)
    mid = params.fine_codes // 2
    target = target_hz(params, ratio)
    results = []
    for index, error_pct in enumerate(START_ERRORS_PCT):
        shift = (target * (1 + error_pct / 100) / frequency(params, band, mid) - 1) * 100
        model = plant(params, ratio, seed=50 + index, band_shift_pct=shift)
        loop = await start(dut, model, ratio, band=band)
        try:
            locked_at = await wait_locked(loop, START_CYCLES)
        except CaseError as error:
            results.append((error_pct, None, str(error)))
            continue
        cycles = locked_at - entered(loop, reg.FINE_SEARCH, loop.started)
        held = await settle_locked(loop)
        results.append((error_pct, cycles, "" if held else "lost lock"))
    failed = [item for item in results if item[1] is None or item[1] > LOCK_LIMIT or item[2]]
    worst = max((item[1] for item in results if item[1] is not None), default=None)
    summary = ", ".join(f"{error:+g}%: {cycles if cycles is not None else 'no lock'}{' ' + note if note else ''}"
                        for error, cycles, note in results)
    return record(name, worst, not failed,
                  f"N = {ratio}, FINE from band {band} with the start error swept; cycles from the end of the band "
                  f"search to lock (limit {LOCK_LIMIT}): {summary}", unit="cycles")


@cocotb.test()
@case("cold_start_n16")
async def cold_start_n16(dut):
    return await start_error(dut, "cold_start_n16", 16)


@cocotb.test()
@case("cold_start_n24")
async def cold_start_n24(dut):
    return await start_error(dut, "cold_start_n24", 24)


@cocotb.test()
@case("cold_start_n32")
async def cold_start_n32(dut):
    return await start_error(dut, "cold_start_n32", 32)


# ---- Acquisition over the start error (W2) -----------------------------------

ACQUIRE_ERRORS_S = (-80e-12, -40e-12, 40e-12, 80e-12)
ACQUIRE_TAUS_S   = (-25e-12, 25e-12)


def linear_table(params, band, ratio, lsb):
    """The parameter set with one band replaced by a linear tuning curve of
    lsb of the target a code, centred on the mid code."""
    target = target_hz(params, ratio)
    mid = params.fine_codes // 2
    table = dict(params.ring_table)
    table[band] = tuple(target * (1 + lsb * (code - mid)) for code in params.ring_codes)
    return dataclasses.replace(params, ring_table=table)


async def acquisition(dut, name, lsb):
    """N = 32 from a fine code whose per-cycle error Delta is the start error
    beyond the full-rate lock point (Delta = -tau), through ALIGN, ACQUIRE
    and GEAR, with the fine search passed over by a forced code."""
    ratio = 32
    base = parameters()
    band = nearest_band(base, ratio)
    params = linear_table(base, band, ratio, lsb)
    results = []
    for index, (tau, error) in enumerate((tau, error) for tau in ACQUIRE_TAUS_S for error in ACQUIRE_ERRORS_S):
        code = lock_code(params, band, ratio, delta_s=error - tau)
        model = plant(params, ratio, seed=60 + index, tau_s=tau)
        loop = await start(dut, model, ratio, band=band, fine=code)
        try:
            locked_at = await wait_locked(loop, START_CYCLES)
        except CaseError as failure:
            results.append((tau, error, None, str(failure)))
            continue
        cycles = locked_at - entered(loop, reg.ALIGN, loop.started)
        held = await settle_locked(loop)
        results.append((tau, error, cycles, "" if held else "lost lock"))
    failed = [item for item in results if item[2] is None or item[2] > LOCK_LIMIT or item[3]]
    worst = max((item[2] for item in results if item[2] is not None), default=None)
    summary = ", ".join(f"tau {tau * 1e12:+.0f} ps, {error * 1e12:+.0f} ps: "
                        f"{cycles if cycles is not None else 'no lock'}{' ' + note if note else ''}"
                        for tau, error, cycles, note in results)
    return record(name, worst, not failed,
                  f"N = 32, band {band} made linear at {lsb * 100:g}% of the target a code; cycles from ALIGN to "
                  f"lock (limit {LOCK_LIMIT}): {summary}", unit="cycles")


@cocotb.test()
@case("acquire_lsb_0p025")
async def acquire_lsb_0p025(dut):
    return await acquisition(dut, "acquire_lsb_0p025", 0.025e-2)


@cocotb.test()
@case("acquire_lsb_0p08")
async def acquire_lsb_0p08(dut):
    return await acquisition(dut, "acquire_lsb_0p08", 0.08e-2)


# ---- No gear step before the first reversal (X3) -----------------------------

@cocotb.test()
@case("gear_after_reversal")
async def gear_after_reversal(dut):
    """From 8 LSB off the lock point on either side, the gain must not be
    cut before the m = 1 decisions first change sign. The figure is the
    fewest reversals seen before the first gear step."""
    params = parameters()
    ratio = 32
    band = nearest_band(params, ratio)
    tau = params.tau_untrimmed_s
    centre = lock_code(params, band, ratio, delta_s=-tau)
    counts = []
    notes = []
    for index, offset in enumerate((+8, -8)):
        model = plant(params, ratio, seed=70 + index)
        loop = await start(dut, model, ratio, band=band, fine=round(centre) + offset)
        await wait_locked(loop, START_CYCLES)
        aligned = entered(loop, reg.ALIGN, loop.started)
        geared = entered(loop, reg.GEAR, aligned)
        reversal = measure.first_reversal(loop.trace.column("q"), loop.trace.column("m"), aligned)
        ones = measure.decisions(loop.trace.column("q"), loop.trace.column("m"), aligned, geared)
        count = int(np.count_nonzero(ones[1:] != ones[:-1]))
        counts.append(count)
        notes.append(f"{offset:+d} LSB: first reversal {reversal - aligned}, first gear step {geared - aligned} "
                     f"cycles after ALIGN, {count} reversals before it")
    fewest = min(counts)
    return record("gear_after_reversal", fewest, fewest >= 1,
                  f"N = 32 from 8 LSB either side of the lock point (code {centre:.1f}): " + "; ".join(notes))
