# -----------------------------------------------------------------------------
# test_spice.py    second runs after a known ngspice failure
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from khoris import ring, spice

ROOT = Path(__file__).resolve().parent.parent


def divider_bench():
    path = ROOT / "benches" / "divider.py"
    found = importlib.util.spec_from_file_location("divider_bench", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


DIVIDER = divider_bench()

# first setting, second setting, log line that calls for the second, each bench
RETRIES = {
    "ring":    (None, ring.TIGHT_RELTOL, "Error: The operating point could not be simulated successfully."),
    "divider": (DIVIDER.STEP, DIVIDER.SHORT_STEP, "doAnalyses: TRAN:  Timestep too small"),
}
SIGNS = {"ring": ring.OPERATING_POINT_FAILED, "divider": DIVIDER.COLLAPSED}


def fake_runs(monkeypatch, logs):
    """spice.run replaced by one that writes each log in turn and fails unless it says 'ok'."""
    decks = []

    def fake(deck, folder, name, minutes=30):
        decks.append(deck)
        text = logs[len(decks) - 1]
        (Path(folder) / f"{name}.log").write_text(text)
        if "ok" not in text:
            raise spice.SimulationError(f"{name}: ngspice failed")
        return text

    monkeypatch.setattr(spice, "run", fake)
    return decks


@pytest.mark.parametrize("bench", sorted(RETRIES))
def test_known_failure_runs_again_at_the_second_setting(bench, tmp_path, monkeypatch):
    first, second, failure = RETRIES[bench]
    decks = fake_runs(monkeypatch, [failure, "ok"])
    assert spice.run_retried(lambda value: value, tmp_path, "run", first, second, SIGNS[bench]) == "ok"
    assert decks == [first, second]


@pytest.mark.parametrize("bench", sorted(RETRIES))
def test_other_failures_and_a_second_failure_raise(bench, tmp_path, monkeypatch):
    first, second, failure = RETRIES[bench]
    decks = fake_runs(monkeypatch, ["Error: measure ivdd failed", "ok"])
    with pytest.raises(spice.SimulationError):
        spice.run_retried(lambda value: value, tmp_path, "run", first, second, SIGNS[bench])
    assert decks == [first]
    fake_runs(monkeypatch, [failure, failure])
    with pytest.raises(spice.SimulationError):
        spice.run_retried(lambda value: value, tmp_path, "run", first, second, SIGNS[bench])


def test_the_divider_second_step_is_the_shorter():
    assert DIVIDER.SHORT_STEP < DIVIDER.STEP
