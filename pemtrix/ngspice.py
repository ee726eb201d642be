"""Running ngspice from the command benches, and reading what it prints."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FATAL = re.compile(r"(?i)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt|unknown model|"
                   r"mismatched xspice/co-simulator|sdf error")
# d_cosim prints this where ngspice rejects a step after Icarus has run past it; Icarus cannot go back, so
# an input seen there counts at the later time. The mixed view's comparison with the transistor view
# covers it.
SHIM_REVERSAL = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)")


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """The model header and cell netlist that signoff hands a command bench."""
    found = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{key} is not set to a file; run this bench through signoff")
        found.append(Path(path))
    return found


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/run"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name, minutes=20):
    """Run one deck in batch mode and return its output. Any error in the log raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    bad = fatal_lines(text)
    if bad:
        raise SimulationError(f"{name}: {bad[0]}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(text)]
    if failed:
        raise SimulationError(f"{name}: measure {failed[0]} failed")
    return text


def fatal_lines(text):
    """Lines of a log that void a run."""
    return [line.strip() for line in text.splitlines() if FATAL.search(SHIM_REVERSAL.sub("", line))]


def values(text):
    """Every `name = number` line; a later value of a name replaces an earlier one."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def require(found, names, what="run"):
    """The values of names, in order; a missing or non-finite one raises."""
    out = []
    for name in names:
        value = found.get(name.lower())
        if value is None or not math.isfinite(value):
            raise SimulationError(f"{what}: no value for {name}")
        out.append(value)
    return out


def report(figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(name, main):
    """Run a bench's main, turning a failed simulation or measurement into a non-zero exit.

    The bench then prints the CPU time of the simulations that it ran, for the table of run times.
    """
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    report({"cpu_seconds": used.ru_utime + used.ru_stime})
