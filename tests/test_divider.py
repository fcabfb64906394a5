# -----------------------------------------------------------------------------
# test_divider.py    edge counting and ratio check of the divider bench
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from khoris.divider import (WaveformError, allowance, check_ratio, clock_edges, counts_between,
                            delay_after, first_period, handshake_settling, read_wrdata, rising_edges,
                            worst_current, worst_offset)

PERIOD = 250e-12


def square(time, period, high_time, start=0.0, low=0.0, high=1.2, edge=20e-12):
    """A trapezoid clock with linear edges, first rising edge at start."""
    phase = np.mod(time - start, period)
    value = np.where(phase < high_time, high, low).astype(float)
    rising = phase < edge
    value[rising] = low + (high - low) * phase[rising] / edge
    falling = (phase >= high_time) & (phase < high_time + edge)
    value[falling] = high - (high - low) * (phase[falling] - high_time) / edge
    value[time < start] = low
    return value


@pytest.fixture
def time():
    return np.arange(0.0, 40e-9, 1e-12)


# ---- Edges -------------------------------------------------------------------

def test_rising_edges_known_answer(time):
    value = square(time, PERIOD, 100e-12, start=1e-9)
    edges = rising_edges(time, value, 0.36, 0.84)
    expected = 1e-9 + np.arange(len(edges)) * PERIOD + 10e-12
    assert len(edges) == 156
    assert np.allclose(edges, expected, atol=0.2e-12)


def test_falling_edges_are_not_counted(time):
    # high for 60 ps of every 250 ps: a falling edge taken for a rising one
    # would land 60 ps late
    value = square(time, PERIOD, 60e-12, start=1e-9)
    edges = rising_edges(time, value, 0.36, 0.84)
    assert abs(edges[0] - 1.010e-9) < 0.2e-12
    inverted = rising_edges(time, 1.2 - value, 0.36, 0.84)
    assert abs(inverted[0] - (1e-9 + 60e-12 + 10e-12)) < 0.2e-12


def test_ringing_near_threshold_counts_once():
    time = np.linspace(0, 1e-9, 1001)
    value = np.interp(time, [0, 0.2e-9, 0.3e-9, 0.32e-9, 0.34e-9, 0.36e-9, 1e-9],
                      [0, 0, 0.62, 0.55, 0.65, 1.2, 1.2])
    assert len(rising_edges(time, value, 0.36, 0.84)) == 1


def test_signal_that_never_leaves_the_band_has_no_edges(time):
    value = 0.6 + 0.1 * np.sin(2 * np.pi * time / PERIOD)
    assert len(rising_edges(time, value, 0.36, 0.84)) == 0


def test_garbled_edge_input_raises():
    with pytest.raises(WaveformError):
        rising_edges([0, 1, 2], [0, 1], 0.3, 0.7)
    with pytest.raises(WaveformError):
        rising_edges([0, 1, 2], [0, np.nan, 1], 0.3, 0.7)
    with pytest.raises(WaveformError):
        rising_edges([0, 1, 2], [0, 1, 0], 0.7, 0.3)


# ---- Ratio -------------------------------------------------------------------

def divided(time, ratio, start=1e-9, delay=130e-12):
    clock = square(time, PERIOD, PERIOD / 2, start=start)
    output = square(time, ratio * PERIOD, 2 * PERIOD, start=start + delay)
    return rising_edges(time, clock, 0.36, 0.84), rising_edges(time, output, 0.36, 0.84)


@pytest.mark.parametrize("ratio", [16, 17, 31, 32])
def test_ratio_known_answer(time, ratio):
    inputs, outputs = divided(time, ratio)
    check = check_ratio(inputs, outputs, ratio, periods=3)
    assert check.correct
    assert check.counts == [ratio] * 3


@pytest.mark.parametrize("wrong", [-1, 1])
def test_ratio_off_by_one_fails(time, wrong):
    inputs, outputs = divided(time, 24 + wrong)
    assert not check_ratio(inputs, outputs, 24, periods=3).correct


def test_ratio_factor_of_two_fails(time):
    inputs, outputs = divided(time, 16)
    assert not check_ratio(inputs, outputs, 32, periods=1).correct
    both = np.sort(np.concatenate([inputs, inputs + PERIOD / 2]))
    assert not check_ratio(both, outputs, 16, periods=3).correct


@pytest.mark.parametrize("position", [0, 2])
def test_one_long_period_fails_wherever_it_falls(position):
    inputs = np.arange(200) * 1.0
    periods = [20, 20, 20]
    periods[position] = 21
    outputs = np.cumsum([0.5] + periods)
    check = check_ratio(inputs, outputs, 20, periods=3, skip=0)
    assert not check.correct
    assert check.counts[position] == 21


def test_first_period_after_reset_is_skipped():
    inputs = np.arange(100) * 1.0
    outputs = np.array([3.5, 23.5, 43.5, 63.5])
    assert check_ratio(inputs, outputs, 20, periods=2).correct
    assert not check_ratio(inputs, np.array([7.5, 23.5, 43.5, 63.5]), 20, periods=3, skip=0).correct


def test_input_edge_on_an_output_edge_belongs_to_the_period_it_ends():
    assert counts_between([1.0, 2.0, 3.0, 4.0], [1.0, 3.0, 4.0]) == [2, 1]


def test_too_few_periods_raises(time):
    inputs, outputs = divided(time, 32)
    with pytest.raises(WaveformError):
        check_ratio(inputs, outputs[:3], 32, periods=3)
    with pytest.raises(WaveformError):
        check_ratio(inputs, [], 32, periods=1)


def test_edges_out_of_order_raise():
    with pytest.raises(WaveformError):
        counts_between([1.0, 3.0, 2.0], [0.5, 4.0])
    with pytest.raises(WaveformError):
        counts_between([1.0, 2.0], [4.0, 0.5])


# ---- Delay -------------------------------------------------------------------

def test_delay_known_answer(time):
    inputs, outputs = divided(time, 32, delay=130e-12)
    assert delay_after(inputs, outputs[1]) == pytest.approx(130e-12, abs=0.5e-12)
    inputs, outputs = divided(time, 32, delay=40e-12)
    assert delay_after(inputs, outputs[1]) == pytest.approx(40e-12, abs=0.5e-12)


def test_delay_without_earlier_input_raises():
    with pytest.raises(WaveformError):
        delay_after([2.0, 3.0], 1.0)


# ---- Modulus handshake -------------------------------------------------------

def handshake(clock_delay=130e-12, rise_delay=60e-12, fall_delay=100e-12, cycles=4):
    """Edges of a chain dividing by 16: the first cell's output falls 48 ps
    after every second input edge, the second cell's clock follows, and
    modin rises and falls after alternate falling clock edges."""
    inputs = np.arange(16 * cycles + 4) * PERIOD
    launches = inputs[1::2] + 48e-12
    clocks = launches + clock_delay
    rises = clocks[0::8] + rise_delay
    falls = clocks[1::8] + fall_delay
    return inputs, launches, clocks, rises, falls


def test_handshake_known_answer():
    settling = handshake_settling(*handshake())
    assert len(settling) == 10
    assert settling[0] == pytest.approx(238e-12, abs=0.01e-12)
    assert settling[1] == pytest.approx(278e-12, abs=0.01e-12)
    assert max(settling) == pytest.approx(278e-12, abs=0.01e-12)


@pytest.mark.parametrize("rise, fall, worst", [(60e-12, 100e-12, 278e-12), (100e-12, 60e-12, 278e-12)])
def test_handshake_worst_in_both_orders(rise, fall, worst):
    assert max(handshake_settling(*handshake(rise_delay=rise, fall_delay=fall))) == pytest.approx(worst, abs=0.01e-12)


def test_handshake_counts_from_the_launching_input_edge():
    # the clock of the second cell falls after the next input edge; counting
    # from the input edge just before modin would read 138 ps, not 388 ps
    settling = handshake_settling(*handshake(clock_delay=240e-12, rise_delay=100e-12, fall_delay=100e-12))
    assert settling[0] == pytest.approx(388e-12, abs=0.01e-12)


def test_handshake_missing_direction_raises():
    inputs, launches, clocks, rises, falls = handshake()
    with pytest.raises(WaveformError):
        handshake_settling(inputs, launches, clocks, rises, [])
    with pytest.raises(WaveformError):
        handshake_settling(inputs, launches, clocks, [], falls)


def test_handshake_without_earlier_clock_raises():
    inputs, launches, clocks, rises, falls = handshake()
    with pytest.raises(WaveformError):
        handshake_settling(inputs, launches, clocks[2:], rises, falls)
    with pytest.raises(WaveformError):
        handshake_settling(inputs[40:], launches, clocks, rises, falls)


def test_handshake_garbled_edges_raise():
    inputs, launches, clocks, rises, falls = handshake()
    with pytest.raises(WaveformError):
        handshake_settling(inputs, launches, clocks[::-1], rises, falls)
    with pytest.raises(WaveformError):
        handshake_settling(inputs, launches, clocks, np.append(rises, np.nan), falls)


def test_allowance_known_answer():
    assert allowance(np.arange(20) * PERIOD) == pytest.approx(400e-12)
    assert allowance(np.arange(20) * 312.5e-12) == pytest.approx(500e-12)


def test_allowance_garbled_input_raises():
    with pytest.raises(WaveformError):
        allowance([0.0, 250e-12])
    with pytest.raises(WaveformError):
        allowance([0.0, 500e-12, 250e-12, 750e-12])


# ---- Restart clock -----------------------------------------------------------

def test_clock_edges_known_answer():
    edges = clock_edges(1e-9, 312.5e-12, 2, 250e-12, 2.5e-9)
    expected = [1e-9, 1.15625e-9, 1.3125e-9, 1.46875e-9, 1.625e-9,
                1.75e-9, 1.875e-9, 2e-9, 2.125e-9, 2.25e-9, 2.375e-9]
    assert np.allclose(edges, expected, rtol=0, atol=1e-15)


def test_clock_edges_swapped_periods_differ():
    # the first periods at 250 ps would put the switch 125 ps early
    assert clock_edges(0.0, 250e-12, 2, 312.5e-12, 2e-9)[4] == pytest.approx(500e-12)
    assert clock_edges(0.0, 312.5e-12, 2, 250e-12, 2e-9)[4] == pytest.approx(625e-12)


@pytest.mark.parametrize("args", [(0.0, 0.0, 2, 250e-12, 1e-9), (0.0, 312.5e-12, 0, 250e-12, 1e-9),
                                  (0.0, 312.5e-12, 2, -250e-12, 1e-9), (1e-9, 312.5e-12, 2, 250e-12, 1e-9)])
def test_clock_edges_garbled_input_raises(args):
    with pytest.raises(ValueError):
        clock_edges(*args)


# ---- First period after a restart --------------------------------------------

RESTART = 312.5e-12


def restarted(stand, ratio, lead=55e-12, start=6e-9):
    """Rising and falling edges of a clock standing high or low until start,
    and a mod edge lead after the falling edge that ends the chain period."""
    time = np.arange(0.0, start + (2 * ratio + 2) * RESTART, 1e-12)
    clock = square(time, RESTART, RESTART / 2, start=start)
    if stand == "high":
        clock = 1.2 - clock
    rises = rising_edges(time, clock, 0.36, 0.84)
    falls = rising_edges(time, 1.2 - clock, 0.36, 0.84)
    restarts = falls if stand == "high" else rises
    before = falls[falls < restarts[ratio]][-1]
    return rises, falls, np.array([before + lead])


@pytest.mark.parametrize("stand", ["high", "low"])
@pytest.mark.parametrize("ratio", [16, 25, 32])
def test_first_period_known_answer(stand, ratio):
    rises, falls, mods = restarted(stand, ratio)
    restarts = falls if stand == "high" else rises
    count, delay = first_period(restarts, falls, mods)
    assert count == ratio
    assert delay == pytest.approx(55e-12, abs=0.5e-12)


def test_first_period_swapped_edges_move_the_place():
    rises, falls, mods = restarted("low", 24)
    assert first_period(rises, falls, mods)[1] == pytest.approx(55e-12, abs=0.5e-12)
    # a rising edge read as a falling one lies half a period earlier
    assert first_period(rises, rises, mods)[1] == pytest.approx(55e-12 + RESTART / 2, abs=0.5e-12)
    # with the clock standing high, rising edges read as restart edges miss one
    rises, falls, mods = restarted("high", 24)
    assert first_period(falls, falls, mods)[0] == 24
    assert first_period(rises, falls, mods)[0] == 23


def test_first_period_short_and_long_count():
    rises, falls, mods = restarted("high", 24)
    assert first_period(falls, falls, mods - 2 * RESTART)[0] == 22
    assert first_period(falls, falls, mods + 24 * RESTART)[0] == 48


def test_first_period_ignores_mod_edges_before_the_restart():
    rises, falls, mods = restarted("low", 20)
    early = np.concatenate([[rises[0] - 1e-9], mods])
    assert first_period(rises, falls, early)[0] == 20


def test_first_period_missing_or_garbled_input_raises():
    rises, falls, mods = restarted("low", 20)
    with pytest.raises(WaveformError):
        first_period(rises, falls, [])
    with pytest.raises(WaveformError):
        first_period(rises, falls, [rises[0] - 1e-9])
    with pytest.raises(WaveformError):
        first_period([], falls, mods)
    with pytest.raises(WaveformError):
        first_period(rises[rises < mods[0]], falls, mods)
    with pytest.raises(WaveformError):
        first_period(rises, falls[falls > mods[0]], mods)
    with pytest.raises(WaveformError):
        first_period(rises[::-1], falls, mods)
    with pytest.raises(WaveformError):
        first_period(rises, np.append(falls, np.nan), mods)


@pytest.mark.parametrize("offsets", [[-30e-12, 10e-12], [10e-12, -30e-12]])
def test_worst_offset_in_both_orders(offsets):
    assert worst_offset(offsets) == pytest.approx(-30e-12)


def test_worst_offset_of_nothing_raises():
    with pytest.raises(ValueError):
        worst_offset([])
    with pytest.raises(ValueError):
        worst_offset([1e-12, float("nan")])


# ---- Worst supply current ----------------------------------------------------

@pytest.mark.parametrize("currents", [[-1.5e-3, -2.5e-3], [-2.5e-3, -1.5e-3]])
def test_worst_current_in_both_orders(currents):
    # ngspice gives a supply that delivers current a negative branch current
    assert worst_current(currents) == pytest.approx(2.5e-3)


def test_worst_current_of_nothing_raises():
    with pytest.raises(ValueError):
        worst_current([])
    with pytest.raises(ValueError):
        worst_current([-1e-3, float("nan")])


# ---- Waveform files ----------------------------------------------------------

def test_read_wrdata_known_answer(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.5 1e-12 2.5\n 2e-12 1.7 2e-12 2.7\n")
    waves = read_wrdata(path, ["a", "b"])
    assert np.allclose(waves["time"], [0, 1e-12, 2e-12])
    assert np.allclose(waves["a"], [1.0, 1.5, 1.7])
    assert np.allclose(waves["b"], [2.0, 2.5, 2.7])


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1e-12 1.5 1e-12\n2e-12 1 2e-12 2\n",          # a field missing
    "0 1 0 2\n1e-12 x 1e-12 2\n2e-12 1 2e-12 2\n",          # not a number
    "0 1 0 2\n1e-12 nan 1e-12 2\n2e-12 1 2e-12 2\n",        # not finite
    "0 1 0 2\n2e-12 1 2e-12 2\n1e-12 1 1e-12 2\n",          # time runs back
    "0 1 0 2\n1e-12 1 3e-12 2\n2e-12 1 2e-12 2\n",          # second time axis differs
    "0 1 0 2\n",                                             # too short
    "",
])
def test_read_wrdata_garbled_raises(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a", "b"])

