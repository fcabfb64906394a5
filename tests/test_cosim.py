# -----------------------------------------------------------------------------
# test_cosim.py    khoris_ctrl in ngspice through d_cosim
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khoris import spice  # noqa: E402

DECK    = ROOT / "tests" / "cases" / "cosim_smoke.sp"
CONTROL = ROOT / "rtl" / "khoris_ctrl.sv"
WRAPPER = ROOT / "rtl" / "khoris_cosim.sv"
BRIDGE  = [Path("/usr/local/lib/ngspice/ivlng.so"), Path("/usr/local/lib/ngspice/ivlng.vpi")]
OSDI    = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi")

PRESETS = {"FINE_PRESET": 300, "BAND_PRESET": 5, "COARSE_PRESET": 11,
           "TRIM_FINE_PRESET": 45, "GAIN_SHIFT": 2, "RESET_CYCLES": 4}
HEADER  = "# time_ps state m1 q fine inj_en early late"

# Reset is released after the fourth rising reference edge, so the wrapper's
# register write starts ALIGN at edge 10 and the first decision is applied
# at edge 13. The detector alternates, slow at edge 13, so every later
# decision is a reversal. The fourth ends ACQUIRE at edge 17, two more at
# 1 LSB halve the gain at edge 19, two at 1/2 LSB reach the tracking gain
# of 1/4 LSB at edge 21, each halving taking the middle of the last swing
# (300.5, then 300.25), and LOCKED dithers the fraction onto fine.
ALIGN_EDGE = 10
GEAR_EDGE  = 17
LOCK_EDGE  = 21
LAST_EDGE  = 25
FINE       = [300] * 12 + [301, 300, 301, 300, 301, 300, 300, 300, 300, 300, 301, 300, 300]
VDD        = 1.2


def state_at(edge):
    if edge < ALIGN_EDGE:
        return 0
    if edge == ALIGN_EDGE:
        return 4
    if edge < GEAR_EDGE:
        return 5
    return 6 if edge < LOCK_EDGE else 7


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    missing = [str(path) for path in BRIDGE + [OSDI / "psp103.osdi", OSDI / "psp103_nqs.osdi"] if not path.exists()]
    deck = DECK.read_text()
    missing += [path for path in re.findall(r"^\.(?:lib|include)\s+(\S+)", deck, re.M | re.I) if not Path(path).exists()]
    if missing:
        pytest.fail(f"missing for the d_cosim run: {', '.join(missing)}")

    folder = tmp_path_factory.mktemp("cosim_smoke")
    command = [tool("iverilog"), "-g2012", "-o", str(folder / "khoris_cosim.vvp")]
    command += [f"-Pkhoris_cosim.{name}={value}" for name, value in PRESETS.items()]
    done = subprocess.run(command + [str(WRAPPER), str(CONTROL)], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"iverilog failed:\n{done.stdout}{done.stderr}")

    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {OSDI / 'psp103.osdi'}\n"
        f"osdi {OSDI / 'psp103_nqs.osdi'}\n")
    tool("ngspice")
    text = spice.run(deck, folder, "cosim_smoke", minutes=10)
    return folder, text


def test_codes_appear(smoke):
    _, text = smoke
    found = spice.values(text, ["fine_reset", "fine_preset", "fine_end", "band_end", "coarse_end",
                                "dtc_b_end", "dtc_u_end", "state_reset", "state_align", "state_gear",
                                "state_end", "inj_en_end"])
    # the wrapper's presets are also its reset values
    assert found["fine_reset"] == 300
    assert found["fine_preset"] == 300
    assert found["fine_end"] == FINE[-1]
    assert found["band_end"] == 5
    assert found["coarse_end"] == 11
    assert found["dtc_b_end"] == 5
    assert found["dtc_u_end"] == 0b001_1111
    assert found["state_reset"] == 0
    assert found["state_align"] == 4
    assert found["state_gear"] == 6
    assert found["state_end"] == 7
    assert found["inj_en_end"] > 0.95 * VDD


def test_held_from_reset(smoke):
    _, text = smoke
    v = spice.values(text, ["hold_start", "div_start", "hold_reset", "hold_count", "div_reset", "div_count",
                            "inj_en_reset", "hold_restart", "div_restart", "hold_low_min", "div_low_min"])

    # The bridges drive 0 until the logic's first event, 100 ps in.
    assert 0 < v["hold_start"] < 200e-12
    assert 0 < v["div_start"] < 200e-12
    # div_rst stays high up to the restart edge, hold up to the falling edge after it
    for name in ["hold_reset", "hold_count", "div_reset", "div_count", "hold_restart", "div_restart",
                 "hold_low_min", "div_low_min"]:
        assert v[name] > 0.95 * VDD, name
    assert v["inj_en_reset"] < 0.05 * VDD


def test_start_timing(smoke):
    _, text = smoke
    t = spice.values(text, ["ref_edge11", "ref_fall11", "hold_fall", "div_rst_fall",
                            "inj_en_rise"])
    assert 0 < t["div_rst_fall"] - t["ref_edge11"] < 0.5e-9
    assert 0 < t["hold_fall"] - t["ref_fall11"] < 0.5e-9

    # inj_en is launched with hold on the falling edge, and passes the kit buffer
    assert 10e-12 < t["inj_en_rise"] - t["hold_fall"] < 300e-12
    assert abs((t["hold_fall"] - t["ref_fall11"]) - (t["div_rst_fall"] - t["ref_edge11"])) < 25e-12


def test_edge_log(smoke):
    folder, text = smoke
    edges = spice.values(text, ["ref_edge10"])
    lines = (folder / "smoke_ctrl.log").read_text().splitlines()
    assert lines[0] == HEADER
    rows = []
    for line in lines[1:]:
        fields = line.split()
        assert len(fields) == 8 and all(field.isdigit() for field in fields), f"garbled log line: {line!r}"
        rows.append([int(field) for field in fields])
    assert len(rows) == LAST_EDGE

    # the bridge adds 10 ps and up to one 20 ps time step
    assert 0 <= rows[ALIGN_EDGE - 1][0] * 1e-12 - edges["ref_edge10"] <= 31e-12
    for edge, (_, state, m1, q, fine, inj_en, early, late) in enumerate(rows, start=1):
        assert state == state_at(edge), edge
        assert m1 == (edge >= ALIGN_EDGE + 3), edge
        assert inj_en == (edge > ALIGN_EDGE + 1), edge
        assert (early, late) == (0, 0), edge
        # the capture of the falling edge before edge k reads fast for even k
        assert q == (edge >= 7 and edge % 2 == 0), edge
        assert fine == FINE[edge - 1], edge
