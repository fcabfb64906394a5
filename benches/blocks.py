#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# blocks.py    block figures of the phase-domain model at one corner
# -----------------------------------------------------------------------------

# Run by signoff as a command bench, or by hand through a scratch
# configuration. The parameter set goes to params.json in the run folder,
# and to the path given as the first argument as well.

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.blocks import measure_parameters      # noqa: E402
from khoris.spice import SimulationError, corner  # noqa: E402
from khoris.waveform import WaveformError         # noqa: E402


def main():
    where = corner()
    found = measure_parameters(where, where["folder"] / "blocks")
    paths = [where["folder"] / "params.json"] + [Path(name) for name in sys.argv[1:2]]
    for path in paths:
        found.save(path)
        path.with_suffix(".sources.json").write_text(json.dumps(
            {"sources": found.sources, "cpu_s": found.cpu_s, "tap_first_s": found.tap_first_s,
             "runs": [{"name": run.name, "cpu_s": run.cpu_s, "gave": run.gave} for run in found.runs]}, indent=1))

    for run in found.runs:
        print(f"# {run.name:<28} {run.cpu_s:7.1f} CPU s   {run.gave}")
    figures = {
        "filter_tau_ns":        found.filter_tau_s * 1e9,
        "fast_tau_ns":          found.fast_tau_s * 1e9,
        "tap_delay_open_ps":    found.tap_delay_open_s * 1e12,
        "tap_delay_closed_ps":  found.tap_delay_closed_s * 1e12,
        "mux_skew_ps":          found.mux_skew_s * 1e12,
        "injection_path_ps":    found.injection_path_s * 1e12,
        "detector_path_ps":     found.detector_path_s * 1e12,
        "detector_offset_ps":   found.detector_offset_s * 1e12,
        "tap_converter_ps":     found.tap_converter_s * 1e12,
        "tap_first_ps":         found.tap_first_s * 1e12,
        "tau_untrimmed_ps":     found.tau_untrimmed_s * 1e12,
        "coarse_span_ps":       (found.coarse_delays_s[-1] - found.coarse_delays_s[0]) * 1e12,
        "fine_span_ps":         (found.fine_delays_s[-1] - found.fine_delays_s[0]) * 1e12,
        "early_threshold_ps":   found.early_threshold_s * 1e12,
        "late_threshold_ps":    found.late_threshold_s * 1e12,
        "window_lead_ps":       found.window_lead_s * 1e12,
    }
    for band, row in found.ring_table.items():
        for code, hz in zip(found.ring_codes, row):
            figures[f"ring_b{band}_f{code}_ghz"] = hz / 1e9
    figures["cpu_s"] = found.cpu_s
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
