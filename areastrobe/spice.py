"""ngspice runs for the project's benches and sizing scripts."""

import fcntl
import hashlib
import os
import re
import shutil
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
# small share of one core among some thirty others and set the length of the whole run.
# At 12 a run weighs about a fifteenth of one at 0 in the kernel's share of the cores.
BACKGROUND = 12


# SHARED RUNS
# Within one sign-off run several benches run the same decks: the model's block runs at a corner come from
# the model, loop and mismatch benches, and the detector path's seeds at tt from the loop and mismatch
# benches. Inside signoff each deck's log and the files that its write lines name are kept in the sign-off
# run's own output folder, under a key of the deck less its comment lines and the subcircuits that it does
# not call, its name, the start-up file and every file that it includes, and a deck with the same key is
# run once: a second bench that asks for it waits for the first and takes copies. signoff empties that
# folder at the start of every run, so nothing passes from one run to the next, and a run by hand shares
# nothing. Decks with d_cosim, whose logic lives in files that the deck does not name, are never shared.
SHARED = "shared_runs"
INCLUDE = re.compile(r'(?im)^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)')
WRITTEN = re.compile(r"(?im)^\s*(?:write|wrdata)\s+(\S+)")


def shared_folder():
    """The shared-run folder of the sign-off run that this bench runs in, or None outside signoff. A planted
    fault's run (signoff's faults/NAME/run) shares the whole run's folder, whose runs have ended by then, so
    that its decks that leave the faulted cell out are not run again."""
    here = os.environ.get("SIGNOFF_DIR")
    if not here:
        return None
    for parent in Path(here).resolve().parents:
        if parent.name == "spec":
            run = parent.parent
            if run.name == "run" and run.parent.parent.name == "faults":
                run = run.parent.parent.parent
            return run / SHARED
    return None


def used_netlist(text):
    """The deck less its comment lines and the subcircuits that no instance calls, directly or through
    another subcircuit: ngspice builds only what is called, and the benches hand every deck all the cells
    of their netlist."""
    joined = []
    for line in text.split("\n"):
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    top, subcircuits, current = [], {}, None
    for line in joined:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            current = subcircuits[words[1].lower()] = [line]
        elif head == ".ends" and current is not None:
            current.append(line)
            current = None
        else:
            (current if current is not None else top).append(line)

    def called(lines):
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1 and words[0][0] in "xX":
                yield words[-1].lower()

    used, waiting = set(), list(called(top))
    while waiting:
        name = waiting.pop()
        if name in subcircuits and name not in used:
            used.add(name)
            waiting += called(subcircuits[name])
    return "\n".join(top + [line for name in sorted(used) for line in subcircuits[name]])


def run_key(text, folder, name, init):
    """The key of a deck, or None where a file that it includes can't be read or it holds d_cosim."""
    if "d_cosim" in text:
        return None
    body = used_netlist(text)
    digest = hashlib.sha256()
    for part in (name, init, body):
        digest.update(part.encode())
        digest.update(b"\0")
    for included in INCLUDE.findall(text):
        path = Path(folder) / os.path.expandvars(included)
        try:
            digest.update(path.read_bytes())
        except OSError:
            return None
        digest.update(b"\0")
    return digest.hexdigest()


def run(deck, folder, name, timeout=3600, niceness=BACKGROUND):
    """Run a deck in folder and return its log. Any error, or a run that stops short, raises.
    The CPU time of every run of a deck is added up in CPU_SECONDS under its path; a deck that another
    bench of the same sign-off run has run already adds nothing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init_file(folder)
    path = folder / f"{name}.sp"
    text = deck if deck.endswith("\n") else deck + "\n"
    path.write_text(text)
    shared = shared_folder()
    key = shared and run_key(text, folder, name, (folder / ".spiceinit").read_text())
    if not key:
        return _run(path, folder, name, timeout, niceness)
    shared.mkdir(parents=True, exist_ok=True)
    kept = shared / key
    outputs = [f"{name}.log"] + WRITTEN.findall(text)
    with open(shared / f"{key}.lock", "w") as lock:
        # Only one bench runs a deck; the others wait here until it has kept its files. A run that ngspice
        # ended with an error is kept as well, since the same deck fails alike, and the error is raised
        # again from its log; a run stopped at its time-out is not kept.
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "done").exists():
            made, status, *written = (kept / "done").read_text().split("\n")
            for output in written:
                shutil.copyfile(kept / Path(output).name, folder / output)
            CPU_SECONDS[str(path)] = CPU_SECONDS.get(str(path), 0.0)
            return _checked(folder, name, int(status.split()[1]))
        returncode = _execute(path, folder, name, timeout, niceness)
        kept.mkdir(exist_ok=True)
        written = [output for output in outputs if (folder / output).is_file()]
        for output in written:
            shutil.copyfile(folder / output, kept / Path(output).name)
        # the run that made the files, ngspice's exit status, then the files
        (kept / "done").write_text("\n".join([str(folder), f"exit {returncode}", *written]))
        return _checked(folder, name, returncode)


def _run(path, folder, name, timeout, niceness):
    return _checked(folder, name, _execute(path, folder, name, timeout, niceness))


def _execute(path, folder, name, timeout, niceness):
    """Run ngspice on the deck and return its exit status; a run stopped at its time-out raises."""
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
    return process.returncode


def _checked(folder, name, returncode):
    """The log of a run, which must hold no error and come from a run that exited with 0."""
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if any(OPERATING_POINT_FAILED.search(line) for line in bad):
        raise OperatingPointError(f"{name}: no operating point ({bad[0]}); see {folder}/{name}.log")
    if returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0] if bad else f'exit {returncode}'}); see {folder}/{name}.log")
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
