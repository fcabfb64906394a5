# -----------------------------------------------------------------------------
# lock_loss.py    loss-of-lock latency and the long locked run
# -----------------------------------------------------------------------------

import math

import cocotb

from . import measure
from . import registers as reg
from .bench import START_CYCLES, CaseError, case, nearest_band, parameters, plant, record, start, wait_locked

PHASES        = 16
LATENCY_LIMIT = 16
LOCKED_CYCLES = 100_000


# ---- Band forced one step off ------------------------------------------------

async def forced_band(dut, name, ratio, direction):
    """Lock, force the band one step, count the cycles to the loss-of-lock
    flag, and start again from the forced band's neighbour, at 16 phases:
    the force lands 64 to 79 cycles after the locked flag, so the dither and
    the ring's place in the window differ from one phase to the next."""
    params = parameters()
    model = plant(params, ratio, seed=1000 + 10 * ratio + direction)
    band = nearest_band(params, ratio)
    loop = await start(dut, model, ratio, band=band)
    latencies = []
    for phase in range(PHASES):
        await wait_locked(loop, START_CYCLES)
        await loop.run(64 + phase)
        before = len(loop.trace)
        await loop.write(reg.BAND, band + direction)
        await loop.run(4 * LATENCY_LIMIT, until=lambda run: run.now["loss_of_lock"])
        forced = measure.first_set(loop.trace.column("band") == band + direction, before)
        latencies.append(measure.latency(loop.trace.column("loss_of_lock"), forced))

        await loop.write(reg.BAND, band)
        await loop.write(reg.CTRL, reg.ctrl_word(enable=0, **loop.fields))
        await loop.write(reg.CTRL, reg.ctrl_word(enable=1, **loop.fields))
    worst = measure.worst(latencies)
    way = "up" if direction > 0 else "down"
    return record(name, worst, worst <= LATENCY_LIMIT,
                  f"band {band} forced {way} at N = {ratio} while locked, {PHASES} phases; cycles from the forced "
                  f"band to the loss-of-lock flag {latencies}, worst {worst} against {LATENCY_LIMIT}",
                  unit="cycles")


@cocotb.test()
@case("lol_n16_up")
async def lol_n16_up(dut):
    return await forced_band(dut, "lol_n16_up", 16, +1)


@cocotb.test()
@case("lol_n16_down")
async def lol_n16_down(dut):
    return await forced_band(dut, "lol_n16_down", 16, -1)


@cocotb.test()
@case("lol_n32_up")
async def lol_n32_up(dut):
    return await forced_band(dut, "lol_n32_up", 32, +1)


@cocotb.test()
@case("lol_n32_down")
async def lol_n32_down(dut):
    return await forced_band(dut, "lol_n32_down", 32, -1)


# ---- Long locked run ---------------------------------------------------------

@cocotb.test()
@case("locked_1ms")
async def locked_1ms(dut):
    """100,000 reference cycles locked at N = 32 with the plant's noise on.
    The case asks for the slow corner's noise, but the bench runs at tt
    only, so the measured tt terms stand in for it. A set with no noise
    terms cannot be judged."""
    params = parameters()
    if not params.noise:
        raise CaseError("the parameter set holds no noise terms")
    ratio = 32
    model = plant(params, ratio, seed=7)
    loop = await start(dut, model, ratio, band=nearest_band(params, ratio))
    locked_at = await wait_locked(loop, START_CYCLES)
    await loop.run(LOCKED_CYCLES, until=lambda run: run.now["loss_of_lock"] or not run.now["locked"])
    held = len(loop.trace) - 1 - locked_at
    ring = math.sqrt(sum(term.rms_s ** 2 for term in params.noise))
    terms = ", ".join(f"{term.name} {term.rms_s * 1e12:.2f} ps" for term in params.noise)
    lost = bool(loop.now["loss_of_lock"] or not loop.now["locked"])
    return record("locked_1ms", held, held >= LOCKED_CYCLES and not lost,
                  f"N = 32 held locked {held} reference cycles of {LOCKED_CYCLES} "
                  f"({'loss-of-lock flag set' if lost else 'no loss-of-lock flag'}). The case asks for the slow "
                  f"corner's noise, and this run used the {params.corner or 'unnamed'} corner's measured terms "
                  f"in its place, because this bench runs at tt only: ring phase noise {ring * 1e12:.2f} ps rms "
                  f"a cycle ({terms}) and detector noise {params.detector_noise_s * 1e12:.2f} ps rms. The slow "
                  f"corner's own terms are measured by the model bench and were not used here", unit="cycles")
