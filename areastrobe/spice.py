"""ngspice runs for the project's benches and sizing scripts."""

import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "areastrobe.limits.toml"

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such vector|Undefined parameter|Too (few|many) parameters|"
                    r"operating point could not be simulated|Transient op failed")


OPERATING_POINT_FAILED = re.compile(r"(?i)operating point could not be simulated|Transient op failed")


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    """The run stopped because no operating point was found."""


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header_for(name):
    """Models, temperature and parameters of one corner, for runs made outside signoff."""
    corner = corners()[name]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {root}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def header_text():
    """The header of this run: signoff's where it gives one, else the corner named by AREASTROBE_CORNER."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return header_for(os.environ.get("AREASTROBE_CORNER", "tt"))


def corner_value(text, name):
    """A number set by '.param name=value' or '.temp value' in a header."""
    pattern = r"(?im)^\.temp\s+(\S+)" if name == "temp" else rf"(?im)^\.param\s+{name}\s*=\s*(\S+)"
    found = re.findall(pattern, text)
    if not found:
        raise SimulationError(f"the header sets no {name}")
    return float(found[-1])


def init_file(folder):
    """The start-up file that loads the kit's compiled models, one thread a run."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {root}/asap7/models/osdi/bsimcmg.osdi", ""])
    # Benches run several decks at once in one folder, and a reader must never see a half-written file.
    temporary = Path(folder) / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(text)
    os.replace(temporary, Path(folder) / ".spiceinit")


CPU_SECONDS = {}


# Every run yields to a run that passes niceness=0. A sign-off run starts many benches at once, and the
# longest single decks (the loop bench's main runs and the search bench's runs) would otherwise take a
# share of one core and set the length of the whole run.
BACKGROUND = 5


def run(deck, folder, name, timeout=3600, niceness=BACKGROUND):
    """Run a deck in folder and return its log. Any error, or a run that stops short, raises.
    The CPU time of every run of a deck is added up in CPU_SECONDS under its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init_file(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    stopped = threading.Event()

    def stop():
        stopped.set()
        process.kill()

    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["nice", "-n", str(niceness), "ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, stop)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if stopped.is_set():
        raise SimulationError(f"{name}: ngspice had not finished after {timeout} s")
    CPU_SECONDS[str(path)] = CPU_SECONDS.get(str(path), 0.0) + usage.ru_utime + usage.ru_stime
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if any(OPERATING_POINT_FAILED.search(line) for line in bad):
        raise OperatingPointError(f"{name}: no operating point ({bad[0]}); see {folder}/{name}.log")
    if process.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0] if bad else f'exit {process.returncode}'}); see {folder}/{name}.log")
    return log


def run_loose(make, folder, name, tolerances, **options):
    """Run the deck that make(tolerances) writes. A run whose time step collapses under those
    tolerances is run again with ngspice's own; any other failure raises."""
    try:
        return run(make(tolerances), folder, name, **options)
    except OperatingPointError:
        raise
    except SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"{name}: time step too small with {tolerances}, run again without them", file=sys.stderr)
        return run(make(""), folder, name, **options)


def measures(log, names):
    """The values of .meas lines. A measure that failed or is absent raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match or re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{name}\b.*failed", log):
            raise SimulationError(f"the measure {name} found nothing")
        found[name] = float(match[1])
    return found


class Vectors(dict):
    """Vectors by name; a name that the run did not save raises."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path

    def __missing__(self, name):
        raise SimulationError(f"{self.path} holds no vector {name}")


def read_raw(path):
    """The vectors of a binary ngspice raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary ngspice raw file")
    head = data[:marker].decode(errors="replace")
    points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
    names = [line.split()[1].lower() for line in head.split("Variables:\n", 1)[1].strip().split("\n")[:count]]
    if "complex" in re.search(r"Flags:\s*(.*)", head)[1].lower():
        raise SimulationError(f"{path} holds complex data, which no bench here reads")
    body = data[marker + 8:]
    values = np.frombuffer(body[: len(body) // 8 * 8], dtype=np.float64)
    if values.size < points * count:
        raise SimulationError(f"{path} is cut short")
    values = values[: points * count].reshape(points, count)
    return Vectors(path, {name: values[:, index] for index, name in enumerate(names)})


KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"


def kit_cell(name):
    """One kit cell's subcircuit from the kit's extracted netlist, in the form ngspice's compiled models take."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = Path(root, KIT_NETLIST).read_text(errors="replace")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not match:
        raise SimulationError(f"the kit has no cell {name}")
    lines = []
    for line in match[0].split("\n"):
        if re.match(r"(?i)^m\S*\s", line):
            line = "N" + re.sub(r"(?i)\s+w=\S+", "", line)
        lines.append(line)
    # PM_ helper subcircuits that the cell calls
    helpers = re.findall(r"(?im)^x\S*\s.*\n(?:\+.*\n)*", match[0])
    called = {re.split(r"\s+", re.sub(r"\n\+", " ", helper).strip())[-1] for helper in helpers}
    parts = [re.search(rf"(?ims)^\.subckt\s+{re.escape(part)}\s.*?^\.ends", text)[0] for part in sorted(called)]
    return "\n".join(parts + ["\n".join(lines)]) + "\n"


def netlist_text(cells, kit=()):
    """The cells under test: signoff's netlist where it gives one, else the project's circuit files and kit cells."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    parts = [(ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells]
    parts += [kit_cell(name) for name in kit]
    return "\n".join(parts)


def work_folder(name):
    """Where a bench writes its decks: signoff's run folder, or build/NAME for a run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder
