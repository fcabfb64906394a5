#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# divider.py    divider chain, restarts at 3.2 GHz, ratios at 4.0 GHz
# -----------------------------------------------------------------------------

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.divider import (WaveformError, allowance, check_ratio, clock_edges,  # noqa: E402
                            counts_between, delay_after, first_period, handshake_settling,
                            read_wrdata, rising_edges, worst_current, worst_offset)
from khoris.spice import ROOT, SimulationError, corner, run, run_retried, values  # noqa: E402

RATIOS = range(16, 33)
INPUT_PERIOD = 250e-12       # 4.0 GHz
RESTART_PERIOD = 312.5e-12   # 3.2 GHz, near the ring at N = 32
HOLD = 0.5e-9                # rst high with the ring standing
GAP = 0.5e-9                 # release to restart edge, as the logic lets go
RESTART = HOLD + GAP
EDGE = 30e-12
STEP = 10e-12                # at most; 12.5 ps let the time step collapse at slow
SHORT_STEP = 5e-12           # second try where the first clock ramp stops the time step
COLLAPSED = "timestep too small"   # at fast and 125 C in an npn13G2, at 10 ps and not at 5 ps
PARALLEL = 2                 # ngspice runs at once
RAN_RATIOS = (16, 32)        # the ends of the range, restarted after the clock ran under reset
RUN_START = 0.3e-9
RUN_PERIODS = 16             # the ring runs under reset for half of each reference period of ALIGN
RAN_HOLD = RUN_START + RUN_PERIODS * RESTART_PERIOD + 1.0e-9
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


def switch_time(ratio):
    """The restart edge that ends the first chain period, after which the
    clock runs at 4.0 GHz."""
    return RESTART + ratio * RESTART_PERIOD


def clock_sources(edges, stand, hold=HOLD):
    """A CML clock pair standing at one level until the first edge, with
    30 ps ramps, and rst falling at hold."""
    levels = ["{vcc-0.5}", "{vcc-0.05}"]
    level = int(stand == "high")
    points = [(0.0, level)]
    for edge in edges:
        points += [(edge, level), (edge + EDGE, 1 - level)]
        level = 1 - level

    def pwl(name, node, invert):
        pairs = [f"{time:.6g} {levels[value ^ invert]}" for time, value in points]
        lines = "\n".join(f"+ {' '.join(pairs[index:index + 6])}" for index in range(0, len(pairs), 6))
        return f"{name:<6} {node:<6} 0  pwl(\n{lines})"

    return "\n".join([pwl("Vsp", "sp", 0), pwl("Vsn", "sn", 1),
                      f"Vr     rs     0  pwl(0 {{vdd}} {hold:.6g} {{vdd}} {hold + 50e-12:.6g} 0)",
                      f"Vrh    rsh    0  pwl(0 {{vcc}} {hold:.6g} {{vcc}} {hold + 50e-12:.6g} 0)"])


def chain_deck(ratio, where, nodeset, step=STEP):
    """A restart from the clock standing high, one chain period at 3.2 GHz,
    then a chain period at 4.0 GHz and the modin transitions after it."""
    switch = switch_time(ratio)
    stop = switch + (ratio + 3) * INPUT_PERIOD
    edges = clock_edges(RESTART, RESTART_PERIOD, ratio, INPUT_PERIOD, stop)
    currents = (f"meas tran ivdd avg i(vdd) from={switch:.6g} to={stop:.6g}\n"
                f"meas tran ivcc avg i(vcc) from={switch:.6g} to={stop:.6g}")
    return deck(ratio, where, nodeset, clock_sources(edges, "high"), stop, currents, step)


def ran_deck(ratio, stand, where, nodeset, step=STEP):
    """The first chain period after the clock ran at 3.2 GHz under reset, as
    the ring does in ALIGN, and then stood at one level until the restart."""
    restart = RAN_HOLD + GAP
    stop = restart + (ratio + 1.5) * RESTART_PERIOD
    running = [RUN_START + index * RESTART_PERIOD / 2 for index in range(2 * RUN_PERIODS)]
    edges = running + clock_edges(restart, RESTART_PERIOD, ratio, RESTART_PERIOD, stop)
    return deck(ratio, where, nodeset, clock_sources(edges, stand, RAN_HOLD), stop, "", step)


def deck(ratio, where, nodeset, sources, stop, measures, step=STEP):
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
* that floated for 5 ns by about 3% of its level, and the decks let it float
* for 0.5 ns.
.nodeset {nodeset}
.options method=trap rshunt=1e8 gmin=1e-10
.tran 1p {stop:.6g} 0 {step:.6g}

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

def edges(waves, where):
    time = waves["time"]
    vdd = where["vdd"]
    return {
        "rises": rising_edges(time, waves["vin"], -0.1, 0.1),
        "falls": rising_edges(time, -waves["vin"], -0.1, 0.1),
        "mods": rising_edges(time, waves["vmod"], -0.1, 0.1),
        "divs": rising_edges(time, waves["div"], 0.3 * vdd, 0.7 * vdd),
    }


def place(ratio, stand, found, steady, result, hold=HOLD):
    """First chain period and the place of its mod edge against steady state."""
    restarts = found["falls"] if stand == "high" else found["rises"]
    restarts = restarts[restarts > hold]
    try:
        count, delay = first_period(restarts, found["falls"], found["mods"])
    except WaveformError as error:
        result["notes"].append(f"N = {ratio}, ring standing {stand}: {error}")
        result.update(count=None, offset=None, wrong=True)
        return
    offset = delay - steady
    result.update(count=count, offset=offset,
                  wrong=count != ratio or abs(offset) > PLACE_TOLERANCE * RESTART_PERIOD)
    if result["wrong"]:
        result["notes"].append(f"N = {ratio}, ring standing {stand}: mod first rose before restart "
                               f"edge {count}, {delay * 1e12:.0f} ps after a falling input edge "
                               f"against {steady * 1e12:.0f} ps in steady state")


def judge(ratio, folder, text, where):
    """Ratio of div and of the chain period at 4.0 GHz, one mod pulse in the
    div period, handshake settling, supply currents, and the first chain
    period after the restart."""
    waves = read_wrdata(folder / "wave.txt", WAVES)
    time = waves["time"]
    vdd, vcc = where["vdd"], where["vcc"]
    switch = switch_time(ratio)
    found = edges(waves, where)
    inputs, mods = found["rises"], found["mods"]
    divs = found["divs"][found["divs"] > RESTART]
    result = {"ratio": ratio, "stand": "high", "case": "standing high", "notes": []}

    # The chain period between the first two mod edges runs wholly at 4.0 GHz,
    # and is counted in the falling input edges that launch mod. The div
    # period starts at 3.2 GHz, and its delay after a rising edge can pass
    # the next edge at 4.0 GHz only, so it is not counted in input edges, but
    # div and mod must alternate.
    mods = mods[mods > RESTART]
    try:
        chain = check_ratio(found["falls"], mods, ratio, 1, skip=0).counts
        pulses = counts_between(mods, divs)[:1]
        outputs = counts_between(divs, mods)[:1]
    except WaveformError as error:
        result["notes"].append(f"N = {ratio}: {error}")
        chain, pulses, outputs = [], [], []
    result["correct"] = chain == [ratio] and pulses == [1] and outputs == [1]
    if chain != [ratio]:
        result["notes"].append(f"N = {ratio}: the chain period at 4.0 GHz counted {chain}")
    if pulses != [1]:
        result["notes"].append(f"N = {ratio}: mod pulsed {pulses} times in the first div period")
    if outputs != [1]:
        result["notes"].append(f"N = {ratio}: div rose {outputs} times in the chain period at 4.0 GHz")

    late = mods[mods > switch]
    if not len(late):
        raise WaveformError(f"N = {ratio}: no mod edge at 4.0 GHz")
    result["steady"] = delay_after(found["falls"], late[0])
    result["delay_div"] = delay_after(inputs, divs[-1])
    result["delay_mod"] = delay_after(inputs, late[0])
    result["first_div"] = int(((inputs > RESTART) & (inputs < divs[0])).sum())
    place(ratio, "high", found, result["steady"], result)

    # modin of cell 0 swings 0.4 V below vcc. The transitions are judged from
    # the first div edge at 4.0 GHz on.
    if len(divs) < 2:
        raise WaveformError(f"N = {ratio}: {len(divs)} div edges, 2 needed")
    after = time > divs[1]
    launches = rising_edges(time[after], -waves["f0"][after], -0.1, 0.1)
    clocks = rising_edges(time[after], -waves["ck1"][after], -0.7 * vdd, -0.3 * vdd)
    falls = rising_edges(time[after], waves["mi_n"][after], vcc - 0.3, vcc - 0.1)
    rises = rising_edges(time[after], -waves["mi_n"][after], 0.1 - vcc, 0.3 - vcc)
    starts = inputs[inputs > divs[1]]
    result["settling"] = max(handshake_settling(starts, launches, clocks, rises, falls))
    result["allowance"] = allowance(inputs[inputs > switch])

    current = values(text, ["ivdd", "ivcc"])
    result["ivdd"], result["ivcc"] = current["ivdd"], current["ivcc"]
    result["power"] = abs(current["ivdd"]) * vdd + abs(current["ivcc"]) * vcc
    return result


def judge_ran(ratio, stand, folder, where, steady):
    waves = read_wrdata(folder / "wave.txt", WAVES)
    result = {"ratio": ratio, "stand": stand, "case": f"standing {stand} after running under reset", "notes": []}
    place(ratio, stand, edges(waves, where), steady, result, RAN_HOLD)
    # Whatever the run did, rst must have set mod by the time that it falls.
    level = float(np.interp(RAN_HOLD, waves["time"], waves["vmod"]))
    if level < 0.1:
        result["wrong"] = True
        result["notes"].append(f"N = {ratio}, ring standing {stand} after running under reset: "
                               f"mod reads {level:.3g} V at the release, not set")
    return result


def simulate(ratio, where, nodeset):
    folder = where["folder"] / "divider" / f"n{ratio}"
    text = run_retried(lambda step: chain_deck(ratio, where, nodeset, step), folder, "chain",
                       STEP, SHORT_STEP, COLLAPSED, minutes=20)
    return judge(ratio, folder, text, where)


def simulate_ran(ratio, stand, steady, where, nodeset):
    folder = where["folder"] / "divider" / f"n{ratio}_ran_{stand}"
    run_retried(lambda step: ran_deck(ratio, stand, where, nodeset, step), folder, "chain",
                STEP, SHORT_STEP, COLLAPSED, minutes=20)
    return judge_ran(ratio, stand, folder, where, steady)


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
        cases = [(ratio, stand) for stand in ("high", "low") for ratio in RAN_RATIOS]
        ran = list(pool.map(lambda case: simulate_ran(*case, steady[case[0]], where, nodeset), cases))
    cpu = child_cpu() - before

    restarts = results + ran
    for result in restarts:
        for note in result["notes"]:
            print(f"# {note}")
    for case in dict.fromkeys(result["case"] for result in restarts):
        counts = [f"{r['ratio']}:{r['count']}" for r in restarts if r["case"] == case]
        print(f"# first period after a restart, ring {case}, N:periods = {' '.join(counts)}")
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
    print(f"delay_div_ps = {top['delay_div'] * 1e12:.4g}")
    print(f"delay_mod_ps = {top['delay_mod'] * 1e12:.4g}")
    print(f"first_div_edges = {top['first_div']}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    main()
