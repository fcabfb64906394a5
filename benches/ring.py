#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring.py    ring coverage, lock point and tap delays at one corner
# -----------------------------------------------------------------------------

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.ring import (BANDS, FINE_CODES, FIT_SPAN, SWEEP_GROUP, band_figures, child_cpu,   # noqa: E402
                         fine_estimate, lock_runs, lsb_max_pct, measure_sweep, nearest_band, open_run,
                         timing)
from khoris.spice import corner                                                                   # noqa: E402

TARGET      = 3.2e9            # N = 32
CODES       = (0, FINE_CODES // 2, FINE_CODES - 1)
WORKERS     = 2


def main():
    where = corner()
    folder = where["folder"] / "ring"
    start = child_cpu()

    # every band at three fine codes, bands stepped in groups
    groups = [(code, list(range(first, min(first + SWEEP_GROUP, BANDS))))
              for code in CODES for first in range(0, BANDS, SWEEP_GROUP)]
    with ThreadPoolExecutor(WORKERS) as pool:
        sweeps = list(pool.map(lambda job: (job[0], measure_sweep(where, job[0], job[1],
                                                                  folder / f"fine{job[0]}_band{job[1][0]}")),
                               groups))
    rows = {band: {} for band in range(BANDS)}
    for code, found in sweeps:
        for band, row in found.items():
            rows[band][code] = row
    table = {band: {code: row["frequency"] for code, row in codes.items()} for band, codes in rows.items()}
    (folder / "table.json").write_text(json.dumps({"corner": where["name"], "table": table}, indent=1))

    # lock point for N = 32 about the table's estimate
    band = nearest_band(table, TARGET)
    guess = min(max(fine_estimate(table[band], TARGET), FIT_SPAN), FINE_CODES - 1 - FIT_SPAN)
    lock = lock_runs(where, band, guess, TARGET, folder / "lock")

    # tap stage driven with sel open
    held = open_run(where, band, guess, folder / "open", 1 / lock["frequency"], timing(lock["frequency"])[0])

    swings = [row["swing"] for codes in rows.values() for row in codes.values()]
    figures = band_figures(table)
    figures.update({
        "lsb_max_pct":           lsb_max_pct(table),
        "lock_band":             band,
        "lock_fine":             lock["code"],
        "lock_gain_mhz_per_lsb": lock["gain"] / 1e6,
        "power_mw":              lock["power"] * 1e3,
        "power_ghz":             lock["frequency"] / 1e9,
        "power_band":            band,
        "power_fine":            guess,
        "swing_min_mv":          min(swings) * 1e3,
        "swing_max_mv":          max(swings) * 1e3,
        "tap_delay_closed_ps":   lock["stage_delay"] * 1e12,
        "tap_delay_open_ps":     held["stage_delay"] * 1e12,
        "tap_delay_diff_ps":     abs(held["stage_delay"] - lock["stage_delay"]) * 1e12,
        "closed_delays":         lock["delays"],
        "open_delays":           held["delays"],
        "open_held_edges":       held["edges_held"],
    })
    figures["cpu_s"] = child_cpu() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
