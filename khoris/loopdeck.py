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
CYCLES       = 16
FIRST_EDGE   = 4e-9         # the ring runs free this long before the reference starts
STEP_CYCLE   = 8            # the phase step lands on this edge, which opens the last eight cycles
WINDOW       = 8
PHASE_STEP   = 50e-12
MAX_STEP     = 5e-12      # 60 steps a ring cycle; edges get finer steps from the error control

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Logic pins of the top level, in the order of the cosimulation vectors
LOGIC_INPUTS  = ["l_clk", "l_q", "l_early", "l_late", "l_div"]
LOGIC_OUTPUTS = ([f"l_fine{bit}" for bit in range(9)] + [f"l_band{bit}" for bit in range(4)]
                 + [f"l_coarse{bit}" for bit in range(4)] + [f"l_b{bit}" for bit in range(3)]
                 + [f"l_u{bit}" for bit in range(7)] + ["l_inj", "l_hold", "l_rst"])

# Nets that the bench reads back
PROBES = ["xtop.ref_p", "xtop.ref_n", "xtop.ring_p", "xtop.ring_n", "out_p", "out_n",
          "xtop.det_clk", "xtop.tap", "xtop.ref_buf"]
COLUMNS = ["ref", "ring", "out", "det_clk", "tap", "ref_buf", "ivcc", "ivdd"]


@dataclasses.dataclass
class Setup:
    vdd: float
    vcc: float
    fine_start: int
    band: int
    coarse: int = 8
    trim_fine: int = 32
    gain_shift: int = 0


def edge_times():
    """Rising reference edges at the source, with the phase step. The edge after
    the last cycle lets the logic log its decision on the last edge; the run
    stops before that edge reaches the ring."""
    return [FIRST_EDGE + cycle * REF_PERIOD + PHASE_STEP * (cycle >= STEP_CYCLE) for cycle in range(CYCLES + 1)]


def stop_time():
    return FIRST_EDGE + CYCLES * REF_PERIOD + 1e-9


def reference_source(vdd):
    """Square wave with real edges, as a PWL from the edge list."""
    points = [(0.0, 0.0)]
    for rise in edge_times():
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return "Vsource source 0 PWL(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")"


def circuit(setup, cells, top):
    """Models, blocks, supplies, the reference source, the top level and its load."""
    ratio_pins = "0 0 0 0 0 vdd"   # N = 32: p0 and n1..n4 low, n5 high
    pins = " ".join(LOGIC_INPUTS + LOGIC_OUTPUTS)
    return [
        *cells,
        f'.include "{top}"',
        f'.include "{STDCELLS}"',
        "",
        "* supplies",
        f"Vvcc vcc 0 {setup.vcc}",
        f"Vvdd vdd 0 {setup.vdd}",
        "",
        "* reference oscillator, 50 ohm, pad and ESD diodes",
        reference_source(setup.vdd),
        "Rsource source pad 50",
        "XCpad pad 0 cparasitic c=940f",
        "Xesd_up vdd pad 0 diodevdd_2kv",
        "Xesd_down vdd pad 0 diodevss_2kv",
        "",
        f"Xtop pad out_p out_n {pins} {ratio_pins} vdd vcc 0 khoris",
        "* The bias also has a zero-current solution, so the operating point is",
        "* pointed at its working one.",
        ".nodeset v(xtop.nbias)=1.105 v(xtop.xbias.d)=1.32 v(xtop.xbias.g)=0.745",
        "",
        "* serializer clock input, 60 fF a side, behind 200 um of wire (0.2 fF/um estimated, 30 ohm)",
        "XCwire1 out_p 0 cparasitic c=20f",
        "XCwire2 out_n 0 cparasitic c=20f",
        "XRwire1 out_p far_p 0 rsil w=1u l=3u",
        "XRwire2 out_n far_n 0 rsil w=1u l=3u",
        "XCwire3 far_p 0 cparasitic c=20f",
        "XCwire4 far_n 0 cparasitic c=20f",
        "XCload1 far_p 0 cap_cmim w=6.3u l=6.3u",
        "XCload2 far_n 0 cap_cmim w=6.3u l=6.3u",
        "",
    ]


def preset_levels(setup):
    """The logic's pins for the preset state. The top level's kit inverters
    invert every code, so a pin is low for a set bit. hold and the divider
    reset are set, so that sel is open, the ring stands still with the
    reference low and every divider latch has a known state: without that the
    operating point does not converge."""
    bits = {"fine": (setup.fine_start, 9), "band": (setup.band, 4), "coarse": (setup.coarse, 4),
            "b": (setup.trim_fine & 7, 3), "u": ((1 << (setup.trim_fine >> 3)) - 1, 7)}
    levels = {f"l_{name}{bit}": not value >> bit & 1 for name, (value, width) in bits.items() for bit in range(width)}
    levels |= {"l_inj": True, "l_hold": False, "l_rst": False}
    return {pin: setup.vdd * high for pin, high in levels.items()}


def preset_deck(setup, cells, title, top=ROOT / "circuits/khoris.sp", hint=None):
    """Operating point at the preset codes, written out as the transient's initial state.

    Ideal sources hold the logic's pins here and nowhere else: the operating
    point stands for the state that the logic's reset holds, and the
    transient starts from it with the logic itself in place of the sources.
    """
    sources = [f"V{pin} {pin} 0 {volts:g}" for pin, volts in preset_levels(setup).items()]
    return "\n".join([
        f"* {title}", *circuit(setup, cells, top), "* the logic's pins at reset", *sources, *hint_lines(hint), OPTIONS,
        ".control", "op", "wrnodev preset.ic", ".endc", ".end", ""])


# rshunt puts 100 Mohm from every node to ground. It is a numerical aid: without
# it the operating point of the whole circuit does not converge with the divider
# chain's latches, and it adds at most 25 nA to any node.
OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e8"

FREE_RUN = 4e-9
FREE_SKIP = 1.5e-9


def hint_lines(hint):
    """An earlier operating point as .nodeset lines, a start for Newton's method."""
    if hint is None:
        return []
    return [line.replace(".ic ", ".nodeset ", 1) for line in hint.read_text().split("\n") if line.startswith(".ic ")]


def free_running_deck(setup, cells, title, top=ROOT / "circuits/khoris.sp", hint=None):
    """The whole circuit with the ring running free at the setup's codes.

    The logic's pins are held as in the preset state, and hold and the divider
    reset are let go at 0.1 ns, so the ring starts from rest with every load
    that it has in the loop.
    """
    sources = []
    for pin, volts in preset_levels(setup).items():
        if pin in ("l_hold", "l_rst"):
            sources.append(f"V{pin} {pin} 0 PWL(0 0 100p 0 150p {setup.vdd:g})")
        else:
            sources.append(f"V{pin} {pin} 0 {volts:g}")
    return "\n".join([
        f"* {title}", *circuit(setup, cells, top), "* the logic's pins, released from hold", *sources,
        *hint_lines(hint),
        OPTIONS,
        ".control", "op", "wrnodev start.ic",
        f"tran {MAX_STEP:.3g} {FREE_RUN:.3g} 0 {MAX_STEP:.3g}", "set wr_singlescale", "set wr_vecnames",
        "let ring = v(xtop.ring_p) - v(xtop.ring_n)", "wrdata ring.txt ring", ".endc", ".end", ""])


def deck(setup, cells, logic, preset, title, top=ROOT / "circuits/khoris.sp"):
    """The whole transient from the preset state. logic holds the cosimulation lines."""
    saves = " ".join(f"v({node})" for node in PROBES)
    lines = [
        f"* {title}",
        *circuit(setup, cells, top),
        *logic,
        "",
        "* the preset state clamps every node for the operating point, then lets go",
        f'.include "{preset}"',
        f".save {saves} i(vvcc) i(vvdd)",
        "* gear, because trapezoidal steps collapsed where the pulser's flag stage switches",
        OPTIONS,
        f".tran {MAX_STEP:.3g} {stop_time():.6e} 0 {MAX_STEP:.3g}",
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
                 + [f"dtc_u{bit}" for bit in range(6, -1, -1)] + ["inj_en", "hold", "div_rst"]
                 + [f"state{bit}" for bit in range(3, -1, -1)])
COSIM_TO_PIN = ({f"fine{bit}": f"l_fine{bit}" for bit in range(9)} | {f"band{bit}": f"l_band{bit}" for bit in range(4)}
                | {f"coarse{bit}": f"l_coarse{bit}" for bit in range(4)} | {f"dtc_b{bit}": f"l_b{bit}" for bit in range(3)}
                | {f"dtc_u{bit}": f"l_u{bit}" for bit in range(7)} | {"inj_en": "l_inj", "hold": "l_hold", "div_rst": "l_rst"})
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
