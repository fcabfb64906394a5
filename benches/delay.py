#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# delay.py    dcdl and dtc delay over every trim code
# -----------------------------------------------------------------------------

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris import delay, spice, waveform

RUNS = 2


def main():
    place = spice.corner()
    parts = delay.shares(RUNS)
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        runs = [pool.submit(delay.run_share, place, parts[part], place["folder"] / f"delay_{part}", f"delay_{part}")
                for part in range(RUNS)]
        results = [run.result()[0] for run in runs]

    values = delay.figures(delay.merge(results))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
