#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# delay.py    dcdl and dtc delay over every trim code
# -----------------------------------------------------------------------------

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris import delay, spice, waveform

PERIOD_NS = 10.0
FIRST_NS  = 3.0
MARGIN_NS = 0.2
STEP_PS   = 2
RUNS      = 2
SIGNALS   = ["v(start)", "v(stop)"]

BENCH = """\
* ---- Supplies ----------------------------------------------------------------
Vdd    vdd    0      {{vdd}}

* ---- Reference edge through a refbuf-sized stage -----------------------------
Vref   src    0      pulse(0 {{vdd}} 0.1n 40p 40p {half}n {period}n)
Rsrc   src    s      50
XMr1   r      s      0      0      sg13_lv_nmos w=1u  l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMr2   r      s      vdd    vdd    sg13_lv_pmos w=2u  l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMr3   start  r      0      0      sg13_lv_nmos w=2u  l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMr4   start  r      vdd    vdd    sg13_lv_pmos w=4u  l=0.13u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* ---- Trim code, driven like logic outputs ------------------------------------
{codes}
* ---- Delay lines -------------------------------------------------------------
Xdcdl  start  mid    c0 c1 c2 c3 vdd 0 dcdl
Xdtc   mid    stop   b0 b1 b2 u0 u1 u2 u3 u4 u5 u6 vdd 0 dtc

* ---- Load: cmos2cml input stage ----------------------------------------------
* The switch pair stands on fixed tail and drain levels, so the gates load
* the dtc as they do in the converter.
XMl1   x      stop   0      0      sg13_lv_nmos w=3u  l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMl2   x      stop   vdd    vdd    sg13_lv_pmos w=6u  l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
XMl3   drain  stop   tail   0      sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMl4   drain  x      tail   0      sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Vtail  tail   0      0.45
Vdrain drain  0      0.9
"""

CODE_PINS = ["c0", "c1", "c2", "c3", "b0", "b1", "b2", "u0", "u1", "u2", "u3", "u4", "u5", "u6"]


def levels(coarse, fine):
    return dict(zip(CODE_PINS, delay.coarse_code(coarse) + delay.fine_code(fine)))


def deck(place, codes, name):
    sources = "".join(f"V{pin:<5} {pin}_s  0      0\nR{pin:<5} {pin}_s  {pin:<6} 1k\n" for pin in CODE_PINS)
    lines = [f"* {name}: dcdl and dtc at {len(codes)} trim codes",
             f".include {place['header']}",
             f".include {place['netlist']}",
             BENCH.format(codes=sources, half=PERIOD_NS / 2 - 0.04, period=PERIOD_NS),
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    # Only the first rising edge after the operating point is timed. A second
    # edge one period later came within 1 fs of it at tt, slow and fast.
    # The first code is the longest, and its output edge sets the stop time
    # of the runs that follow.
    for index, (coarse, fine) in enumerate(codes):
        for pin, level in levels(coarse, fine).items():
            lines.append(f"alter V{pin} dc={level * place['vdd']:g}")
        stop = f"{FIRST_NS}n" if index == 0 else "$stop"
        lines += [f"tran 1p {stop} 0 {STEP_PS}p",
                  f"wrdata {wave_name(coarse, fine)} {' '.join(SIGNALS)}"]
        if index == 0:
            lines += [f"meas tran tlast when v(stop)={place['vdd'] / 2:g} rise=1",
                      f"let tend = tlast + {MARGIN_NS}e-9",
                      "set stop = $&tend"]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wave_name(coarse, fine):
    return f"code_{coarse:02d}_{fine:02d}.txt"


def measure(folder, codes, supply):
    found = {}
    for coarse, fine in codes:
        path = folder / wave_name(coarse, fine)
        time, columns = waveform.read_table(path, SIGNALS)
        found[(coarse, fine)] = delay.edge_delay(time, columns["v(start)"], columns["v(stop)"], supply / 2)
    return found


def main():
    place = spice.corner()
    codes = delay.trim_codes()
    longest = (delay.COARSE_CODES - 1, delay.FINE_CODES - 1)
    codes.remove(longest)
    shares = [[longest] + codes[part::RUNS] for part in range(RUNS)]

    # Every run holds the same netlist and seed, so a mismatch sample is the
    # same instance in each. The longest code is measured in both to prove it.
    folders = [place["folder"] / f"delay_{part}" for part in range(RUNS)]
    for folder in folders:
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("code_*.txt"):
            old.unlink()
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        runs = [pool.submit(spice.run, deck(place, shares[part], f"delay_{part}"), folders[part],
                            f"delay_{part}", minutes=20) for part in range(RUNS)]
        for run in runs:
            run.result()

    results = [measure(folders[part], shares[part], place["vdd"]) for part in range(RUNS)]
    spread = max(result[longest] for result in results) - min(result[longest] for result in results)
    if spread > 1e-14:
        raise spice.SimulationError(f"delay at codes {longest} differs by {spread * 1e12:.3f} ps between runs")
    delays = {}
    for result in results:
        delays.update(result)

    values = delay.figures(delays)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
