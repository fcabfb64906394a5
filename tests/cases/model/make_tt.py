#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_tt.py    writes tt.json, a typed-in parameter set
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from khoris.model.parameters import Noise, Parameters    # noqa: E402

# Ring period at tt against band and fine code, from the period terms that
# the ring bench sizes its runs with (khoris/ring.py), taken at fine codes 0,
# mid and full of its 9-bit DAC and placed on the 10-bit code range of the
# architecture with the same fine range.
PERIOD_TERMS = ((0.176e-9, 0.047e-9), (28.5e-12, 12.8e-12), (0.33e-12, 0.14e-12))
SPEED_TT     = 1.01
BANDS        = 16
FINE_CODES   = 1024
RING_CODES   = (0, 512, 1023)


def frequency(band, down):
    below = BANDS - 1 - band
    period = sum((fixed + slope * down) * below ** power for power, (fixed, slope) in enumerate(PERIOD_TERMS))
    return SPEED_TT / period


def main():
    table = {band: [frequency(band, 1 - code / (FINE_CODES - 1)) for code in RING_CODES] for band in range(BANDS)}

    # dcdl 16 codes over its 416 ps span, dtc 64 codes of 0.636 ps (delay bench,
    # tt: steps 27.4 to 28.4 ps, fine range 1.41 of the largest coarse step)
    coarse = [code * 416e-12 / 15 for code in range(16)]
    fine = [code * 1.41 * 28.4e-12 / 63 for code in range(64)]

    # untrimmed path offset of +22.1 ps at mid trim (whole loop at tt,
    # free-running runs: the replica reached the detector 22.1 ps before the
    # injection branch and the tap converter together) and the bbpd bench's
    # offset of 2.3 ps, negated to a delay of the ring edge; the 0.8 ns to the
    # multiplexer is X2's, and the tap converter's 123.6 ps is the loop's
    injection = 0.8e-9
    tap_converter = 123.6e-12
    tap_open, tap_closed = 54.26e-12, 53.76e-12
    offset = -2.3e-12
    detector = injection + tap_converter - 22.1e-12

    params = Parameters(
        corner="tt",
        ring_codes=RING_CODES,
        ring_table=table,
        fine_codes=FINE_CODES,
        filter_tau_s=1 / (2 * 3.141592653589793 * 6.7e6),
        fast_tau_s=1.5e-9,
        fast_source="budget: within 1 LSB of a half-scale step in one reference cycle",
        tap_delay_open_s=tap_open,
        tap_delay_closed_s=tap_closed,
        mux_skew_s=0.0,
        tap_converter_s=tap_converter,
        injection_path_s=injection,
        detector_path_s=detector,
        detector_offset_s=offset,
        detector_noise_s=0.3e-12,
        coarse_delays_s=coarse,
        fine_delays_s=fine,
        early_threshold_s=72e-12,
        late_threshold_s=69e-12,
        window_lead_s=100e-12,
        noise=[
            Noise("ring", 1.0e-12, "jitter budget of the architecture, no block run yet"),
            Noise("injection branch", 0.8e-12, "jitter budget of the architecture, no block run yet"),
            Noise("dac and bias", 0.5e-12, "jitter budget of the architecture, no block run yet"),
        ],
        ratio=32,
        note=("Typed in by tests/cases/model/make_tt.py from schematic runs at tt recorded in the "
              "README and datasheet (ring, delay, pulser and bbpd benches, the whole loop's path "
              "offset), the ring bench's period terms, and budgets where no run exists: the "
              "fast-settle time constant, detector noise and the noise terms. Not a bench run."),
    )
    params.save(Path(__file__).with_name("tt.json"))


if __name__ == "__main__":
    main()
