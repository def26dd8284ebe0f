import numpy as np
import pytest

from synthetic import VDD, pair, periodic, script

bench = script("benches/mismatch.py")
T = bench.PERIOD
PS = 1e-12
K = np.arange(bench.TAPS)


# TAP TABLE

def line_data(rises, cell, stop, extra=None):
    """Taps of a line whose tap k crosses cell * (k + 1) behind each rise, plus extra[k] for tap k."""
    extra = np.zeros(17) if extra is None else extra
    time = np.arange(0.0, stop, 0.5 * PS)
    data = {"time": time}
    for k in range(17):
        first = rises + cell * (k + 1) + extra[k]
        data[f"v(t{k}p)"], data[f"v(t{k}n)"] = pair(time, [(rise, rise + T / 2) for rise in first])
    return time, data


def test_tap_table_reads_each_tap_behind_its_rise():
    rises = 100 * PS + T * np.arange(6)
    extra = np.zeros(17)
    extra[5] = 3 * PS
    time, data = line_data(rises, T / 16, rises[-1] + 2 * T, extra)
    table = bench.tap_times(time, data, rises, [1, 2])
    assert table[1, 0] == pytest.approx(T / 16, abs=0.01 * PS)
    assert table[2, 16] == pytest.approx(17 * T / 16, abs=0.01 * PS)
    assert table[1, 5] - table[1, 4] == pytest.approx(T / 16 + 3 * PS, abs=0.01 * PS)
    assert np.all(np.isnan(table[0]))
    assert bench.span(table, 1, 2) == pytest.approx(T, abs=0.01 * PS)


def test_tap_table_refuses_a_tap_that_never_crosses():
    rises = 100 * PS + T * np.arange(4)
    time, data = line_data(rises, T / 16, rises[-1] + 2 * T)
    data["v(t9p)"] = np.full(time.size, VDD - 0.6)
    with pytest.raises(bench.MismatchError):
        bench.tap_times(time, data, rises, [1])


def test_span_refuses_a_window_outside_the_table():
    table = np.full((6, 17), np.nan)
    table[1:3] = 1e-12
    with pytest.raises(bench.MismatchError):
        bench.span(table, 1, 4)


# DEVIATIONS

def test_even_taps_at_the_target_deviate_nowhere():
    positions = 50 * PS + K * T / 16
    assert np.abs(bench.deviations(positions, T, T)).max() < 1e-18


def test_a_long_span_puts_its_share_on_each_tap():
    # a span 8 ps long, held where the loop holds it, leaves tap k 8 k/16 ps late
    positions = 50 * PS + K * (T + 8 * PS) / 16
    deviation = bench.deviations(positions, T + 8 * PS, T + 8 * PS)
    assert deviation[15] == pytest.approx(7.5 * PS, abs=1e-6 * PS)
    assert deviation[8] == pytest.approx(4 * PS, abs=1e-6 * PS)


def test_a_span_missed_by_the_run_is_taken_out():
    positions = 50 * PS + K * (T + 2 * PS) / 16
    positions[3] -= 1 * PS
    deviation = bench.deviations(positions, T + 2 * PS, T)
    assert deviation[15] == pytest.approx(0.0, abs=1e-6 * PS)
    assert deviation[3] == pytest.approx(-1 * PS, abs=1e-6 * PS)


def test_deviations_refuse_a_missing_place():
    positions = 50 * PS + K * T / 16
    positions[4] = np.nan
    with pytest.raises(bench.MismatchError):
        bench.deviations(positions, T, T)
    with pytest.raises(bench.MismatchError):
        bench.deviations(positions[:12], T, T)


# KICK CORRECTION

def test_places_take_out_each_tap_kick_at_its_rise():
    held = 5
    kick = np.array([2.0, -1.0, 0.5, -1.5]) * PS
    table = np.full((50, 17), np.nan)
    for phase in range(4):
        table[held + phase, :16] = 60 * PS + K * T / 16 + kick[phase] * (K + 1) / 16
    measured = [held + 3] + [held + 4 + 2 * code - 1 for code in range(1, 16)]
    mux = 12 * PS
    output = np.array([60 * PS + k * T / 16 + kick[(rise - held) % 4] * (k + 1) / 16 + mux
                       for k, rise in enumerate(measured)])
    result = bench.places(table, output, held, measured)
    mean = kick.mean() * (K + 1) / 16
    assert result == pytest.approx(60 * PS + K * T / 16 + mux + mean, abs=1e-6 * PS)


def test_places_refuse_a_window_with_a_gap():
    table = np.full((50, 17), 1e-10)
    table[6, 3] = np.nan
    with pytest.raises(bench.MismatchError):
        bench.places(table, np.zeros(16), 5, list(range(8, 24)))


# SCHEDULE

def test_code_changes_fall_between_the_crossings_of_both_codes():
    rises, held, measured, changes, stop = bench.code_schedule()
    for code in range(1, bench.TAPS):
        before = rises[measured[code - 1]] + (bench.TAP_LEAD + (code - 1) / 16) * T
        after = rises[measured[code] - 1] + (bench.TAP_LEAD + code / 16) * T
        assert before + 0.4 * T < changes[code] < after - 0.4 * T
    assert measured[0] == held + bench.HELD_CYCLES - 1
    assert stop > rises[measured[-1]] + 1.1 * T


# SPAN SEARCH

def test_level_for_reaches_the_target_along_an_exponential():
    slope = -8.0  # per volt
    span = lambda vd: T * np.exp(slope * (vd - 0.01))
    levels = [0.006, 0.014]
    found = bench.log_slope(levels, [span(level) for level in levels])
    assert found == pytest.approx(slope)
    level = bench.level_for(0.0, span(0.0), T + 5 * PS, found)
    assert span(level) == pytest.approx(T + 5 * PS, rel=1e-9)
    assert level < 0.01  # a longer span needs a lower capp - capn


def test_slope_refuses_a_rising_span_and_bad_input():
    slope = bench.log_slope([0.0, 0.01], [T, T * 1.1])
    with pytest.raises(bench.MismatchError):
        bench.level_for(0.0, T, T, slope)
    with pytest.raises(bench.MismatchError):
        bench.log_slope([0.01, 0.01], [T, T])
    with pytest.raises(bench.MismatchError):
        bench.log_slope([0.0, 0.01], [T, -T])


# SIGMA AND DISTORTION

def test_cell_sigma_pools_each_cell_over_seeds():
    delays = np.array([[39.0, 40.0], [41.0, 40.0]]) * PS
    # cell 0 has a sample sigma of sqrt(2) ps and cell 1 none, so the pool is 1 ps
    assert bench.cell_sigma(delays) == pytest.approx(1 * PS)
    assert bench.cell_sigma(delays[::-1]) == pytest.approx(1 * PS)
    with pytest.raises(bench.MismatchError):
        bench.cell_sigma(delays[:1])


def test_pulse_distortion_is_the_tap_duty_less_the_input_duty():
    time = np.arange(0.0, 6 * T, 0.5 * PS)
    data = {}
    data["v(ckp)"], data["v(ckn)"] = pair(time, periodic(50 * PS, T, 6))
    data["v(t15p)"], data["v(t15n)"] = pair(time, periodic(300 * PS, T, 6, duty=0.53))
    assert bench.pulse_distortion(time, data, 40 * PS, 5.2 * T) == pytest.approx(3.0, abs=0.01)
    data["v(t15p)"], data["v(t15n)"] = pair(time, periodic(300 * PS, T, 6, duty=0.47))
    assert bench.pulse_distortion(time, data, 40 * PS, 5.2 * T) == pytest.approx(-3.0, abs=0.01)


# DECK

def test_flat_devices_replace_each_instance_once():
    text = "* deck\nxline a b line\nxrbias c d rbias\nxdda e f dda\nxmux g\n+ h\n+ i tgmux\nr1 a 0 1\n.control\nrun\n.endc\n"
    result = bench.with_flat(text, ["Nflat a b c d nmos_lvt"])
    assert "xline" not in result and "xmux" not in result and "+ h" not in result
    assert result.index("Nflat") < result.index(".control")
    with pytest.raises(bench.MismatchError):
        bench.with_flat(text.replace("xdda e f dda\n", ""), [])



def test_receiver_draws_after_every_other_device(monkeypatch):
    found = ["Nxline_Xcellr_Nin1_m0", "Nxline_Xcell0_Nin1_m0", "Nxrbias_Nrin_m0", "Nxline_Xcellr_Ntail1",
             "Nxmux_Np0"]
    monkeypatch.setattr(bench.mismatch, "flatten", lambda netlist, instances: (["lines"], list(found)))
    lines, transistors = bench.flat_devices("netlist")
    assert lines == ["lines"]
    assert transistors == ["Nxline_Xcell0_Nin1_m0", "Nxrbias_Nrin_m0", "Nxmux_Np0", "Nxline_Xcellr_Nin1_m0",
                           "Nxline_Xcellr_Ntail1"]
    # a device's draw follows its place, so the others keep the draws they had without the receiver
    without = [name for name in found if "Xcellr" not in name]
    drawn = bench.mismatch.with_offsets([], transistors, 7)[1]
    before = bench.mismatch.with_offsets([], without, 7)[1]
    assert all(drawn[name] == before[name] for name in without)


# SEARCH

class FakeBench(bench.Bench):
    """A line whose span falls exponentially with capp - capn, steeper than the nominal slope."""

    def __init__(self, slope, reach=T):
        self.slope, self.reach, self.calls = slope, reach, []

    def span(self, level):
        return self.reach * np.exp(self.slope * level)

    def levels(self, seed, name, levels):
        self.calls.append(name)
        return [self.span(level) for level in levels]


def test_search_reaches_the_target_with_the_seed_own_slope():
    fake = FakeBench(-9.0)
    target = T + 6 * PS
    level, runs = fake.search(4, target, 0.02, fake.span(0.02), -7.0)
    assert abs(fake.span(level) - target) <= bench.LEVEL_TOLERANCE
    assert 1 <= runs <= bench.LEVEL_RUNS
    assert fake.calls[0] == "seed4_level1"


def test_search_takes_no_run_when_the_first_level_is_close():
    fake = FakeBench(-9.0)
    level, runs = fake.search(2, fake.span(0.01) + 0.5 * PS, 0.01, fake.span(0.01), -9.0)
    assert (level, runs, fake.calls) == (0.01, 0, [])


def test_search_fails_when_the_span_never_comes_close():
    class Stuck(FakeBench):
        def levels(self, seed, name, levels):
            return [T + 20 * PS]

    with pytest.raises(bench.MismatchError):
        Stuck(-9.0).search(1, T, 0.0, T + 20 * PS, -9.0)


def test_no_code_change_falls_inside_the_code_0_window():
    rises, held, measured, changes, stop = bench.code_schedule()
    last = rises[held + bench.HELD_CYCLES - 1]
    # the window's last edge leaves tap 16 about 1.1 T after its rise
    assert changes[1] > last + 1.2 * T


# WORST

def test_worst_picks_the_largest_magnitude_in_either_order():
    low = np.zeros(16)
    high = np.zeros(16)
    low[15] = -8 * PS
    high[3] = 5 * PS
    per_seed, seed, tap, value = bench.worst(np.array([high, low]), (4, 16))
    assert (seed, tap, value) == (16, 15, -8 * PS)
    assert per_seed == pytest.approx([5 * PS, 8 * PS])
    per_seed, seed, tap, value = bench.worst(np.array([low, high]), (16, 4))
    assert (seed, tap, value) == (16, 15, -8 * PS)


def test_worst_refuses_a_garbled_table():
    with pytest.raises(bench.MismatchError):
        bench.worst(np.array([[np.nan] * 16]), (1,))
    with pytest.raises(bench.MismatchError):
        bench.worst(np.zeros((2, 16)), (1,))
