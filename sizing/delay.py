"""Sweep the delay cell's delay against swing and tail current at each corner and write the tables that dcell.sp cites."""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import measure, spice  # noqa: E402

OUT = Path(__file__).resolve().parent / "tables"
FREQUENCY = 1.6e9
PERIOD = 1 / FREQUENCY
SWINGS = [0.34, 0.36, 0.38, 0.40, 0.42, 0.45, 0.47]
BIAS_OFFSETS = [-0.03, -0.01, 0.01, 0.03, 0.05]
BANDS = [0, 3, 7]
STEP_CYCLES = 4
SETTLE = 1.0e-9
CELLS = 5
TAP_LOAD = "1.15f"         # 0.15 fF of wire and 1.0 fF for the tgmux, sampler and d2s inputs
KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]


def bias_guess(swing):
    """Rough vbn of the replica point, which the offsets bracket at every corner."""
    return 0.32 + (swing - 0.34)


def steps():
    return [(swing, round(bias_guess(swing) + offset, 4)) for swing in SWINGS for offset in BIAS_OFFSETS]


def pwl(values):
    points = [f"0 {values[0]:.6g}"]
    for index in range(1, len(values)):
        start = index * STEP_CYCLES * PERIOD
        points += [f"{start:.6g} {values[index - 1]:.6g}", f"{start + 5e-12:.6g} {values[index]:.6g}"]
    return " ".join(points)


def deck(corner, band):
    header = spice.header_for(corner)
    vdd = spice.corner_value(header, "vdd")
    plan = steps()
    half = PERIOD / 2
    bits = "\n".join(f"vbit{index} b{index} 0 {0 if band >> index & 1 else vdd}" for index in range(3))
    chain = []
    previous = ("ckp", "ckn")
    for index in range(CELLS):
        chain.append(f"xcell{index} {previous[0]} {previous[1]} t{index}p t{index}n vctrl vbn b0 b1 b2 vddcells 0 dcell")
        chain.append(f"cload{index}p t{index}p 0 {TAP_LOAD}\ncload{index}n t{index}n 0 {TAP_LOAD}")
        previous = (f"t{index}p", f"t{index}n")
    chain = "\n".join(chain)
    return f"""* delay cell sweep, {corner}, band {band}
{header}
{spice.netlist_text(["dcell"], kit=KIT)}
vsupply vdd 0 {vdd}
vcells vdd vddcells 0
vswing vdd vctrl pwl({pwl([swing for swing, _ in plan])})
vbias vbn 0 pwl({pwl([bias for _, bias in plan])})
{bits}

* CLOCK
vinp inp 0 pulse(0 {vdd} 0 20p 20p {half - 20e-12:.6g} {PERIOD:.6g})
vinn inn 0 pulse({vdd} 0 0 20p 20p {half - 20e-12:.6g} {PERIOD:.6g})
xbufp1 0 vdd inp ckn1 INVx2_ASAP7_75t_L
xbufp2 0 vdd ckn1 ckn INVx4_ASAP7_75t_L
xbufn1 0 vdd inn ckp1 INVx2_ASAP7_75t_L
xbufn2 0 vdd ckp1 ckp INVx4_ASAP7_75t_L

* CHAIN
{chain}

* STATIC CELL FOR THE LOW LEVEL
xstatic vdd vctrl sp sn vctrl vbn b0 b1 b2 vdd 0 dcell
cstaticp sp 0 {TAP_LOAD}
cstaticn sn 0 {TAP_LOAD}

.options method=trap rshunt=1e12
.control
save v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(sn) v(vctrl) i(vcells)
tran 0.5p {len(plan) * STEP_CYCLES * PERIOD:.6g} 0 {PERIOD / 200:.6g}
write {corner}_sweep{band}.raw
.endc
.end
"""


def sweep(corner, band, folder):
    """Rows of the table for one corner and band."""
    name = f"{corner}_sweep{band}"
    spice.run(deck(corner, band), folder, name)
    return step_rows(spice.read_raw(Path(folder) / f"{name}.raw"), corner, band)


def step_rows(data, corner, band):
    """One table row for each step of the sweep."""
    time_points = data["time"]
    edges = [measure.differential_edges(time_points, data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in (1, 2, 3)]
    rows = []
    for index, (swing, bias) in enumerate(steps()):
        start = index * STEP_CYCLES * PERIOD + SETTLE
        end = (index + 1) * STEP_CYCLES * PERIOD
        window = (time_points > start) & (time_points < end)
        current = measure.window_mean(time_points, data["i(vcells)"], start, end) / CELLS
        level = data["v(sn)"][window][-1] - data["v(vctrl)"][window][-1]
        # A step whose bias is too weak for the chain to pass the clock keeps no delay.
        try:
            paths = measure.follow([tap[(tap > start) & (tap < end)] for tap in edges], PERIOD)
            delay = float(np.mean(paths[:, -1] - paths[:, 0])) / 2 * 1e12 if len(paths) >= 2 else np.nan
        except measure.MeasureError:
            delay = np.nan
        rows.append({
            "corner": corner, "band": band, "swing_set_v": swing, "vbn_v": bias,
            "tail_ua": current * 1e6, "low_error_mv": level * 1e3,
            "swing_v": float(np.ptp(data["v(t2p)"][window])), "delay_ps": delay,
        })
    return rows


def replica_points(rows):
    """Delay and tail current where the static low level equals vctrl, a line a corner, band and swing."""
    if not rows:
        raise measure.MeasureError("there are no sweep rows")
    lines = []
    keys = dict.fromkeys((row["corner"], row["band"], row["swing_set_v"]) for row in rows)
    for corner, band, swing in keys:
        group = [row for row in rows if (row["corner"], row["band"], row["swing_set_v"]) == (corner, band, swing)]
        error = np.array([row["low_error_mv"] for row in group])
        values = [row[key] for row in group for key in ("vbn_v", "tail_ua")]
        if not np.all(np.isfinite(error)) or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{corner} band {band} swing {swing}: a row holds a value that is not finite")
        order = np.argsort(error)
        if not error[order][0] <= 0 <= error[order][-1]:
            lines.append(f"{corner} {band} {swing:.3f} nan nan nan")
            continue
        values = {key: float(np.interp(0.0, error[order], np.array([row[key] for row in group])[order]))
                  for key in ("vbn_v", "tail_ua", "delay_ps")}
        if not np.isfinite(values["delay_ps"]):
            raise measure.MeasureError(f"{corner} band {band} swing {swing}: no delay next to the replica point")
        lines.append(f"{corner} {band} {swing:.3f} {values['vbn_v']:.3f} {values['tail_ua']:.1f} {values['delay_ps']:.1f}")
    return lines


def main():
    OUT.mkdir(exist_ok=True)
    folder = Path(spice.work_folder("delay"))
    jobs = [(corner, band) for corner in spice.corners() for band in BANDS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: sweep(job[0], job[1], folder), jobs))
    rows = [row for result in results for row in result]
    with open(OUT / "dcell_delay.csv", "w", newline="") as stream:
        stream.write("# generated by sizing/delay.py: five-cell chain at 1.6 GHz, 1.15 fF on each tap side; do not edit\n")
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        for row in rows:
            table.writerow({key: f"{value:.5g}" if isinstance(value, float) else value for key, value in row.items()})
    lines = ["# generated by sizing/delay.py from dcell_delay.csv at the replica point (low level = vctrl); do not edit",
             "# nan: no vbn step brings the low level down to vctrl, so the cell cannot reach that swing",
             "corner band swing_v vbn_v tail_ua delay_ps"]
    (OUT / "dcell_delay_summary.txt").write_text("\n".join(lines + replica_points(rows)) + "\n")
    print(f"cpu_s = {sum(spice.CPU_SECONDS.values()):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"delay: {error}", file=sys.stderr)
        sys.exit(1)
