# -----------------------------------------------------------------------------
# loopdeck.py    whole-loop ngspice deck at N = 32
# -----------------------------------------------------------------------------

import dataclasses
import os
from pathlib import Path

from .spice import ROOT

REF_PERIOD   = 10e-9
REF_EDGE     = 250e-12      # 0 to 100 %, so 200 ps from 10 to 90 %
RATIO        = 32
RAMP         = 2e-9         # supplies from zero
FIRST_EDGE   = 4e-9
RESET_CYCLES = 1            # edges after the reset release before the wrapper's CTRL write
WINDOW       = 8            # cycles judged at the end of the settling run
PHASE_STEP   = 50e-12
MAX_STEP     = 5e-12        # 60 steps a ring cycle; edges get finer steps from the error control

# Reference edges count from 0. The controller's reset synchroniser takes
# edges 0 and 1, and the wrapper writes CTRL on edge RESET_CYCLES + 1, which
# starts ALIGN. The next edge ends ALIGN and restarts the ring (index 3), and
# injection runs from the edge after it. ACQUIRE ends on the fourth reversal
# of the m = 1 decisions and GEAR halves the gain after every two more, so
# from 8 LSB off the settling run needs about 8 decisions to arrive and 8
# reversals to reach the tracking gain before the phase step, which opens
# the last eight cycles. The transistor run injects over its last ten
# cycles, with no phase step.
FIRST_INJECTED    = RESET_CYCLES + 2
SETTLING_CYCLES   = 30
TRANSISTOR_CYCLES = FIRST_INJECTED + 10

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Logic pins of the top level, in the order of the cosimulation vectors
LOGIC_INPUTS  = ["l_clk", "l_q", "l_early", "l_late", "l_div"]
LOGIC_OUTPUTS = ([f"l_fine{bit}" for bit in range(9)] + [f"l_band{bit}" for bit in range(4)]
                 + [f"l_coarse{bit}" for bit in range(4)] + [f"l_b{bit}" for bit in range(3)]
                 + [f"l_u{bit}" for bit in range(7)] + ["l_inj", "l_hold", "l_rst", "l_fast"])

# Nets that the bench reads back
PROBES = ["xtop.ref_p", "xtop.ref_n", "xtop.ring_p", "xtop.ring_n", "out_p", "out_n",
          "xtop.det_clk", "xtop.tap", "xtop.ref_buf", "xtop.sel_p", "xtop.sel_n", "xtop.mod_p", "xtop.mod_n"]
COLUMNS = ["ref", "ring", "out", "det_clk", "tap", "ref_buf", "sel", "mod", "ivcc", "ivdd"]


@dataclasses.dataclass
class Setup:
    vdd: float
    vcc: float
    fine_start: int
    band: int
    coarse: int = 8
    trim_fine: int = 32
    gain_shift: int = 0
    cycles: int = SETTLING_CYCLES
    step_cycle: int = SETTLING_CYCLES - WINDOW      # None for no phase step


def edge_times(setup):
    """Rising reference edges at the source, with the phase step. The edge after
    the last cycle lets the logic log its decision on the last edge, and
    closes the last counted cycle."""
    step = setup.step_cycle
    return [FIRST_EDGE + cycle * REF_PERIOD + PHASE_STEP * (step is not None and cycle >= step)
            for cycle in range(setup.cycles + 1)]


def stop_time(setup):
    """The last cycle is counted up to its closing edge at the multiplexer
    and half a ring period past it, so the run goes on 2 ns past that edge
    at the source."""
    return edge_times(setup)[-1] + 2e-9


def reference_source(setup):
    """Square wave with real edges, as a PWL from the edge list."""
    points = [(0.0, 0.0)]
    for rise in edge_times(setup):
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, setup.vdd), (fall, setup.vdd), (fall + REF_EDGE, 0.0)]
    return "Vsource source 0 PWL(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")"


def top_level(folder):
    """The divider chain and the top level with their .include lines taken out,
    so that the leaf cells are those of the run's own netlist."""
    text = "".join(strip_includes((ROOT / "circuits" / name).read_text()) for name in ("divider.sp", "khoris.sp"))
    path = Path(folder) / "khoris_top.sp"
    path.write_text(text)
    return path


FIT = ROOT / "benches/fit"


def fitted_top(path, ring, divider):
    """Write to path the top level with the fitted behavioural ring and divider
    chain of the settling run in place of the transistor ones. ring and
    divider map each model's parameter names to values."""
    text = strip_includes((ROOT / "circuits/khoris.sp").read_text())
    text = fit_instance(text, "Xring", "mring", ring)
    text = fit_instance(text, "Xdiv", "divider", divider)
    models = "".join((FIT / f"{name}_fit.sp").read_text() for name in ("mring", "divider"))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(models + text)
    return path


def fit_instance(text, instance, cell, values):
    """text with the one-line instance of cell renamed to the fitted cell, with
    its parameters. A missing or repeated instance raises."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] == [instance] and line.split()[-1] == cell]
    if len(found) != 1:
        raise ValueError(f"{len(found)} one-line instances {instance} of {cell} in the top level")
    words = lines[found[0]].split()[:-1] + [f"{cell}_fit"] + [f"{name}={value:.6g}" for name, value in values.items()]
    lines[found[0]] = " ".join(words) + "\n"
    return "".join(lines)


def strip_includes(text):
    return "".join(line for line in text.splitlines(keepends=True) if not line.lower().startswith(".include"))


# The output buffer's bench drives the same cell.
LOAD = "Xload out_p out_n clk_p clk_n 0 serializer_load"


def circuit(setup, cells, top):
    """Models, blocks, supplies ramped from zero, the reference source, the top level and its load."""
    ratio_pins = "0 0 0 0 0 vdd"   # N = 32: p0 and n1..n4 low, n5 high
    pins = " ".join(LOGIC_INPUTS + LOGIC_OUTPUTS)
    return [
        *cells,
        f'.include "{top}"',
        f'.include "{STDCELLS}"',
        "",
        "* supplies, ramped from zero",
        f"Vvcc vcc 0 PWL(0 0 {RAMP:.3e} {setup.vcc})",
        f"Vvdd vdd 0 PWL(0 0 {RAMP:.3e} {setup.vdd})",
        "",
        "* reference oscillator, 50 ohm, pad and ESD diodes",
        reference_source(setup),
        "Rsource source pad 50",
        "XCpad pad 0 cparasitic c=940f",
        "Xesd_up vdd pad 0 diodevdd_2kv",
        "Xesd_down vdd pad 0 diodevss_2kv",
        "",
        f"Xtop pad out_p out_n {pins} {ratio_pins} vdd vcc 0 khoris",
        "",
        "* serializer clock input behind 200 um of wire",
        LOAD,
        "",
    ]


def preset_levels(setup):
    """The logic's pins in reset. The top level's kit inverters invert every
    code, so a pin is low for a set bit. hold and the divider reset are set,
    so that sel is open, the ring stands still and every divider latch has a
    known state."""
    bits = {"fine": (setup.fine_start, 9), "band": (setup.band, 4), "coarse": (setup.coarse, 4),
            "b": (setup.trim_fine & 7, 3), "u": ((1 << (setup.trim_fine >> 3)) - 1, 7)}
    levels = {f"l_{name}{bit}": not value >> bit & 1 for name, (value, width) in bits.items() for bit in range(width)}
    levels |= {"l_inj": True, "l_hold": False, "l_rst": False, "l_fast": True}
    return {pin: setup.vdd * high for pin, high in levels.items()}


# ---- Preset voltages ---------------------------------------------------------

# Nodes preset at power-up, named as in the bias and DAC deck below. Only the
# bias line and the DAC's large gate and filter capacitances are preset,
# because they take microseconds to charge from their own currents.
PRESET_NODES = ("nbias", "xbias.d", "xbias.g", "xdac.pr", "xdac.nr", "xdac.vcas", "xdac.vdump", "xdac.vraw", "vtune")


def preset_deck(setup, cells, title):
    """Operating point of the bias and the DAC alone at the preset fine code."""
    codes = " ".join(f"{setup.vcc:g}" if setup.fine_start >> bit & 1 else "0" for bit in range(9))
    prints = " ".join(f"v({node})" for node in PRESET_NODES)
    return "\n".join([
        f"* {title}", *cells,
        f"Vvcc vcc 0 {setup.vcc}",
        "Xbias nbias vcc 0 bias",
        *[f"Vf{bit} f{bit} 0 {level}" for bit, level in enumerate(codes.split())],
        "Xdac vtune " + " ".join(f"f{bit}" for bit in range(9)) + " 0 nbias vcc 0 tune_dac",
        ".control", "op", f"print {prints}", ".endc", ".end", ""])


PRESET_RELEASE = 6e-9


def preset_sources(values, prefix="xtop.", release=PRESET_RELEASE):
    """Bench sources that hold the preset nodes through the supply ramp and let
    go at release. values maps the bias and DAC deck's node names to volts, or
    to a parameter name in braces, and prefix places those nodes in the deck.

    The run starts from the solution at zero supply with these nodes held,
    not from uic. Under uic the kit's compiled MOS models start their internal
    bulk and gate nodes from zero, and the large DAC mirror gates then relax
    over about 100 ns, moving the fine code's frequency by tens of LSB.
    """
    lines = [f"Vpreset_release preset_release 0 PWL(0 1 {release:.3e} 1 {release + 50e-12:.3e} 0)",
             ".model preset_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)"]
    for index, name in enumerate(PRESET_NODES):
        level = values[name] if isinstance(values[name], str) else f"{values[name]:.6g}"
        lines += [f"Vpreset{index} preset{index} 0 {level}",
                  f"Spreset{index} {prefix}{name} preset{index} preset_release 0 preset_switch"]
    return lines


# gear, because trapezoidal steps collapsed where the pulser's flag stage switches
OPTIONS = ".options method=gear reltol=1e-3"

FREE_COLUMNS = ["ring", "ref", "det_clk", "tap", "ph", "mod", "mod_n"]
FREE_RELEASE = 12e-9
FREE_STOP    = 24e-9
FREE_SKIP    = 18e-9        # npn self-heating settles over a few ns after the ring starts


def free_running_deck(setup, cells, presets, title, top):
    """The whole circuit from power-up with the ring running free at the setup's codes.

    Ideal sources hold the logic's pins as the logic's reset does, and let go
    of hold and the divider reset at FREE_RELEASE, so the ring starts from
    rest with every load that it has in the loop.
    """
    sources = []
    for pin, volts in preset_levels(setup).items():
        if pin in ("l_hold", "l_rst"):
            sources.append(f"V{pin} {pin} 0 PWL(0 0 {FREE_RELEASE:.3e} 0 {FREE_RELEASE + 50e-12:.3e} {setup.vdd:g})")
        else:
            sources.append(f"V{pin} {pin} 0 {volts:g}")
    return "\n".join([
        f"* {title}", *circuit(setup, cells, top), "* the logic's pins, released from hold", *sources,
        "* preset voltages of the bias line and the DAC", *presets,
        OPTIONS,
        ".control",
        f"tran {MAX_STEP:.3g} {FREE_STOP:.3g} 0 {MAX_STEP:.3g}", "set wr_singlescale", "set wr_vecnames",
        "let ring = v(xtop.ring_p) - v(xtop.ring_n)", "let ref = v(xtop.ref_p) - v(xtop.ref_n)",
        "let det_clk = v(xtop.det_clk)", "let tap = v(xtop.tap)",
        "let ph = v(xtop.ph_p) - v(xtop.ph_n)", "let mod = v(xtop.mod_p) - v(xtop.mod_n)", "let mod_n = v(xtop.mod_n)",
        "wrdata ring.txt " + " ".join(FREE_COLUMNS), "rusage all", ".endc", ".end", ""])


def deck(setup, cells, logic, presets, title, top):
    """The whole transient from power-up. logic holds the cosimulation lines."""
    saves = " ".join(f"v({node})" for node in PROBES)
    lines = [
        f"* {title}",
        *circuit(setup, cells, top),
        *logic,
        "",
        "* preset voltages of the bias line and the DAC",
        *presets,
        f".save {saves} i(vvcc) i(vvdd)",
        OPTIONS,
        f".tran {MAX_STEP:.3g} {stop_time(setup):.6e} 0 {MAX_STEP:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let ref = v(xtop.ref_p) - v(xtop.ref_n)",
        "let ring = v(xtop.ring_p) - v(xtop.ring_n)",
        "let out = v(out_p) - v(out_n)",
        "let det_clk = v(xtop.det_clk)",
        "let tap = v(xtop.tap)",
        "let ref_buf = v(xtop.ref_buf)",
        "let sel = v(xtop.sel_p) - v(xtop.sel_n)",
        "let mod = v(xtop.mod_p) - v(xtop.mod_n)",
        "let ivcc = i(vvcc)",
        "let ivdd = i(vvdd)",
        "wrdata waves.txt " + " ".join(COLUMNS),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- Logic through d_cosim ---------------------------------------------------

COSIM_OUTPUTS = ([f"fine{bit}" for bit in range(8, -1, -1)] + [f"band{bit}" for bit in range(3, -1, -1)]
                 + [f"coarse{bit}" for bit in range(3, -1, -1)] + [f"dtc_b{bit}" for bit in range(2, -1, -1)]
                 + [f"dtc_u{bit}" for bit in range(6, -1, -1)] + ["fast_settle", "inj_en", "hold", "div_rst"]
                 + [f"state{bit}" for bit in range(3, -1, -1)])
COSIM_TO_PIN = ({f"fine{bit}": f"l_fine{bit}" for bit in range(9)} | {f"band{bit}": f"l_band{bit}" for bit in range(4)}
                | {f"coarse{bit}": f"l_coarse{bit}" for bit in range(4)} | {f"dtc_b{bit}": f"l_b{bit}" for bit in range(3)}
                | {f"dtc_u{bit}": f"l_u{bit}" for bit in range(7)} | {"inj_en": "l_inj", "hold": "l_hold", "div_rst": "l_rst",
                   "fast_settle": "l_fast"})
SENSE = [("l_clk", "ref"), ("l_q", "bbpd_q"), ("l_early", "early"), ("l_late", "late"), ("l_div", "div")]
RESET_RELEASE = 1e-9


def logic(vdd, vvp, log):
    """d_cosim and its bridges. The top level's kit inverters sit between the
    logic and the blocks, so every signal is inverted once on the digital side."""
    sense = ["d_ref", "d_reset_n", "d_bbpd_q", "d_early", "d_late", "d_div"]
    lines = [
        "* reset, released before the first reference edge",
        f"Vreset reset_n 0 PWL(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 50e-12:.3e} {vdd:g})",
        "asense [" + " ".join(pin for pin, _ in SENSE) + " reset_n] [" + " ".join(f"n_{name}" for _, name in SENSE) + " d_reset_n] sense_bridge",
    ]
    lines += [f"ain_{name} n_{name} d_{name} inverter" for _, name in SENSE]
    lines += [
        "actrl [" + " ".join(sense) + "]",
        "+ [" + " ".join(f"d_{name}" for name in COSIM_OUTPUTS) + "] khoris_logic",
    ]
    driven = [name for name in COSIM_OUTPUTS if name in COSIM_TO_PIN]
    lines += [f"aout_{name} d_{name} n_{name} inverter" for name in driven]
    lines += [
        "aout [" + " ".join(f"n_{name}" for name in driven) + "]",
        "+ [" + " ".join(COSIM_TO_PIN[name] for name in driven) + "] code_bridge",
        "* XSPICE defaults to 1 ns delays and edges, so every one is set here",
        f".model sense_bridge adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p",
        ".model inverter d_inverter rise_delay=1p fall_delay=1p",
        f'.model khoris_logic d_cosim simulation="ivlng" delay=100p sim_args=["{vvp}" "+ctrl_log+{log}"]',
        f".model code_bridge dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1f t_rise=50p t_fall=50p",
    ]
    return lines
