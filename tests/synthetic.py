import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def script(relative):
    """A bench or sizing script, imported by path without running its main()."""
    path = ROOT / relative
    spec = importlib.util.spec_from_file_location(f"script_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_raw(path, vectors):
    """A real transient in ngspice's binary raw layout, time first."""
    names = list(vectors)
    values = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    head = ["Title: * synthetic", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    head += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def logic(time, intervals, low=0.0, high=VDD, ramp=10e-12):
    """low, and high inside each (start, stop) interval, with straight edges centred on the interval
    ends, so the middle level is crossed exactly there."""
    points, levels = [time[0] - 1.0], [low]
    for start, stop in intervals:
        points += [start - ramp / 2, start + ramp / 2, stop - ramp / 2, stop + ramp / 2]
        levels += [low, high, high, low]
    points.append(max(time[-1], points[-1]) + 1.0)
    levels.append(low)
    return np.interp(time, points, levels)


def pair(time, intervals, swing=0.4, ramp=20e-12):
    """A differential tap (p, n) between VDD - swing and VDD, positive inside the intervals."""
    share = logic(time, intervals, 0.0, 1.0, ramp)
    return VDD - swing + swing * share, VDD - swing * share


def periodic(first, period, count, duty=0.5):
    """(rise, fall) intervals of a clock."""
    return [(first + index * period, first + (index + duty) * period) for index in range(count)]


def fake_runs(monkeypatch, spice, outcomes, with_options=False):
    """spice.run as a list of outcomes in turn, an exception to raise or a log to return; returns the
    deck texts that it was given, each with its keyword options if with_options."""
    calls = []

    def run(text, folder, name, **options):
        calls.append((text, options) if with_options else text)
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(spice, "run", run)
    return calls
