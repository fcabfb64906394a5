# -----------------------------------------------------------------------------
# test_rtl.py    Icarus, Yosys and Verilator runs of khoris_ctrl
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CONTROL = ROOT / "rtl" / "khoris_ctrl.sv"
WRAPPER = ROOT / "rtl" / "khoris_cosim.sv"
BENCH   = ROOT / "tests" / "rtl" / "tb_khoris_ctrl.sv"
COSIM   = ROOT / "tests" / "rtl" / "tb_khoris_cosim.sv"

TESTS = ["reset", "align", "sign", "gain", "sigma", "saturation", "capture"]

# GEAR and LOCKED edges after ALIGN with a hit on every decision, by
# gear_hits and gain_shift (None where GEAR is skipped). gear_hits 0 acts
# as 1, and gain_shift 7 as 6.
GEARS = {
    (2, 0):  (None, 4),
    (2, 1):  (None, 4),
    (2, 2):  (4,    6),
    (2, 7):  (4,    14),
    (8, 0):  (None, 10),
    (8, 2):  (10,   18),
    (8, 7):  (10,   50),
    (0, 2):  (3,    4),
    (1, 2):  (3,    4),
    (15, 2): (17,   32),
}

# bbpd pattern of the wrapper bench, edge 40 first
PATTERN    = "0110111001011000011110100011010011000000"
HEADER     = "# time_ps state m1 q fine inj_en early late"
ALIGN_EDGE = 10


# ---- Helpers -----------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd, minutes=5):
    # The benches stop themselves by edge count. The time-out only guards
    # against a hung tool, and it fails the test.
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{Path(command[0]).name} ran past {minutes} minutes")


def build(folder, sources, parameters=()):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "bench.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image)]
    command += [f"-P{name}={value}" for name, value in parameters]
    done = run(command + [str(source) for source in sources], folder)
    if done.returncode != 0:
        pytest.fail(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def simulate(image, *arguments):
    done = run([tool("vvp"), "-n", str(image), *arguments], image.parent)
    return done.returncode, done.stdout + done.stderr


def verdict(output, name):
    return re.findall(rf"^RESULT {re.escape(name)} (\w+)\s*$", output, re.M)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    built = {}

    def bench(reset_cycles):
        if reset_cycles not in built:
            folder = tmp_path_factory.mktemp(f"ctrl_reset{reset_cycles}")
            built[reset_cycles] = build(folder, [BENCH, CONTROL],
                                        [("tb_khoris_ctrl.RESET_CYCLES", reset_cycles)])
        return built[reset_cycles]

    return bench


# ---- Control bench -----------------------------------------------------------

@pytest.mark.parametrize("name", TESTS)
def test_control(benches, name):
    status, output = simulate(benches(4), f"+test+{name}")
    assert status == 0, output
    assert verdict(output, name) == ["PASS"], output[-3000:]
    assert "FAIL" not in output, output[-3000:]


@pytest.mark.parametrize("reset_cycles", [1, 9])
def test_align_reset_cycles(benches, reset_cycles):
    status, output = simulate(benches(reset_cycles), "+test+align")
    assert status == 0, output
    assert verdict(output, "align") == ["PASS"], output[-3000:]


@pytest.mark.parametrize("gear_hits, gain_shift", list(GEARS))
def test_gear_schedule(benches, gear_hits, gain_shift):
    status, output = simulate(benches(4), "+test+gear", f"+gear_hits+{gear_hits}", f"+gain_shift+{gain_shift}")
    assert status == 0, output
    assert verdict(output, "gear") == ["PASS"], output[-3000:]
    found = re.search(r"ALIGN at edge (\d+), GEAR at (\d+), LOCKED at (\d+)", output)
    assert found, output[-3000:]
    align, gear, locked = (int(group) for group in found.groups())
    gear_after, locked_after = GEARS[(gear_hits, gain_shift)]
    assert gear == (0 if gear_after is None else align + gear_after)
    assert locked == align + locked_after


@pytest.mark.parametrize("side", ["early", "late"])
def test_miss_restarts_hits(benches, side):
    status, output = simulate(benches(4), "+test+miss", f"+miss+{side}")
    assert status == 0, output
    assert verdict(output, "miss") == ["PASS"], output[-3000:]
    assert "FAIL" not in output, output[-3000:]


@pytest.mark.parametrize("name, arguments", [
    ("missing", ["+test+missing"]),
    ("none",    []),
    ("gear",    ["+test+gear", "+gain_shift+2"]),
    ("miss",    ["+test+miss", "+miss+both"]),
])
def test_bench_rejects_bad_arguments(benches, name, arguments):
    _, output = simulate(benches(4), *arguments)
    assert verdict(output, name) == ["FAIL"], output


def test_reset_cycles_zero_rejected(tmp_path):
    command = [tool("iverilog"), "-g2012", "-o", str(tmp_path / "zero.vvp"),
               "-Pkhoris_ctrl.RESET_CYCLES=0", str(CONTROL)]
    done = run(command, tmp_path)
    assert done.returncode != 0
    assert "RESET_CYCLES must be at least 1" in done.stdout + done.stderr


# ---- Wrapper and its log -----------------------------------------------------

def pattern(edge, bits=PATTERN):
    return int(bits[len(bits) - edge])


def window_bits(edge):
    return edge % 7 == 0, edge % 5 == 0


def wrapper_model(edges, bits=PATTERN, fine_preset=300, tracking=2):
    """Edge by edge, the state, fine code and inj_en that the wrapper bench
    must log. ALIGN starts at ALIGN_EDGE, the restart edge after it is the
    first injected edge, and every edge after it is injected."""
    rows = []
    state, acc, sigma = 0, fine_preset * 64, 0
    shift = reversals = 0
    last_q = last_miss = None
    for edge in range(1, edges + 1):
        if edge < ALIGN_EDGE:
            state = 0
        elif edge == ALIGN_EDGE:
            state = 4
        elif edge == ALIGN_EDGE + 1:
            state, shift, reversals, last_q, last_miss = 5, 0, 0, None, False
        else:
            q = pattern(edge - 1, bits)
            early, late = window_bits(edge - 1)
            miss = early or late
            m1 = edge >= ALIGN_EDGE + 3
            reversal = m1 and last_q is not None and q != last_q
            if m1:
                step = 64 >> (tracking if state == 7 else shift)
                acc = min(max(acc + (-step if q else step), 0), 511 * 64)
                last_q = q
            if state == 5 and reversal:
                reversals += 1
                if reversals == 4:
                    state, reversals = (7 if tracking == 0 else 6), 0
            elif state == 6:
                if miss and last_miss:
                    state, shift, reversals = 5, 0, 0
                elif reversal:
                    reversals += 1
                    if reversals == 2:
                        shift, reversals = shift + 1, 0
                        if shift >= tracking:
                            state = 7
            elif state == 7 and miss and last_miss:
                state, acc = 4, fine_preset * 64
            last_miss = miss
        running = state in (5, 6, 7)
        total = sigma + acc % 64
        fine = acc // 64 + (total // 64 if running else 0)
        sigma = total % 64 if running else 0
        rows.append((state, fine, int(edge > ALIGN_EDGE + 1 and running)))
    return rows


def read_log(path):
    lines = path.read_text().splitlines()
    assert lines and lines[0] == HEADER, f"log header missing in {path}"
    rows = []
    for line in lines[1:]:
        fields = line.split()
        assert len(fields) == 8 and all(field.isdigit() for field in fields), f"garbled log line: {line!r}"
        rows.append([int(field) for field in fields])
    return rows


@pytest.fixture(scope="module")
def wrapper_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("cosim"), [COSIM, WRAPPER, CONTROL])


def test_wrapper_vectors_and_log(wrapper_image):
    log = wrapper_image.parent / "khoris_ctrl.log"
    log.unlink(missing_ok=True)
    status, output = simulate(wrapper_image)
    assert status == 0, output
    assert verdict(output, "cosim") == ["PASS"], output

    rows = read_log(log)
    model = wrapper_model(len(PATTERN))
    assert len(rows) == len(PATTERN)
    states = set()
    for edge, (time, state, m1, q, code, inj_en, early, late) in enumerate(rows, start=1):
        assert time == 5000 + 10000 * (edge - 1)
        assert (state, code, inj_en) == model[edge - 1], edge
        states.add(state)

        # the sample applied at an edge describes the edge before it
        assert m1 == (edge >= ALIGN_EDGE + 3), edge
        if edge >= 7:
            assert q == pattern(edge - 1), edge
            assert (early, late) == window_bits(edge - 1), edge
        else:
            assert (q, early, late) == (0, 0, 0), edge

    # the bench reaches GEAR, falls back to ACQUIRE on a miss pair, and locks
    assert states == {0, 4, 5, 6, 7}
    assert [row[0] for row in model].count(6) >= 2
    state, fine, inj_en = model[-1]
    assert f"fine {fine} state {state} inj_en {inj_en}" in output


def test_wrapper_model_knows_the_gear():
    # With the detector alternating every decision, ACQUIRE ends on the
    # fourth reversal and each pair of reversals halves the gain.
    rows = wrapper_model(40, bits="01" * 20, tracking=2)
    state = {edge: row[0] for edge, row in enumerate(rows, start=1)}
    first = ALIGN_EDGE + 3
    assert state[first + 3] == 5 and state[first + 4] == 6
    assert state[first + 7] == 6 and state[first + 8] == 7


def test_wrapper_log_path_plusarg(wrapper_image):
    default = wrapper_image.parent / "khoris_ctrl.log"
    default.unlink(missing_ok=True)
    status, output = simulate(wrapper_image, "+ctrl_log+edges/run.log")
    assert status != 0 and "cannot open" in output, output
    (wrapper_image.parent / "edges").mkdir(exist_ok=True)
    status, output = simulate(wrapper_image, "+ctrl_log+edges/run.log")
    assert status == 0, output
    assert len(read_log(wrapper_image.parent / "edges" / "run.log")) == len(PATTERN)
    assert not default.exists()


def test_log_reader_rejects_garbled_lines(tmp_path):
    log = tmp_path / "garbled.log"
    log.write_text(HEADER + "\n5000 0 0 x 256 0 0 0\n")
    with pytest.raises(AssertionError):
        read_log(log)
    log.write_text("5000 0 0 0 256 0 0 0\n")
    with pytest.raises(AssertionError):
        read_log(log)


# ---- Synthesis and lint ------------------------------------------------------

def test_yosys_synthesis(tmp_path):
    script = f"read_slang {CONTROL}; synth -top khoris_ctrl; stat"
    done = run([tool("yosys"), "-p", script], tmp_path)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    assert not re.search(r"^ERROR", text, re.M), text[-3000:]
    assert "Found and reported 0 problems" in text
    assert not re.search(r"\$_DLATCH", text), "latch inferred"
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", text, re.M)
    assert cells and int(cells[-1]) > 0, "no cell count in the statistics"
    print(f"khoris_ctrl: {cells[-1]} cells")


def test_verilator_lint(tmp_path):
    # UNUSEDSIGNAL is waived: div and the window-miss samples wait for the
    # band search and the lock detector, which do not read them yet.
    done = run([tool("verilator"), "--lint-only", "-Wall", "-Wno-UNUSEDSIGNAL", str(CONTROL)], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
