#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# cpu.py    CPU time of a deck bench from its log
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khoris.usage import UsageError, analysis_seconds


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise UsageError("SIGNOFF_DIR unset: run the deck through signoff")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise UsageError(f"no log at {log}")
    print(f"cpu_s = {analysis_seconds(log.read_text()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except UsageError as error:
        print(f"cpu.py: {error}", file=sys.stderr)
        sys.exit(1)
