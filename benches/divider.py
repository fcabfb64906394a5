#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# divider.py    divider chain for N = 16 to 32 at 4.0 GHz
# -----------------------------------------------------------------------------

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.divider import (WaveformError, allowance, check_ratio, counts_between,  # noqa: E402
                            delay_after, handshake_settling, read_wrdata, rising_edges,
                            worst_current)
from khoris.spice import ROOT, SimulationError, corner, run, values  # noqa: E402

RATIOS = range(16, 33)
INPUT_PERIOD = 250e-12       # 4.0 GHz
RESET = 0.5e-9
PERIODS = 1                  # whole output periods checked after the first output edge
STEP = 10e-12                # 25 steps an input period, edges counted, not frequency
PARALLEL = 2                 # ngspice runs at once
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
    The fifth cell joins at 32 and puts the first edge 16 periods later."""
    return 8 if ratio < 32 else 24


def deck(ratio, where, nodeset):
    """One chain with its ratio bits tied to the rails."""
    b = bits(ratio)
    p0 = "vcc" if b[0] else "0"
    n = ["vdd" if bit else "0" for bit in b[1:]]
    stop = RESET + (first_edges(ratio) + PERIODS * ratio + 2) * INPUT_PERIOD
    start = RESET + first_edges(ratio) * INPUT_PERIOD
    half = INPUT_PERIOD / 2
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

* ---- Bias and ring-like CML source -------------------------------------------
Xbias  nbias  vccb  0  bias
Vsp    sp     0  pulse({{vcc-0.5}} {{vcc-0.05}} {half} 30p 30p {half - 30e-12:.6g} {INPUT_PERIOD:.6g})
Vsn    sn     0  pulse({{vcc-0.05}} {{vcc-0.5}} {half} 30p 30p {half - 30e-12:.6g} {INPUT_PERIOD:.6g})
XRsp   sp     bp    0  rppd w=1u l=2u
XRsn   sn     bn    0  rppd w=1u l=2u
XQs1   in_n   bp    es 0  npn13G2 Nx=1
XQs2   in_p   bn    es 0  npn13G2 Nx=1
XRl1   vccb   in_p  0  rppd w=2u l=4.44u
XRl2   vccb   in_n  0  rppd w=2u l=4.44u
XMs    es     nbias 0  0  sg13_hv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u

* ---- Reset, released between input edges ------------------------------------
Vr     rs     0  pwl(0 {{vdd}} {RESET:.6g} {{vdd}} {RESET + 50e-12:.6g} 0)
Vrh    rsh    0  pwl(0 {{vcc}} {RESET:.6g} {{vcc}} {RESET + 50e-12:.6g} 0)
XRr    rs     rst    0  rppd w=0.5u l=2u
XRrh   rsh    rst_hv 0  rppd w=0.5u l=2u

* ---- Chain -------------------------------------------------------------------
Xdut   in_p in_n mod_p mod_n div {p0} {' '.join(n)} rst rst_hv nbias vdd vcc 0 divider

* ---- Loads: a logic input on div, a pulser base on mod_n ---------------------
XMl1   dl     div    vddb  vddb sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u
XMl2   dl     div    0     0    sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u
XQl    vccb   mod_n  el    0  npn13G2 Nx=1
XMl3   el     nbias  0     0  sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.nodeset {nodeset}
.options method=trap
.tran 1p {stop:.6g} 0 {STEP:.6g}

.control
run
let vin = v(in_p) - v(in_n)
let vmod = v(mod_p) - v(mod_n)
let f0 = v(xdut.f0_p) - v(xdut.f0_n)
wrdata wave.txt vin vmod v(div) f0 v(xdut.ck1) v(xdut.xcell0.mi_n)
meas tran ivdd avg i(vdd) from={start:.6g} to={stop:.6g}
meas tran ivcc avg i(vcc) from={start:.6g} to={stop:.6g}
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
    if len(divs) and len(mods):
        result["delay_div"] = delay_after(inputs, divs[-1])
        result["delay_mod"] = delay_after(inputs, mods[-1])
        result["first_div"] = int((inputs < divs[0]).sum() - (inputs < RESET).sum())
        result["first_mod"] = int((inputs < mods[0]).sum() - (inputs < RESET).sum())

    # modin of cell 0 swings 0.4 V below vcc
    after = time > RESET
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


def simulate(ratio, where, nodeset):
    folder = where["folder"] / "divider" / f"n{ratio}"
    text = run(deck(ratio, where, nodeset), folder, "chain", minutes=20)
    return judge(ratio, folder, text, where)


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
    cpu = child_cpu() - before

    for result in results:
        for note in result["notes"]:
            print(f"# {note}")
    slowest = max(results, key=lambda result: result["settling"])
    settling = slowest["settling"]
    limit = min(result["allowance"] for result in results)
    print(f"# slowest modulus handshake at N = {slowest['ratio']}")
    print(f"wrong_ratios = {sum(not result['correct'] for result in results)}")
    print(f"handshake_settling_ps = {settling * 1e12:.4g}")
    print(f"handshake_allowance_ps = {limit * 1e12:.4g}")
    print(f"handshake_margin_ps = {(limit - settling) * 1e12:.4g}")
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
