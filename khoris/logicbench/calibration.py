# -----------------------------------------------------------------------------
# calibration.py    offset calibration, its failure and the trim carries
# -----------------------------------------------------------------------------

import dataclasses

import cocotb
import numpy as np

from . import measure
from . import registers as reg
from .bench import START_CYCLES, CaseError, case, lock_code, nearest_band, parameters, plant, record, start
from .driver import COLUMNS, Timing

RATIO            = 32
OFFSET_LIMIT_S   = 4e-12
CAL_CYCLES       = 30_000
HELD_CYCLES      = 2048
JUMP_LIMIT_S     = 2e-12
DENSITY_LOW      = 0.40
DENSITY_HIGH     = 0.60


def residual(model, coarse, trim):
    """Offset that full-rate operation would leave with these trim codes:
    the path offset with sel open."""
    return model.tau(model.trim_delay(int(coarse), int(trim)), True)


async def calibrated(dut, model, timing=None, cycles=CAL_CYCLES, tracking=5):
    """Start N = 32 in half-rate mode with calibration on, and run until the
    offset has stayed within the limit for HELD_CYCLES, the cal_fail flag
    rises, or cycles pass. Returns the loop and its residual trace."""
    params = model.params
    band = nearest_band(params, RATIO)
    loop = await start(dut, model, RATIO, band=band, half_rate=True, cal_en=True, timing=timing, tracking=tracking)
    offsets = []
    inside = [0]

    def watch(run):
        value = residual(model, run.now["coarse"], run.now["trim"])
        offsets.append(value)
        inside[0] = inside[0] + 1 if abs(value) <= OFFSET_LIMIT_S and run.now["state"] == reg.LOCKED else 0

    loop.watchers.append(watch)
    await loop.run(cycles, until=lambda run: inside[0] >= HELD_CYCLES or run.now["cal_fail"])
    return loop, np.array(offsets)


def ends(offsets):
    return float(np.mean(offsets[-HELD_CYCLES:]))


# ---- Calibration from +-40 ps (R5, R7) ---------------------------------------

INSERTIONS_S = (0.2e-9, 0.5e-9, 0.8e-9)


async def from_offset(dut, name, taus, insertions=INSERTIONS_S):
    """Calibration with the capture insertion swept and the detector's delay
    growing for small inputs; it must end within 4 ps with no cal_fail."""
    params = parameters()
    results = []
    runs = [(tau, insertion) for tau in taus for insertion in insertions]
    for index, (tau, insertion) in enumerate(runs):
        model = plant(params, RATIO, seed=100 + index, tau_s=tau)
        loop, offsets = await calibrated(dut, model, Timing(insertion_s=insertion))
        final = ends(offsets)
        results.append((tau, insertion, final, len(offsets), int(loop.now["cal_fail"])))
    worst = measure.worst([final for _, _, final, _, _ in results])
    passed = all(abs(final) <= OFFSET_LIMIT_S and not fail for _, _, final, _, fail in results)
    summary = "; ".join(f"tau {tau * 1e12:+.0f} ps, insertion {insertion * 1e9:.1f} ns: {final * 1e12:+.2f} ps "
                        f"after {count} cycles{', cal_fail' if fail else ''}"
                        for tau, insertion, final, count, fail in results)
    return record(name, abs(worst) * 1e12, passed,
                  f"N = 32 half rate, detector delay 0.4 ns growing to 2.7 ns at 1 fs input, offset left over "
                  f"the last {HELD_CYCLES} cycles (limit 4 ps): {summary}", unit="ps")


@cocotb.test()
@case("calibrate_plus40")
async def calibrate_plus40(dut):
    return await from_offset(dut, "calibrate_plus40", [40e-12])


@cocotb.test()
@case("calibrate_minus40")
async def calibrate_minus40(dut):
    return await from_offset(dut, "calibrate_minus40", [-40e-12])


@cocotb.test()
@case("capture_insertion_25ps")
async def capture_insertion_25ps(dut):
    """The capture sweep again at the untrimmed offset's budget of 25 ps,
    where the half-rate edges land within the window and the calibration
    runs to its end."""
    return await from_offset(dut, "capture_insertion_25ps", [25e-12, -25e-12], [0.2e-9, 0.8e-9])


# ---- Convergence and failure by offset (R8) ----------------------------------

async def converges(dut, name, size):
    params = parameters()
    results = []
    for index, tau in enumerate((size, -size)):
        model = plant(params, RATIO, seed=110 + index, tau_s=tau)
        loop, offsets = await calibrated(dut, model)
        results.append((tau, ends(offsets), len(offsets), int(loop.now["cal_fail"])))
    worst = measure.worst([final for _, final, _, _ in results])
    passed = all(abs(final) <= OFFSET_LIMIT_S and not fail for _, final, _, fail in results)
    summary = "; ".join(f"tau {tau * 1e12:+.0f} ps: {final * 1e12:+.2f} ps after {count} cycles"
                        f"{', cal_fail' if fail else ''}" for tau, final, count, fail in results)
    return record(name, abs(worst) * 1e12, passed,
                  f"N = 32 half rate, calibration must converge within 4 ps with no cal_fail: {summary}", unit="ps")


@cocotb.test()
@case("calibrate_30ps")
async def calibrate_30ps(dut):
    return await converges(dut, "calibrate_30ps", 30e-12)


@cocotb.test()
@case("calibrate_60ps")
async def calibrate_60ps(dut):
    return await converges(dut, "calibrate_60ps", 60e-12)


async def fails(dut, model, text):
    """cal_fail must rise, the trim must then hold, and the loop must not
    relock without end: at most one ALIGN in the HELD_CYCLES after the flag,
    and locked at their end."""
    loop, _ = await calibrated(dut, model)
    if not loop.now["cal_fail"]:
        return 0, f"{text}: no cal_fail in {len(loop.trace) - loop.started} cycles"
    flagged = len(loop.trace)
    await loop.run(HELD_CYCLES)
    tail = slice(flagged, None)
    coarse, trim = loop.trace.column("coarse")[tail], loop.trace.column("trim")[tail]
    held = bool((coarse == coarse[0]).all() and (trim == trim[0]).all())
    states = loop.trace.column("state")[tail]
    aligns = int(np.count_nonzero((states[1:] == reg.ALIGN) & (states[:-1] != reg.ALIGN)))
    locked = bool(loop.now["locked"])
    ok = held and aligns <= 1 and locked
    text = (f"{text}: cal_fail after {flagged - loop.started} cycles, then over {HELD_CYCLES} cycles "
            f"trim {'held' if held else 'moved'} at coarse {coarse[0]} fine {trim[0]}, {aligns} ALIGN "
            f"entries, {'locked' if locked else 'not locked'} at the end")
    if held and not locked:
        text += " (" + out_of_window(model, coarse[0], trim[0]) + ")"
    return int(ok), text


def out_of_window(model, coarse, trim):
    """Why a loop with this trim held cannot stay locked at full rate, when
    the held offset puts the detector's balance outside the window."""
    params = model.params
    offset = residual(model, coarse, trim)
    bound = params.late_threshold_s if offset > 0 else params.early_threshold_s
    side = "after" if offset > 0 else "before"
    if abs(offset) <= bound:
        return f"the held trim leaves {offset * 1e12:+.1f} ps at full rate, inside the window"
    return (f"the held trim leaves a full-rate path offset of {offset * 1e12:+.1f} ps, so a detector in "
            f"balance holds the reference {abs(offset) * 1e12:.1f} ps {side} the ring's own edge, beyond the "
            f"window's {'late' if offset > 0 else 'early'} bound of {bound * 1e12:.1f} ps; while the trim is "
            f"held and the detector steers, no decision rule can keep the reference inside the window, so "
            f"the rule's 'locked at the end' cannot be met here")


@cocotb.test()
@case("calibrate_130ps")
async def calibrate_130ps(dut):
    params = parameters()
    results = []
    for index, tau in enumerate((130e-12, -130e-12)):
        model = plant(params, RATIO, seed=120 + index, tau_s=tau)
        results.append(await fails(dut, model, f"tau {tau * 1e12:+.0f} ps"))
    passed = all(ok for ok, _ in results)
    return record("calibrate_130ps", int(passed), passed,
                  "N = 32 half rate, calibration must flag cal_fail with the trim held: "
                  + "; ".join(text for _, text in results))


@cocotb.test()
@case("cal_fail_150ps")
async def cal_fail_150ps(dut):
    params = parameters()
    model = plant(params, RATIO, seed=130, tau_s=150e-12)
    ok, text = await fails(dut, model, "tau +150 ps")
    return record("cal_fail_150ps", ok, bool(ok), f"N = 32 half rate where calibration cannot succeed: {text}")


@cocotb.test()
@case("cal_fail_40ps")
async def cal_fail_40ps(dut):
    """40 ps with trim lines of a tenth of their measured steps, so that
    the whole trim range falls short of the offset."""
    params = parameters()
    short = dataclasses.replace(params, coarse_delays_s=tuple(value / 10 for value in params.coarse_delays_s),
                                fine_delays_s=tuple(value / 10 for value in params.fine_delays_s))
    model = plant(short, RATIO, seed=131, tau_s=40e-12)
    span = (short.coarse_delays_s[-1] + short.fine_delays_s[-1]) * 1e12
    ok, text = await fails(dut, model, f"tau +40 ps against a trim span of {span:.1f} ps")
    return record("cal_fail_40ps", ok, bool(ok), f"N = 32 half rate where calibration cannot succeed: {text}")


# ---- Entering LOCKED over seeds (R6) -----------------------------------------

SEEDS           = 20
WATCH_DECISIONS = 256
M_COLUMN        = COLUMNS.index("m")


@cocotb.test()
@case("lock_entry_40ps")
async def lock_entry_40ps(dut):
    """Twenty starts in half-rate mode with calibration on, tau +40 ps on
    even seeds and -40 ps on odd ones: no loss-of-lock flag from the start
    to WATCH_DECISIONS m = 1 decisions into LOCKED, which must read 40 to
    60% ones."""
    params = parameters()
    band = nearest_band(params, RATIO)
    notes = []
    densities = []
    failed = 0
    for seed in range(SEEDS):
        tau = 40e-12 if seed % 2 == 0 else -40e-12
        model = plant(params, RATIO, seed=200 + seed, tau_s=tau)
        code = lock_code(params, band, RATIO, delta_s=-tau)
        loop = await start(dut, model, RATIO, band=band, fine=code, half_rate=True, cal_en=True)
        try:
            await loop.run(START_CYCLES, until=lambda run: run.now["state"] == reg.LOCKED)
            if loop.now["state"] != reg.LOCKED:
                raise CaseError(f"LOCKED not reached in {START_CYCLES} cycles")
            entry = len(loop.trace) - 1
            count = [0]

            def tally(run):
                count[0] += run.trace.rows[-1][M_COLUMN] == 1

            loop.watchers.append(tally)
            await loop.run(4 * WATCH_DECISIONS, until=lambda run: run.now["loss_of_lock"] or count[0] > WATCH_DECISIONS)
            flags = loop.trace.column("loss_of_lock", loop.started)
            if flags.any():
                lost = measure.first_set(flags) + loop.started - entry
                raise CaseError(f"loss-of-lock flag {lost} cycles after entering LOCKED, "
                                f"{count[0]} m = 1 decisions into it")
            value = measure.density(loop.trace.column("q"), loop.trace.column("m"), WATCH_DECISIONS, entry)
        except (CaseError, measure.MeasurementError) as error:
            failed += 1
            notes.append(f"seed {seed} ({tau * 1e12:+.0f} ps): {error}")
            continue
        densities.append(value)
        if not DENSITY_LOW <= value <= DENSITY_HIGH:
            failed += 1
            notes.append(f"seed {seed} ({tau * 1e12:+.0f} ps): density {value:.3f}")
    worst = measure.worst([value - 0.5 for value in densities]) + 0.5 if densities else None
    return record("lock_entry_40ps", failed, failed == 0,
                  f"N = 32 half rate, {SEEDS} seeds at tau +-40 ps entering LOCKED: {failed} failed"
                  + (f", density farthest from 50% {worst * 100:.1f}%" if worst is not None else "")
                  + ("; " + "; ".join(notes) if notes else ""), unit="seeds")


# ---- Carries while locked ----------------------------------------------------

RAMP_S_PER_CYCLE = 0.006e-12


@cocotb.test()
@case("trim_carries")
async def trim_carries(dut):
    """After the coarse step is measured, the path offset drifts up until the
    fine trim carries down into coarse, then down until it carries up past
    where it began. Every carry must move the injection-branch delay by at
    most 2 ps, because the fine code moves back by the measured coarse step.
    Tracking gain 2^-2 LSB, so that the drift of 0.006 ps a cycle is
    followed."""
    params = parameters()
    model = plant(params, RATIO, seed=140, tau_s=0.0)
    band = nearest_band(params, RATIO)
    loop = await start(dut, model, RATIO, band=band, half_rate=True, cal_en=True, tracking=2)
    try:
        measured = dut.ctrl.step_measured
    except AttributeError as error:
        raise CaseError("khoris_ctrl has no step_measured to mark the end of the coarse-step measurement") from error
    await loop.run(CAL_CYCLES, until=lambda run: int(measured.value) == 1)
    if not int(measured.value):
        raise CaseError(f"coarse step not measured in {CAL_CYCLES} cycles")
    begin = len(loop.trace)
    coarse_step = int(dut.ctrl.coarse_step.value)
    step = params.fine_delays_s[1] - params.fine_delays_s[0]
    true_step = (params.coarse_delays_s[1] - params.coarse_delays_s[0]) / step
    fine_start = loop.now["trim"]
    rise = (fine_start + 4) * step
    fall = rise + (64 - fine_start + 8) * step
    tau = [model.tau_override_s]

    def drift(run):
        tau[0] += RAMP_S_PER_CYCLE * drift.sign
        model.tau_override_s = tau[0]

    drift.sign = +1
    loop.watchers.append(drift)
    await loop.run(round(rise / RAMP_S_PER_CYCLE))
    drift.sign = -1
    await loop.run(round(fall / RAMP_S_PER_CYCLE))
    loop.watchers.remove(drift)
    await loop.run(512)

    coarse = loop.trace.column("coarse", begin)
    trims = loop.trace.column("trim", begin)
    delays = [model.trim_delay(int(c), int(t)) for c, t in zip(coarse, trims)]
    jumps = measure.carry_jumps(coarse, delays)
    downs = [jump for index, jump in jumps if coarse[index] < coarse[index - 1]]
    ups = [jump for index, jump in jumps if coarse[index] > coarse[index - 1]]
    lost = bool(loop.trace.column("loss_of_lock", begin).any())
    worst = measure.worst([jump for _, jump in jumps]) if jumps else None
    passed = bool(downs and ups and not lost and abs(worst) <= JUMP_LIMIT_S)
    return record("trim_carries", abs(worst) * 1e12 if worst is not None else None, passed,
                  f"N = 32 half rate, coarse step measured as {coarse_step} fine steps (the delay lines' "
                  f"{true_step:.1f}), offset drifted {rise * 1e12:+.1f} ps then {-fall * 1e12:+.1f} ps from fine "
                  f"trim {fine_start}: {len(downs)} carries down, {len(ups)} up, injection-branch delay steps at "
                  f"them {[round(jump * 1e12, 2) for _, jump in jumps]} ps (limit 2 ps), "
                  f"{'loss-of-lock flag' if lost else 'no loss-of-lock flag'}", unit="ps")
