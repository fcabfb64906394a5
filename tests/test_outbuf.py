# -----------------------------------------------------------------------------
# test_outbuf.py    output buffer bench figures and its serializer load
# -----------------------------------------------------------------------------

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from khoris import loopdeck, spice
from khoris.spice import SimulationError

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "benches" / "outbuf.sp"
CONFIG = ROOT / "signoff" / "khoris.toml"
LABELS = (1600, 2400, 3200)
SWINGS = {1600: 0.300, 2400: 0.280, 3200: 0.265}    # the bench's ring swings, single-ended


def instances(text, cell):
    """Words of every instance line of cell in a deck."""
    return [line.split() for line in text.splitlines() if line.split()[-1:] == [cell] and line[:1] in "Xx"]


# ---- One load for the bench and the loop -------------------------------------

def loop_text():
    setup = loopdeck.Setup(1.2, 2.5, 256, 12)
    return "\n".join(loopdeck.circuit(setup, [], Path("/corner/khoris_top.sp")))


def test_bench_and_loop_place_the_same_load_cell():
    bench = instances(BENCH.read_text(), "serializer_load")
    loop = instances(loop_text(), "serializer_load")
    assert len(bench) == 1 and len(loop) == 1
    assert bench[0][1:] == loop[0][1:]


def test_load_hangs_on_the_driven_outputs():
    load = instances(BENCH.read_text(), "serializer_load")[0]
    buffer = instances(BENCH.read_text(), "outbuf")[0]
    top = instances(loop_text(), "khoris")[0]
    assert load[1:3] == buffer[3:5] == top[2:4]


def test_nothing_else_loads_the_outputs():
    for text, driver in ((BENCH.read_text(), "outbuf"), (loop_text(), "khoris")):
        netlist = text.split(".control")[0]
        elements = [line.split() for line in netlist.splitlines() if line[:1].isalpha()]
        touching = [words[-1] for words in elements
                    if {"out_p", "out_n", "clk_p", "clk_n"} & set(words[1:-1])]
        assert sorted(touching) == sorted([driver, "serializer_load"])


def test_load_cell_reaches_both_benches():
    config = tomllib.loads(CONFIG.read_text())
    assert "serializer_load" in config["library"]["cells"]
    loop = next(bench for bench in config["bench"] if bench["name"] == "loop")
    assert "serializer_load" in loop["cell"]
    assert (ROOT / "circuits" / "serializer_load.sp").is_file()


# ---- Known-answer clocks through the bench's analysis ------------------------

def known_deck(amplitude, duty, offset="0"):
    """The bench's parameters and analysis on an ideal clock at the far end.
    amplitude and duty are expressions of the bench's parameters, and a
    1 kohm resistor on the buffer's supply draws 2.5 mA."""
    text = BENCH.read_text()
    parameters = re.findall(r"^\.param .*$", text, re.M)
    analysis = text[text.index("* ---- Analysis"):]
    high = f"{{(1 - ({duty})) * period - ramp}}"
    return "\n".join([
        "outbuf analysis on a known clock",
        *parameters,
        f"Vp clk_p 0 pulse({{{amplitude}}} {{-({amplitude})}} {{start}} {{ramp}} {{ramp}} {high} {{period}})",
        f"Vn clk_n 0 {offset}",
        "Vdut vcc_dut 0 2.5",
        "Rdut vcc_dut 0 1k",
        analysis])


def figures(text):
    names = [f"{kind}_{label}" for label in LABELS for kind in ("swing_mv", "duty_pct", "duty_error_pct")]
    return spice.values(text, names + ["power_mw", "swing_min_mv", "duty_error_max_pct"])


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_swing_and_duty_known_answer_smallest_swing_last(ngspice, tmp_path):
    # duty 54% at 1.6 GHz falling to 50% at 3.2 GHz
    text = spice.run(known_deck("swing", "0.5 + 0.04 * (period / 312.5p - 1)"), tmp_path, "known")
    found = figures(text)
    for label in LABELS:
        assert found[f"swing_mv_{label}"] == pytest.approx(2000 * SWINGS[label], abs=0.5)
    assert found["duty_pct_1600"] == pytest.approx(54, abs=0.01)
    assert found["duty_pct_2400"] == pytest.approx(51.333, abs=0.01)
    assert found["duty_error_pct_3200"] == pytest.approx(0, abs=0.01)
    assert found["swing_min_mv"] == pytest.approx(530, abs=0.5)
    assert found["duty_error_max_pct"] == pytest.approx(4, abs=0.01)
    assert found["power_mw"] == pytest.approx(6.25, rel=1e-4)


def test_swing_and_duty_known_answer_smallest_swing_first(ngspice, tmp_path):
    # duty 50% at 1.6 GHz falling to 44% at 3.2 GHz
    text = spice.run(known_deck("0.6 - swing", "0.5 - 0.06 * (2 - period / 312.5p)"), tmp_path, "known")
    found = figures(text)
    for label in LABELS:
        assert found[f"swing_mv_{label}"] == pytest.approx(2000 * (0.6 - SWINGS[label]), abs=0.5)
    assert found["duty_pct_2400"] == pytest.approx(46, abs=0.01)
    assert found["duty_pct_3200"] == pytest.approx(44, abs=0.01)
    assert found["swing_min_mv"] == pytest.approx(600, abs=0.5)
    assert found["duty_error_max_pct"] == pytest.approx(6, abs=0.01)


def test_clock_that_never_crosses_fails(ngspice, tmp_path):
    # the clock stays above zero at 2.4 GHz
    deck = known_deck("swing", "0.5", offset="{abs(period - 416.667p) < 1p ? -1 : 0}")
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "stuck")
    log = (tmp_path / "stuck.log").read_text()
    assert "duty_error_pct_2400 = 50" in log
    assert "duty_error_max_pct = 50" in log


def test_missing_far_end_fails(ngspice, tmp_path):
    deck = known_deck("swing", "0.5").replace("Vn clk_n 0 0", "Vn clk_q 0 0")
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "missing")
    log = (tmp_path / "missing.log").read_text()
    assert "swing_min_mv = 0" in log
