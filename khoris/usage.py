# -----------------------------------------------------------------------------
# usage.py    CPU time that ngspice reports for a deck
# -----------------------------------------------------------------------------

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LABEL  = "Total analysis time"
LINE   = re.compile(rf"\s*Total analysis time \(seconds\)\s*=\s*({NUMBER})\s*")


class UsageError(ValueError):
    """A log that holds no analysis time, or one that cannot be read."""


def analysis_seconds(text):
    """The sum of the analysis times in an ngspice log.

    ngspice restarts the count at each reset, so a deck prints 'rusage' after
    every analysis and the times add up.
    """
    lines = [line for line in text.splitlines() if line.strip().startswith(LABEL)]
    if not lines:
        raise UsageError(f"no '{LABEL}' in the log: add 'rusage' after each analysis")
    total = 0.0
    for line in lines:
        match = LINE.fullmatch(line)
        if not match:
            raise UsageError(f"unreadable line: {line.strip()}")
        total += float(match[1])
    return total
