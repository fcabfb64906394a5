# -----------------------------------------------------------------------------
# test_rtl.py    Icarus, Yosys and Verilator runs of khoris_ctrl
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CONTROL = ROOT / "rtl" / "khoris_ctrl.sv"
WRAPPER = ROOT / "rtl" / "khoris_cosim.sv"
BENCH   = ROOT / "tests" / "rtl" / "tb_khoris_ctrl.sv"
COSIM   = ROOT / "tests" / "rtl" / "tb_khoris_cosim.sv"
RESET   = ROOT / "benches" / "reset_test.py"
FAULT   = ROOT / "tests" / "faults" / "ctrl_fine_unreset.patch"

# Control-bench cases and their plusargs
CASES = {
    "reset":             [],
    "registers":         [],
    "sequence":          [],
    "fine_wait":         [],
    "align":             [],
    "sign":              [],
    "latch_sign":        [],
    "realign":           [],
    "saturation":        [],
    "sigma":             [],
    "gear_miss":         [],
    "loss_miss":         [],
    "loss_count":        [],
    "half_rate":         [],
    "trim":              [],
    "capture":           [],
    "cal_end_top":       ["+test+cal_end", "+end+top"],
    "cal_end_bottom":    ["+test+cal_end", "+end+bottom"],
    "cal_attempts_miss": ["+test+cal_attempts", "+attempt+miss"],
    "cal_attempts_count": ["+test+cal_attempts", "+attempt+count"],
    "cal_attempts_time": ["+test+cal_attempts", "+attempt+timeout"],
    "cal_attempts_acquire": ["+test+cal_attempts", "+attempt+acquire"],
    "m2_miss_short":     ["+test+m2_miss", "+miss+short"],
    "m2_miss_long":      ["+test+m2_miss", "+miss+long"],
    "m2_miss_converged": [],
    "coarse_step_41_up": ["+test+coarse_step", "+step+41", "+dir+up"],
    "coarse_step_63_down": ["+test+coarse_step", "+step+63", "+dir+down"],
    "coarse_step_41_down": ["+test+coarse_step", "+step+41", "+dir+down"],
    "lock_pass":         ["+test+lock", "+lock+pass"],
    "lock_retry_high":   ["+test+lock", "+lock+high"],
    "lock_retry_low":    ["+test+lock", "+lock+low"],
    "bist_locked":       ["+test+bist", "+bist+locked"],
    "bist_fast":         ["+test+bist", "+bist+fast"],
    "bist_edge":         ["+test+bist", "+bist+edge"],
    "bist_phase":        ["+test+bist", "+bist+phase"],
    "bist_idle":         ["+test+bist", "+bist+idle"],
    "offset_exact":      ["+test+offset", "+offset+exact"],
    "offset_guess":      ["+test+offset", "+offset+guess"],
    "offset_above":      ["+test+offset", "+offset+above"],
}

# Band found by each divider table, and the trials it takes
BANDS = {"above": (6, 7), "below": (5, 7), "bottom": (0, 1), "top": (15, 16)}

# Band and fine code after FINE, and the searches it runs. A range error
# stops in RESET, where fine returns to the FINE register (300 in the bench).
FINES = {"search": (3, 417, 1), "up": (4, 800, 2), "down": (2, 250, 2), "range": (5, 300, 3)}

# Cycles of a search at FINE_WIDTH 10, three a trial and the held waits.
# A search after a band step starts from an end code and waits longer.
FIRST_SEARCH_CYCLES = 52
STEP_SEARCH_CYCLES  = 58

# Decision after which GEAR and LOCKED start, by tracking shift, from 8 LSB
# off: eight fast decisions, then a reversal on every one (-1 is never)
GEARS = {0: (-1, 11), 2: (11, 15), 5: (11, 21), 7: (11, 23)}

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

    def bench(settle_cycles=256):
        if settle_cycles not in built:
            folder = tmp_path_factory.mktemp(f"ctrl_settle{settle_cycles}")
            built[settle_cycles] = build(folder, [BENCH, CONTROL],
                                         [("tb_khoris_ctrl.SETTLE_CYCLES", settle_cycles)])
        return built[settle_cycles]

    return bench


def passes(output, name):
    assert verdict(output, name) == ["PASS"], output[-3000:]
    assert "FAIL" not in output, output[-3000:]


# ---- Control bench -----------------------------------------------------------

@pytest.mark.parametrize("case", list(CASES))
def test_control(benches, case):
    arguments = CASES[case] or [f"+test+{case}"]
    status, output = simulate(benches(), *arguments)
    assert status == 0, output
    passes(output, arguments[0].removeprefix("+test+"))


@pytest.mark.parametrize("settle_cycles", [0, 5])
@pytest.mark.parametrize("name", ["sequence", "registers", "align"])
def test_settle_cycles(benches, settle_cycles, name):
    status, output = simulate(benches(settle_cycles), f"+test+{name}")
    assert status == 0, output
    passes(output, name)


@pytest.mark.parametrize("table", list(BANDS))
def test_band_search(benches, table):
    status, output = simulate(benches(), "+test+band", f"+band+{table}")
    assert status == 0, output
    passes(output, "band")
    found = re.search(rf"band case {table}: band (\d+) after (\d+) edges", output)
    assert found, output[-3000:]
    band, trials = BANDS[table]
    assert (int(found[1]), int(found[2])) == (band, 272 * trials)


@pytest.mark.parametrize("target", list(FINES))
def test_fine_search(benches, target):
    status, output = simulate(benches(), "+test+fine", f"+fine+{target}")
    assert status == 0, output
    passes(output, "fine")
    found = re.search(rf"fine case {target}: band (\d+) fine (\d+) after (\d+) edges", output)
    assert found, output[-3000:]
    band, code, searches = FINES[target]
    cycles = FIRST_SEARCH_CYCLES + STEP_SEARCH_CYCLES * (searches - 1)
    assert (int(found[1]), int(found[2]), int(found[3])) == (band, code, cycles)


@pytest.mark.parametrize("tracking", list(GEARS))
def test_gear_schedule(benches, tracking):
    status, output = simulate(benches(), "+test+gear", f"+tracking+{tracking}")
    assert status == 0, output
    passes(output, "gear")
    found = re.search(rf"tracking {tracking}: GEAR after decision (-?\d+), LOCKED after decision (-?\d+)", output)
    assert found, output[-3000:]
    assert (int(found[1]), int(found[2])) == GEARS[tracking]


@pytest.mark.parametrize("ones", [63, 64, 192, 193])
def test_loss_density(benches, ones):
    status, output = simulate(benches(), "+test+loss_density", f"+ones+{ones}")
    assert status == 0, output
    passes(output, "loss_density")


@pytest.mark.parametrize("name, arguments", [
    ("missing",      ["+test+missing"]),
    ("none",         []),
    ("gear",         ["+test+gear"]),
    ("band",         ["+test+band", "+band+sideways"]),
    ("fine",         ["+test+fine"]),
    ("lock",         ["+test+lock", "+lock+maybe"]),
    ("cal_end",      ["+test+cal_end", "+end+middle"]),
    ("cal_attempts", ["+test+cal_attempts"]),
    ("m2_miss",      ["+test+m2_miss"]),
    ("coarse_step",  ["+test+coarse_step", "+step+64", "+dir+up"]),
    ("loss_density", ["+test+loss_density"]),
])
def test_bench_rejects_bad_arguments(benches, name, arguments):
    _, output = simulate(benches(), *arguments)
    assert verdict(output, name) == ["FAIL"], output


# ---- Wrapper and its log -----------------------------------------------------

def pattern(edge, bits=PATTERN):
    return int(bits[len(bits) - edge])


def window_bits(edge):
    return edge % 7 == 0, edge % 5 == 0


def wrapper_model(edges, bits=PATTERN, fine_preset=300, tracking=2, align=ALIGN_EDGE, windows=window_bits):
    """Edge by edge, the state, fine code and inj_en that the wrapper bench
    must log. ALIGN starts at edge align, the restart edge after it is the
    first injected edge, and every edge after it is injected. A set window
    latch outranks the detector: early reads as a slow ring, late as a fast
    one. A late miss in ACQUIRE holds the ring for the cycle after it, whose
    edge is not injected, and the sample of the restart edge is no
    decision. A halving in GEAR moves the integrator to the middle of its
    last swing."""
    rows = []
    state, acc, sigma = 0, fine_preset * 64, 0
    shift = reversals = 0
    last_q = last_miss = None
    realigned = None
    turn = acc
    for edge in range(1, edges + 1):
        if edge < align:
            state = 0
        elif edge == align:
            state = 4
        elif edge == align + 1:
            state, shift, reversals, last_q, last_miss = 5, 0, 0, None, False
        elif realigned is not None and edge == realigned + 2:
            pass
        else:
            before = state
            q = pattern(edge - 1, bits)
            early, late = windows(edge - 1)
            miss = early or late
            if miss:
                q = 0 if early else 1
            m1 = edge >= align + 3
            reversal = m1 and last_q is not None and q != last_q
            halving = reversal and state == 6 and reversals == 1 and not (miss and last_miss)
            if m1:
                step = 64 >> (tracking if state == 7 else shift)
                moved = (acc + turn) >> 1 if halving else min(max(acc + (-step if q else step), 0), 511 * 64)
                if reversal and state in (5, 6):
                    turn = acc
                acc = moved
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
            if before == state == 5 and m1 and late and not early and realigned != edge - 1:
                realigned = edge
        running = state in (5, 6, 7)
        total = sigma + acc % 64
        fine = acc // 64 + (total // 64 if running else 0)
        sigma = total % 64 if running else 0
        held = realigned is not None and edge == realigned + 1
        rows.append((state, fine, int(edge > align + 1 and running and not held)))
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
def wrapper_images(tmp_path_factory):
    built = {}

    def image(reset_cycles=4):
        if reset_cycles not in built:
            folder = tmp_path_factory.mktemp(f"cosim_reset{reset_cycles}")
            built[reset_cycles] = build(folder, [COSIM, WRAPPER, CONTROL],
                                        [("tb_khoris_cosim.RESET_CYCLES", reset_cycles)])
        return built[reset_cycles]

    return image


@pytest.fixture(scope="module")
def wrapper_image(wrapper_images):
    return wrapper_images(4)


@pytest.mark.parametrize("reset_cycles", [1, 4, 9])
def test_wrapper_vectors_and_log(wrapper_images, reset_cycles):
    image = wrapper_images(reset_cycles)
    align = 6 + reset_cycles
    log = image.parent / "khoris_ctrl.log"
    log.unlink(missing_ok=True)
    status, output = simulate(image)
    assert status == 0, output
    assert verdict(output, "cosim") == ["PASS"], output

    rows = read_log(log)
    model = wrapper_model(len(PATTERN), align=align)
    assert len(rows) == len(PATTERN)
    states = set()
    for edge, (time, state, m1, q, code, inj_en, early, late) in enumerate(rows, start=1):
        assert time == 5000 + 10000 * (edge - 1)
        assert (state, code, inj_en) == model[edge - 1], edge
        states.add(state)

        # the sample applied at an edge describes the edge before it
        assert m1 == (edge >= align + 3), edge
        if edge >= 7:
            assert q == pattern(edge - 1), edge
            assert (early, late) == window_bits(edge - 1), edge
        else:
            assert (q, early, late) == (0, 0, 0), edge

    # the bench reaches GEAR and LOCKED
    assert {0, 4, 5, 6, 7} <= states
    state, fine, inj_en = model[-1]
    assert f"fine {fine} state {state} inj_en {inj_en}" in output


def test_wrapper_reset_cycles_zero_rejected(tmp_path):
    command = [tool("iverilog"), "-g2012", "-o", str(tmp_path / "zero.vvp"),
               "-Pkhoris_cosim.RESET_CYCLES=0", str(WRAPPER), str(CONTROL)]
    done = run(command, tmp_path)
    assert done.returncode != 0
    assert "RESET_CYCLES must be at least 1" in done.stdout + done.stderr


def test_wrapper_model_knows_the_gear():
    # With the detector alternating every decision and no window miss,
    # ACQUIRE ends on the fourth reversal and each pair of reversals halves
    # the gain.
    rows = wrapper_model(40, bits="01" * 20, tracking=2, windows=lambda edge: (False, False))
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


# ---- Reset test -------------------------------------------------------------

def reset_test(*arguments, env=None):
    done = subprocess.run([sys.executable, str(RESET), *arguments], capture_output=True, text=True,
                          timeout=300, env=env)
    return done.returncode, done.stdout, done.stderr


def test_reset_test_finds_no_unknown_output():
    status, out, err = reset_test()
    assert status == 0, err
    assert re.search(r"^x_outputs = 0$", out, re.M), out
    assert re.search(r"^cpu_s = \S+$", out, re.M), out


def apply_patch(text, patch):
    """The file text with each hunk of a unified diff applied, each of which
    must match exactly once."""
    hunks = re.split(r"^@@[^\n]*@@\n", patch, flags=re.M)[1:]
    assert hunks, "no hunk in the patch"
    for hunk in hunks:
        lines = [line for line in hunk.splitlines(keepends=True) if line[:1] in (" ", "-", "+")]
        old = "".join(line[1:] for line in lines if line[0] in " -")
        new = "".join(line[1:] for line in lines if line[0] in " +")
        assert text.count(old) == 1, f"hunk does not match once:\n{old}"
        text = text.replace(old, new)
    return text


def test_reset_test_sees_an_unreset_output(tmp_path):
    copy = tmp_path / "khoris_ctrl.sv"
    copy.write_text(apply_patch(CONTROL.read_text(), FAULT.read_text()))
    assert copy.read_text() != CONTROL.read_text()
    status, out, err = reset_test("--source", str(copy))
    assert status == 0, err
    assert re.search(r"^x_outputs = 1$", out, re.M), out


def test_reset_test_fails_when_it_cannot_run(tmp_path):
    status, out, _ = reset_test("--source", str(tmp_path / "missing.sv"))
    assert status != 0 and "x_outputs" not in out
    status, out, err = reset_test(env={"PATH": str(tmp_path)})
    assert status != 0 and "x_outputs" not in out
    assert "iverilog is not on PATH" in err


# ---- Synthesis and lint ------------------------------------------------------

@pytest.mark.parametrize("fine_width", [10, 9])
def test_yosys_synthesis(tmp_path, fine_width):
    # 9 is the width that the cosimulation builds for today's DAC
    script = f"read_slang -G FINE_WIDTH={fine_width} {CONTROL}; synth -top khoris_ctrl; stat"
    done = run([tool("yosys"), "-p", script], tmp_path)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    assert not re.search(r"^ERROR", text, re.M), text[-3000:]
    assert "Found and reported 0 problems" in text
    assert not re.search(r"\$_DLATCH", text), "latch inferred"
    statistics = text[text.rindex("Printing statistics"):]
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", statistics, re.M)
    flops = [int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+\s*$", statistics, re.M)]
    assert cells and int(cells[-1]) > 0, "no cell count in the statistics"
    assert flops, "no flop in the statistics"
    print(f"khoris_ctrl at FINE_WIDTH {fine_width}: {cells[-1]} cells, {sum(flops)} flops")


def test_verilator_lint(tmp_path):
    # UNUSEDSIGNAL is waived for bit 15 of wdata, the spare bit of CTRL.
    done = run([tool("verilator"), "--lint-only", "-Wall", "-Wno-UNUSEDSIGNAL", str(CONTROL)], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
