#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# report.py    doc/crossings.rst from the crossing runs
# -----------------------------------------------------------------------------

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run import BENCHES, CROSSINGS  # noqa: E402

CONFIG = Path("crossings/khoris_crossings.toml")
RULE   = "=" * 79

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+?): (?P<pairs>\S+=.*)$")
ROW     = re.compile(r"^row (?P<name>[\w-]+), (?P<status>[^:]+): (?P<rest>.*)$")
JUDGED  = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
                     r"(?:; (?P<spread>.+))?$")
PRINTED = re.compile(r"^[ \t]*(?P<name>[A-Za-z_]\w*)[ \t]*=[ \t]*(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                     r"(?P<after>(?:[ \t].*)?)$", re.MULTILINE)


class ReportError(Exception):
    pass


# ---- Reading the runs ----------------------------------------------------------

def parse_output(text, bench, crossing, logs=()):
    """Figures, judged rows and faults of one signoff sim run, from what it printed.

    signoff lists at most 30 figures of a run and counts the rest. The rest
    are then taken from the bench's own logs, and their count must agree.
    logs is a list, or a dict from run folder name to that folder's logs for
    rows with `at`, whose runs print as "slow_cold temp=-40" into folders
    such as slow_cold_temp_-40.
    """
    figures, rows, faults = {}, [], []
    for line in text.splitlines():
        line = line.strip()
        found = FIGURES.match(line)
        if found and found["bench"] == bench:
            where = found["where"].strip()
            suffix = "" if where == crossing else f" ({where.removeprefix(crossing).strip()})"
            pairs = found["pairs"]
            more = re.search(r" and (\d+) more$", pairs)
            if more:
                pairs = pairs[:more.start()]
            for pair in pairs.split(", "):
                name, equals, value = pair.partition("=")
                if not equals or not name or not value:
                    raise ReportError(f"{bench} at {crossing}: unreadable figure '{pair}'")
                figures[name + suffix] = value
            if more:
                printed = {}
                chosen = logs
                if isinstance(logs, dict):
                    chosen = logs.get(re.sub(r"[ =]", "_", where), [])
                for log in chosen:
                    for match in PRINTED.finditer(log):
                        if match["after"].strip() != "bytes.":
                            printed[match["name"].lower()] = f"{float(match['value']):.5g}"
                rest = {name + suffix: value for name, value in printed.items() if name + suffix not in figures}
                if len(rest) != int(more[1]):
                    raise ReportError(f"{bench} at {crossing}: {more[1]} more figures listed, "
                                      f"{len(rest)} found in the logs")
                figures.update(rest)
            continue
        if found is None and line.startswith(f"{bench} {crossing}") and ": " in line:
            faults.append(line)
            continue
        if line.startswith("row "):
            row = ROW.match(line)
            if row and row["status"] == "not measured":
                rows.append({"name": row["name"], "status": row["status"], "value": "not measured",
                             "unit": "", "limit": "", "where": crossing, "fault": row["rest"]})
                continue
            judged = JUDGED.match(row["rest"]) if row else None
            if not judged:
                raise ReportError(f"{bench} at {crossing}: unreadable row line '{line}'")
            rows.append({"name": row["name"], "status": row["status"], "value": judged["value"],
                         "unit": (judged["unit"] or "").strip(), "limit": judged["limit"],
                         "where": judged["where"], "spread": judged["spread"]})
    return figures, rows, faults


def load_runs(folder):
    started = folder / "started.json"
    if not started.is_file():
        raise ReportError(f"no {started}: make crossings has not run there")
    runs = []
    for record in sorted(folder.glob("*/*.json")):
        run = json.loads(record.read_text())
        output = record.with_suffix(".out")
        if not output.is_file():
            raise ReportError(f"no output beside {record}")
        text = output.read_text()
        place = folder / run["crossing"] / run["bench"] / "spec" / run["bench"]
        logs = {where.name: [log.read_text(errors="replace") for log in sorted(where.glob("*.log"))]
                for where in sorted(place.glob(run["crossing"] + "*")) if where.is_dir()}
        run["figures"], run["rows"], run["faults"] = parse_output(text, run["bench"], run["crossing"], logs)
        run["tail"] = [line for line in text.splitlines() if line.strip()][-6:]
        run["errors"] = [line.strip() for texts in logs.values() for log in texts for line in log.splitlines()
                         if re.match(r"\s*error\b", line, re.IGNORECASE)][:6]
        runs.append(run)
    if not runs:
        raise ReportError(f"no runs under {folder}")
    first = json.loads(started.read_text())
    first["wall_s"] = max(record.stat().st_mtime for record in folder.glob("*/*.json")) - started.stat().st_mtime
    return first, runs


def outcome(run):
    missed = [row["name"] for row in run["rows"] if not row["status"].startswith("met")]
    if not run["figures"]:
        return "crashed"
    words = ["missed " + ", ".join(missed)] if missed else []
    if run.get("faults"):
        words.append("a simulation failed")
    if run["exit"] != 0 and not words:
        words.append(f"exit {run['exit']} with every row met")
    return "; ".join(words) or ("ran" if not run["rows"] else "every row met")


def plain(line):
    """A log line without the paths of the run folders, which are not kept."""
    return re.sub(r";? see /\S+", "", line)


# ---- Tables ----------------------------------------------------------------------

def table(header, lines):
    columns = list(zip(header, *lines))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:{width}s}" for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{str(cell):{width}s}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    return text + [rule, ""]


def section(number, title):
    return [f"{number}. {title}", RULE, ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 79:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


# ---- Document ----------------------------------------------------------------------

def write(started, runs, corners):
    names = [corner["name"] for corner in corners]
    if names != list(CROSSINGS):
        raise ReportError(f"{CONFIG} names the crossings {', '.join(names)}, run.py {', '.join(CROSSINGS)}")
    strays = sorted({f"{run['bench']} at {run['crossing']}" for run in runs
                     if run["bench"] not in BENCHES or run["crossing"] not in names})
    if strays:
        raise ReportError(f"runs of no planned bench or crossing: {', '.join(strays)}")
    benches = list(BENCHES)
    by = {(run["bench"], run["crossing"]): run for run in runs}
    source = f"make crossings at commit {started['commit']}{' with local changes' if started['dirty'] else ''}"

    text = [".. Generated by crossings/report.py from the runs of make crossings.",
            ".. Do not edit. make crossings-doc writes it again from the same runs.", "",
            RULE, "KHORIS corner crossings", RULE, ""]

    # crossings
    text += section(1, "Crossings")
    text += paragraph("The locked corners pair slow devices with heat and a low supply, and fast devices with "
                      "cold and a high supply. Every block bench is also run once at the four crossings below, "
                      "where device speed, passives, supply and temperature no longer move together. Every "
                      f"figure in this document comes from {source}, on the schematic, by signoff sim on "
                      f"{CONFIG} at the crossing named. The loop, model and logic benches are not run here."
                      + (" A row with mismatch samples ran its samples at each crossing as well, and their "
                         "figures are marked mismatch." if any("(mismatch)" in name for run in runs
                                                                for name in run["figures"]) else ""))
    text += paragraph("The crossings are listed below. vdd is the 1.2 V supply and vcc the 2.5 V supply of "
                      "the CML blocks.")
    text += table(["crossing", "MOS", "res", "cap", "hbt", "vdd (V)", "vcc (V)", "temp (C)"],
                  [[corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                    corner.get("hbt", "typ"), f"{corner['vdd']:g}", f"{corner['params']['vcc']:g}",
                    f"{corner['temp']:g}"] for corner in corners])

    # rows
    text += section(2, "Rows")
    judged = {}
    for run in runs:
        for row in run["rows"]:
            entry = judged.setdefault(row["name"], {"limit": "", "unit": "", "bench": run["bench"]})
            if row["limit"] and not entry["limit"]:
                entry["limit"], entry["unit"] = row["limit"], row["unit"]
            entry[run["crossing"]] = row
    misses = sum(1 for row in judged.values() for name in names
                 if name in row and not row[name]["status"].startswith("met"))
    text += paragraph("The table gives every row of the sign-off configuration that a block bench feeds, with "
                      "its figure at each crossing and whether it holds there. A row is marked not measured "
                      "where its bench ran and gave no figure for it, and not run where the bench has no run.")
    lines = []
    for name, row in judged.items():
        cells = []
        for crossing in names:
            if crossing in row and row[crossing]["status"] == "not measured":
                cells.append("not measured")
            elif crossing in row:
                held = "met" if row[crossing]["status"].startswith("met") else "missed"
                cells.append(f"{row[crossing]['value']} {held}")
            else:
                cells.append("not run")
        lines.append([name, f"{row['limit']} {row['unit']}".strip(), *cells])
    text += table(["row", "limit", *names], lines)
    missed = [(name, crossing, row[crossing]) for name, row in judged.items() for crossing in names
              if crossing in row and not row[crossing]["status"].startswith("met")]
    if missed:
        text += paragraph("The rows are missed at these crossings: " + "; ".join(
            f"{name} at {crossing}, {found['value']} {found['unit']} against {found['limit']} {found['unit']}".replace(" ,", ",")
            if found["value"] != "not measured" else f"{name} at {crossing}, not measured (section 4)"
            for name, crossing, found in missed) + ".")

    # block figures
    text += section(3, "Block figures")
    text += paragraph("Each table gives every figure that a block bench printed at each crossing, in the units "
                      "of its name, or in SI units where the name carries none. A dash marks a figure "
                      "that the run did not print.")
    for bench in benches:
        figures = list(dict.fromkeys(name for crossing in names
                                     for name in by.get((bench, crossing), {"figures": {}})["figures"]))
        text += [f"3.{benches.index(bench) + 1}. {bench}", "-" * 79, ""]
        if not figures:
            text += paragraph(f"The {bench} bench has no run with figures (section 4).")
            continue
        text += paragraph(f"The {bench} bench printed the figures below ({source}, schematic).")
        text += table(["figure", *names],
                      [[figure, *[by[(bench, crossing)]["figures"].get(figure, "-")
                                  if (bench, crossing) in by else "not run" for crossing in names]]
                       for figure in figures])

    # runs
    text += section(4, "Runs")
    text += paragraph("Each run's outcome is listed below with the CPU time of its signoff sim process and "
                      "every simulation under it, and its wall time. At most three ngspice processes ran at once.")
    lines = [[run["bench"], run["crossing"], run["exit"], f"{run['cpu_s']:.0f}", f"{run['wall_s']:.0f}", outcome(run)]
             for bench in benches for crossing in names if (run := by.get((bench, crossing)))]
    text += table(["bench", "crossing", "exit", "CPU (s)", "wall (s)", "outcome"], lines)
    total = sum(run["cpu_s"] for run in runs)
    text += paragraph(f"The runs took {total:,.0f} CPU s in all, over {started['wall_s'] / 60:.0f} minutes "
                      "of wall time.")
    missing = [f"{bench} at {crossing}" for bench in benches for crossing in names if (bench, crossing) not in by]
    if missing:
        text += paragraph("These runs have no record: " + ", ".join(missing) + ".")
    crashed = [run for run in runs if not run["figures"] or run.get("faults")]
    if crashed:
        text += paragraph("The runs that crashed or had a simulation fail ended as follows, with the "
                          "error lines of their logs.")
        for run in crashed:
            text += [f"{run['bench']} at {run['crossing']}::", ""]
            text += [f"    {plain(line)}" for line in run["faults"] + run["errors"] or run["tail"]] + [""]
    return "\n".join(text).rstrip() + "\n", misses, crashed, missing


def main():
    parser = argparse.ArgumentParser(description="write doc/crossings.rst from the crossing runs")
    parser.add_argument("--runs", type=Path, default=Path("build/crossings"))
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.rst"))
    arguments = parser.parse_args()
    try:
        corners = tomllib.loads(CONFIG.read_text())["corner"]
        started, runs = load_runs(arguments.runs)
        document, misses, crashed, missing = write(started, runs, corners)
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        sys.exit(1)
    arguments.out.write_text(document)
    print(f"{arguments.out}: {len(runs)} runs, {misses} missed figures, {len(crashed)} crashed, "
          f"{len(missing)} not run")
    if misses or crashed or missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
