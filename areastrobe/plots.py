import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def found(folder, name):
    paths = sorted(Path(folder).rglob(name))
    if not paths:
        raise SystemExit(f"no {name} under {folder}: run the bench first")
    return np.load(paths[-1])


def tuning(data, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    levels = data["levels"] * 1e3
    for band, spans in enumerate(data["spans"]):
        axes.plot(levels, spans * 1e12, marker="o", markersize=3, label=f"band {band}")
    for bound, words in ((500, "500 ps"), (625, "T at 1.6 GHz"), (833.3, "833 ps")):
        axes.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
        axes.text(levels[0], bound + 5, words, fontsize=7, color="grey")
    axes.set_xlabel("capacitor voltage capp - capn (mV), between the rail-trip points")
    axes.set_ylabel("span t16 - t0 (ps)")
    axes.set_title("Line tuning curves, schematic, tt", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def lock(data, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    starts = data["starts"] * 1e9
    top.plot(starts, data["errors"] * 1e12, marker=".", markersize=3)
    top.axvline(float(data["step"]) * 1e9, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("span error (ps)")
    top.set_title("Closed loop with the RTL, schematic, tt, searched band, 30 ps step", fontsize=9)
    bottom.plot(data["time"] * 1e9, data["vd"] * 1e3, linewidth=0.8)
    bottom.set_ylabel("capp - capn (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)


def step(data, path):
    """Both responses to the 30 ps step, each less its own mean over the cycles before it."""
    before = int(data["before"])
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for name, words, style in (("transistor", "transistors", "o-"), ("model", "model", "s--")):
        values = np.asarray(data[name], dtype=float)
        response = values - np.mean(values[:before])
        cycles = np.arange(values.size) - before
        axes.plot(cycles, response, style, markersize=3, linewidth=0.8, label=words)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("reference cycle after the step")
    axes.set_ylabel("span error less its level before (ps)")
    axes.set_title(f"Response to a 30 ps phase step, schematic and model, {data['corner']}, band {int(data['band'])}",
                   fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(loop_folder, line_folder, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lock(found(loop_folder, "loop_spans.npz"), out / "lock_transient.png")
    step(found(loop_folder, "step_responses.npz"), out / "step_response.png")
    tuning(found(line_folder, "tuning.npz"), out / "tuning_curves.png")


if __name__ == "__main__":
    main(*sys.argv[1:4])
