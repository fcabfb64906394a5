# -----------------------------------------------------------------------------
# parameters.py    block figures the phase-domain model runs on
# -----------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path


class ParameterError(ValueError):
    """A parameter set that is incomplete, garbled or out of its range."""


# Sign conventions, shared by the model, the logic bench and the block
# measurements:
#   - a higher band or fine code runs the ring faster;
#   - e = tau + m * Delta > 0 means the ring edge reaches the detector late;
#   - bbpd_q = 1 reads a ring edge early (e < 0), and the logic then lowers the
#     fine code, as in the transistor loop;
#   - a delay is positive when it delays the edge it names.

@dataclasses.dataclass
class Noise:
    """One jitter source: its rms value over 10 kHz to 50 MHz at 3.2 GHz and
    the run or assumption that gave it."""
    name: str
    rms_s: float
    source: str


@dataclasses.dataclass
class Parameters:
    corner: str

    # ---- Ring, tuned through the DAC and its filter ----
    ring_codes: tuple          # fine codes at which each band was run
    ring_table: dict           # band -> free-running frequency in Hz at ring_codes
    fine_codes: int            # codes of the tuning DAC
    filter_tau_s: float        # DAC filter time constant, normal mode
    fast_tau_s: float          # DAC filter time constant, fast-settle mode
    fast_source: str           # run that gave fast_tau_s, or the budget it was taken from

    # ---- Multiplexer and tap ----
    tap_delay_open_s: float
    tap_delay_closed_s: float
    mux_skew_s: float
    tap_converter_s: float     # ring output to the detector's data input, through the tap's cml2cmos

    # ---- Untrimmed path offset ----
    injection_path_s: float    # reference buffer output to the multiplexer, mid trim
    detector_path_s: float     # reference buffer output to the detector clock
    detector_offset_s: float   # bbpd input-referred offset
    detector_noise_s: float    # bbpd input-referred noise, rms

    # ---- Trim delay lines ----
    coarse_delays_s: tuple     # dcdl delay at each coarse code
    fine_delays_s: tuple       # dtc delay at each fine trim code

    # ---- Pulser window, from the expected ring edge ----
    early_threshold_s: float   # a reference edge earlier than this sets early
    late_threshold_s: float    # a reference edge later than this sets late
    window_lead_s: float       # sel opens this long before the expected edge

    # ---- Jitter sources ----
    noise: list = dataclasses.field(default_factory=list)

    ratio: int = 32
    ref_period_s: float = 10e-9
    note: str = ""             # the runs or typed-in figures behind this set

    def __post_init__(self):
        self.ring_codes = tuple(int(code) for code in self.ring_codes)
        self.ring_table = {int(band): tuple(float(f) for f in row) for band, row in self.ring_table.items()}
        self.coarse_delays_s = tuple(float(value) for value in self.coarse_delays_s)
        self.fine_delays_s = tuple(float(value) for value in self.fine_delays_s)
        self.noise = [term if isinstance(term, Noise) else Noise(**term) for term in self.noise]
        self.check()

    def check(self):
        if len(self.ring_codes) < 2 or list(self.ring_codes) != sorted(set(self.ring_codes)):
            raise ParameterError("ring_codes needs two distinct codes or more, rising")
        if not self.ring_table:
            raise ParameterError("ring_table is empty")
        for band, row in self.ring_table.items():
            if len(row) != len(self.ring_codes):
                raise ParameterError(f"band {band} has {len(row)} frequencies for {len(self.ring_codes)} codes")
        numbers = [value for value in dataclasses.astuple(self) if isinstance(value, float)]
        numbers += [f for row in self.ring_table.values() for f in row]
        numbers += list(self.coarse_delays_s) + list(self.fine_delays_s) + [term.rms_s for term in self.noise]
        if not all(math.isfinite(value) for value in numbers):
            raise ParameterError("a parameter is not a finite number")

    @property
    def tau_untrimmed_s(self):
        """Path offset before calibration: the injection branch to the
        multiplexer plus the tap converter, against the replica branch to the
        detector clock, with the detector's and the multiplexer's own offsets.
        The stage delay at the tap enters only as the difference between its
        sel states, which the plant applies."""
        return (self.injection_path_s + self.tap_converter_s - self.detector_path_s
                + self.detector_offset_s + self.mux_skew_s)

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            return cls(**data)
        except (OSError, TypeError, json.JSONDecodeError) as error:
            raise ParameterError(f"cannot read parameters from {path}: {error}") from error
