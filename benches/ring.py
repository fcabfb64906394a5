#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring.py    ring coverage, power, tap delay and drift at one corner
# -----------------------------------------------------------------------------

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.ring import (BANDS, FINE_CODES, band_figures, lsb_max_pct,   # noqa: E402
                         measure, measure_codes, open_run, timing)
from khoris.spice import corner                                            # noqa: E402

TARGET      = 3.2e9
CODES       = (0, FINE_CODES // 2, FINE_CODES - 1)
NOMINAL_VCC = 2.5
DRIFT       = [(temp, NOMINAL_VCC * scale) for temp in (-40, 125) for scale in (0.95, 1.05)]
WORKERS     = 2


def main():
    where = corner()
    folder = where["folder"] / "ring"

    # every band at three fine codes
    with ThreadPoolExecutor(WORKERS) as pool:
        sweeps = list(pool.map(lambda band: measure_codes(where, band, CODES, folder / f"band{band}"),
                               range(BANDS)))
    table = {band: {row["code"]: row["frequency"] for row in rows} for band, rows in enumerate(sweeps)}
    (folder / "table.json").write_text(json.dumps({"corner": where["name"], "table": table}, indent=1))
    runs = [(band, row) for band, rows in enumerate(sweeps) for row in rows]
    band, nearest = min(runs, key=lambda pair: abs(pair[1]["frequency"] - TARGET))
    code = nearest["code"]

    # tap stage held open; drift over temperature and supply at typical devices only
    step = timing(nearest["frequency"])[0]
    points = DRIFT if where["name"] == "tt" else []
    with ThreadPoolExecutor(WORKERS) as pool:
        held = pool.submit(open_run, where, band, code, folder / "open", 1 / nearest["frequency"], step)
        drift = list(pool.map(lambda point: measure(where, band, code, folder / f"drift{point[0]}_{point[1]:g}",
                                                    nearest["frequency"], vcc=point[1], temp=point[0]), points))
        held = held.result()

    figures = band_figures(table)
    figures.update({
        "lsb_max_pct":          lsb_max_pct(table),
        "power_mw":             nearest["power"] * 1e3,
        "power_ghz":            nearest["frequency"] / 1e9,
        "power_band":           band,
        "power_fine":           code,
        "swing_min_mv":         min(row["swing"] for _, row in runs) * 1e3,
        "swing_max_mv":         max(row["swing"] for _, row in runs) * 1e3,
        "tap_delay_closed_ps":  nearest["stage_delay"] * 1e12,
        "tap_delay_open_ps":    held["stage_delay"] * 1e12,
        "open_held_edges":      held["edges_held"],
        "ring_processes":       sum(rows[0]["processes"] for rows in sweeps) + len(drift) + 1,
        "ngspice_elapsed_s":    sum(row["cpu"] for _, row in runs) + held["cpu"] + sum(row["cpu"] for row in drift),
    })
    if drift:
        drifted = [row["frequency"] for row in drift] + [nearest["frequency"]]
        figures["drift_pct"] = (max(drifted) - min(drifted)) / nearest["frequency"] * 100
        figures["drift_band_fine_pct"] = (table[band][FINE_CODES - 1] / table[band][0] - 1) * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
