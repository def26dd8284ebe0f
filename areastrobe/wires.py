"""Margins of every row with the line's and the multiplexer's wire loads at twice their value."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "areastrobe.toml"
LIMITS = ROOT / "signoff" / "areastrobe.limits.toml"
PENDING = ROOT / "signoff" / "pending"
REPORT = ROOT / "doc" / "wire_loads.md"
CORNERS = ("tt", "ss", "ff")
# every bench that sees the line's or the multiplexer's nets, in the order of the report
BENCHES = ("line", "ripple", "loop", "output", "dcc", "timing", "model")
# mismatch is drawn at the typical corner only
TT_ONLY = ("mismatch",)
# A run is recorded only if none of these paths differs from its commit.
DESIGN = ("circuits", "benches", "model", "rtl", "areastrobe", "signoff/areastrobe.toml", ":!areastrobe/wires.py")
# printed figures that no row judges but the report shows, with their meaning
FIGURES = {
    "line": {"kdl_ps_per_mv": "Span slope against vctrl at the lock band (ps/mV)",
             "lock_band": "Line's lock band at vd = 0",
             "power_mw": "Line, bias and DDA power at the lock band (mW)"},
    "loop": {"band": "Band of the closed-loop run",
             "lock_err_ps": "Worst span error over the held cycles (ps)",
             "spe_run_ps": "Mean span error of the run over the held cycles (ps)"},
    "model": {"gain_g": "Loop gain G a cycle at 1.6 GHz"},
}
COLUMNS = ("run", "bench", "corner", "wire_scale", "commit", "clean", "command", "status", "kind", "name", "value",
           "unit", "netlist")
SIGNOFF_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class WireError(RuntimeError):
    pass


# ROWS

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


def rows(config=CONFIG, limits=LIMITS):
    """Every [[spec]] row of the locked limits and of the project's configuration."""
    found = []
    for path in (limits, config):
        for entry in tomllib.loads(Path(path).read_text()).get("spec", []):
            try:
                found.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"),
                                 entry.get("max"), bool(entry.get("stretch", False)),
                                 tuple(entry.get("corners", CORNERS))))
            except KeyError as error:
                raise WireError(f"{path}: a row without {error}") from error
    names = [row.name for row in found]
    if len(names) != len(set(names)):
        raise WireError("a row is named twice")
    return found


def configured_benches(config=CONFIG):
    return [entry["name"] for entry in tomllib.loads(Path(config).read_text()).get("bench", [])]


def margin(row, value):
    """How far value lies inside the row's limits, in the row's unit, negative outside. A lone max met
    only by a negative figure is not met, as signoff judges it."""
    if value is None or not math.isfinite(value):
        return None
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
        if row.low is None and value < 0:
            sides.append(value)
    if not sides:
        raise WireError(f"row {row.name} has no limit")
    return min(sides)


def worst(margins):
    """(corner, margin) of the least margin over corner: margin; a missing figure counts as the worst."""
    if not margins:
        raise WireError("no corner to judge")
    missing = [corner for corner, value in margins.items() if value is None]
    if missing:
        return missing[0], None
    corner = min(margins, key=lambda name: margins[name])
    return corner, margins[corner]


def pending_keys(path=PENDING):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


# RUN RECORDS

def design_state():
    """The commit and whether the design's paths match it."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN], cwd=ROOT, capture_output=True,
                             text=True, check=True)
    return commit.stdout.strip(), not changes.stdout.strip()


def same_design(first, second):
    """Whether two commits hold the same design paths, so that runs on either compare."""
    result = subprocess.run(["git", "diff", "--quiet", first, second, "--", *DESIGN], cwd=ROOT)
    if result.returncode not in (0, 1):
        raise WireError(f"git could not compare {first[:7]} and {second[:7]}")
    return result.returncode == 0


def begin(record, bench, corner, scale, command):
    """Write the record of a run about to start, under a name that marks it unfinished."""
    commit, clean = design_state()
    entry = {"bench": bench, "corner": corner, "wire_scale": float(scale), "command": command, "commit": commit,
             "clean": clean, "started": datetime.now(timezone.utc).isoformat(timespec="seconds")}
    path = Path(record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_name(path.name + ".part").write_text(json.dumps(entry, indent=1) + "\n")


def end(record, status):
    """Complete the record of a run with its exit status; the run's figures are judged later."""
    path = Path(record)
    part = path.with_name(path.name + ".part")
    entry = read_record(part)
    entry["status"] = int(status)
    entry["finished"] = datetime.now(timezone.utc).isoformat(timespec="seconds")
    path.write_text(json.dumps(entry, indent=1) + "\n")
    part.unlink()


def read_record(path):
    try:
        entry = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise WireError(f"{path}: no readable run record ({error})") from error
    for key in ("bench", "corner", "wire_scale", "command", "commit", "clean"):
        if key not in entry:
            raise WireError(f"{path}: the run record has no {key}")
    return entry


def run_name(bench, corner, scale):
    return f"{bench}-{corner}-{float(scale):g}x"


def signoff_values(path, corner, scale):
    """Rows of signoff's values.csv for one run, as (row, value text, unit, netlist)."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise WireError(f"{path}: {error}") from error
    if not table or table[0] != SIGNOFF_COLUMNS:
        raise WireError(f"{path}: not signoff's values table")
    found = []
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(SIGNOFF_COLUMNS):
            raise WireError(f"{path}:{number}: garbled line")
        row, where, value, unit, netlist = line
        words = where.split()
        if len(words) != 2 or words[0] != corner or not words[1].startswith("wire_scale="):
            raise WireError(f"{path}:{number}: '{where}' is not {corner} at a set wire_scale")
        try:
            at = float(words[1].split("=", 1)[1])
        except ValueError as error:
            raise WireError(f"{path}:{number}: '{where}' has no number for wire_scale") from error
        if at != float(scale):
            raise WireError(f"{path}:{number}: wire_scale {at:g}, the run record says {float(scale):g}")
        if not NUMBER.match(value):
            raise WireError(f"{path}:{number}: '{value}' is not a number")
        found.append((row, value, unit, netlist))
    return found


def printed_figures(path):
    """Every 'name = number' line that a bench printed."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise WireError(f"{path}: {error}") from error
    return {match[1]: match[2] for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", text) if NUMBER.match(match[2])}


def collect(folder):
    """One table of every run recorded in folder: signoff's rows and the figures of FIGURES, with each
    run's record. Writes folder/values.csv and returns its path."""
    folder = Path(folder)
    records = sorted(folder.glob("*.json"))
    if not records:
        raise WireError(f"{folder}: no run records")
    lines = []
    for record in records:
        entry = read_record(record)
        bench, corner, scale = entry["bench"], entry["corner"], entry["wire_scale"]
        spec = record.with_suffix("") / "spec"
        logs = list((spec / bench).glob("*/command.log"))
        if len(logs) != 1:
            raise WireError(f"{spec / bench}: {len(logs)} bench logs, not one")
        figures = printed_figures(logs[0])
        common = {"run": run_name(bench, corner, scale), "bench": bench, "corner": corner, "wire_scale": f"{scale:g}",
                  "commit": entry["commit"], "clean": int(bool(entry["clean"])), "command": entry["command"],
                  "status": entry.get("status", "")}
        for row, value, unit, netlist in signoff_values(spec / "values.csv", corner, scale):
            lines.append(common | {"kind": "row", "name": row, "value": value, "unit": unit, "netlist": netlist})
        for name in [*FIGURES.get(bench, {}), "cpu_s"]:
            if name in figures:
                lines.append(common | {"kind": "figure", "name": name, "value": figures[name], "unit": "",
                                       "netlist": ""})
    path = folder / "values.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(lines)
    return path



def collect_signoff(spec, commit, command, out, config=CONFIG, limits=LIMITS):
    """One table at wire_scale 1 from a whole sign-off run: its spec folder holds values.csv, with one line
    a row and corner, and each bench's command.log under BENCH/CORNER. Every row of a bench that sees the
    line's or the multiplexer's nets is kept, with the run named by bench and corner; commit and command
    are those of the sign-off run, which records no exit status for a bench. Writes out and returns it."""
    spec = Path(spec)
    benches = {row.name: row.bench for row in rows(config, limits)}
    try:
        with open(spec / "values.csv", newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise WireError(f"{spec / 'values.csv'}: {error}") from error
    if not table or table[0] != SIGNOFF_COLUMNS:
        raise WireError(f"{spec / 'values.csv'}: not signoff's values table")
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise WireError(f"'{commit}' is not a commit")
    lines, runs = [], set()
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(SIGNOFF_COLUMNS):
            raise WireError(f"{spec / 'values.csv'}:{number}: garbled line")
        name, where, value, unit, netlist = line
        if name not in benches:
            raise WireError(f"{spec / 'values.csv'}:{number}: no row {name} in the configuration")
        if where not in CORNERS:
            raise WireError(f"{spec / 'values.csv'}:{number}: '{where}' is not one corner of a sign-off run")
        if not NUMBER.match(value):
            raise WireError(f"{spec / 'values.csv'}:{number}: '{value}' is not a number")
        bench = benches[name]
        if bench not in BENCHES + TT_ONLY:
            continue
        runs.add((bench, where))
        lines.append({"run": run_name(bench, where, 1), "bench": bench, "corner": where, "wire_scale": "1",
                      "commit": commit, "clean": 1, "command": command, "status": "", "kind": "row",
                      "name": name, "value": value, "unit": unit, "netlist": netlist})
    if not lines:
        raise WireError(f"{spec / 'values.csv'}: no row of a bench on the line's or multiplexer's nets")
    for bench, corner in sorted(runs):
        log = spec / bench / corner / "command.log"
        if not log.is_file():
            raise WireError(f"{log}: no bench log")
        figures = printed_figures(log)
        for name in [*FIGURES.get(bench, {}), "cpu_s"]:
            if name in figures:
                lines.append({"run": run_name(bench, corner, 1), "bench": bench, "corner": corner,
                              "wire_scale": "1", "commit": commit, "clean": 1, "command": command, "status": "",
                              "kind": "figure", "name": name, "value": figures[name], "unit": "", "netlist": ""})
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(lines)
    return path


# REPORT

class Values:
    """The collected table of one wire scale, by run."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with open(self.path, newline="") as handle:
                reader = csv.DictReader(handle)
                if tuple(reader.fieldnames or ()) != COLUMNS:
                    raise WireError(f"{path}: not a collected wire table")
                self.lines = list(reader)
        except OSError as error:
            raise WireError(f"{path}: {error}") from error
        if not self.lines:
            raise WireError(f"{path}: no figures")
        for number, line in enumerate(self.lines, 2):
            if None in line.values() or not NUMBER.match(line["value"] or ""):
                raise WireError(f"{path}:{number}: garbled line")
        self.runs = {}
        for line in self.lines:
            run = {key: line[key] for key in ("run", "bench", "corner", "wire_scale", "commit", "clean", "command",
                                              "status")}
            if self.runs.setdefault(line["run"], run) != run:
                raise WireError(f"{path}: run {line['run']} is recorded twice with different records")
        scales = {run["wire_scale"] for run in self.runs.values()}
        if len(scales) != 1:
            raise WireError(f"{path}: wire scales {sorted(scales)} in one table")
        self.scale = float(scales.pop())

    def find(self, kind, bench, corner, name):
        """(value, run, netlist) of one figure, or None if no run gave it."""
        found = [line for line in self.lines if line["kind"] == kind and line["bench"] == bench
                 and line["corner"] == corner and line["name"] == name]
        if len(found) > 1:
            raise WireError(f"{self.path}: {name} at {corner} is given {len(found)} times")
        if not found:
            return None
        return float(found[0]["value"]), found[0]["run"], found[0]["netlist"]

    def has_run(self, bench, corner):
        return any(run["bench"] == bench and run["corner"] == corner for run in self.runs.values())


@dataclass
class Judged:
    row: Row
    corners: tuple
    values: dict        # (corner, scale) -> (value, run, netlist) or None
    margins: dict       # scale -> {corner: margin}
    built: bool

    def passes(self, scale):
        return all(value is not None and value >= 0 for value in self.margins[scale].values())


def judge(row, tables, built):
    """The row's figures at every corner that ran, and its margins at the corners where it is judged."""
    corners = ("tt",) if row.bench in TT_ONLY else tuple(corner for corner in CORNERS if corner in row.corners)
    values, margins = {}, {}
    for scale, table in tables.items():
        margins[scale] = {}
        for corner in CORNERS:
            found = table.find("row", row.bench, corner, row.name) if built else None
            if found is None and corner not in corners:
                continue
            values[(corner, scale)] = found
            if corner in corners:
                margins[scale][corner] = margin(row, found[0]) if found else None
    return Judged(row, corners, values, margins, built)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.high is not None:
        text = f"≤ {row.high:g}{unit}"
    else:
        text = f"≥ {row.low:g}{unit}"
    return text + (" (stretch)" if row.stretch else "")


def number(value):
    return "—" if value is None else f"{value:.4g}"


def margin_text(corner, value, unit):
    if value is None:
        return f"no figure ({corner})"
    return f"{value:+.3g}{' ' + unit if unit else ''} ({corner})"


def verdict(judged):
    if not judged.built:
        return "not built"
    if judged.row.stretch:
        return "met" if judged.passes(2.0) else "stretch missed"
    if not judged.passes(1.0):
        return "open at 1x"
    return "met" if judged.passes(2.0) else "**fails**"


def report(baseline, doubled, out=None, pending=None, config=None, limits=None):
    """Write the report from the collected 1x and 2x tables. Returns the problems that make it incomplete:
    a missing figure, a run not recorded on one clean commit, a failure with no pending row."""
    out, pending = out or REPORT, pending or PENDING
    config, limits = config or CONFIG, limits or LIMITS
    tables = {1.0: Values(baseline), 2.0: Values(doubled)}
    for scale, table in tables.items():
        if table.scale != scale:
            raise WireError(f"{table.path}: wire_scale {table.scale:g}, expected {scale:g}")
    runs = {name: run for table in tables.values() for name, run in table.runs.items()}
    problems = []
    commits = sorted({run["commit"] for run in runs.values()})
    differing = [commit for commit in commits[1:] if not same_design(commits[0], commit)]
    if differing:
        problems.append(f"the runs come from commits with different designs: "
                        f"{', '.join(commit[:7] for commit in [commits[0], *differing])}")
    unclean = sorted(name for name, run in runs.items() if run["clean"] != "1")
    if unclean:
        problems.append(f"runs with uncommitted design changes: {', '.join(unclean)}")

    built = set(configured_benches(config))
    keys = pending_keys(pending)
    selected = [row for row in rows(config, limits) if row.bench in BENCHES + TT_ONLY]
    judged = [judge(row, tables, row.bench in built) for row in selected]
    judged.sort(key=lambda item: (BENCHES + TT_ONLY).index(item.row.bench))
    breaks = []
    for item in judged:
        state = verdict(item)
        if state == "not built":
            if f"areastrobe:spec:{item.row.name}" not in keys:
                problems.append(f"{item.row.name}: its bench {item.row.bench} is not built and the row is not pending")
            continue
        for (corner, scale), found in item.values.items():
            if found is None and corner in item.corners:
                problems.append(f"{item.row.name}: no figure at {corner}, wire_scale {scale:g}")
        if state == "**fails**":
            breaks.append(item)
            if f"wire-load-{item.row.name}" not in keys:
                problems.append(f"{item.row.name} fails at 2x and signoff/pending has no wire-load-{item.row.name}")
        if state == "open at 1x" and f"areastrobe:spec:{item.row.name}" not in keys:
            problems.append(f"{item.row.name} fails at 1x and is not on signoff/pending")
    for bench in BENCHES + TT_ONLY:
        if bench not in built:
            continue
        for corner in ("tt",) if bench in TT_ONLY else CORNERS:
            for scale, table in tables.items():
                if not table.has_run(bench, corner):
                    problems.append(f"no {bench} run at {corner}, wire_scale {scale:g}")

    text = render(judged, breaks, tables, runs, keys, built)
    Path(out).write_text(text)
    return problems


def render(judged, breaks, tables, runs, keys, built):
    netlists = sorted({line["netlist"] for table in tables.values() for line in table.lines if line["kind"] == "row"})
    sources = " and ".join(f"`{shown(table.path)}`" for table in tables.values())
    commits = sorted({run["commit"][:7] for run in runs.values()})
    on_commits = (f"commit {commits[0]}" if len(commits) == 1 else
                  f"commits {', '.join(commits[:-1])} and {commits[-1]}, whose circuits, benches and configuration are the same")
    lines = [
        "# Wire loads at twice their value",
        "",
        f"This file is generated by `make wire-report` (`areastrobe/wires.py`) from {sources}, which `make wires` "
        "(or `collect-signoff`, for a whole sign-off run) collects from the runs in the last table. Edit the generator, "
        "not this file.",
        "",
        "Every wire capacitor on the line's and the multiplexer's nets is `{0.15f*wire_scale}`: the taps, the cells' "
        "internal nets, and the multiplexer's group, select, decoder and output nets. Each bench that sees those nets "
        f"ran at tt, ss and ff (the mismatch bench at tt) with wire_scale at 1, in {source_text(tables[1.0])}, and at 2, "
        f"in {source_text(tables[2.0])}, on {on_commits}. Every figure comes from the {' and '.join(netlists)} netlist, as signoff reports it; "
        "no layout is drawn yet. A margin is the distance inside the row's limit in the row's unit, negative where "
        "the row is missed, and the worst margin is taken over the corners at which the row is judged. A figure in "
        "parentheses is from a corner at which its row is not judged.",
        "",
        "## Margins",
        "",
        "Each figure of a row comes from the run named in its last column, at the corner and scale of its column.",
        "",
        "| Row | Limit | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x | Worst margin 1x | Worst margin 2x | At 2x | Runs |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in judged:
        row = item.row
        if not item.built:
            cells = ["not run"] * 6
            worst_cells = ["—", "—"]
            runs_text = f"no `{row.bench}` bench in signoff/areastrobe.toml"
        else:
            cells = []
            for corner in CORNERS:
                for scale in (1.0, 2.0):
                    found = item.values.get((corner, scale))
                    if corner not in item.corners:
                        cells.append(f"({number(found[0])})" if found else "—")
                    else:
                        cells.append(number(found[0]) if found else "no figure")
            worst_cells = [margin_text(*worst(item.margins[scale]), row.unit) for scale in (1.0, 2.0)]
            corners = "/".join(item.corners)
            runs_text = f"`{row.bench}-{corners}-1x`, `{row.bench}-{corners}-2x`"
        lines.append(f"| {row.name} | {limit_text(row)} | " + " | ".join(cells) + " | "
                     + " | ".join(worst_cells) + f" | {verdict(item)} | {runs_text} |")
    lines += ["", "## What the doubling breaks", ""]
    if breaks:
        for item in breaks:
            corner, value = worst(item.margins[2.0])
            found = item.values[(corner, 2.0)]
            before = item.values[(corner, 1.0)]
            figure = "no figure" if found is None else f"{found[0]:g} {item.row.unit}".strip()
            listed = (f"listed on signoff/pending as `wire-load-{item.row.name}`"
                      if f"wire-load-{item.row.name}" in keys else "not yet on signoff/pending")
            lines.append(f"- {item.row.name} at {corner}: {figure} at 2x against {limit_text(item.row)}, "
                         f"{number(before[0] if before else None)} at 1x (run `{run_name(item.row.bench, corner, 2)}`), "
                         f"{listed}.")
    else:
        lines.append("No row that is met at 1x is missed at 2x.")
    still_open = [item.row.name for item in judged if item.built and verdict(item) == "open at 1x"]
    missed = [item.row.name for item in judged if item.built and verdict(item) == "stretch missed"]
    if still_open:
        lines.append("")
        lines.append(f"Rows already missed at 1x, and open on signoff/pending before the doubling: "
                     f"{', '.join(still_open)}.")
    if missed:
        lines.append("")
        lines.append(f"Stretch rows missed at one scale or both: {', '.join(missed)}.")
    absent = [item.row.name for item in judged if not item.built]
    if absent:
        lines.append("")
        lines.append(f"Not run, because their bench is not built yet: {', '.join(absent)}. `make wires` runs the "
                     "mismatch bench at tt once signoff/areastrobe.toml lists it.")

    lines += ["", "## Other figures", "",
              "Printed by the benches and judged by no row.", "",
              "| Figure | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x | Runs |", "|---|---|---|---|---|---|---|---|"]
    for bench, figures in FIGURES.items():
        if bench not in built:
            continue
        for name, meaning in figures.items():
            cells = []
            for corner in CORNERS:
                for scale in (1.0, 2.0):
                    found = tables[scale].find("figure", bench, corner, name)
                    cells.append(number(found[0]) if found else "no figure")
            lines.append(f"| {meaning}, {bench}.{name} | " + " | ".join(cells)
                         + f" | `{bench}-tt/ss/ff-1x`, `{bench}-tt/ss/ff-2x` |")

    lines += ["", "## Runs", "",
              "Exit is the run's exit status: a `signoff sim` ends with 1 when a row at its corner is missed, and a "
              "whole sign-off run records none for a bench. CPU s is what the bench printed.", "",
              "| Run | Commit | Netlist | Command | Exit | CPU s |", "|---|---|---|---|---|---|"]
    total = 0.0
    for name in sorted(runs, key=lambda key: run_order(runs[key])):
        run = runs[name]
        table = tables[float(run["wire_scale"])]
        netlist = sorted({line["netlist"] for line in table.lines if line["run"] == name and line["kind"] == "row"})
        cpu = table.find("figure", run["bench"], run["corner"], "cpu_s")
        total += cpu[0] if cpu else 0.0
        lines.append(f"| {name} | {run['commit'][:7]} | {', '.join(netlist) or '—'} | `{run['command']}` | "
                     f"{run['status'] or 'not recorded'} | {number(cpu[0]) if cpu else 'not printed'} |")
    lines += ["", f"The runs printed {total:.0f} CPU seconds in all.", ""]
    return "\n".join(lines)


def source_text(table):
    """How the runs of one table were made: one signoff sim a bench and corner, or one whole sign-off run."""
    commands = sorted({run["command"] for run in table.runs.values()})
    if all(re.search(r"\bsignoff sim\b", command) for command in commands):
        return "one `signoff sim` a bench and corner (`make wires`)"
    if len(commands) == 1:
        return f"one whole sign-off run, `{commands[0]}`"
    return "the runs listed last"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_order(run):
    bench = run["bench"]
    order = (BENCHES + TT_ONLY).index(bench) if bench in BENCHES + TT_ONLY else len(BENCHES + TT_ONLY)
    return float(run["wire_scale"]), order, CORNERS.index(run["corner"]) if run["corner"] in CORNERS else 9


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m areastrobe.wires")
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("begin", help="record a run about to start")
    start.add_argument("record")
    start.add_argument("bench")
    start.add_argument("corner")
    start.add_argument("scale", type=float)
    start.add_argument("run_command")
    finish = commands.add_parser("end", help="complete a run's record with its exit status")
    finish.add_argument("record")
    finish.add_argument("status", type=int)
    gather = commands.add_parser("collect", help="one table of the runs recorded in a folder")
    gather.add_argument("folder")
    whole = commands.add_parser("collect-signoff", help="the 1x table from a whole sign-off run's spec folder")
    whole.add_argument("spec")
    whole.add_argument("commit")
    whole.add_argument("command_text")
    whole.add_argument("out")
    write = commands.add_parser("report", help="write the report from the 1x and 2x tables")
    write.add_argument("baseline")
    write.add_argument("doubled")
    write.add_argument("--out")
    options = parser.parse_args(arguments)
    try:
        if options.command == "begin":
            begin(options.record, options.bench, options.corner, options.scale, options.run_command)
        elif options.command == "end":
            end(options.record, options.status)
        elif options.command == "collect":
            print(collect(options.folder))
        elif options.command == "collect-signoff":
            print(collect_signoff(options.spec, options.commit, options.command_text, options.out))
        else:
            problems = report(options.baseline, options.doubled, options.out)
            print(f"wrote {options.out or REPORT}")
            if problems:
                for problem in problems:
                    print(f"wire report: {problem}", file=sys.stderr)
                return 1
    except WireError as error:
        print(f"wire report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
