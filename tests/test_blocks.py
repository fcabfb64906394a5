# -----------------------------------------------------------------------------
# test_blocks.py    known-answer tests of the model's block measurements
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from khoris import blocks, delay, ring
from khoris.blocks import Run
from khoris.spice import SimulationError
from khoris.waveform import WaveformError, read_table

ROOT  = Path(__file__).resolve().parent.parent
WHERE = {"name": "tt", "vdd": 1.2, "vcc": 2.5, "temp": 27.0,
         "header": Path("/corner/header.spice"), "netlist": Path("/corner/cells.spice")}


# ---- Ring bands -------------------------------------------------------------

def test_bands_at_tt_are_the_nearest_and_their_neighbours():
    assert blocks.ring_bands("tt") == [3, 4, 5, 8, 9, 10, 11, 12, 13]


def test_bands_stay_inside_the_band_range():
    bands = blocks.ring_bands("tt", targets=(0.5e9, 9e9))
    assert bands == [0, 1, 14, 15]


@pytest.mark.parametrize("below, above, expected", [(3.0e9, 3.3e9, 7), (3.1e9, 3.5e9, 6)])
def test_nearest_band_in_either_order(below, above, expected):
    table = {6: (0, below, 0), 7: (0, above, 0)}
    assert blocks.nearest_band(table, 3.2e9) == expected


def test_missing_neighbour_of_an_edge_band_is_asked_for():
    table = {band: (0, 2.0e9 * 1.1 ** band, 0) for band in (4, 5, 6)}
    assert blocks.missing_neighbours(table, targets=(2.0e9 * 1.1 ** 6,)) == [7]
    assert blocks.missing_neighbours(table, targets=(2.0e9 * 1.1 ** 5,)) == []
    assert blocks.missing_neighbours(table, targets=(2.0e9 * 1.1 ** 4,)) == [3]


def test_empty_table_raises():
    with pytest.raises(SimulationError):
        blocks.nearest_band({}, 3.2e9)


def test_centre_bands_at_tt():
    assert blocks.centre_bands("tt") == [4, 9, 12]


@pytest.mark.parametrize("order", [1, -1])
def test_middle_follows_the_shape_of_the_band_beside(order):
    beside = (2.0e9, 2.6e9, 3.0e9)
    row = blocks.filled_middle((1.8e9, 2.3e9), beside)
    assert row[1] == pytest.approx(1.8e9 + 0.5e9 * 0.6)
    table = blocks.completed_rows(dict([(7, (1.8e9, 2.3e9)), (8, beside)][::order]))
    assert table[7] == pytest.approx(row) and table[8] == beside


def test_middle_from_a_band_that_does_not_rise_raises():
    with pytest.raises(SimulationError):
        blocks.filled_middle((1.8e9, 2.3e9), (2.0e9, 3.1e9, 3.0e9))
    with pytest.raises(SimulationError):
        blocks.filled_middle((2.3e9, 1.8e9), (2.0e9, 2.6e9, 3.0e9))


def test_end_only_band_without_a_full_band_beside_raises():
    with pytest.raises(SimulationError):
        blocks.completed_rows({5: (1.8e9, 2.3e9), 7: (2.0e9, 2.6e9, 3.0e9)})
    with pytest.raises(SimulationError):
        blocks.completed_rows({6: (1.8e9,), 7: (2.0e9, 2.6e9, 3.0e9)})


# ---- DAC filter and detector ------------------------------------------------

def test_time_constant_of_a_known_corner():
    assert blocks.time_constant(6.7e6) == pytest.approx(23.754e-9, rel=1e-4)


@pytest.mark.parametrize("corner", [0.0, -1e6, math.nan, math.inf])
def test_time_constant_of_a_bad_corner_raises(corner):
    with pytest.raises(SimulationError):
        blocks.time_constant(corner)


# ---- Fast-settle wiring ----------------------------------------------------------

CELLS_WIRED = """
.subckt tune_dac vtune f0 f1 fast nbias vcc vss
XMO vraw vraw vss vss sg13_hv_nmos w=2u l=1u $ output diode
.ends tune_dac
.subckt level_up in out vdd vcc vss
.ends level_up
"""

TOP_WIRED = """
.subckt khoris ref_in l_fine0 l_fine1 l_fast
+ vdd vcc vss
Xdac     vtune fine0_h fine1_h fast_h nbias vcc vss tune_dac
Xdf0     fine0_l l_fine0 vdd vss sg13g2_inv_1
Xdfast   fast_l l_fast vdd vss sg13g2_inv_1
Xuf0     fine0_l fine0_h vdd vcc vss level_up
Xufast   fast_l fast_h vdd vcc vss level_up
.ends khoris
"""

COSIM_WIRED = {"fine0": "l_fine0", "fast_settle": "l_fast"}


def test_fast_settle_wired_through_level_up_from_its_pin():
    wired, reason = blocks.fast_settle_wiring(CELLS_WIRED, TOP_WIRED, COSIM_WIRED)
    assert wired and "l_fast" in reason


def test_the_product_netlist_wires_its_fast_settle_switch():
    cells = (ROOT / "circuits" / "tune_dac.sp").read_text() + (ROOT / "circuits" / "level_up.sp").read_text()
    wired, reason = blocks.fast_settle_wiring(cells)
    assert wired, reason


@pytest.mark.parametrize("cells, top, cosim, reason", [
    (CELLS_WIRED.replace(" fast nbias", " nbias").replace("f1", "f1 f2"), TOP_WIRED, COSIM_WIRED, "no fast port"),
    (CELLS_WIRED, TOP_WIRED.replace("Xufast   fast_l fast_h", "Xufast   fast_l other_h"), COSIM_WIRED,
     "not driven by one level_up"),
    (CELLS_WIRED, TOP_WIRED.replace("Xdfast   fast_l l_fast", "Xdfast   fast_l l_fine1"), COSIM_WIRED,
     "not driven from the top-level pin"),
    (CELLS_WIRED, TOP_WIRED, {"fine0": "l_fine0"}, "from nothing"),
    (CELLS_WIRED, TOP_WIRED, {"fast_settle": "l_fine1"}, "from l_fine1"),
])
def test_fast_settle_broken_anywhere_is_not_wired(cells, top, cosim, reason):
    wired, found = blocks.fast_settle_wiring(cells, top, cosim)
    assert not wired and reason in found


@pytest.mark.parametrize("cells, top", [
    (CELLS_WIRED, TOP_WIRED.replace("fast_h nbias", "nbias")),
    (CELLS_WIRED, TOP_WIRED.replace("Xdac ", "Xdac1 vtune2 a b c n vcc vss tune_dac\nXdac ")),
    (CELLS_WIRED.replace(".ends tune_dac", ""), TOP_WIRED),
    (CELLS_WIRED, TOP_WIRED.replace(".subckt khoris", ".subckt khoris_top")),
    ("+ dangling\n" + CELLS_WIRED, TOP_WIRED),
])
def test_fast_settle_wiring_of_a_garbled_netlist_raises(cells, top):
    with pytest.raises(SimulationError):
        blocks.fast_settle_wiring(cells, top, COSIM_WIRED)


def test_unwired_switch_leaves_the_filter_in_fast_settle(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS_WIRED.replace(" fast nbias", " nbias"))
    tau, source, kick, run = blocks.fast_settle({"netlist": netlist}, 23.8e-9, tmp_path)
    assert tau == 23.8e-9 and "no fast-settle switch" in source and kick is None and run is None


# ---- DAC settling with the bypass closed -------------------------------------------

def settle_wave(rise_tau, fall_tau, kick_lsb=0.0, low=1.008, high=0.900, stop=260e-9):
    """Output of the settle deck: a step each way, then a shift at the opening."""
    time = np.arange(0, stop + 1e-12, 20e-12)
    value = np.full_like(time, low)
    (rise, rise_end), (fall, _) = blocks.SETTLE_STEPS
    up = (time >= rise) & (time < fall)
    value[up] = high + (low - high) * np.exp(-(time[up] - rise) / rise_tau)
    down = time >= fall
    at_fall = high + (low - high) * math.exp(-(fall - rise) / rise_tau)
    value[down] = low + (at_fall - low) * np.exp(-(time[down] - fall) / fall_tau)
    value[time > blocks.SETTLE_OPEN] += kick_lsb * abs(high - low) / blocks.SETTLE_CODES
    return time, value


@pytest.mark.parametrize("rise_tau, fall_tau", [(12e-9, 6e-9), (6e-9, 12e-9)])
def test_settle_takes_the_slower_step(rise_tau, fall_tau):
    tau, taus, kick = blocks.settle_figures(*settle_wave(rise_tau, fall_tau))
    assert tau == pytest.approx(12e-9, rel=0.02)
    assert taus[0] == pytest.approx(rise_tau, rel=0.02) and taus[1] == pytest.approx(fall_tau, rel=0.02)
    assert kick == pytest.approx(0.0, abs=0.1)


def test_settle_of_a_rising_output_reads_the_same():
    time, value = settle_wave(10e-9, 10e-9)
    tau, _, _ = blocks.settle_figures(time, 2.0 - value)
    assert tau == pytest.approx(10e-9, rel=0.02)


@pytest.mark.parametrize("kick", [3.0, -0.5])
def test_opening_kick_in_lsb(kick):
    _, _, found = blocks.settle_figures(*settle_wave(8e-9, 8e-9, kick_lsb=kick))
    assert found == pytest.approx(abs(kick), rel=0.02)


@pytest.mark.parametrize("change", ["flat", "unsettled", "short"])
def test_settle_of_a_bad_run_raises(change):
    time, value = settle_wave(10e-9, 10e-9)
    if change == "flat":
        value = np.full_like(time, 0.95)
    elif change == "unsettled":
        time, value = settle_wave(40e-9, 10e-9)
    else:
        keep = time < blocks.SETTLE_OPEN + 5e-9
        time, value = time[keep], value[keep]
    with pytest.raises(WaveformError):
        blocks.settle_figures(time, value)


def test_settle_without_its_table_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run_timed", lambda deck, folder, name, minutes: ("", 1.0))
    with pytest.raises(WaveformError):
        blocks.dac_settle(WHERE_WIRED(tmp_path), tmp_path)


def WHERE_WIRED(folder):
    netlist = folder / "cells.spice"
    netlist.write_text(CELLS_WIRED)
    return dict(WHERE, netlist=netlist)


def test_wired_switch_takes_the_measured_settling(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "fast_settle_wiring", lambda netlist: (True, "wired"))
    monkeypatch.setattr(blocks, "dac_settle",
                        lambda where, folder: (12.6e-9, (12.6e-9, 10.2e-9), 0.16, Run("settle", 5.0, "")))
    tau, source, kick, run = blocks.fast_settle(WHERE_WIRED(tmp_path), 23.8e-9, tmp_path)
    assert tau == 12.6e-9 and kick == 0.16 and run.cpu_s == 5.0
    assert "12.60 and 10.20 ns" in source


def test_detector_offset_is_the_negated_flip_skew():
    assert blocks.detector_offset(2.3) == pytest.approx(-2.3e-12)
    assert blocks.detector_offset(-1.5) == pytest.approx(1.5e-12)


def test_detector_deck_keeps_the_search_and_drops_the_current_run():
    deck = blocks.detector_deck(WHERE)
    assert deck.count("tran 2p 2.5n 0 2p") == 2 and "11.5n" not in deck
    assert deck.rstrip().endswith(".end") and "print offset_ps" in deck


def test_detector_deck_sweeps_in_10_ps_and_bisects_five_times():
    deck = blocks.detector_deck(WHERE)
    assert "foreach s -20p -10p 0 10p 20p\n" in deck and "let npoint   = 10\n" in deck
    assert "(decision[4] ne 0)" in deck and deck.count("-20p + 10p*") == 2


def test_detector_deck_without_the_expected_search_raises(monkeypatch):
    text = blocks.bench_text("bbpd.sp").replace("let npoint   = 14", "let npoint   = 12")
    monkeypatch.setattr(blocks, "bench_text", lambda name: text)
    with pytest.raises(SimulationError):
        blocks.detector_deck(WHERE)


def test_detector_offset_that_is_not_a_number_raises():
    with pytest.raises(SimulationError):
        blocks.detector_offset(math.nan)


# ---- Reference branches -----------------------------------------------------

def ramp(time, at, low, high, edge=20e-12, rising=True):
    """A step through the middle of low and high at time at."""
    fraction = np.clip((time - at) / edge + 0.5, 0, 1)
    fraction = fraction if rising else 1 - fraction
    return low + (high - low) * fraction


def branch_columns(ref_at=1.8e-9, clk_at=1.9e-9, clk_rising=True, ring_at=1.7e-9, tap_at=1.83e-9):
    """A falling reference buffer edge at 0.5 ns that makes the ring rise,
    then a rising one at 1.0 ns through both branches."""
    time = np.arange(0, 3e-9, 1e-12)
    return time, {"ref_buf": ramp(time, 0.5e-9, 1.2, 0) + ramp(time, 1.0e-9, 0, 1.2),
                  "ref": ramp(time, ref_at, -0.35, 0.35),
                  "det_clk": ramp(time, clk_at, 0, 1.2, rising=clk_rising),
                  "ring": ramp(time, ring_at, -0.4, 0.4),
                  "tap": ramp(time, tap_at, 0, 1.2)}


def test_path_delays_known_answer():
    time, columns = branch_columns()
    found = blocks.path_delays(time, columns, 1.2, start=0.0)
    assert found["injection"] == pytest.approx(0.8e-9, abs=0.5e-12)
    assert found["detector"] == pytest.approx(0.9e-9, abs=0.5e-12)
    assert found["tap_converter"] == pytest.approx(0.13e-9, abs=0.5e-12)


def test_path_delays_in_the_other_order():
    time, columns = branch_columns(ref_at=1.95e-9, clk_at=1.7e-9)
    found = blocks.path_delays(time, columns, 1.2, start=0.0)
    assert found["injection"] == pytest.approx(0.95e-9, abs=0.5e-12)
    assert found["detector"] == pytest.approx(0.7e-9, abs=0.5e-12)


def test_falling_detector_clock_is_no_edge():
    time, columns = branch_columns(clk_rising=False)
    with pytest.raises(WaveformError):
        blocks.path_delays(time, columns, 1.2, start=0.0)


def test_falling_ring_output_is_no_edge_for_the_tap():
    time, columns = branch_columns()
    columns["ring"] = -columns["ring"]
    with pytest.raises(WaveformError):
        blocks.path_delays(time, columns, 1.2, start=0.0)


def test_edge_past_the_reach_raises():
    time, columns = branch_columns(ref_at=2.9e-9)
    with pytest.raises(WaveformError):
        blocks.path_delays(time, columns, 1.2, reach=1e-9, start=0.0)


def test_power_up_edge_before_the_start_is_left_out():
    time, columns = branch_columns()
    columns["ref_buf"] = columns["ref_buf"] + ramp(time, 0.2e-9, 0, 1.2) - 1.2
    found = blocks.path_delays(time, columns, 1.2, start=0.3e-9)
    assert found["injection"] == pytest.approx(0.8e-9, abs=0.5e-12)
    with pytest.raises(WaveformError):
        blocks.path_delays(time, columns, 1.2, start=0.0)


def test_reference_edges_in_the_wrong_order_raise():
    time, columns = branch_columns()
    columns["ref_buf"] = 1.2 - columns["ref_buf"]
    with pytest.raises(WaveformError):
        blocks.path_delays(time, columns, 1.2, start=0.0)


def test_branch_file_without_a_column_raises(tmp_path):
    path = tmp_path / "branches.txt"
    path.write_text("time ref_buf ref\n0 0 0\n1e-9 1 1\n")
    with pytest.raises(WaveformError):
        read_table(path, blocks.BRANCH_COLUMNS)


def test_branch_deck_holds_the_mid_trim_and_the_replica_codes():
    deck = blocks.branch_deck(WHERE, 12, ["* preset lines"])
    assert '.include "/corner/header.spice"' in deck and '.include "/corner/cells.spice"' in deck
    assert "Xdcdl_i ref_buf inj_c 0 0 0 vdd vdd 0 dcdl" in deck
    assert "Xdcdl_d ref_buf det_c 0 0 0 vdd vdd 0 dcdl" in deck
    assert "Xdtc_i inj_c inj_f 0 0 0 vdd vdd vdd vdd 0 0 0 vdd 0 dtc" in deck
    assert "Xdtc_d det_c det_f 0 0 0 vdd vdd vdd vdd 0 0 0 vdd 0 dtc" in deck
    assert "Xdac vtune 0 0 0 0 0 0 0 0 vcc 0 nbias vcc 0 tune_dac" in deck
    assert "sel_p sel_n 0 0 vcc vcc vtune" in deck
    assert "* preset lines" in deck


def test_branch_deck_powers_up_from_zero_before_its_edges():
    deck = blocks.branch_deck(WHERE, 12, [])
    assert "Vvdd vdd 0 PWL(0 0 2.000e-09 1.2)" in deck and "Vvcc vcc 0 PWL(0 0 2.000e-09 2.5)" in deck
    source = next(line for line in deck.splitlines() if line.startswith("Vsource"))
    assert source.startswith("Vsource source 0 PWL(0.000000e+00 0 2.000000e-09 1.2 6.000000e-09 1.2 6.250000e-09 0 ")
    assert " uic" not in deck


# ---- Trim lines -------------------------------------------------------------

def line_delays(base=300e-12, coarse_step=28e-12, fine_step=0.6e-12):
    return {(coarse, fine): base + coarse * coarse_step + fine * fine_step
            for coarse, fine in delay.trim_codes()}


def test_trim_delays_split_into_coarse_and_added_fine():
    coarse, fine = blocks.trim_delays(line_delays())
    assert len(coarse) == 16 and len(fine) == 64
    assert coarse[0] == pytest.approx(300e-12) and coarse[15] == pytest.approx(300e-12 + 15 * 28e-12)
    assert fine[0] == 0 and fine[63] == pytest.approx(63 * 0.6e-12)
    assert coarse[8] + fine[32] == pytest.approx(300e-12 + 8 * 28e-12 + 32 * 0.6e-12)


def test_trim_delays_missing_a_code_raise():
    delays = line_delays()
    del delays[(delay.COARSE_MID, 16)]
    with pytest.raises(WaveformError):
        blocks.trim_delays(delays)
    delays = line_delays()
    del delays[(5, 0)]
    with pytest.raises(WaveformError):
        blocks.trim_delays(delays)


def test_trim_run_codes_hold_every_coarse_code_and_every_fourth_fine():
    codes = blocks.trim_run_codes()
    assert len(codes) == len(set(codes)) == 16 + 16
    assert blocks.fine_run_codes() == list(range(0, 64, 4)) + [63]
    parts = blocks.trim_shares(2)
    assert all(part[0] == (15, 63) for part in parts)
    assert sorted(parts[0][1:] + parts[1][1:]) == sorted(codes)


def test_fine_delays_between_the_run_codes_are_interpolated():
    full = {code: 300e-12 + code[0] * 28e-12 + 1e-14 * code[1] ** 2 for code in delay.trim_codes()}
    run = {code: value for code, value in full.items() if code in blocks.trim_run_codes()}
    coarse, fine = blocks.trim_delays(run)
    assert fine[16] == pytest.approx(1e-14 * 256) and fine[63] == pytest.approx(1e-14 * 63 ** 2)
    assert fine[18] == pytest.approx(1e-14 * (256 + 400) / 2)
    _, exact = blocks.trim_delays(full)
    assert exact[18] == pytest.approx(1e-14 * 18 ** 2)


def test_trim_delays_with_a_nan_raise():
    delays = line_delays()
    delays[(3, 0)] = math.nan
    with pytest.raises(WaveformError):
        blocks.trim_delays(delays)


# ---- Deck text --------------------------------------------------------------

def test_corner_includes_follow_the_title():
    text = blocks.with_corner(WHERE, "my bench\nV1 a 0 1\n.end\n")
    lines = text.splitlines()
    assert lines[0] == "my bench"
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert lines[3] == "V1 a 0 1"


def test_deck_without_a_body_raises():
    with pytest.raises(SimulationError):
        blocks.with_corner(WHERE, "title only")


def test_set_params_replaces_and_refuses_unknown_or_doubled_names():
    text = ".param a = 1\n.param bb = {a*2}\nR1 x 0 1k\n"
    assert blocks.set_params(text, {"bb": 7}) == ".param a = 1\n.param bb = 7\nR1 x 0 1k\n"
    with pytest.raises(SimulationError):
        blocks.set_params(text, {"c": 1})
    with pytest.raises(SimulationError):
        blocks.set_params(text + ".param a = 3\n", {"a": 2})


def test_bench_param_reads_units_and_refuses_expressions():
    text = ".param T    = 312.5p\n.param t0   = 1n\n.param e1 = {t0 + T}\n.param x = 1q\n"
    assert blocks.bench_param(text, "T") == pytest.approx(312.5e-12)
    assert blocks.bench_param(text, "t0") == pytest.approx(1e-9)
    for name in ("e1", "x", "missing"):
        with pytest.raises(SimulationError):
            blocks.bench_param(text, name)


# ---- Pulser window ----------------------------------------------------------

def test_pulser_deck_sets_its_windows():
    offsets = [-50e-12, 50e-12, -70e-12, 70e-12, -90e-12, 90e-12]
    deck = blocks.pulser_deck(WHERE, offsets)
    assert f".param span = {blocks.PULSER_SPAN}" in deck and ".param o1 = -5e-11" in deck and ".param o6 = 9e-11" in deck
    assert ".param tinj = 1" in deck and f".param high = {blocks.PULSER_HIGH:.4g}" in deck
    edges = blocks.expected_edges(deck)
    assert edges[0] == pytest.approx(1e-9 + blocks.PULSER_SPAN * 312.5e-12)
    assert edges[1] - edges[0] == pytest.approx(blocks.PULSER_SPAN * 312.5e-12)
    assert f"meas tran ve6 find v(early) at={edges[5] + blocks.PULSER_READ:.6g}" in deck
    assert deck.count("tran 1p") == 2


def test_pulser_deck_with_the_wrong_offset_count_raises():
    with pytest.raises(ValueError):
        blocks.pulser_deck(WHERE, [0.0] * 5)


def pulser_log(windows):
    lines = []
    for index, (edge, offset, lead, early, late) in enumerate(windows, 1):
        lines += [f"te{index}  =  {edge:.6e}", f"tr{index}  =  {edge + offset:.6e}",
                  f"tso{index}  =  {edge - lead:.6e}", f"ve{index}  =  {1.2 if early else 1e-5:.6e}",
                  f"vl{index}  =  {1.2 if late else -6e-5:.6e}"]
    return "\n".join(lines) + "\n"


def test_pulser_windows_known_answer():
    text = pulser_log([(6e-9, -80e-12, 100e-12, True, False), (11e-9, 75e-12, 96e-12, False, True)])
    first, second = blocks.pulser_windows(text, 1.2, windows=2)
    assert first["offset"] == pytest.approx(-80e-12, abs=1e-15) and first["early"] and not first["late"]
    assert second["offset"] == pytest.approx(75e-12, abs=1e-15) and second["late"] and not second["early"]
    assert first["lead"] == pytest.approx(100e-12, abs=1e-15) and second["lead"] == pytest.approx(96e-12, abs=1e-15)


def test_pulser_log_with_a_failed_measure_raises():
    text = pulser_log([(6e-9, -80e-12, 100e-12, True, False)]).replace("tso1  =  5.900000e-09", "tso1 = failed")
    with pytest.raises(SimulationError):
        blocks.pulser_windows(text, 1.2, windows=1)


def test_pulser_flag_between_levels_raises():
    text = pulser_log([(6e-9, -80e-12, 100e-12, True, False)]).replace("ve1  =  1.200000e+00", "ve1  =  6.000000e-01")
    with pytest.raises(SimulationError):
        blocks.pulser_windows(text, 1.2, windows=1)


def search(limit, stages=2):
    """The pulser search on a flag that fires beyond limit."""
    probes = []
    asked = list(np.linspace(50e-12, 90e-12, 3))
    for _ in range(stages):
        probes += [(distance, distance > limit) for distance in asked]
        asked = blocks.next_distances(probes)
    return blocks.threshold(probes)


@pytest.mark.parametrize("limit", [52e-12, 67e-12, 71e-12, 88e-12])
def test_search_finds_a_known_threshold(limit):
    assert search(limit) == pytest.approx(limit, abs=2.6e-12)


def test_search_shows_a_design_bound_before_using_it():
    probes = [(distance, True) for distance in (50e-12, 70e-12, 90e-12)]
    asked = blocks.next_distances(probes)
    assert asked[0] == pytest.approx(40e-12)
    assert max(asked) < 50e-12
    with pytest.raises(SimulationError):
        blocks.threshold(probes)
    quiet = [(distance, False) for distance in (50e-12, 70e-12, 90e-12)]
    assert blocks.next_distances(quiet)[-1] == pytest.approx(100e-12)


def test_flag_that_fires_beyond_the_design_bound_raises():
    assert search(45e-12) == pytest.approx(45e-12, abs=2.6e-12)
    with pytest.raises(SimulationError):
        search(30e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_either_order(order):
    probes = [(50e-12, False), (60e-12, False), (70e-12, True), (80e-12, True)][::order]
    assert blocks.bracket(probes) == ((60e-12, True), (70e-12, True))


def test_flag_that_is_not_monotonic_raises():
    with pytest.raises(SimulationError):
        blocks.bracket([(50e-12, True), (70e-12, False)])


def test_first_distances_centre_on_the_guess():
    assert blocks.first_distances(70e-12) == pytest.approx([60e-12, 70e-12, 80e-12])


@pytest.mark.parametrize("order", [1, -1])
def test_narrow_needs_both_ends_shown_within_the_width(order):
    assert blocks.narrow([(60e-12, False), (70e-12, True), (80e-12, True)][::order])
    assert not blocks.narrow([(58e-12, False), (70e-12, True)][::order])
    assert not blocks.narrow([(60e-12, False), (70e-12, False), (80e-12, False)][::order])


def fake_pulser(monkeypatch, early_limit, late_limit):
    """Pulser runs whose flags fire beyond the given distances."""
    asked = []

    def run_timed(deck, folder, name, minutes):
        asked.append(deck)
        return deck, 50.0

    def pulser_windows(text, vdd):
        offsets = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(".param o")][:6]
        return [{"offset": offset, "early": -offset > early_limit, "late": offset > late_limit, "lead": 100e-12}
                for offset in offsets]

    monkeypatch.setattr(blocks, "run_timed", run_timed)
    monkeypatch.setattr(blocks, "pulser_windows", pulser_windows)
    monkeypatch.setattr(blocks, "pulser_deck", lambda where, offsets: "".join(
        f".param o{index} = {offset:.6g}\n" for index, offset in enumerate(offsets, 1)))
    return asked


def test_pulser_at_a_known_corner_ends_after_one_run(monkeypatch, tmp_path):
    asked = fake_pulser(monkeypatch, 73e-12, 64e-12)
    (early, late, lead), runs = blocks.pulser_window(WHERE, tmp_path)
    assert len(runs) == 1 and len(asked) == 1
    assert early == pytest.approx(73e-12, abs=5.5e-12) and late == pytest.approx(64e-12, abs=5.5e-12)


def test_pulser_threshold_out_of_the_first_reach_takes_more_runs(monkeypatch, tmp_path):
    fake_pulser(monkeypatch, 84e-12, 64e-12)
    (early, late, _), runs = blocks.pulser_window(WHERE, tmp_path)
    assert len(runs) > 1
    assert early == pytest.approx(84e-12, abs=5.5e-12) and late == pytest.approx(64e-12, abs=5.5e-12)


def test_pulser_at_an_unknown_corner_starts_from_the_design_range(monkeypatch, tmp_path):
    asked = fake_pulser(monkeypatch, 73e-12, 64e-12)
    (early, late, _), runs = blocks.pulser_window(dict(WHERE, name="nocorner"), tmp_path)
    assert ".param o2 = 5e-11" in asked[0] and len(runs) == 2
    assert early == pytest.approx(73e-12, abs=2.6e-12) and late == pytest.approx(64e-12, abs=2.6e-12)


# ---- Tap converter ----------------------------------------------------------

def test_guessed_code_runs_the_estimate_at_the_target():
    code = blocks.guessed_code(12, 3.2e9, "tt")
    assert ring.guess(12, code, "tt") == pytest.approx(3.2e9, rel=2e-3)


@pytest.mark.parametrize("fast", [1.03, 0.97])
def test_converter_is_interpolated_to_the_target(monkeypatch, tmp_path, fast):
    """A ring running fast or slow against its estimate, whose converter
    delay falls by 2.4 ps a percent of frequency."""
    def converter_run(where, band, code, folder, estimate):
        hz = fast * ring.guess(band, code, "tt")
        return {"frequency": hz, "step": 1e-12, "converter": 130e-12 - 240e-12 * (hz / 3.2e9 - 1), "cpu": 10.0}

    monkeypatch.setattr(ring, "converter_run", converter_run)
    found, cpu, runs = blocks.converter(WHERE, 12, tmp_path)
    assert found == pytest.approx(130e-12, abs=0.05e-12) and cpu == 20.0 and len(runs) == 2


def test_converter_run_with_too_few_steps_is_run_again(monkeypatch, tmp_path):
    steps = iter([2e-11, 1e-12, 2e-11, 1e-12])

    def converter_run(where, band, code, folder, estimate):
        return {"frequency": 1.03 * ring.guess(band, code, "tt"), "step": next(steps), "converter": 1e-10, "cpu": 5.0}

    monkeypatch.setattr(ring, "converter_run", converter_run)
    _, cpu, _ = blocks.converter(WHERE, 12, tmp_path)
    assert cpu == 20.0


# ---- All blocks -------------------------------------------------------------

UNWIRED = ROOT / "tests" / "cases" / "wiring" / "unwired_cells.spice"


def fake_blocks(monkeypatch, fail=None, speed=1.0):
    def ring_band(where, band, folder, codes=blocks.RING_CODES):
        rows = [{"code": code, "frequency": speed * ring.guess(band, code, "tt"), "stage_delay": 38e-12 + band * 1e-12,
                 "mux_delay": 31e-12} for code in codes]
        return rows, Run(f"ring band {band}", 20.0, "")

    def tap_runs(where, band, closed, folder):
        return {"stage_delay": 49e-12, "mux_delay": 29e-12, "edges_held": 0}, Run("open", 10.0, "")

    def pulser_window(where, folder):
        if fail == "pulser":
            raise SimulationError("pulser run failed")
        return (72e-12, 65e-12, 100e-12), [Run("pulser", 40.0, "")]

    def trim_share(where, codes, folder, part):
        found = {code: value for code, value in line_delays().items() if code in codes}
        return found, Run(f"trim {part}", 30.0, "")

    monkeypatch.setattr(blocks, "ring_band", ring_band)
    monkeypatch.setattr(blocks, "tap_runs", tap_runs)
    monkeypatch.setattr(blocks, "pulser_window", pulser_window)
    monkeypatch.setattr(blocks, "trim_share", trim_share)
    paths = {"injection": 0.99e-9, "detector": 1.09e-9, "tap_converter": 0.13e-9, "tap_first": 0.14e-9,
             "converter_runs": {209: 3.3, 147: 3.2}}
    monkeypatch.setattr(blocks, "branches", lambda where, band, folder: (paths, Run("branches", 25.0, "")))
    monkeypatch.setattr(blocks, "detector", lambda where, folder: (-2.3e-12, Run("bbpd", 8.0, "")))
    monkeypatch.setattr(blocks, "dac_filter", lambda where, folder: (23.8e-9, Run("dac", 7.0, "")))
    unwired = blocks.fast_settle
    monkeypatch.setattr(blocks, "fast_settle", lambda where, tau, folder: unwired({"netlist": UNWIRED}, tau, folder))


def test_measure_parameters_assembles_every_field(monkeypatch, tmp_path):
    fake_blocks(monkeypatch)
    found = blocks.measure_parameters(WHERE, tmp_path)
    assert sorted(found.ring_table) == [3, 4, 5, 8, 9, 10, 11, 12, 13]
    assert found.ring_codes == (0, 256, 511)
    assert found.ring_table[12][1] == pytest.approx(ring.guess(12, 256, "tt"))
    assert found.tap_delay_closed_s == pytest.approx(50e-12) and found.tap_delay_open_s == 49e-12
    assert found.mux_skew_s == pytest.approx(-2e-12)
    assert (found.injection_path_s, found.detector_path_s) == (0.99e-9, 1.09e-9)
    assert found.tap_converter_s == 0.13e-9
    assert found.detector_offset_s == -2.3e-12 and found.filter_tau_s == 23.8e-9
    assert (found.early_threshold_s, found.late_threshold_s, found.window_lead_s) == (72e-12, 65e-12, 100e-12)
    assert found.fine_delays_s[0] == 0 and len(found.coarse_delays_s) == 16
    assert sum(run.cpu_s for run in found.runs) == pytest.approx(9 * 20 + 10 + 25 + 8 + 7 + 60 + 40)
    assert found.fast_tau_s == found.filter_tau_s and "no fast-settle switch" in found.fast_source


def test_tap_band_is_the_measured_nearest(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, speed=1.08)
    found = blocks.measure_parameters(WHERE, tmp_path)
    assert found.tap_delay_closed_s == pytest.approx(49e-12)
    assert "band 11" in found.sources["tap_delay_closed_s"]
    assert found.ring_table[11][1] == pytest.approx(1.08 * ring.guess(11, 256, "tt"))
    assert [run.name for run in found.runs].count("ring band 11") == 2


def test_side_bands_run_at_their_ends(monkeypatch, tmp_path):
    asked = {}

    def ring_band(where, band, folder, codes=blocks.RING_CODES):
        asked[band] = tuple(codes)
        rows = [{"code": code, "frequency": ring.guess(band, code, "tt"), "stage_delay": 40e-12,
                 "mux_delay": 31e-12} for code in codes]
        return rows, Run(f"ring band {band}", 20.0, "")

    fake_blocks(monkeypatch)
    monkeypatch.setattr(blocks, "ring_band", ring_band)
    found = blocks.measure_parameters(WHERE, tmp_path)
    assert {band for band, codes in asked.items() if codes == blocks.RING_CODES} == {4, 9, 12}
    assert all(codes == blocks.END_CODES for band, codes in asked.items() if band not in (4, 9, 12))
    assert found.ring_table[13][0] == ring.guess(13, 0, "tt") and found.ring_table[13][2] == ring.guess(13, 511, "tt")
    assert "bands [3, 5, 8, 10, 11, 13] at (0, 511)" in found.sources["ring_table"]


def test_a_failed_block_run_raises(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, fail="pulser")
    with pytest.raises(SimulationError):
        blocks.measure_parameters(WHERE, tmp_path)
