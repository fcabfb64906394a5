# -----------------------------------------------------------------------------
# flow.py    figures from the OpenROAD flow's reports
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SLACK_LINE = re.compile(rf"^(\w+)\s+setup\s+({NUMBER})\s+hold\s+({NUMBER})$")
POWER_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%$")
AREA_LINE  = re.compile(rf"^Design area\s+({NUMBER})\s+um\^2\s+({NUMBER})%\s+utilization\.$")
COUNT_LINE = re.compile(rf"^(cells|core_um2)\s+({NUMBER})$")
ANTENNA    = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")

# Slack of a corner with no constrained path comes out near 1e30 ns.
SLACK_BOUND_NS = 1e6

TIMED_CORNERS = ("slow", "fast")


class FlowError(ValueError):
    """A report, section or number of the flow that is missing or unreadable."""


# ---- Files -------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def section(text, name):
    """Lines between '==== name' and the next '==== end'."""
    lines = text.splitlines()
    try:
        start = lines.index(f"==== {name}") + 1
    except ValueError:
        raise FlowError(f"no section '{name}' in the report") from None
    try:
        stop = lines.index("==== end", start)
    except ValueError:
        raise FlowError(f"section '{name}' has no end") from None
    return [line.strip() for line in lines[start:stop]]


def finite(value, what, bound=math.inf):
    value = float(value)
    if not math.isfinite(value) or abs(value) >= bound:
        raise FlowError(f"{what} is {value}")
    return value


# ---- Routing -----------------------------------------------------------------

def drc_violations(text):
    """Violations in the detailed router's DRC report. A clean route leaves
    the report empty, and every other line belongs to a listed violation."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif count == 0 or not stripped.startswith(("srcs:", "bbox", "comment:")):
            raise FlowError(f"unreadable DRC report line: {stripped}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule after the last check of the route."""
    found = ANTENNA.findall(log)
    if not found:
        raise FlowError("no antenna check (ANT-0002) in the routing log")
    return int(found[-1])


# ---- Timing ------------------------------------------------------------------

def slack_table(text):
    """Worst setup and hold slack in ns of every corner in the report."""
    table = {}
    for line in section(text, "slack"):
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line}")
        corner = match[1]
        table[corner] = (finite(match[2], f"setup slack at {corner}", SLACK_BOUND_NS),
                         finite(match[3], f"hold slack at {corner}", SLACK_BOUND_NS))
    missing = [corner for corner in TIMED_CORNERS if corner not in table]
    if missing:
        raise FlowError(f"no slack at {', '.join(missing)}")
    return table


def worst_slack(table, check):
    """Worst slack of the timed corners and the corner it comes from."""
    index = {"setup": 0, "hold": 1}[check]
    corner = min(TIMED_CORNERS, key=lambda name: table[name][index])
    return table[corner][index], corner


def electrical_violations(text):
    """Slew, capacitance and fanout violators listed by the checks."""
    return sum(1 for line in section(text, "electrical") if line.endswith("(VIOLATED)"))


# ---- Power and size ----------------------------------------------------------

def power_mw(text):
    """Total power of the typical corner in mW."""
    totals = [POWER_LINE.match(line) for line in section(text, "power typ")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowError(f"power report holds {len(totals)} total rows, one expected")
    watts = finite(totals[0][4], "total power")
    if watts <= 0:
        raise FlowError(f"total power is {watts} W")
    return watts * 1e3


def size(text):
    """Cell count, core area and placed cell area in um^2."""
    figures = {}
    for line in section(text, "size"):
        match = COUNT_LINE.match(line)
        area = AREA_LINE.match(line)
        if match:
            figures[match[1]] = finite(match[2], match[1])
        elif area:
            figures["cell_um2"] = finite(area[1], "cell area")
    for name in ("cells", "core_um2", "cell_um2"):
        if name not in figures:
            raise FlowError(f"no {name} in the size section")
    return figures
