# ------------------------------------------------------------------
# ngspice.py: batch ngspice runs for the command benches
# ------------------------------------------------------------------

import os
import re
import resource
import subprocess
import threading
from pathlib import Path

import numpy as np

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"interrupted due to error|Unable to open input file|no such vector|"
                    r"could not find a valid modelname|unknown subckt|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    pass


# CPU seconds of one core of the ngspice runs, summed by run name
CPU_SECONDS = {}
GUARD = threading.Lock()


# ---------------------------------------------------------------- context

def context():
    """Header, netlist, folder and corner that signoff hands to a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run the bench through 'signoff sim'")
    return {
        "header":  Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder":  Path(os.environ["SIGNOFF_DIR"]),
        "corner":  os.environ.get("SIGNOFF_CORNER", ""),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd":     float(os.environ.get("SIGNOFF_VDD", "nan")),
        "temp":    float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "root":    Path.cwd(),
    }


def extracted(netlist, cell):
    """1 when the netlist gives cell as signoff's Magic extraction, 0 when as a schematic."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?m)^\.subckt\s+{re.escape(cell)}\s", text)
    if not found:
        raise SimulationError(f"{netlist} holds no subcircuit {cell}")
    before = text[:found.start()].rstrip().rsplit("\n", 1)[-1]
    return int(bool(re.match(rf"\*\s*{re.escape(cell)}, extracted by Magic", before)))


def write_init(folder):
    """The .spiceinit that signoff's runs start with, for runs outside signoff. Without
    ng_nomodcheck the ss models stop ngspice on a negative Pclm in the prescaler's long start-up
    device."""
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                             "set numdgt=10\nset ngbehavior=hsa\n")


# ---------------------------------------------------------------- runs

def run(deck, folder, name):
    """Run one deck in batch mode and return its log. Any error line or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # Runs may go side by side in threads, so each one's CPU is read from its own wait
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with GUARD:
        CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    bad = ERRORS.search(log)
    if process.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {process.returncode}"
        raise SimulationError(f"ngspice run {name} failed ({reason}); see {folder / (name + '.log')}")
    return log


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_minutes(prefix=""):
    """CPU minutes of the runs whose names start with prefix."""
    return sum(seconds for name, seconds in CPU_SECONDS.items() if name.startswith(prefix)) / 60


def deck(lines, control):
    """A deck from its circuit lines and the lines of its .control block."""
    # 1e15 ohm from every node to ground draws 2 fA at most, and lets the operating point converge
    # with the drawn prescaler at fast, where gmin and source stepping otherwise failed
    body = list(lines) + [".option rshunt=1e15",
                          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                          *control, "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no data in {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    names = lines[0].split()
    if len(lines) < 2:
        raise SimulationError(f"{path}: names but no data")
    try:
        values = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if values.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {values.shape[1]} columns")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: a value is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def measures(log):
    """Values that .meas or print wrote as 'name = number'. A failed measure is left out."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", log):
        found[name.lower()] = float(value)
    return found


def report(name, value, digits=4):
    """Print one figure for signoff."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)
