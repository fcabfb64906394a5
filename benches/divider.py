#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# divider.py    divider chain, ratios at 4.0 GHz, restarts at 3.2 GHz
# -----------------------------------------------------------------------------

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.divider import (WaveformError, allowance, check_ratio, counts_between,  # noqa: E402
                            delay_after, first_period, handshake_settling, read_wrdata,
                            rising_edges, worst_current, worst_offset)
from khoris.spice import ROOT, SimulationError, corner, run, values  # noqa: E402

RATIOS = range(16, 33)
INPUT_PERIOD = 250e-12       # 4.0 GHz
RESET = 0.5e-9
PERIODS = 1                  # whole output periods checked after the first output edge
STEP = 10e-12                # at most; 20 ps let the time step collapse at slow
PARALLEL = 2                 # ngspice runs at once

RESTART_PERIOD = 312.5e-12   # 3.2 GHz, near the ring at N = 32
RESTART_HOLD = 0.5e-9        # rst high with the ring standing
RESTART_GAP = 0.5e-9         # release to restart edge, as the logic lets go
STANDS = ("high", "low")     # the ring's level in its stop; it stands high
LOW_RATIOS = (16, 32)        # the ends of the range for the clock standing low
PLACE_TOLERANCE = 0.1        # of an input period, against half a period when misplaced
WAVES = ["vin", "vmod", "div", "f0", "ck1", "mi_n"]


# ---- Deck --------------------------------------------------------------------

def bits(ratio):
    return [(ratio >> index) & 1 for index in range(6)]


def bias_point(where):
    """Node sets from the bias cell alone. Without them the operating point of
    some chain decks failed at -40 C, with the solver stuck in the bias core."""
    deck = f"""KHORIS bias operating point
.include "{where['header']}"
.include "{where['netlist']}"
Vccb   vccb   0  {{vcc}}
Xbias  nbias  vccb  0  bias
.op
.control
run
print all
.endc
.end
"""
    text = run(deck, where["folder"] / "divider" / "bias", "bias", minutes=2)
    found = re.findall(r"^(nbias|xbias\.\w+) = (\S+)\s*$", text, re.M)
    if not any(name == "nbias" for name, _ in found):
        raise SimulationError("bias operating point: nbias not printed")
    return " ".join(f"v({name})={float(value):.6g}" for name, value in found)


def first_edges(ratio):
    """Input periods from reset to the first div edge, with three to spare.
    Reset leaves the chain as it stands before the edge that ends a chain
    period, and div rises about ten input periods before that edge."""
    return ratio - 7


def ratio_sources():
    """A clock running through reset, which is released between input edges."""
    half = INPUT_PERIOD / 2
    return f"""Vsp    sp     0  pulse({{vcc-0.5}} {{vcc-0.05}} {half} 30p 30p {half - 30e-12:.6g} {INPUT_PERIOD:.6g})
Vsn    sn     0  pulse({{vcc-0.05}} {{vcc-0.5}} {half} 30p 30p {half - 30e-12:.6g} {INPUT_PERIOD:.6g})
Vr     rs     0  pwl(0 {{vdd}} {RESET:.6g} {{vdd}} {RESET + 50e-12:.6g} 0)
Vrh    rsh    0  pwl(0 {{vcc}} {RESET:.6g} {{vcc}} {RESET + 50e-12:.6g} 0)"""


def restart_sources(stand):
    """A clock standing at one level through reset and release, which then
    runs from an edge of the other direction."""
    half = RESTART_PERIOD / 2
    start = RESTART_HOLD + RESTART_GAP
    low, high = "{vcc-0.5}", "{vcc-0.05}"
    first, second = (high, low) if stand == "high" else (low, high)
    return f"""Vsp    sp     0  pulse({first} {second} {start:.6g} 30p 30p {half - 30e-12:.6g} {RESTART_PERIOD:.6g})
Vsn    sn     0  pulse({second} {first} {start:.6g} 30p 30p {half - 30e-12:.6g} {RESTART_PERIOD:.6g})
Vr     rs     0  pwl(0 {{vdd}} {RESTART_HOLD:.6g} {{vdd}} {RESTART_HOLD + 50e-12:.6g} 0)
Vrh    rsh    0  pwl(0 {{vcc}} {RESTART_HOLD:.6g} {{vcc}} {RESTART_HOLD + 50e-12:.6g} 0)"""


def ratio_deck(ratio, where, nodeset):
    """Ratio, handshake and currents from a reset with the clock running."""
    stop = RESET + (first_edges(ratio) + PERIODS * ratio) * INPUT_PERIOD
    start = RESET + first_edges(ratio) * INPUT_PERIOD
    currents = (f"meas tran ivdd avg i(vdd) from={start:.6g} to={stop:.6g}\n"
                f"meas tran ivcc avg i(vcc) from={start:.6g} to={stop:.6g}")
    return deck(ratio, where, nodeset, ratio_sources(), stop, currents)


def restart_deck(ratio, where, nodeset, stand):
    """The first chain period after a restart from a standing clock."""
    stop = RESTART_HOLD + RESTART_GAP + (ratio + 1.5) * RESTART_PERIOD
    return deck(ratio, where, nodeset, restart_sources(stand), stop, "")


def deck(ratio, where, nodeset, sources, stop, measures):
    """One chain with its ratio bits tied to the rails."""
    b = bits(ratio)
    p0 = "vcc" if b[0] else "0"
    n = ["vdd" if bit else "0" for bit in b[1:]]
    return f"""KHORIS divider chain, N = {ratio}
.include "{where['header']}"
.include "{where['netlist']}"
.include "{ROOT / 'circuits' / 'divider.sp'}"

* ---- Supplies ----------------------------------------------------------------
* The chain has supplies of its own so that its current is measured alone.
Vdd    vdd    0  {{vdd}}
Vcc    vcc    0  {{vcc}}
Vddb   vddb   0  {{vdd}}
Vccb   vccb   0  {{vcc}}

* ---- Bias, ring-like CML source and reset ------------------------------------
Xbias  nbias  vccb  0  bias
{sources}
XRsp   sp     bp    0  rppd w=1u l=2u
XRsn   sn     bn    0  rppd w=1u l=2u
XQs1   in_n   bp    es 0  npn13G2 Nx=1
XQs2   in_p   bn    es 0  npn13G2 Nx=1
XRl1   vccb   in_p  0  rppd w=2u l=4.44u
XRl2   vccb   in_n  0  rppd w=2u l=4.44u
XMs    es     nbias 0  0  sg13_hv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u

* ---- Reset ------------------------------------------------------------------
XRr    rs     rst    0  rppd w=0.5u l=2u
XRrh   rsh    rst_hv 0  rppd w=0.5u l=2u

* ---- Chain -------------------------------------------------------------------
Xdut   in_p in_n mod_p mod_n div {p0} {' '.join(n)} rst rst_hv nbias vdd vcc 0 divider

* ---- Loads: a logic input on div, a pulser base on mod_n ---------------------
XMl1   dl     div    vddb  vddb sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u
XMl2   dl     div    0     0    sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u
XQl    vccb   mod_n  el    0  npn13G2 Nx=1
XMl3   el     nbias  0     0  sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* With the reset devices of both clock levels in the cells, the operating
* point failed for some ratios, with NaN in the bias core. 100 Mohm from every
* node to ground and a gmin of 1e-10 S bring every ratio in. They moved a node
* that floated for 5 ns by about 3% of its level, and the restart decks let
* it float for 0.5 ns.
.nodeset {nodeset}
.options method=trap rshunt=1e8 gmin=1e-10
.tran 1p {stop:.6g} 0 {STEP:.6g}

.control
run
let vin = v(in_p) - v(in_n)
let vmod = v(mod_p) - v(mod_n)
let f0 = v(xdut.f0_p) - v(xdut.f0_n)
wrdata wave.txt vin vmod v(div) f0 v(xdut.ck1) v(xdut.xcell0.mi_n)
{measures}
rusage all
.endc
.end
"""


# ---- Judgement ---------------------------------------------------------------

def judge(ratio, folder, text, where):
    """Ratio check of div, one mod pulse in each div period, handshake
    settling and supply currents."""
    waves = read_wrdata(folder / "wave.txt", WAVES)
    time = waves["time"]
    vdd, vcc = where["vdd"], where["vcc"]
    inputs = rising_edges(time, waves["vin"], -0.1, 0.1)
    mods = rising_edges(time, waves["vmod"], -0.1, 0.1)
    divs = rising_edges(time, waves["div"], 0.3 * vdd, 0.7 * vdd)
    result = {"ratio": ratio, "notes": []}
    try:
        check = check_ratio(inputs, divs, ratio, PERIODS, skip=0)
        pulses = counts_between(mods, divs)[:PERIODS]
    except WaveformError as error:
        result["notes"].append(f"N = {ratio}: {error}")
        check, pulses = None, []
    result["correct"] = bool(check and check.correct and pulses == [1] * PERIODS)
    if check and not check.correct:
        result["notes"].append(f"N = {ratio}: div counted {check.counts}")
    if check and pulses != [1] * PERIODS:
        result["notes"].append(f"N = {ratio}: mod pulsed {pulses} times in each div period")
    falls = rising_edges(time, -waves["vin"], -0.1, 0.1)
    result["steady"] = delay_after(falls, mods[-1]) if len(mods) else None
    if len(divs) and len(mods):
        result["delay_div"] = delay_after(inputs, divs[-1])
        result["delay_mod"] = delay_after(inputs, mods[-1])
        result["first_div"] = int((inputs < divs[0]).sum() - (inputs < RESET).sum())
        result["first_mod"] = int((inputs < mods[0]).sum() - (inputs < RESET).sum())

    # modin of cell 0 swings 0.4 V below vcc. Release moves modin before any
    # clock edge, so the transitions are judged from the first div edge on.
    if not len(divs):
        raise WaveformError(f"N = {ratio}: no div edge")
    after = time > divs[0]
    launches = rising_edges(time[after], -waves["f0"][after], -0.1, 0.1)
    clocks = rising_edges(time[after], -waves["ck1"][after], -0.7 * vdd, -0.3 * vdd)
    falls = rising_edges(time[after], waves["mi_n"][after], vcc - 0.3, vcc - 0.1)
    rises = rising_edges(time[after], -waves["mi_n"][after], 0.1 - vcc, 0.3 - vcc)
    result["settling"] = max(handshake_settling(inputs, launches, clocks, rises, falls))
    result["allowance"] = allowance(inputs)

    current = values(text, ["ivdd", "ivcc"])
    result["ivdd"], result["ivcc"] = current["ivdd"], current["ivcc"]
    result["power"] = abs(current["ivdd"]) * vdd + abs(current["ivcc"]) * vcc
    return result


def judge_restart(ratio, stand, folder, steady):
    """Restart edges up to the first mod edge, and where in its input period
    that edge falls against the steady state."""
    waves = read_wrdata(folder / "wave.txt", WAVES)
    time = waves["time"]
    after = time > RESTART_HOLD
    rises = rising_edges(time[after], waves["vin"][after], -0.1, 0.1)
    falls = rising_edges(time[after], -waves["vin"][after], -0.1, 0.1)
    mods = rising_edges(time[after], waves["vmod"][after], -0.1, 0.1)
    restarts = falls if stand == "high" else rises
    result = {"ratio": ratio, "stand": stand, "notes": []}
    try:
        count, delay = first_period(restarts, falls, mods)
    except WaveformError as error:
        result["notes"].append(f"N = {ratio}, ring standing {stand}: {error}")
        result.update(count=None, offset=None, wrong=True)
        return result
    offset = delay - steady
    result.update(count=count, offset=offset,
                  wrong=count != ratio or abs(offset) > PLACE_TOLERANCE * RESTART_PERIOD)
    if result["wrong"]:
        result["notes"].append(f"N = {ratio}, ring standing {stand}: mod first rose before restart "
                               f"edge {count}, {delay * 1e12:.0f} ps after a falling input edge "
                               f"against {steady * 1e12:.0f} ps in steady state")
    return result


def simulate(ratio, where, nodeset):
    folder = where["folder"] / "divider" / f"n{ratio}"
    text = run(ratio_deck(ratio, where, nodeset), folder, "chain", minutes=20)
    return judge(ratio, folder, text, where)


def simulate_restart(ratio, stand, steady, where, nodeset):
    folder = where["folder"] / "divider" / f"n{ratio}_{stand}"
    run(restart_deck(ratio, where, nodeset, stand), folder, "chain", minutes=20)
    return judge_restart(ratio, stand, folder, steady)


# ---- Main --------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    where = corner()
    before = child_cpu()
    nodeset = bias_point(where)
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda ratio: simulate(ratio, where, nodeset), RATIOS))
        steady = {result["ratio"]: result["steady"] for result in results}
        missing = [ratio for ratio, delay in steady.items() if delay is None]
        if missing:
            raise SimulationError(f"no steady mod edge at N = {missing}")
        cases = [(ratio, "high") for ratio in RATIOS] + [(ratio, "low") for ratio in LOW_RATIOS]
        restarts = list(pool.map(lambda case: simulate_restart(*case, steady[case[0]], where, nodeset),
                                 cases))
    cpu = child_cpu() - before

    for result in results + restarts:
        for note in result["notes"]:
            print(f"# {note}")
    for stand in STANDS:
        counts = [f"{r['ratio']}:{r['count']}" for r in restarts if r["stand"] == stand]
        print(f"# first period after a restart, ring standing {stand}, N:periods = {' '.join(counts)}")
    slowest = max(results, key=lambda result: result["settling"])
    settling = slowest["settling"]
    limit = min(result["allowance"] for result in results)
    print(f"# slowest modulus handshake at N = {slowest['ratio']}")
    print(f"wrong_ratios = {sum(not result['correct'] for result in results)}")
    print(f"handshake_settling_ps = {settling * 1e12:.4g}")
    print(f"handshake_allowance_ps = {limit * 1e12:.4g}")
    print(f"handshake_margin_ps = {(limit - settling) * 1e12:.4g}")
    print(f"first_period_errors = {sum(result['wrong'] for result in restarts)}")
    offsets = [result["offset"] for result in restarts if result["offset"] is not None]
    if offsets:
        print(f"first_place_offset_ps = {worst_offset(offsets) * 1e12:.4g}")
    print(f"ivdd_worst_ma = {worst_current([r['ivdd'] for r in results]) * 1e3:.4g}")
    print(f"ivcc_worst_ma = {worst_current([r['ivcc'] for r in results]) * 1e3:.4g}")
    print(f"power_worst_mw = {max(r['power'] for r in results) * 1e3:.4g}")

    top = results[-1]
    for name in ("div", "mod"):
        if f"delay_{name}" in top:
            print(f"delay_{name}_ps = {top[f'delay_{name}'] * 1e12:.4g}")
            print(f"first_{name}_edges = {top[f'first_{name}']}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    main()
