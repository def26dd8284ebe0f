import math

import numpy as np
import pytest

from areastrobe import detector

PS = 1e-12
T = detector.PERIOD

BLOCKS = """
.subckt d2s inp inn out vdd vss
Nin1 amp inn src vss nmos_lvt l=20n nfin=1 m=2
Nin2 mir inp src vss nmos_lvt l=20n nfin=1 m=2
Ntail src vdd vss vss nmos_lvt l=20n nfin=1
Cout out vss 0.15f
.ends
.subckt pfd ref fb en up upb dn dnb early vdd vss
Nup up ref vss vss nmos_lvt l=20n nfin=1
.ends
.subckt cp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd vss
Nsource capp upb vdd vdd pmos_lvt l=20n nfin=1 m=16
Cf capp capn 300f
.ends
.subckt dda capp capn vctrl rail vdd vss
Npair vctrl capp vdd vdd pmos_lvt l=20n nfin=1 m=4
.ends
"""

CORE = """.subckt core t0p t0n t16p t16n vdd vss
xref t0p t0n ref vdd vss d2s
xfb t16p t16n fb vdd vss d2s
xpfd ref fb pfd_en up upb dn dnb early vdd vss pfd
xcp up upb dn dnb clk_div4 cp_en ps0 ps1 ps2 vctrl capp capn vdd vss cp
xdda capp capn vctrl rail vdd vss dda
xother a b c dcell
.ends core
"""


# OFFSET ARITHMETIC

def test_offset_of_a_path_that_drifts_up():
    # 3 uV a cycle at zero error, 330 uV a cycle with 10 ps: gain 32.7 uV a cycle per ps
    value, gain = detector.offset(2e-6, 330e-6, 4e-6, 0.0, 10 * PS)
    assert gain == pytest.approx(327e-6 / (10 * PS))
    assert value == pytest.approx(-3e-6 / 32.7e-6 * PS, rel=1e-9)
    assert value < 0


def test_offset_of_a_path_that_drifts_down():
    value, _ = detector.offset(-30e-6, 300e-6, -30e-6, 0.0, 10 * PS)
    assert value == pytest.approx(30 / 330 * 10 * PS)
    assert value > 0


def test_offset_takes_the_mean_of_both_zero_stretches():
    value, _ = detector.offset(0.0, 300e-6, 20e-6, 0.0, 10 * PS)
    assert value == pytest.approx(-10e-6 / 290e-6 * 10 * PS)


def test_offset_scales_with_the_known_error():
    one, _ = detector.offset(10e-6, 160e-6, 10e-6, 0.0, 5 * PS)
    two, _ = detector.offset(10e-6, 310e-6, 10e-6, 0.0, 10 * PS)
    assert one == pytest.approx(two)


def test_offset_counts_from_the_zero_stretches_own_error():
    # the same drifts with the taps 1 ps late in every stretch: the balance moves 1 ps with them
    base, gain = detector.offset(10e-6, 310e-6, 10e-6, 0.0, 10 * PS)
    late, late_gain = detector.offset(10e-6, 310e-6, 10e-6, 1 * PS, 11 * PS)
    assert late == pytest.approx(base + 1 * PS)
    assert late_gain == pytest.approx(gain)
    # a 5 ps step from -1 ps gives twice the gain of a 10 ps step for the same drifts
    _, steep = detector.offset(10e-6, 310e-6, 10e-6, -1 * PS, 4 * PS)
    assert steep == pytest.approx(2 * gain)


@pytest.mark.parametrize("arguments", [
    (1e-6, 1e-6, 1e-6, 0.0, 10 * PS),          # no gain
    (1e-6, -300e-6, 1e-6, 0.0, 10 * PS),       # the error moved vd the wrong way
    (1e-6, 300e-6, 1e-6, 0.0, 0.0),            # no known error
    (1e-6, 300e-6, 1e-6, 2 * PS, 2 * PS),      # no step between the stretches
    (1e-6, 300e-6, 1e-6, 10 * PS, 0.0),        # the step went the wrong way
    (float("nan"), 300e-6, 1e-6, 0.0, 10 * PS),
    (None, 300e-6, 1e-6, 0.0, 10 * PS),
    (1e-6, math.inf, 1e-6, 0.0, 10 * PS),
    (1e-6, 300e-6, 1e-6, float("nan"), 10 * PS),
])
def test_offset_refuses_bad_input(arguments):
    with pytest.raises(detector.DetectorError):
        detector.offset(*arguments)


# WORST SEED

def test_worst_seed_is_the_one_that_adds_most_to_the_mean():
    assert detector.worst(1 * PS, {3: -3 * PS, 7: 2.5 * PS}) == (7, 2.5 * PS)
    assert detector.worst(1 * PS, {7: 2.5 * PS, 3: -3 * PS}) == (7, 2.5 * PS)


def test_worst_seed_follows_the_sign_of_the_mean():
    assert detector.worst(-1 * PS, {3: -3 * PS, 7: 2.5 * PS}) == (3, -3 * PS)
    assert detector.worst(-1 * PS, {7: 2.5 * PS, 3: -3 * PS}) == (3, -3 * PS)


def test_worst_seed_can_be_the_smaller_offset_in_magnitude():
    # -4 + 5 is 1, while -4 - 3 is 7
    assert detector.worst(-4 * PS, {1: 5 * PS, 2: -3 * PS}) == (2, -3 * PS)
    assert detector.worst(-4 * PS, {2: -3 * PS, 1: 5 * PS}) == (2, -3 * PS)


@pytest.mark.parametrize("mean, offsets", [
    (0.0, {}),
    (float("nan"), {1: 1 * PS}),
    (0.0, {1: 1 * PS, 2: float("nan")}),
])
def test_worst_seed_refuses_bad_input(mean, offsets):
    with pytest.raises(detector.DetectorError):
        detector.worst(mean, offsets)


def test_three_sigma_known_answer():
    # offsets -2, 0, +2 ps have a sample sigma of 2 ps
    assert detector.three_sigma(1 * PS, {1: -2 * PS, 2: 0.0, 3: 2 * PS}) == pytest.approx(7 * PS)
    assert detector.three_sigma(-1 * PS, [2 * PS, 0.0, -2 * PS]) == pytest.approx(7 * PS)


@pytest.mark.parametrize("mean, offsets", [
    (0.0, {1: 1 * PS}),
    (float("nan"), {1: 1 * PS, 2: 2 * PS}),
    (0.0, {1: 1 * PS, 2: float("inf")}),
])
def test_three_sigma_refuses_bad_input(mean, offsets):
    with pytest.raises(detector.DetectorError):
        detector.three_sigma(mean, offsets)


# DRIFT

def vd_wave(slope, start=0.3e-3, ripple=50e-6):
    time = np.arange(0, detector.edge(20), 1 * PS)
    cycles = (time - detector.START) / T
    # a pulse a cycle and a clk_div4 pattern, neither of which may leak into the drift
    pattern = ripple * np.sin(2 * np.pi * cycles / 4) + 200e-6 * ((cycles % 1) < 0.1)
    return time, start + slope * cycles + pattern


def test_drift_reads_the_slope_a_cycle():
    time, vd = vd_wave(25e-6)
    assert detector.drift(time, vd, 2, 6) == pytest.approx(25e-6, rel=1e-4)
    time, vd = vd_wave(-330e-6)
    assert detector.drift(time, vd, 6, 14) == pytest.approx(-330e-6, rel=1e-4)


def test_drift_needs_whole_clock_periods_inside_the_run():
    time, vd = vd_wave(25e-6)
    with pytest.raises(detector.DetectorError):
        detector.drift(time, vd, 2, 5)
    with pytest.raises(detector.DetectorError):
        detector.drift(time, vd, 16, 24)
    vd[100] = np.nan
    with pytest.raises(detector.DetectorError):
        detector.drift(time, vd, 2, 6)


def test_schedule_stretches_are_whole_clock_periods_apart():
    on, off, end = detector.schedule()
    assert (on - 1) - (detector.FIRST_READING) == detector.STRETCH_CYCLES
    assert off - on == detector.STRETCH_CYCLES
    assert end - (off - 1) == detector.STRETCH_CYCLES
    assert detector.STRETCH_CYCLES % 4 == 0


# NETLIST

def test_lumped_merges_copies_with_the_mean_offset():
    lines, transistors = detector.flat_path(BLOCKS + CORE.replace("xother a b c dcell\n", ""))
    assert len(transistors) == 2 * (2 + 2 + 1) + 1 + 16 + 4
    offsets = detector.draws(transistors, 5)
    merged = detector.lumped(lines, offsets)
    source = [line for line in merged if line.startswith("Nxcp_Nsource ")]
    assert len(source) == 1 and " m=16 " in source[0]
    expected = np.mean([offsets[f"Nxcp_Nsource_m{copy}"] for copy in range(16)])
    assert float(source[0].split("delvtrand=")[1]) == pytest.approx(expected, rel=1e-5)
    kept = detector.lumped(lines, offsets, kept=("xcp",))
    assert len([line for line in kept if line.startswith("Nxcp_Nsource_m")]) == 16
    reference = detector.lumped(lines, offsets, kept=("xcp",), merged=("Nxcp_Nsource",))
    source = [line for line in reference if line.startswith("Nxcp_Nsource")]
    assert len(source) == 1 and " m=16 " in source[0]
    assert float(source[0].split("delvtrand=")[1]) == pytest.approx(expected, rel=1e-5)
    other = detector.lumped(lines, offsets, kept=("xcp",), merged=("Nxcp_Nother",))
    assert len([line for line in other if line.startswith("Nxcp_Nsource_m")]) == 16
    single = [line for line in merged if line.startswith("Nxref_Ntail ")][0]
    assert float(single.split("delvtrand=")[1]) == pytest.approx(offsets["Nxref_Ntail"], rel=1e-5)


def test_lumped_without_offsets_gives_the_netlist_back():
    lines, _ = detector.flat_path(BLOCKS + CORE)
    merged = detector.lumped(lines, {})
    assert not any("delvtrand" in line for line in merged)
    assert [line for line in merged if line.startswith("Nxdda")] == [
        "Nxdda_Npair vctrl capp vdd vdd pmos_lvt l=20n nfin=1 m=4"]


def test_lumped_refuses_a_partial_or_foreign_draw():
    lines, transistors = detector.flat_path(BLOCKS + CORE)
    offsets = detector.draws(transistors, 5)
    with pytest.raises(detector.DetectorError):
        detector.lumped(lines, {"Nxcp_Nsource_m3": 0.01})
    with pytest.raises(detector.DetectorError):
        detector.lumped(lines, {**offsets, "Nxcp_Nmissing": 0.01})


def test_core_gets_the_same_offsets_by_device():
    netlist = BLOCKS
    offsets = detector.seed_offsets(netlist + CORE, 9)
    core = detector.core_with_draws(CORE, netlist, offsets)
    assert "xref t0p" not in core and "xother a b c dcell" in core
    body = core[:core.index(".ends")]
    line = [text for text in body.split("\n") if text.startswith("Nxcp_Nsource_m7 ")][0]
    assert float(line.split("delvtrand=")[1]) == pytest.approx(offsets["Nxcp_Nsource_m7"], rel=1e-5)
    pair = [text for text in body.split("\n") if text.startswith("Nxdda_Npair")]
    assert len(pair) == 1 and " m=4 " in pair[0]
    assert detector.seed_offsets(netlist, 9) == offsets


def test_core_without_an_instance_is_refused():
    offsets = detector.seed_offsets(BLOCKS, 9)
    with pytest.raises(detector.DetectorError):
        detector.core_with_draws(CORE.replace("xfb t16p t16n fb vdd vss d2s\n", ""), BLOCKS, offsets)


# START POINTS

def test_start_points_put_every_vctrl_at_the_nominal():
    levels = {"nominal": 0.300, "seed1": 0.320, "seed2": 0.290}
    starts, gain = detector.start_points(levels, 0.2904, 0.002)
    assert gain == pytest.approx(0.96)
    assert starts["nominal"] == pytest.approx(0.002)
    assert starts["seed1"] == pytest.approx(0.002 + 0.020 / 0.96)
    assert starts["seed2"] == pytest.approx(0.002 - 0.010 / 0.96)


def test_start_points_refuse_a_missing_nominal_or_a_dead_dda():
    with pytest.raises(detector.DetectorError):
        detector.start_points({"seed1": 0.3}, 0.29, 0.0)
    with pytest.raises(detector.DetectorError):
        detector.start_points({"nominal": 0.3}, 0.3, 0.0)


# TAP DRIVE

def tap_waves(errors, delay=0.0):
    """t0 crossing at each cycle's edge plus delay, t16 crossing errors[cycle] later; 0.4 V differential
    sines."""
    time = np.arange(0, detector.edge(detector.schedule()[2] + 1), 0.5 * PS)
    cycles = np.floor((time - detector.START + T / 2) / T).astype(int)
    shift = np.array([errors.get(cycle, 0.0) for cycle in cycles])
    t0 = 0.2 * np.sin(2 * np.pi * (time - detector.START - delay) / T)
    t16 = 0.2 * np.sin(2 * np.pi * (time - detector.START - delay - shift) / T)
    return time, 0.5 + t0, 0.5 - t0, 0.5 + t16, 0.5 - t16


def test_tap_errors_read_t16_behind_t0():
    on, off, end = detector.schedule()
    wanted = {cycle: (10 * PS if on <= cycle < off else -1 * PS) for cycle in range(end + 1)}
    errors = detector.tap_errors(*tap_waves(wanted, delay=5 * PS))
    assert sorted(errors) == list(range(detector.FIRST_READING, end + 1))
    for cycle, value in errors.items():
        assert value == pytest.approx(wanted[cycle], abs=0.05 * PS)
    zero, step = detector.stretch_errors(errors)
    assert zero == pytest.approx(-1 * PS, abs=0.05 * PS)
    assert step == pytest.approx(10 * PS, abs=0.05 * PS)


def test_tap_errors_keep_the_sign_of_an_early_t16():
    errors = detector.tap_errors(*tap_waves({cycle: -3 * PS for cycle in range(30)}))
    assert all(value == pytest.approx(-3 * PS, abs=0.05 * PS) for value in errors.values())


def test_tap_errors_refuse_a_missing_edge():
    time, t0p, t0n, t16p, t16n = tap_waves({})
    t16p[time > detector.edge(8)] = 0.7
    with pytest.raises(detector.DetectorError):
        detector.tap_errors(time, t0p, t0n, t16p, t16n)


def test_stretch_errors_refuse_a_missing_cycle():
    on, _, end = detector.schedule()
    errors = {cycle: 0.0 for cycle in range(detector.FIRST_READING, end + 1) if cycle != on}
    with pytest.raises(detector.DetectorError):
        detector.stretch_errors(errors)


def test_clock_rises_carry_the_error_on_the_t16_path_alone():
    on, off, _ = detector.schedule()
    t0, t16 = detector.clock_rises()
    lead = np.array(t0) - np.array(t16)
    for cycle, value in enumerate(lead):
        expected = detector.CELL_DELAY - (detector.ERROR if on <= cycle < off else 0.0)
        assert value == pytest.approx(expected)
    assert np.allclose(np.diff(t0), T)


def test_replay_puts_the_recorded_waveforms_on_the_taps():
    time = np.array([0.0, 1e-12, 2e-12])
    data = {"time": time} | {f"v({node})": np.array([0.3, 0.5, 0.7]) + index for index, node in
                             enumerate(("t0p", "t0n", "t16p", "t16n"))}
    lines = detector.replay(data).split("\n")
    assert len(lines) == 4
    assert lines[0] == "breplayt0p t0p 0 v=pwl(time, 0.00000e+00, 0.30000, 1.00000e-12, 0.50000, 2.00000e-12, 0.70000)"
    assert lines[3].startswith("breplayt16n t16n 0 v=pwl(time, 0.00000e+00, 3.30000,")
    with pytest.raises(KeyError):
        detector.replay({"time": time})


# RUNS

def test_simulate_gives_the_deck_the_loose_tolerances(monkeypatch):
    calls = []
    monkeypatch.setattr(detector.spice, "run", lambda text, folder, name: calls.append(text) or "log")
    assert detector.simulate("folder", "drive", lambda shunt, tolerances: f"{shunt:.0e}|{tolerances}") == "log"
    assert calls == [f"{detector.SHUNTS[0]:.0e}|{detector.TOLERANCES}"]


def test_simulate_fails_when_no_shunt_finds_the_operating_point(monkeypatch):
    def run(text, folder, name):
        raise detector.spice.OperatingPointError("no operating point")

    monkeypatch.setattr(detector.spice, "run", run)
    with pytest.raises(detector.spice.OperatingPointError):
        detector.simulate("folder", "drive", lambda shunt, tolerances: "deck")
