import re

import numpy as np
import pytest

from areastrobe import measure, mismatch, spice
from synthetic import ROOT, VDD, logic, pair, periodic, script, write_raw

output = script("benches/output.py")
T = output.T
PS = 1e-12


# MISMATCH

SPLIT = """.subckt split a b vdd vss
Nin b a vss vss nmos_lvt l=20n nfin=1 m=2 $ input
Nload b b vdd vdd pmos_lvt l=20n nfin=1
Cb b vss 0.15f
.ends
"""


def test_mismatched_instance_draws_an_offset_for_every_device():
    text = output.mismatched(SPLIT, "xone p\n+ q vdd 0 split\n", 11)
    devices = [line for line in text.split("\n") if line.startswith("N")]
    assert [line.split()[0] for line in devices] == ["Nxone_Nin_m0", "Nxone_Nin_m1", "Nxone_Nload"]
    offsets = {float(line.split("delvtrand=")[1]) for line in devices}
    assert len(offsets) == 3
    assert text == output.mismatched(SPLIT, "xone p q vdd 0 split", 11)
    assert text != output.mismatched(SPLIT, "xone p q vdd 0 split", 12)
    with pytest.raises(mismatch.NetlistError):
        output.mismatched(SPLIT, "xone p q vdd 0 missing", 11)


@pytest.mark.parametrize("cell, instance, probes", [
    ("tgmux", output.mux_instance(), output.MUX_PROBES),
    ("cmp", "xcmp avgp avgn swap ck q vdd 0 cmp", output.CMP_PROBES),
])
def test_printed_probes_are_devices_of_the_flat_netlist(cell, instance, probes):
    text = output.mismatched((ROOT / "circuits" / f"{cell}.sp").read_text(), instance, 21)
    names = {line.split()[0].lower() for line in text.split("\n") if line.startswith("N")}
    assert set(probes) <= names


def test_drawn_offsets_from_the_log():
    log = "@nxmux_na5p[delvtrand] = 1.200000e-03\n@nxmux_nd5p[delvtrand] = -3.400000e-03\n"
    assert output.drawn_offsets(log, output.MUX_PROBES) == pytest.approx([1.2e-3, -3.4e-3])


@pytest.mark.parametrize("log", [
    "@nxmux_na5p[delvtrand] = 1.200000e-03\n",
    "@nxmux_na5p[delvtrand] = 1.200000e-03\n@nxmux_nd5p[delvtrand] = 1.200000e-03\n",
    "@nxmux_na5p[delvtrand] = 1.2e-03\n@nxmux_na5p[delvtrand] = 1.3e-03\n@nxmux_nd5p[delvtrand] = 2e-03\n",
    "@nxmux_na5p[delvtrand] = x\n@nxmux_nd5p[delvtrand] = 2e-03\n",
])
def test_drawn_offsets_refuse_missing_shared_or_garbled_values(log):
    with pytest.raises((spice.SimulationError, ValueError)):
        output.drawn_offsets(log, output.MUX_PROBES)


# EDGES AND PULSES

def test_window_keeps_the_edges_inside():
    edges = np.arange(10) * T + 10 * PS
    assert output.window(edges, 2, 5) == pytest.approx(edges[2:5])
    with pytest.raises(measure.MeasureError):
        output.window(edges, 10, 12)


def tap_vectors(time, delays, start=100 * PS):
    """Taps T/16 apart, delays(k, edge) after their nominal edge."""
    vectors = {}
    for k in range(output.TAPS):
        sources = start + k * T / 16 + T * np.arange(int(time[-1] / T) + 1)
        nodes = [edge + delays(k, edge) for edge in sources]
        vectors[f"v(t{k}p)"], vectors[f"v(t{k}n)"] = pair(time, [(edge, edge + T / 2) for edge in nodes])
    return vectors


# LINE DRIVE RUN

def cell_delay(sel, k):
    """60 ps through the receiver, 39 ps a cell, and at sel 5 tap 3 0.6 ps slower, at sel 15 tap 9 0.4 ps
    slower and tap 14 0.3 ps faster."""
    extra = {5: {3: 0.6}, 15: {9: 0.4, 14: -0.3}}.get(sel, {}).get(k, 0.0)
    return (60.0 if k == 0 else 39.0) + extra


def drive_raw(folder, drop_tap16_from=None):
    cycles = output.DRIVE_MEASURED[-1] + 2
    time = np.arange(0, output.DRIVE_START + cycles * T, 0.5 * PS)
    clock = output.DRIVE_START + T * np.arange(cycles)
    sels = np.zeros(cycles, dtype=int)
    for sel, measured in zip(output.DRIVE_SELS[1:], output.DRIVE_MEASURED[:-1]):
        sels[measured + 1:] = sel
    vectors = {"time": time}
    vectors["v(ckp)"], vectors["v(ckn)"] = pair(time, [(edge, edge + T / 2) for edge in clock], swing=VDD)
    edges = clock.copy()
    for k in range(17):
        edges = edges + np.array([cell_delay(sel, k) for sel in sels]) * PS
        kept = edges if drop_tap16_from is None or k < 16 else edges[:drop_tap16_from]
        ramp = 40 * PS if k == 8 else 20 * PS
        vectors[f"v(t{k}p)"], vectors[f"v(t{k}n)"] = pair(time, [(edge, edge + T / 2) for edge in kept], ramp=ramp)
    write_raw(folder / "drive.raw", vectors)


def test_drive_figures_of_a_known_line(tmp_path):
    drive_raw(tmp_path)
    figures, windows, offsets = output.analyse_drive(tmp_path)
    assert figures["span_move_ps"] == pytest.approx(0.6, abs=1e-3)
    assert figures["tap_load_move_ps"] == pytest.approx(0.6, abs=1e-3)
    assert figures["line_span_ps"] == pytest.approx(16 * 39 + 0.4 - 0.3, abs=1e-3)
    # 0.8 V across the pair in 20 ps on t0 and in 40 ps on t8
    assert figures["tap_slope_t0_mv_per_ps"] == pytest.approx(40, rel=1e-6)
    assert figures["tap_slope_t8_mv_per_ps"] == pytest.approx(20, rel=1e-6)
    expected = np.cumsum([0.0] + [cell_delay(15, k) for k in range(1, output.TAPS)]) * PS
    assert offsets == pytest.approx(expected, abs=1e-4 * PS)
    for phase, positive, negative in windows:
        assert measure.crossings(phase, positive - negative, 0.0, True) == pytest.approx([T / 4], abs=1e-4 * PS)


def test_drive_refuses_an_edge_that_never_reaches_tap_16(tmp_path):
    drive_raw(tmp_path, drop_tap16_from=output.DRIVE_MEASURED[1])
    with pytest.raises(measure.MeasureError):
        output.analyse_drive(tmp_path)


def test_drive_deck_changes_the_code_after_each_measured_edge_has_passed():
    text = output.drive_deck("", "", (1, 0.2957))
    points = re.search(r"(?m)^vs0 s0 0 pwl\((.*)\)$", text)[1].split()
    changes = [float(value) for value in points[2::2]][::2]
    for change, measured in zip(changes, output.DRIVE_MEASURED):
        launch = output.DRIVE_START + measured * T
        # the measured edge leaves tap 15 about 1.05 periods after its launch
        assert launch + 1.1 * T < change < launch + 1.5 * T
    assert "vsampleck sampleck 0 0" in text


@pytest.mark.parametrize("high, low", [(120, 200), (200, 120)])
def test_shortest_pulse_high_or_low(high, low):
    time = np.arange(0, 8 * T, PS)
    pulses = periodic(0.5 * T, T, 3) + [(4 * T, 4 * T + high * PS), (4 * T + (high + low) * PS, 5.5 * T)]
    strobe = logic(time, pulses)
    assert output.shortest_pulse(time, strobe, VDD / 2, 3, 6) == pytest.approx(120 * PS, abs=1e-6 * PS)
    assert output.shortest_pulse(time, strobe, VDD / 2, 0, 3.2) == pytest.approx(T / 2, abs=1e-6 * PS)


def test_shortest_pulse_needs_a_whole_pulse():
    time = np.arange(0, 8 * T, PS)
    strobe = logic(time, [(1 * T, 1.5 * T)])
    with pytest.raises(measure.MeasureError):
        output.shortest_pulse(time, strobe, VDD / 2, 0, 8)


# PATH RUN

def tap_delay(k, edge):
    """3 ps plus 0.1 ps a tap, and while sel is 15 more on taps 0, 3, 9 and 14."""
    extra = {0: 0.5, 3: 0.6, 9: 0.4, 14: 0.9}.get(k, 0.0) if 8 * T <= edge <= 10 * T else 0.0
    return (3 + 0.1 * k + extra) * PS


def path_raw(folder, drop=None):
    time = np.arange(0, output.PATH_END * T, PS)
    vectors = {"time": time} | tap_vectors(time, tap_delay)
    nodes = {k: measure.differential_edges(time, vectors[f"v(t{k}p)"], vectors[f"v(t{k}n)"]) for k in (0, 5, 15)}

    def behind(tap, first, last, delay, duty):
        return [(edge + delay * PS, edge + delay * PS + duty * T) for edge in nodes[tap] if first * T <= edge <= last * T]

    # short pulses of 150, 170 and 130 ps inside the three pulse windows
    strobe = (behind(0, 0.9, 4.2, 180, 0.5) + [(5.5 * T, 5.5 * T + 150 * PS)] + behind(15, 7.0, 10.2, 190, 0.5)
              + [(13.5 * T, 14 * T), (14 * T + 170 * PS, 14.6 * T)] + behind(5, 17.9, 21.3, 185, 0.5)
              + [(22.5 * T, 22.5 * T + 130 * PS)] + behind(5, 24.2, 27.75, 185, 0.44) + behind(5, 28.2, 31.45, 185, 0.56))
    vectors |= {"v(strobe)": logic(time, strobe), "v(strobe_b)": VDD - logic(time, strobe),
                "v(vdd)": np.full_like(time, VDD), "i(vdd)": np.full_like(time, -1e-3), "v(dccin)": np.zeros_like(time)}
    if drop:
        del vectors[drop]
    write_raw(folder / "path.raw", vectors)


def test_path_figures_of_a_known_path(tmp_path):
    path_raw(tmp_path)
    figures, step = output.analyse_path(tmp_path)
    expected = {
        "delay_sel0_ps": 180, "delay_sel5_ps": 185, "delay_sel15_ps": 190,
        "duty_in_pct": 50, "duty_code16_pct": 50, "duty_code0_pct": 44, "duty_code31_pct": 56,
        "dcc_step_pct": 12 / 31, "dcc_step_ps": 12 / 31 / 100 * 625,
        "dcc_range_low_pct": -6, "dcc_range_high_pct": 6,
        "avg_diff_per_pct_mv": 2 * VDD / 100 * 1e3,
        "min_pulse_oe_ps": 130, "min_pulse_sel_0_15_ps": 150, "min_pulse_sel_3_4_ps": 170,
        "power_path_mw": 0.7,
    }
    assert figures == pytest.approx(expected, abs=2e-3)
    assert step == pytest.approx(12 / 31, abs=1e-4)


def test_path_refuses_a_missing_vector(tmp_path):
    path_raw(tmp_path, drop="v(strobe_b)")
    with pytest.raises(spice.SimulationError):
        output.analyse_path(tmp_path)


# MULTIPLEXER MISMATCH RUN

MUX_DELAYS_PS = [20, 21, 19.5, 22]
MUX_LOG = "@nxmux_na5p[delvtrand] = 1.2e-03\n@nxmux_nd5p[delvtrand] = -3.4e-03\n"


def mux_raw(folder):
    segment = output.MM_SEGMENT * T
    time = np.arange(0, len(output.MM_SELS) * segment, PS)
    vectors, out = {"time": time}, []
    for index, sel in enumerate(output.MM_SELS):
        edges = 100 * PS + sel * T / 16 + T * np.arange(int(time[-1] / T) + 1)
        vectors[f"v(t{sel}p)"], vectors[f"v(t{sel}n)"] = pair(time, [(edge, edge + T / 2) for edge in edges])
        chosen = edges[(edges >= index * segment) & (edges < (index + 1) * segment)]
        out += [(edge + MUX_DELAYS_PS[index] * PS, edge + MUX_DELAYS_PS[index] * PS + T / 2) for edge in chosen]
    vectors["v(muxp)"], vectors["v(muxn)"] = pair(time, out)
    write_raw(folder / "mux.raw", vectors)


def test_mux_delays_for_each_select(tmp_path):
    mux_raw(tmp_path)
    assert output.analyse_mux(tmp_path, MUX_LOG) == pytest.approx(MUX_DELAYS_PS, abs=1e-4)


def test_mux_refuses_a_log_without_offsets(tmp_path):
    mux_raw(tmp_path)
    with pytest.raises(spice.SimulationError):
        output.analyse_mux(tmp_path, MUX_LOG.split("\n")[0])


# COMPARATOR RUNS

def comparator_raw(folder, threshold_mv, inverted=False, peak=10):
    """Inputs stepping 1 mV a decision from -peak to peak and back, and q = (input > threshold)."""
    period = 1 / output.CK_DIV4
    values = np.concatenate([np.arange(-peak, peak + 1), np.arange(peak - 1, -peak - 1, -1)]) * 1e-3
    clocks = 0.3e-9 + period * np.arange(values.size)
    step = 5 * PS
    time = np.arange(0, clocks[-1] + 1.25 * period, step)
    samples = np.round((clocks - 5 * PS) / step) * step
    difference = np.interp(time, samples, values)
    decided = (values > threshold_mv * 1e-3) != inverted
    q = [(clock + 0.2e-9, clock + period + 0.2e-9) for clock, high in zip(clocks, decided) if high]
    vectors = {"time": time, "v(ck)": logic(time, [(clock, clock + period / 2) for clock in clocks]),
               "v(q)": logic(time, q), "v(avgp)": VDD / 2 + difference / 2, "v(avgn)": VDD / 2 - difference / 2,
               "v(vdd)": np.full_like(time, VDD)}
    write_raw(folder / "cmp.raw", vectors)


@pytest.mark.parametrize("threshold_mv, flip_mv", [(3.4, 3.5), (-2.6, -2.5)])
def test_comparator_threshold_on_both_ramps(tmp_path, threshold_mv, flip_mv):
    comparator_raw(tmp_path, threshold_mv)
    assert output.comparator_flips(tmp_path, 0) == pytest.approx([flip_mv * 1e-3] * 2, abs=1e-7)
    # with swap set the comparator's own inputs are crossed and q comes out inverted
    comparator_raw(tmp_path, threshold_mv, inverted=True)
    assert output.comparator_flips(tmp_path, 1) == pytest.approx([flip_mv * 1e-3] * 2, abs=1e-7)


HEADER = ".temp 25\n.param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n"


def ramp_step(span, decisions):
    """avgp - avgn gained from one decision to the next on the rising ramp of a comparator deck, and its start."""
    deck = output.comparator_deck(HEADER, "", 0, span, decisions)
    points = re.search(r"(?m)^vsp sp 0 pwl\((.*)\)$", deck)[1]
    times = [float(value) for value in re.findall(r"(\S+) \{vdd", points)]
    levels = [2 * float(value) for value in re.findall(r"\{vdd/2\+(\S+?)\}", points)]
    start = float(re.search(r"v\(avgp\)=\{vdd/2\+(\S+?)\}", deck)[1]) * 2
    return (levels[1] - levels[0]) / (times[1] - times[0]) / output.CK_DIV4, start


@pytest.mark.parametrize("ramp, step", [(output.CMP_RAMP, 0.03e-3), (output.CMP_SEED_RAMP, 1e-3)])
def test_comparator_ramps_step_as_the_longer_ones_did(ramp, step):
    rise, start = ramp_step(*ramp)
    assert rise == pytest.approx(step, rel=1e-6)
    assert start == pytest.approx(-ramp[0])
    # the start a whole number of steps below zero puts every decision on the grid of a ramp twice as long
    assert -start / step == pytest.approx(round(-start / step), abs=1e-6)


def test_comparator_refuses_a_decision_the_wrong_way_round(tmp_path):
    comparator_raw(tmp_path, 0.4, inverted=True)
    with pytest.raises(measure.MeasureError):
        output.comparator_flips(tmp_path, 0)


def test_comparator_refuses_a_ramp_that_never_crosses(tmp_path):
    comparator_raw(tmp_path, 12.4)
    with pytest.raises(measure.MeasureError):
        output.comparator_flips(tmp_path, 0)


# AVERAGER

def averager_raw(folder, tau_p, tau_n, stop=141e-9):
    time = np.arange(0, stop, 0.1e-9)
    vectors = {"time": time, "v(avgp)": VDD / 2 * np.exp(-time / tau_p),
               "v(avgn)": VDD - VDD / 2 * np.exp(-time / tau_n), "v(vdd)": np.full_like(time, VDD)}
    write_raw(folder / "tau.raw", vectors)


@pytest.mark.parametrize("tau_p, tau_n", [(90e-9, 95e-9), (95e-9, 90e-9)])
def test_averager_takes_the_slower_side(tmp_path, tau_p, tau_n):
    averager_raw(tmp_path, tau_p, tau_n)
    assert output.averager_tau(tmp_path) == pytest.approx(95e-9, rel=1e-5)


def test_averager_refuses_a_run_that_ends_before_settling(tmp_path):
    averager_raw(tmp_path, 90e-9, 200e-9)
    with pytest.raises(measure.MeasureError):
        output.averager_tau(tmp_path)
