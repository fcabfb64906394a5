# -----------------------------------------------------------------------------
# report.py    bench figures from the case results
# -----------------------------------------------------------------------------

import math
import re

from .measure import MeasurementError, worst

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


def figure(text, name):
    """The one value printed as 'name = number' in a tool's output."""
    found = []
    for line in text.splitlines():
        if re.match(rf"^\s*{re.escape(name)}\s*=", line):
            match = FIGURE.match(line)
            if not match:
                raise MeasurementError(f"unreadable line: {line.strip()}")
            found.append(float(match[2]))
    if len(found) != 1:
        raise MeasurementError(f"{name} printed {len(found)} times, once expected")
    return found[0]


def worst_of(results, prefix, key=abs):
    """Worst figure of the cases whose names start with prefix. A case of
    that group with no figure makes the worst unknown."""
    group = [entry for name, entry in sorted(results.items()) if name.startswith(prefix)]
    if not group:
        raise MeasurementError(f"no case starts with {prefix}")
    missing = [entry["case"] for entry in group if entry["figure"] is None]
    if missing:
        raise MeasurementError(f"no figure from {', '.join(missing)}")
    return worst([entry["figure"] for entry in group], key=key)


def failures(results):
    return sum(1 for entry in results.values() if not entry["passed"])


def lines(results):
    """'name = figure' for every case with a figure, then one comment line a
    case with its verdict and what it saw."""
    figures = []
    notes = []
    for name, entry in sorted(results.items()):
        value = entry["figure"]
        if value is not None and not (isinstance(value, float) and math.isnan(value)):
            figures.append(f"{name} = {value:.6g}")
        notes.append(f"# {name}: {'pass' if entry['passed'] else 'FAIL'}: {entry['text']}")
    return figures + notes
