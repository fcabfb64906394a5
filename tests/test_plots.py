# -----------------------------------------------------------------------------
# test_plots.py    datasheet plots from made-up runs
# -----------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from khoris import loopdeck, plots
from khoris.model import Noise, ParameterError, Parameters
from khoris.waveform import WaveformError

TT = Path(__file__).parent / "cases" / "model" / "tt.json"
RING_PERIOD = loopdeck.REF_PERIOD / loopdeck.RATIO
MUX_DELAY = 0.88e-9
LOG_DELAY = 0.32e-9
ERRORS = [30e-12, -20e-12, 12e-12, -8e-12, 5e-12, -3e-12, 2e-12, -1e-12, 1e-12]


# ---- Transistor run ----------------------------------------------------------

def transistor_run(folder, errors=ERRORS, step=2e-12):
    """waves.txt and khoris_ctrl.log of a transistor run whose ring edges
    stand the given errors after each injected edge from the second on."""
    setup = loopdeck.Setup(vdd=None, vcc=None, fine_start=None, band=None,
                           cycles=loopdeck.TRANSISTOR_CYCLES, step_cycle=None)
    sources = np.array(loopdeck.edge_times(setup))
    injected = sources + MUX_DELAY
    time = np.arange(0.0, sources[-1] + 2e-9, step)

    # linear rising edges, so that the interpolated crossing is exact
    reference = np.full(time.shape, -1.0)
    for edge in injected:
        high = (time >= edge - 1e-9) & (time < edge + loopdeck.REF_PERIOD / 2)
        reference[high] = np.clip((time[high] - edge) / 20e-12, -1.0, 1.0)

    # the ring jumps at its minimum a quarter period before each injected edge
    ring = np.sin(2 * math.pi * (time - injected[0]) / RING_PERIOD)
    first = loopdeck.FIRST_INJECTED + 1
    for edge, error in zip(injected[first:], errors):
        later = time >= edge - RING_PERIOD / 4
        ring[later] = np.sin(2 * math.pi * (time[later] - edge - error) / RING_PERIOD)

    columns = {name: np.zeros(time.shape) for name in loopdeck.COLUMNS}
    columns["ref"], columns["ring"] = reference, ring
    table = np.column_stack([time] + [columns[name] for name in loopdeck.COLUMNS])
    header = " ".join(["time"] + loopdeck.COLUMNS)
    np.savetxt(folder / "waves.txt", table, header=header, comments=" ", fmt="%.9e")

    lines = ["# time_ps state m1 q fine inj_en early late"]
    for index, edge in enumerate(sources):
        lines.append(f"{round((edge + LOG_DELAY) * 1e12)} 5 1 {index % 2} {270 - index} 1 0 0")
    (folder / "khoris_ctrl.log").write_text("\n".join(lines) + "\n")
    return folder


def test_lock_plot_reads_the_planted_errors(tmp_path):
    folder = transistor_run(tmp_path)
    codes, errors = plots.lock(folder, tmp_path / "lock.png", "made-up run")
    assert len(errors) == loopdeck.TRANSISTOR_CYCLES - loopdeck.FIRST_INJECTED - 1
    assert errors * 1e12 == pytest.approx(np.array(ERRORS) * 1e12, abs=0.05)
    assert codes == [270 - index for index in range(loopdeck.FIRST_INJECTED, loopdeck.TRANSISTOR_CYCLES)]
    assert (tmp_path / "lock.png").stat().st_size < 100e3


def test_lock_plot_of_a_missing_log_fails(tmp_path):
    folder = transistor_run(tmp_path)
    (folder / "khoris_ctrl.log").unlink()
    with pytest.raises(WaveformError):
        plots.lock(folder, tmp_path / "lock.png", "made-up run")


def test_lock_plot_of_a_short_log_fails(tmp_path):
    folder = transistor_run(tmp_path)
    log = folder / "khoris_ctrl.log"
    log.write_text("\n".join(log.read_text().split("\n")[:-3]) + "\n")
    with pytest.raises(WaveformError):
        plots.lock(folder, tmp_path / "lock.png", "made-up run")


# ---- Phase noise -------------------------------------------------------------

def noisy_parameters(folder, terms):
    params = dataclasses.replace(Parameters.load(TT), noise=terms)
    path = folder / "parameters.json"
    path.write_text(json.dumps(dataclasses.asdict(params)))
    return path


def test_phase_noise_plot_gives_the_model_jitter(tmp_path):
    terms = [Noise("ring", 1.6e-12, "test"), Noise("injection", 0.35e-12, "test"), Noise("dac", 2.5e-12, "test")]
    total, sources = plots.phase_noise(noisy_parameters(tmp_path, terms), tmp_path / "phase_noise.png", "made-up")
    assert sources["ring"] / 1.6e-12 == pytest.approx(1)
    assert total / math.sqrt(sum(value ** 2 for value in sources.values())) == pytest.approx(1)
    assert (tmp_path / "phase_noise.png").stat().st_size < 100e3


def test_phase_noise_plot_without_noise_terms_fails(tmp_path):
    with pytest.raises(ParameterError):
        plots.phase_noise(noisy_parameters(tmp_path, []), tmp_path / "phase_noise.png", "made-up")
