import numpy as np
import pytest

from areastrobe import measure, spice
from synthetic import VDD, logic, script, write_raw

pfd = script("benches/pfd.py")
T = pfd.PERIOD
PS = 1e-12


def test_high_intervals_of_known_pulses():
    time = np.arange(0, 1e-9, PS)
    signal = logic(time, [(100.4 * PS, 250 * PS), (400 * PS, 700.2 * PS)])
    assert pfd.high_intervals(time, signal, VDD / 2) == pytest.approx(
        np.array([[100.4, 250], [400, 700.2]]) * PS, abs=1e-6 * PS)


def test_high_intervals_close_at_the_ends_of_the_run():
    time = np.arange(0, 1e-9, PS)
    signal = VDD - logic(time, [(200 * PS, 300 * PS)])
    assert pfd.high_intervals(time, signal, VDD / 2) == pytest.approx(
        np.array([[0, 200 * PS], [300 * PS, time[-1]]]), abs=1e-6 * PS)


def test_high_intervals_refuse_a_garbled_waveform():
    time = np.arange(0, 1e-9, PS)
    signal = logic(time, [(200 * PS, 300 * PS)])
    signal[250] = np.nan
    with pytest.raises(measure.MeasureError):
        pfd.high_intervals(time, signal, VDD / 2)
    with pytest.raises(measure.MeasureError):
        pfd.high_intervals(time, signal[:-1], VDD / 2)


def test_overlap_counts_only_the_window():
    intervals = np.array([[0.0, 10.0], [20.0, 30.0]])
    assert pfd.overlap(intervals, 5.0, 25.0) == pytest.approx(10.0)
    assert pfd.overlap(intervals, 12.0, 18.0) == 0.0
    assert pfd.overlap(np.empty((0, 2)), 0.0, 1.0) == 0.0
    with pytest.raises(measure.MeasureError):
        pfd.overlap(intervals, 25.0, 5.0)


def test_intersect_in_both_orders():
    first = np.array([[0.0, 10.0], [20.0, 30.0]])
    second = np.array([[5.0, 25.0]])
    expected = [[5.0, 10.0], [20.0, 25.0]]
    assert pfd.intersect(first, second).tolist() == expected
    assert pfd.intersect(second, first).tolist() == expected
    assert pfd.intersect(first, np.array([[11.0, 19.0]])).shape == (0, 2)


def cycle_data(time, tag, lead, late, reset, count=8, start=300 * PS):
    """ref, and up and dn pulses that rise lead and late after each ref edge and fall together reset after the later."""
    refs = [start + index * T for index in range(count)]
    up = [(ref + lead, ref + max(lead, late) + reset) for ref in refs]
    dn = [(ref + late, ref + max(lead, late) + reset) for ref in refs]
    return {f"v(ref{tag})": logic(time, [(ref, ref + T / 2) for ref in refs]),
            f"v(up{tag})": logic(time, up), f"v(dn{tag})": logic(time, dn)}


def test_cycle_nets_sign_and_size():
    time = np.arange(0, 6e-9, PS)
    data = cycle_data(time, "x", 10 * PS, 30 * PS, 40 * PS)
    nets, both = pfd.cycle_nets(time, data, "x", VDD / 2, 1e-9, 4)
    assert nets == pytest.approx([20 * PS] * 4, abs=1e-6 * PS)
    assert both == pytest.approx([40 * PS] * 4, abs=1e-6 * PS)
    data = cycle_data(time, "x", 30 * PS, 10 * PS, 40 * PS)
    nets, _ = pfd.cycle_nets(time, data, "x", VDD / 2, 1e-9, 4)
    assert nets == pytest.approx([-20 * PS] * 4, abs=1e-6 * PS)


def test_cycle_nets_refuse_too_few_ref_edges():
    time = np.arange(0, 6e-9, PS)
    data = cycle_data(time, "x", 10 * PS, 30 * PS, 40 * PS)
    with pytest.raises(spice.SimulationError):
        pfd.cycle_nets(time, data, "x", VDD / 2, 4e-9, 4)


# SWEEP RUN

OFFSET_ZERO = 0.3 * PS


def net_of(offset):
    """A detector with a dead zone: a quarter of the offset from -2 ps to 1 ps."""
    return OFFSET_ZERO + (0.25 * offset if -2 < offset < 1 else offset) * PS


def sweep_raw(folder, short_reset_at=-20, early_wrong=False):
    time = np.arange(0, pfd.START + (pfd.SWEEP_CYCLES + 2) * T, PS)
    refs = [pfd.START + index * T for index in range(pfd.SWEEP_CYCLES + 2)]
    vectors = {"time": time, "v(vdd0)": np.full_like(time, VDD), "i(vdd0)": np.full_like(time, -20e-6)}
    for offset in pfd.OFFSETS_PS:
        tag = pfd.name(offset)
        reset = (38 if offset == short_reset_at else 45) * PS
        up, dn, upb, dnb = [], [], [], []
        for ref in refs:
            lead = ref + 10 * PS
            late = lead + net_of(offset)
            end = max(lead, late) + reset
            up.append((lead, end))
            dn.append((late, end))
            # complements: upb falls 1.5 ps after up rises and rises 0.8 ps before up falls; dn's 0.5 and 2.5 ps after
            upb.append((lead + 1.5 * PS, end - 0.8 * PS))
            dnb.append((late + 0.5 * PS, end + 2.5 * PS))
        early = [(0, time[-1] + 1e-9)] if (offset < 0) != early_wrong else []
        vectors |= {f"v(ref{tag})": logic(time, [(ref, ref + T / 2) for ref in refs]),
                    f"v(up{tag})": logic(time, up), f"v(dn{tag})": logic(time, dn),
                    f"v(upb{tag})": VDD - logic(time, upb), f"v(dnb{tag})": VDD - logic(time, dnb),
                    f"v(early{tag})": logic(time, early)}
    write_raw(folder / "sweep.raw", vectors)
    return vectors


@pytest.mark.parametrize("short_reset_at", [-20, 20])
def test_sweep_figures_of_a_known_detector(tmp_path, short_reset_at):
    sweep_raw(tmp_path, short_reset_at)
    figures = pfd.sweep_figures(tmp_path)
    assert figures["pfd_offset_ps"] == pytest.approx(0.3, abs=1e-4)
    assert figures["width_diff_p0p5_ps"] == pytest.approx(0.425, abs=1e-4)
    assert figures["width_diff_m1_ps"] == pytest.approx(0.05, abs=1e-4)
    assert figures["width_diff_p1_ps"] == pytest.approx(1.3, abs=1e-4)
    assert figures["width_diff_p2_ps"] == pytest.approx(2.3, abs=1e-4)
    assert figures["width_diff_m2_ps"] == pytest.approx(-1.7, abs=1e-4)
    assert figures["dead_zone_ps"] == 2
    assert figures["reset_pulse_ps"] == pytest.approx(45, abs=1e-4)
    assert figures["reset_pulse_min_ps"] == pytest.approx(38, abs=1e-4)
    assert figures["complement_skew_ps"] == pytest.approx(2.5, abs=1e-4)
    assert figures["pfd_power_uw"] == pytest.approx(14.0, rel=1e-6)
    assert figures["early_errors"] == 0


def test_sweep_counts_a_wrong_early_flag(tmp_path):
    sweep_raw(tmp_path, early_wrong=True)
    assert pfd.sweep_figures(tmp_path)["early_errors"] == 2


def test_sweep_refuses_a_missing_vector_and_a_short_file(tmp_path):
    vectors = sweep_raw(tmp_path)
    del vectors["v(dnbp0)"]
    write_raw(tmp_path / "sweep.raw", vectors)
    with pytest.raises(spice.SimulationError):
        pfd.sweep_figures(tmp_path)
    data = (tmp_path / "sweep.raw").read_bytes()
    (tmp_path / "sweep.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(spice.SimulationError):
        pfd.sweep_figures(tmp_path)


# ENABLE RUN

def enable_raw(folder, releases, wrong_sign=None, held_pulse=None, never_released=None, early_enable=None):
    first_edge = pfd.START + np.ceil((pfd.ENABLE_AT - pfd.START) / T) * T
    time = np.arange(0, first_edge + (pfd.ENABLE_CYCLES - 0.5) * T, PS)
    refs = pfd.START + T * np.arange(int((time[-1] - pfd.START) / T) + 1)
    vectors = {"time": time}
    index = 0
    for span_index, span in enumerate(pfd.SPANS):
        for phase_index, phase in enumerate(pfd.ENABLE_PHASES):
            tag = f"s{span_index}e{phase_index}"
            enabled = first_edge + phase * T + 30 * PS
            if tag == early_enable:
                # inside the first time step after the hold check starts, so the check has no points
                enabled = pfd.HOLD_FROM + 0.3 * PS
            release = refs[refs > enabled][0] + releases[index] * PS
            lead = (span - 1) * T
            if tag == wrong_sign:
                lead = -lead
            up, dn = [], []
            for ref in refs[refs > release + T / 2]:
                end = ref + max(lead, 0) + 40 * PS
                up.append((ref, end))
                dn.append((ref + lead, end))
            if tag == held_pulse:
                up.insert(0, (1.0e-9, 1.05e-9))
            vectors |= {f"v(ref{tag})": logic(time, [(ref, ref + T / 2) for ref in refs]),
                        f"v(en{tag})": logic(time, [(enabled, time[-1] + 1e-9)]),
                        f"v(up{tag})": logic(time, up), f"v(dn{tag})": logic(time, dn),
                        f"v(xpfd{tag}.rstb)": logic(time, [] if tag == never_released else [(release, time[-1] + 1e-9)])}
            index += 1
    write_raw(folder / "enable.raw", vectors)
    return vectors


RELEASES = [150, 141, 144, 139, 146, 152, 143, 140]


@pytest.mark.parametrize("releases", [RELEASES, RELEASES[::-1]])
def test_enable_figures_of_a_known_detector(tmp_path, releases):
    enable_raw(tmp_path, releases)
    figures = pfd.enable_figures(tmp_path)
    assert figures["order_errors"] == 0
    assert figures["hold_errors"] == 0
    assert figures["release_min_ps"] == pytest.approx(139, abs=1e-4)
    assert figures["release_max_ps"] == pytest.approx(152, abs=1e-4)


def test_enable_counts_wrong_order_and_pulses_while_held(tmp_path):
    enable_raw(tmp_path, RELEASES, wrong_sign="s1e2", held_pulse="s0e1")
    figures = pfd.enable_figures(tmp_path)
    assert figures["order_errors"] == pfd.CHECKED_CYCLES
    assert figures["hold_errors"] == 1


def test_enable_refuses_a_reset_that_is_never_released(tmp_path):
    enable_raw(tmp_path, RELEASES, never_released="s0e3")
    with pytest.raises(spice.SimulationError):
        pfd.enable_figures(tmp_path)


def test_enable_refuses_an_enable_before_the_hold_check(tmp_path):
    enable_raw(tmp_path, RELEASES, early_enable="s1e0")
    with pytest.raises(spice.SimulationError):
        pfd.enable_figures(tmp_path)


def test_enable_refuses_a_missing_vector(tmp_path):
    vectors = enable_raw(tmp_path, RELEASES)
    del vectors["v(xpfds1e1.rstb)"]
    write_raw(tmp_path / "enable.raw", vectors)
    with pytest.raises(spice.SimulationError):
        pfd.enable_figures(tmp_path)
