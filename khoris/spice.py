# -----------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# -----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open input file|no such command|undefined parameter|"
                   r"too (few|many) parameters for subcircuit", re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+)\s*=\s*failed", re.I | re.M)
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed, or a figure that it did not give."""


# ---- Corner ------------------------------------------------------------------

def corner():
    """The corner that signoff gives a command bench, from its environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
    return {
        "name": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
    }


# ---- Runs --------------------------------------------------------------------

def prepare(folder):
    """Run folder with an ngspice start-up file: one thread and the kit's compiled models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = [OSDI / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise SimulationError(f"compiled models missing: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def process_cpu_seconds():
    """This process and every finished child, ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_retried(deck, folder, name, first, second, sign, minutes=30):
    """Run deck(first), and once more as deck(second) when the failed run's
    log holds sign (any case). Every other error raises as it is."""
    try:
        return run(deck(first), folder, name, minutes)
    except SimulationError:
        log = Path(folder) / f"{name}.log"
        if not log.is_file() or sign.lower() not in log.read_text(errors="replace").lower():
            raise
    return run(deck(second), folder, name, minutes)


def run(deck, folder, name, minutes=30):
    """Run one deck in its own folder and return the log text. Any error raises."""
    return run_timed(deck, folder, name, minutes)[0]


def run_timed(deck, folder, name, minutes=30):
    """Run one deck in its own folder and return the log text and the CPU
    seconds of that ngspice process alone, so that runs side by side in
    threads each get their own. Any error raises."""
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        waited = 0.0
        while True:
            pid, status, usage = os.wait4(child.pid, os.WNOHANG)
            if pid:
                break
            if waited > minutes * 60:
                child.kill()
                os.wait4(child.pid, 0)
                raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
            time.sleep(0.2)
            waited += 0.2
        child.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if child.returncode != 0 or ERROR.search(text):
        line = ERROR.search(text)
        raise SimulationError(f"{name}: ngspice failed ({line[0].strip() if line else f'exit {child.returncode}'}); see {log}")
    return text, usage.ru_utime + usage.ru_stime


def values(text, names):
    """The last printed value of each name. A failed or absent measure raises."""
    failed = {next(filter(None, match.groups())).lower() for match in FAILED.finditer(text)}
    found = {}
    for match in VALUE.finditer(text):
        found[match[1].lower()] = float(match[2])
    result = {}
    for name in names:
        key = name.lower()
        if key in failed or key not in found or not math.isfinite(found[key]):
            raise SimulationError(f"measure {name} failed or was not printed")
        result[name] = found[key]
    return result


def cpu_seconds(text):
    """The analysis time that ngspice reports with 'rusage'."""
    match = re.search(rf"Total analysis time \(seconds\)\s*=\s*({NUMBER})", text)
    if not match:
        raise SimulationError("no 'Total analysis time' in the log: add 'rusage all' to the control block")
    return float(match[1])
