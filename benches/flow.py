"""The logic through the kit's stock OpenROAD flow (flow/run.sh), and its figures read from the flow's
own reports: router violations after detailed routing, and the worst setup and hold slack at the slow
and the fast corner (flow/corners.tcl, one corner at a time, with the final SDC and its 5 % derate). A
report that is missing or that does not read as expected stops the bench."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "asap7"
NICKNAME = "areastrobe"
VARIANT = "base"
CORNERS = ("slow", "fast")
SLACKS = tuple(f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def folders(work):
    tail = Path(PLATFORM) / NICKNAME / VARIANT
    return {name: Path(work) / name / tail for name in ("reports", "logs", "results")}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error


def route_violations(report_text, metrics_text):
    """Router violations after detailed routing: the violations listed in 5_route_drc.rpt, which must
    agree with the router's own count in 5_2_route.json."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report_text))
    if report_text.strip() and listed == 0:
        raise FlowError("5_route_drc.rpt holds text but no violation that reads as one")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"5_2_route.json does not read: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, (int, float)) or isinstance(count, bool):
        raise FlowError("5_2_route.json holds no detailedroute__route__drc_errors")
    if int(count) != listed:
        raise FlowError(f"the router counted {int(count)} violations and its report lists {listed}")
    return listed


def corner_slacks(text):
    """The four slacks of 6_corners.rpt (ns), each given once."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("parasitics:"):
            continue
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if not match or match[1] not in SLACKS:
            raise FlowError(f"6_corners.rpt: '{line.strip()}' does not read")
        if match[1] in found:
            raise FlowError(f"6_corners.rpt gives {match[1]} twice")
        found[match[1]] = float(match[2])
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FlowError(f"6_corners.rpt gives no {', '.join(missing)}")
    return found


def parasitics(text):
    match = re.search(r"(?m)^parasitics: (.+)$", text)
    if not match:
        raise FlowError("6_corners.rpt does not say which parasitics it used")
    return match[1].strip()


def run(work):
    """The whole flow, then the corner report, in work; a step that fails stops the bench."""
    script = ROOT / "flow" / "run.sh"
    environment = dict(os.environ, AREASTROBE_FLOW_WORK=str(work))
    for arguments in ([], ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'corners.tcl'}", "RUN_LOG_NAME_STEM=6_corners"]):
        with open(Path(work) / "flow.log", "a") as log:
            result = subprocess.run([str(script), *arguments], stdout=log, stderr=subprocess.STDOUT, env=environment)
        if result.returncode != 0:
            raise FlowError(f"flow/run.sh {' '.join(arguments)} ended with {result.returncode}; see {work}/flow.log")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work.mkdir(parents=True, exist_ok=True)
    try:
        run(work)
        where = folders(work)
        violations = route_violations(read(where["reports"] / "5_route_drc.rpt"),
                                      read(where["logs"] / "5_2_route.json"))
        text = read(where["reports"] / "6_corners.rpt")
        slacks = corner_slacks(text)
        used = parasitics(text)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"route_violations = {violations}")
    for name in SLACKS:
        print(f"{name} = {slacks[name]:.4f}")
    print(f"# parasitics of the corner report: {used}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
