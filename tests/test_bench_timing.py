import numpy as np
import pytest

from areastrobe import measure, spice, taps
from synthetic import ROOT, VDD, logic, pair, periodic, script, write_raw

timing = script("benches/timing.py")
T = timing.PERIOD
PS = 1e-12


# D2S

RISE_PS = [25, 26, 27, 28, 29]
FALL_PS = [31, 33, 35, 37, 39]


def d2s_raw(folder, stuck=None):
    time = np.arange(0, timing.START + timing.D2S_CYCLES * T, PS)
    vectors = {"time": time, "v(vd2s)": np.full_like(time, VDD), "i(vd2s)": np.full_like(time, -10e-6)}
    for index, (swing, duty) in enumerate(timing.D2S_CASES):
        taps = periodic(timing.START + 50 * PS, T, timing.D2S_CYCLES, duty)
        vectors[f"v(t{index}p)"], vectors[f"v(t{index}n)"] = pair(time, taps, swing)
        clock = [(rise + RISE_PS[index] * PS, fall + FALL_PS[index] * PS) for rise, fall in taps]
        vectors[f"v(ck{index})"] = logic(time, [] if index == stuck else clock)
    write_raw(folder / "d2s.raw", vectors)


def test_d2s_figures_of_known_edges(tmp_path):
    d2s_raw(tmp_path)
    figures = timing.d2s_figures(tmp_path)
    assert figures["d2s_delay_rise_ps"] == pytest.approx(25, abs=1e-4)
    assert figures["d2s_delay_fall_ps"] == pytest.approx(31, abs=1e-4)
    assert figures["d2s_duty_distortion_pct"] == pytest.approx(6 / 625 * 100, abs=1e-4)
    assert figures["d2s_delay_rise_sw340mv_duty50_ps"] == pytest.approx(26, abs=1e-4)
    assert figures["d2s_delay_rise_sw470mv_duty50_ps"] == pytest.approx(27, abs=1e-4)
    assert figures["d2s_duty_distortion_sw400mv_duty45_pct"] == pytest.approx(9 / 625 * 100, abs=1e-4)
    assert figures["d2s_duty_distortion_sw400mv_duty55_pct"] == pytest.approx(10 / 625 * 100, abs=1e-4)
    assert figures["d2s_power_uw"] == pytest.approx(7.0, rel=1e-6)


def test_d2s_refuses_an_output_that_never_switches(tmp_path):
    d2s_raw(tmp_path, stuck=2)
    with pytest.raises(measure.MeasureError):
        timing.d2s_figures(tmp_path)


# INPUT CAPACITANCE

CIN_LOG = """Circuit: * areastrobe timing: input capacitance
cin0 = 1.500000e-16
cin1 = 9.000000e-17
cin2 = 1.000000e-16
cin3 = 1.200000e-16
cin4 = 2.000000e-16
cin5 = 2.400000e-16
"""


def test_cin_figures_of_a_known_log():
    figures = timing.cin_figures(CIN_LOG)
    assert figures["d2s_cin_high_ff"] == pytest.approx(0.15)
    assert figures["d2s_cin_low_ff"] == pytest.approx(0.09)
    assert figures["sampler_cin_ck_low_ff"] == pytest.approx(0.11)
    assert figures["sampler_cin_ck_high_ff"] == pytest.approx(0.22)


@pytest.mark.parametrize("log", [
    CIN_LOG.replace("cin3 = 1.200000e-16\n", ""),
    CIN_LOG.replace("cin1 = 9.000000e-17", "cin1 = -9.000000e-17"),
    CIN_LOG.replace("cin4 = 2.000000e-16", "cin4 = -"),
    "",
])
def test_cin_refuses_a_missing_or_garbled_value(log):
    with pytest.raises((spice.SimulationError, ValueError)):
        timing.cin_figures(log)


# APERTURE

def aperture_raw(folder, aperture_ps, slow_ps=50.0, double_flip=False):
    """A sampler that decides 1 when the tap edge comes less than aperture_ps after the clock, and
    takes slow_ps instead of 15 ps to resolve within 1.6 ps of that point."""
    step = 0.5 * PS
    offsets = np.arange(20, -21, -1.0)
    taps = [300 * PS + index * T for index in range(2 * offsets.size + 4)]
    clocks = [100 * PS] + [taps[2 * index + 2] - offset * PS for index, offset in enumerate(offsets)]
    time = np.arange(0, clocks[-1] + 2 * T, step)
    o1, o2 = [], []
    for clock, offset in zip(clocks[1:], offsets):
        resolve = (slow_ps if abs(offset - aperture_ps) < 1.6 else 15.0) * PS
        one = offset < aperture_ps
        if double_flip and offset == -15:
            one = not one
        (o1 if one else o2).append((clock + resolve, clock + 500 * PS))
    tp, tn = pair(time, [(tap, tap + T / 2) for tap in taps])
    vectors = {"time": time, "v(tp)": tp, "v(tn)": tn, "v(ck)": logic(time, [(clock, clock + 300 * PS) for clock in clocks]),
               "v(xs.o1)": VDD - logic(time, o1, ramp=2 * PS), "v(xs.o2)": VDD - logic(time, o2, ramp=2 * PS)}
    write_raw(folder / "aperture.raw", vectors)


@pytest.mark.parametrize("aperture_ps", [6.5, -4.5])
def test_aperture_figures_of_a_known_sampler(tmp_path, aperture_ps):
    aperture_raw(tmp_path, aperture_ps)
    figures, aperture = timing.aperture_figures(tmp_path)
    assert aperture == pytest.approx(aperture_ps * PS, abs=1e-4 * PS)
    assert figures["sampler_aperture_ps"] == pytest.approx(aperture_ps, abs=1e-4)
    assert figures["sampler_resolve_ps"] == pytest.approx(15, abs=0.6)
    # offsets 1 ps apart within 1.6 ps of the aperture: four of them, plus one step of the real sweep
    assert figures["sampler_window_ps"] == pytest.approx(3 + timing.APERTURE_STEP * 1e12, abs=1e-4)


def test_aperture_refuses_a_decision_that_flips_twice(tmp_path):
    aperture_raw(tmp_path, 6.5, double_flip=True)
    with pytest.raises(spice.SimulationError):
        timing.aperture_figures(tmp_path)


def test_aperture_refuses_a_sweep_that_misses_the_metastable_region(tmp_path):
    aperture_raw(tmp_path, 6.5, slow_ps=15.0)
    with pytest.raises(spice.SimulationError):
        timing.aperture_figures(tmp_path)


# KICKBACK

def triangle(offset, start, peak, stop, height):
    return float(np.interp(offset, [start, peak, stop], [0.0, height, 0.0]))


def kick_rise(offset):
    return (0.1 + triangle(offset, -20, 12, 40, 1.2)) * PS


def kick_fall(offset):
    return (-0.2 - triangle(offset, -20, 0, 20, 0.8)) * PS


def kick_raw(folder, offsets=np.arange(-60, 61, 4.0), drop_b=False):
    """Tap a is clocked, b's sampler holds 0 and c's holds 1. Against b, a moves kick_rise(offset) at
    rising clock edges; against c, kick_fall(offset) at falling ones, and at rising ones 0.3 ps while
    the clock comes more than 20 ps after the tap, 0.9 ps otherwise."""
    edges = 300 * PS + T * np.arange(2 * offsets.size + 3)
    rises, falls = [edges[0] - 300 * PS], [edges[0]]
    b, c = edges.copy(), edges.copy()
    for index, offset in enumerate(offsets):
        rising, falling = 2 * index + 1, 2 * index + 2
        rises.append(edges[rising] - offset * PS)
        falls.append(edges[falling] - offset * PS)
        b[rising] -= kick_rise(offset)
        c[rising] -= (0.3 if offset < -20 else 0.9) * PS
        c[falling] -= kick_fall(offset)
    time = np.arange(0, edges[-1] + T, PS)
    vectors = {"time": time, "v(ck)": logic(time, list(zip(rises, falls)))}
    for name, taps in (("a", edges), ("b", b[1:] if drop_b else b), ("c", c)):
        vectors[f"v({name}p)"], vectors[f"v({name}n)"] = pair(time, [(tap, tap + T / 2) for tap in taps])
    write_raw(folder / "kick.raw", vectors)


def test_kick_figures_of_a_known_kickback(tmp_path):
    kick_raw(tmp_path)
    figures = timing.kick_figures(tmp_path, 300 * PS)
    assert figures["sampler_kick_rise_ps"] == pytest.approx(1.3, abs=1e-4)
    assert figures["sampler_kick_fall_ps"] == pytest.approx(1.0, abs=1e-4)
    assert figures["sampler_phase_shift_ps"] == pytest.approx(0.3, abs=1e-4)
    # only tap 8 (12.5 ps after the clock) sits on a slope: 1.2 * 27.5 / 28 above the rising baseline
    assert figures["kick_span_rise_ps"] == pytest.approx(1.2 * 27.5 / 28, abs=1e-4)
    assert figures["kick_span_fall_ps"] == pytest.approx(-0.3, abs=1e-4)


def test_kick_refuses_taps_with_unequal_edge_counts(tmp_path):
    kick_raw(tmp_path, drop_b=True)
    with pytest.raises(spice.SimulationError):
        timing.kick_figures(tmp_path, 300 * PS)


def test_kick_refuses_a_sweep_that_stays_on_one_side(tmp_path):
    kick_raw(tmp_path, offsets=np.arange(-12, 61, 4.0))
    with pytest.raises(spice.SimulationError):
        timing.kick_figures(tmp_path, 300 * PS)


# DIVIDER START-UP

def startup_raw(folder, faults=()):
    """q of each divider: rising 15 ps after every fourth clock edge, high for two periods, unless
    it is listed in faults as halving, short or stuck."""
    clocks = [timing.START + index * T for index in range(timing.START_CYCLES)]
    time = np.arange(0, timing.START + timing.START_CYCLES * T, PS)
    vectors = {"time": time, "v(ck)": logic(time, [(clock, clock + T / 2) for clock in clocks])}
    for index in range(len(timing.START_STATES)):
        fault = dict(faults).get(index)
        phase = index % 4
        every, high = (2, T) if fault == "halving" else (4, T if fault == "short" else 2 * T)
        pulses = [(clock + 15 * PS, clock + 15 * PS + high) for clock in clocks[phase::every]]
        vectors[f"v(q{index})"] = logic(time, [] if fault == "stuck" else pulses)
    write_raw(folder / "startup.raw", vectors)
    return vectors


def test_startup_of_good_dividers(tmp_path):
    startup_raw(tmp_path)
    assert timing.startup_figures(tmp_path) == {"div4_start_errors": 0}


def test_startup_counts_each_bad_divider(tmp_path):
    startup_raw(tmp_path, [(1, "halving"), (4, "short"), (6, "stuck")])
    assert timing.startup_figures(tmp_path) == {"div4_start_errors": 3}


def test_startup_refuses_a_missing_divider(tmp_path):
    vectors = startup_raw(tmp_path)
    del vectors["v(q7)"]
    write_raw(tmp_path / "startup.raw", vectors)
    with pytest.raises(spice.SimulationError):
        timing.startup_figures(tmp_path)


# DIVIDER CHAIN

def chain_raw(folder, frequency, samplers=timing.CLOCKED_SAMPLERS, divider_tap=timing.DIVIDER_TAP, s0=VDD,
              cycles=timing.CHAIN_CYCLES):
    """t1 a sixteenth of a period after t0 with edges half as steep, ck 25 ps after the divider's tap, q 15 ps after every
    fourth ck edge."""
    period = 1 / frequency
    time = np.arange(0, timing.START + cycles * period, PS)
    t0 = timing.START + 50 * PS + period * np.arange(cycles)
    t1 = t0 + period / 16
    ck = (t1 if divider_tap == 1 else t0) + 25 * PS
    vectors = {"time": time, "v(vdiv)": np.full_like(time, VDD), "i(vdiv)": np.full_like(time, -4e-6),
               "i(vsmp)": np.full_like(time, -8e-6), "v(s0)": np.full_like(time, s0),
               "v(ck)": logic(time, [(edge, edge + period / 2) for edge in ck]),
               "v(q)": logic(time, [(edge + 15 * PS, edge + 15 * PS + 2 * period) for edge in ck[::4]])}
    vectors["v(t0p)"], vectors["v(t0n)"] = pair(time, [(edge, edge + period / 2) for edge in t0])
    vectors["v(t1p)"], vectors["v(t1n)"] = pair(time, [(edge, edge + period / 2) for edge in t1], ramp=40 * PS)
    write_raw(folder / f"{timing.chain_title(frequency, samplers, divider_tap)}.raw", vectors)
    return vectors


def test_chain_figures_at_the_nominal_frequency(tmp_path):
    chain_raw(tmp_path, 1.6e9)
    figures, instant = timing.chain_figures(tmp_path, 1.6e9, 6.5 * PS)
    # the divider takes t0, so its edge lands 25 + 15 ps after t0
    assert instant == pytest.approx(40 * PS, abs=1e-4 * PS)
    assert figures["clkdiv4_instant_1p6ghz_pct"] == pytest.approx(40 / 625 * 100, abs=1e-4)
    assert figures["sample_instant_1p6ghz_pct"] == pytest.approx(46.5 / 625 * 100, abs=1e-4)
    assert figures["sample_instant_1p6ghz_ps"] == pytest.approx(46.5, abs=1e-4)
    assert figures["div4_ck_to_q_ps"] == pytest.approx(15, abs=1e-4)
    assert figures["d2s_div4_delay_ps"] == pytest.approx(40, abs=1e-4)
    assert figures["div4_duty_pct"] == pytest.approx(50, abs=1e-3)
    assert figures["div4_power_uw"] == pytest.approx(2.8, rel=1e-6)
    assert figures["sampler_power_uw"] == pytest.approx(5.6 / timing.CLOCKED_SAMPLERS, rel=1e-6)
    # 0.8 V across the pair in 20 ps on t0 and in 40 ps on t1
    assert figures["cell_delay_1p6ghz_ps"] == pytest.approx(625 / 16, abs=1e-4)
    assert figures["tap_slope_t0_1p6ghz_mv_per_ps"] == pytest.approx(40, rel=1e-6)
    assert figures["tap_slope_t1_1p6ghz_mv_per_ps"] == pytest.approx(20, rel=1e-6)


def test_recorded_tap_takes_the_last_period_free_of_clkdiv4_edges(tmp_path):
    chain_raw(tmp_path, 1.6e9)
    phase, positive, negative = timing.recorded_tap(tmp_path)
    assert phase[-1] == pytest.approx(T)
    # the period starts a quarter period before a t0 rise
    assert measure.crossings(phase, positive - negative, 0.0, True) == pytest.approx([T / 4], abs=1e-4 * PS)
    assert measure.crossings(phase, positive - negative, 0.0, False) == pytest.approx([3 * T / 4], abs=1e-4 * PS)


def test_recorded_tap_refuses_a_clkdiv4_that_moves_every_period(tmp_path):
    vectors = chain_raw(tmp_path, 1.6e9)
    time = vectors["time"]
    vectors["v(q)"] = logic(time, [(edge + 100 * PS, edge + 400 * PS) for edge in timing.START + 50 * PS + T * np.arange(9)])
    write_raw(tmp_path / f"{timing.chain_title(1.6e9, timing.CLOCKED_SAMPLERS)}.raw", vectors)
    with pytest.raises(taps.TapError):
        timing.recorded_tap(tmp_path)


def test_chain_figures_of_the_other_runs(tmp_path):
    sixteenth = 500 / 16
    chain_raw(tmp_path, 2.0e9, divider_tap=1)
    figures, instant = timing.chain_figures(tmp_path, 2.0e9, 6.5 * PS, timing.CLOCKED_SAMPLERS, 1)
    assert instant is None
    assert figures == pytest.approx({"clkdiv4_instant_2p0ghz_t1tap_pct": (sixteenth + 40) / 500 * 100,
                                     "sample_instant_2p0ghz_t1tap_pct": (sixteenth + 46.5) / 500 * 100,
                                     "sample_instant_2p0ghz_t1tap_ps": sixteenth + 46.5}, abs=1e-4)
    chain_raw(tmp_path, 1.6e9, samplers=4)
    figures, instant = timing.chain_figures(tmp_path, 1.6e9, 6.5 * PS, 4)
    assert instant is None
    assert figures["div4_ck_to_q_4samplers_ps"] == pytest.approx(15, abs=1e-4)
    assert figures["clkdiv4_instant_1p6ghz_4samplers_pct"] == pytest.approx(40 / 625 * 100, abs=1e-4)


def test_chain_takes_one_settled_edge_away_from_the_nominal_frequency(tmp_path):
    chain_raw(tmp_path, 2.0e9, cycles=timing.INSTANT_CYCLES)
    figures, _ = timing.chain_figures(tmp_path, 2.0e9, 6.5 * PS)
    assert figures["sample_instant_2p0ghz_ps"] == pytest.approx(46.5, abs=1e-4)
    chain_raw(tmp_path, 1.6e9, cycles=timing.INSTANT_CYCLES)
    with pytest.raises(spice.SimulationError):
        timing.chain_figures(tmp_path, 1.6e9, 6.5 * PS)


def test_chain_refuses_a_sampler_that_reads_zero(tmp_path):
    chain_raw(tmp_path, 1.6e9, s0=0.0)
    with pytest.raises(spice.SimulationError):
        timing.chain_figures(tmp_path, 1.6e9, 6.5 * PS)


# MISMATCH RUNS

def test_mismatch_summary_of_known_values_in_both_orders():
    pairs = [(30.0, 31.5), (32.0, 29.0), (31.0, 31.0)]
    for order in (pairs, pairs[::-1]):
        summary = timing.mismatch_summary(np.ravel(order), order)
        assert summary["mean"] == pytest.approx(np.mean(np.ravel(pairs)))
        assert summary["sigma"] == pytest.approx(np.std(np.ravel(pairs), ddof=1))
        assert summary["worst_pair"] == pytest.approx(3.0)
    assert timing.mismatch_summary([1.0, 2.0], [(1.0, 4.0)])["worst_pair"] == pytest.approx(-3.0)


def test_mismatch_summary_refuses_missing_values():
    with pytest.raises(measure.MeasureError):
        timing.mismatch_summary([1.0])
    with pytest.raises(measure.MeasureError):
        timing.mismatch_summary([1.0, np.nan])
    with pytest.raises(measure.MeasureError):
        timing.mismatch_summary([1.0, 2.0], [])


def test_window_edges_add_the_sampler_shifts():
    instants = [(100.0, 1 / 1.2e9), (60.0, 1 / 1.6e9), (70.0, 1 / 2.0e9)]
    figures = timing.window_edges(instants, 2.0, 3.0)
    assert figures["sample_instant_latest_nominal_pct"] == pytest.approx(70 / 500 * 100)
    assert figures["sample_instant_latest_pct"] == pytest.approx(72 / 500 * 100)
    assert figures["sample_instant_earliest_nominal_pct"] == pytest.approx(60 / 625 * 100)
    assert figures["sample_instant_earliest_pct"] == pytest.approx(57 / 625 * 100)
    with pytest.raises(measure.MeasureError):
        timing.window_edges(instants, -1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        timing.window_edges([], 1.0, 1.0)


def d2s_mismatch_raw(folder, delays_ps, stuck=None):
    time = np.arange(0, timing.START + timing.D2S_MISMATCH_CYCLES * T, PS)
    vectors = {"time": time}
    taps = periodic(timing.START + 50 * PS, T, timing.D2S_MISMATCH_CYCLES)
    for index, seed in enumerate(timing.SEEDS):
        for role, delay in zip(("ref", "fb"), delays_ps[index]):
            name = f"{role}{seed}"
            vectors[f"v({name}p)"], vectors[f"v({name}n)"] = pair(time, taps)
            edges = [] if (seed, role) == stuck else [(rise + delay * PS, fall + 30 * PS) for rise, fall in taps]
            vectors[f"v(o{name})"] = logic(time, edges)
    write_raw(folder / "d2smismatch.raw", vectors)


def test_d2s_mismatch_figures_of_known_delays(tmp_path):
    delays = [(30.0, 30.0)] * len(timing.SEEDS)
    delays[3] = (31.0, 33.5)
    d2s_mismatch_raw(tmp_path, delays)
    figures = timing.d2s_mismatch_figures(tmp_path)
    flat = np.ravel(delays)
    assert figures["d2s_mismatch_rise_mean_ps"] == pytest.approx(flat.mean(), abs=1e-3)
    assert figures["d2s_mismatch_rise_sigma_ps"] == pytest.approx(flat.std(ddof=1), abs=1e-3)
    assert figures["d2s_mismatch_pair_worst_ps"] == pytest.approx(-2.5, abs=1e-3)


def test_d2s_mismatch_refuses_a_copy_that_never_switches(tmp_path):
    d2s_mismatch_raw(tmp_path, [(30.0, 30.0)] * len(timing.SEEDS), stuck=(timing.SEEDS[0], "fb"))
    with pytest.raises(measure.MeasureError):
        timing.d2s_mismatch_figures(tmp_path)


def sampler_walk_raw(folder, title, apertures_ps, offsets_ps, lead_ps=None):
    """Samplers on equal clocks that decide 1 when their tap edge comes less than their aperture after
    the clock edge, walked over offsets_ps[seed], after a lead-in decision at lead_ps where one is given."""
    step = 0.5 * PS
    count = len(next(iter(offsets_ps.values())))
    taps = [300 * PS + index * T for index in range(2 * count + 6)]
    time = np.arange(0, taps[-1] + T, step)
    vectors = {"time": time}
    for seed, aperture in zip(timing.SEEDS, apertures_ps):
        offsets = list(offsets_ps[seed]) if lead_ps is None else [lead_ps] + list(offsets_ps[seed])
        clocks = [taps[2 * index + 2] - offset * PS for index, offset in enumerate(offsets)]
        vectors[f"v(cks{seed})"] = logic(time, [(clock, clock + 300 * PS) for clock in [100 * PS] + clocks])
        o1, o2 = [], []
        for clock, offset in zip(clocks, offsets):
            (o1 if offset < aperture else o2).append((clock + 15 * PS, clock + 500 * PS))
        name = f"s{seed}"
        vectors[f"v({name}p)"], vectors[f"v({name}n)"] = pair(time, [(tap, tap + T / 2) for tap in taps])
        vectors[f"v(x{name}_o1)"] = VDD - logic(time, o1, ramp=2 * PS)
        vectors[f"v(x{name}_o2)"] = VDD - logic(time, o2, ramp=2 * PS)
    write_raw(folder / f"{title}.raw", vectors)


def grid(point, count, step):
    return [timing.grid_offset(point + step * index) / PS for index in range(count)]


def coarse_raw(folder, apertures_ps):
    walk = grid(0, timing.SEEDED_CYCLES // timing.COARSE_STEPS + 1, timing.COARSE_STEPS)
    sampler_walk_raw(folder, "samplercoarse", apertures_ps, {seed: walk for seed in timing.SEEDS})


def fine_raw(folder, apertures_ps, lead_ps=timing.grid_offset(0) / PS):
    """Each seed's coarse walk, and its fine walk inside the coarse step that holds its aperture (the
    nominal aperture at 0)."""
    coarse_raw(folder, apertures_ps)
    walks = {}
    for seed, aperture in zip(timing.SEEDS, apertures_ps):
        before = max(point for point in range(0, timing.SEEDED_CYCLES, timing.COARSE_STEPS)
                     if timing.grid_offset(point) / PS > aperture)
        walks[seed] = grid(before + 1, timing.COARSE_STEPS - 1, 1)
    sampler_walk_raw(folder, "samplermismatch", apertures_ps, walks, lead_ps)


def test_fine_starts_inside_the_coarse_step_of_each_flip(tmp_path):
    apertures = np.full(len(timing.SEEDS), 1.0)
    apertures[2], apertures[5], apertures[9] = 7.0, -3.0, -5.0
    coarse_raw(tmp_path, apertures)
    starts = timing.fine_starts(tmp_path, 2 * PS)
    # coarse points at +9.6, +6.4, +3.2, 0, -3.2 and -6.4 ps, and the fine walk starts 0.8 ps
    # after the one before the flip
    expected = {seed: 2.4 for seed in timing.SEEDS}
    expected.update({timing.SEEDS[2]: 8.8, timing.SEEDS[5]: -0.8, timing.SEEDS[9]: -4.0})
    for seed in timing.SEEDS:
        assert starts[seed] == pytest.approx((expected[seed] + 2) * PS, abs=1e-4 * PS)


def test_fine_starts_refuse_a_seed_that_never_flips(tmp_path):
    apertures = np.full(len(timing.SEEDS), 1.0)
    apertures[4] = 12.0
    coarse_raw(tmp_path, apertures)
    with pytest.raises(spice.SimulationError):
        timing.fine_starts(tmp_path, 0.0)


def window():
    """A recorded tap period that rises a quarter period in."""
    phase = np.linspace(0, T, 1251)
    return (phase, *pair(phase, [(T / 4, 3 * T / 4)]))


def test_fine_deck_leads_with_one_pulse_in_series_with_each_walking_clock():
    starts = {seed: 2.4 * PS for seed in timing.SEEDS}
    netlist = (ROOT / "circuits" / "sampler.sp").read_text()
    text = timing.fine_deck("", netlist, window(), starts, 1.0 * PS)
    seed = timing.SEEDS[0]
    walk = [line for line in text.split("\n") if line.startswith(f"vscks{seed} ")][0].split()
    lead = [line for line in text.split("\n") if line.startswith(f"vlcks{seed} ")][0].split()
    assert walk[1:3] == [f"scks{seed}", f"lcks{seed}"] and lead[1:3] == [f"lcks{seed}", "0"]
    lead_delay, walk_delay = float(lead[5]), float(walk[5])
    # the lead-in sees the first tap edge 9.6 ps + aperture after it, the walk the third 2.4 ps after
    assert walk_delay - lead_delay == pytest.approx(2 * T - (2.4 - 10.6) * PS, abs=1e-3 * PS)
    assert float(walk[-1].rstrip(")")) == pytest.approx(2 * T + timing.SEEDED_STEP)
    # the run ends half a tap period after the last clock edge of the walk
    stop = float([line for line in text.split("\n") if line.startswith("tran ")][0].split()[2])
    last = walk_delay + timing.DRIVER_DELAY + (timing.COARSE_STEPS - 2) * (2 * T + timing.SEEDED_STEP)
    assert stop == pytest.approx(last + T / 2, abs=1e-3 * PS)


def test_sampler_mismatch_figures_of_known_apertures(tmp_path):
    apertures = np.full(len(timing.SEEDS), 1.0)
    apertures[2], apertures[5] = 3.8, -1.4
    fine_raw(tmp_path, apertures)
    figures = timing.sampler_mismatch_figures(tmp_path, 1.0 * PS)
    # every flip falls half way between the grid points on either side of its aperture
    flips = np.full(len(timing.SEEDS), 1.2)
    flips[2], flips[5] = 3.6, -1.2
    assert figures["sampler_shift_late_ps"] == pytest.approx(2.6, abs=1e-3)
    assert figures["sampler_shift_early_ps"] == pytest.approx(2.2, abs=1e-3)
    assert figures["sampler_shift_sigma_ps"] == pytest.approx(np.std(flips, ddof=1), abs=1e-3)
    # 0.4 V of swing on each side in 20 ps edges: 40 mV/ps across the pair
    assert figures["sampler_offset_sigma_mv"] == pytest.approx(np.std(flips, ddof=1) * 40, rel=0.02)


def test_sampler_mismatch_does_not_count_the_lead_in(tmp_path):
    # a lead-in decision of 1 before a walk that stays at 0 until its flip would be a second flip
    apertures = np.full(len(timing.SEEDS), 1.0)
    fine_raw(tmp_path, apertures, lead_ps=-9.6)
    figures = timing.sampler_mismatch_figures(tmp_path, 1.0 * PS)
    assert figures["sampler_shift_late_ps"] == pytest.approx(0.2, abs=1e-3)


def test_sampler_mismatch_takes_the_ends_of_the_coarse_step(tmp_path):
    # flips next to either end of the coarse step, which the fine walk does not decide again
    apertures = np.full(len(timing.SEEDS), 1.0)
    apertures[3], apertures[6] = 3.1, 0.1
    fine_raw(tmp_path, apertures)
    figures = timing.sampler_mismatch_figures(tmp_path, 1.0 * PS)
    assert figures["sampler_shift_late_ps"] == pytest.approx(1.8, abs=1e-3)
    assert figures["sampler_shift_early_ps"] == pytest.approx(0.6, abs=1e-3)


def test_sampler_mismatch_refuses_a_seed_that_never_flips(tmp_path):
    apertures = np.full(len(timing.SEEDS), 1.0)
    fine_raw(tmp_path, apertures)
    apertures[7] = 20.0
    coarse_raw(tmp_path, apertures)
    with pytest.raises(spice.SimulationError):
        timing.sampler_mismatch_figures(tmp_path, 1.0 * PS)


def test_sampler_mismatch_refuses_a_fine_walk_outside_its_coarse_step(tmp_path):
    apertures = np.full(len(timing.SEEDS), 1.0)
    fine_raw(tmp_path, apertures)
    walks = {seed: grid(16, timing.COARSE_STEPS - 1, 1) for seed in timing.SEEDS}
    sampler_walk_raw(tmp_path, "samplermismatch", apertures, walks, 9.6)
    with pytest.raises(spice.SimulationError):
        timing.sampler_mismatch_figures(tmp_path, 1.0 * PS)


def test_sampler_mismatch_refuses_a_walk_of_the_wrong_length(tmp_path):
    apertures = np.full(len(timing.SEEDS), 1.0)
    fine_raw(tmp_path, apertures)
    walks = {seed: grid(9, timing.COARSE_STEPS + 1, 1) for seed in timing.SEEDS}
    sampler_walk_raw(tmp_path, "samplermismatch", apertures, walks, 9.6)
    with pytest.raises(spice.SimulationError):
        timing.sampler_mismatch_figures(tmp_path, 1.0 * PS)


def test_flip_between_of_known_walks():
    assert timing.flip_between([3.2, 2.4, 1.6, 0.8], [0, 0, 1, 1]) == pytest.approx(2.0)
    assert timing.flip_between([3.2, 2.4, 1.6, 0.8], [1, 0, 0, 0]) == pytest.approx(2.8)
    for decisions in ([0, 0, 0, 0], [0, 1, 0, 1]):
        with pytest.raises(spice.SimulationError):
            timing.flip_between([3.2, 2.4, 1.6, 0.8], decisions)
    with pytest.raises(spice.SimulationError):
        timing.flip_between([0.8, 1.6, 2.4, 3.2], [0, 0, 1, 1])
    with pytest.raises(spice.SimulationError):
        timing.flip_between([3.2, 2.4, 1.6], [0, 0, 1, 1])
