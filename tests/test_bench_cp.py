import re

import numpy as np
import pytest

from areastrobe import measure, spice
from synthetic import VDD, logic, script

cp = script("benches/cp.py")
T = cp.CK_PERIOD
PS = 1e-12

NETLIST = """.subckt other a b
Nsink a b 0 0 nmos_lvt nfin=1 m=4
.ends other
.subckt cp a b c
Nsink a b c 0 nmos_lvt l=20n nfin=1 m=16 asej=1e-15 $ reference, m=16 for the ratio
Nmirror b b c 0 nmos_lvt nfin=6 M = 32
Nswitch a c b 0 nmos_lvt nfin=2 $ m=4 in a comment does not count
.ends cp
"""


# DEVICE MULTIPLIERS AND VALUES

def test_capacitance_reads_the_named_capacitor():
    netlist = (".subckt cp a b\nCref vdd plate {22f*cap_scale}\nCsense sense 0 {36f*cap_scale} $ six times\n"
               "Cplate plate 0 0.15f\nCgate g 0 {0.2p*cap_scale}\n.ends cp\n")
    assert cp.capacitance(netlist, "cp", "Cref") == pytest.approx(22e-15)
    assert cp.capacitance(netlist, "cp", "Csense") == pytest.approx(36e-15)
    assert cp.capacitance(netlist, "cp", "Cplate") == pytest.approx(0.15e-15)
    assert cp.capacitance(netlist, "cp", "Cgate") == pytest.approx(0.2e-12)
    with pytest.raises(spice.SimulationError):
        cp.capacitance(netlist, "cp", "Cfilter")
    with pytest.raises(spice.SimulationError):
        cp.capacitance(netlist, "dda", "Cref")
    with pytest.raises(spice.SimulationError):
        cp.capacitance(".subckt cp a\nCref vdd plate {cref*cap_scale}\n.ends cp\n", "cp", "Cref")


def test_multiplier_reads_the_device_line_of_the_named_cell():
    assert cp.multiplier(NETLIST, "cp", "Nsink") == 16
    assert cp.multiplier(NETLIST, "cp", "Nmirror") == 32
    assert cp.multiplier(NETLIST, "other", "Nsink") == 4


def test_multiplier_is_one_without_m_and_ignores_comments():
    assert cp.multiplier(NETLIST, "cp", "Nswitch") == 1


def test_multiplier_refuses_a_missing_cell_or_device():
    with pytest.raises(spice.SimulationError):
        cp.multiplier(NETLIST, "dda", "Nsink")
    with pytest.raises(spice.SimulationError):
        cp.multiplier(NETLIST, "cp", "Nsource")


# RUNNING MEAN AND SETTLING

def pulsed(time, level):
    """A current that flows only in the first quarter of each ck cycle, four times its mean."""
    return np.where((time % T) < T / 4, 4 * level(time), 0.0)


def test_running_mean_of_a_pulsed_current_is_its_cycle_mean():
    time = np.arange(0, 20 * T, T / 2000)
    times, means = cp.running_mean(time, pulsed(time, lambda t: 2e-6 + 0 * t), T)
    assert times[0] == pytest.approx(T)
    assert np.max(np.abs(means / 2e-6 - 1)) < 3e-3


def test_running_mean_refuses_a_short_or_garbled_run():
    time = np.arange(0, T / 2, T / 100)
    with pytest.raises(measure.MeasureError):
        cp.running_mean(time, np.ones_like(time), T)
    time = np.arange(0, 4 * T, T / 100)
    signal = np.ones_like(time)
    signal[50] = np.nan
    with pytest.raises(measure.MeasureError):
        cp.running_mean(time, signal, T)


def settling(time, start, final, tau, first=0.5):
    """A current of final (1 - (1 - first) exp(-(t - start)/tau)) after start, first x final before it."""
    after = np.clip(time - start, 0, None)
    return final * (1 - (1 - first) * np.exp(-after / tau))


def test_settle_time_of_an_exponential():
    time = np.arange(0, 60 * T, T / 50)
    current = settling(time, 2 * T, 1e-6, 3 * T)
    times, means = cp.running_mean(time, current, T)
    final = cp.settled_mean(times, means, 8 * T)
    assert final == pytest.approx(1e-6, rel=1e-4)
    # to 1 %: 3 T ln(50), plus half a cycle for the mean's own window
    assert cp.settle_time(times, means, 2 * T, final, 0.01) == pytest.approx(3 * T * np.log(50) + T / 2, abs=0.1 * T)
    assert cp.settle_time(times, means, 2 * T, final, 0.02) == pytest.approx(3 * T * np.log(25) + T / 2, abs=0.1 * T)


def test_settle_time_from_above_and_below_alike():
    time = np.arange(0, 60 * T, T / 50)
    low = cp.running_mean(time, settling(time, 2 * T, 1e-6, 2 * T, first=0.6), T)
    high = cp.running_mean(time, settling(time, 2 * T, 1e-6, 2 * T, first=1.4), T)
    assert cp.settle_time(*low, 2 * T, 1e-6, 0.01) == pytest.approx(cp.settle_time(*high, 2 * T, 1e-6, 0.01), abs=T / 50)


def test_settle_time_is_zero_when_never_outside():
    time = np.arange(0, 20 * T, T / 50)
    times, means = cp.running_mean(time, np.full_like(time, 1e-6), T)
    assert cp.settle_time(times, means, 2 * T, 1e-6, 0.01) == 0.0


def test_settle_time_refuses_a_run_that_ends_outside_or_a_bad_final():
    time = np.arange(0, 20 * T, T / 50)
    times, means = cp.running_mean(time, settling(time, 2 * T, 1e-6, 20 * T), T)
    with pytest.raises(measure.MeasureError):
        cp.settle_time(times, means, 2 * T, 1e-6, 0.01)
    with pytest.raises(measure.MeasureError):
        cp.settle_time(times, means, 2 * T, -1e-6, 0.01)


def test_settled_mean_refuses_a_drifting_value():
    time = np.arange(0, 40 * T, T / 50)
    times, means = cp.running_mean(time, 1e-6 * (1 + time / (40 * T)), T)
    with pytest.raises(measure.MeasureError):
        cp.settled_mean(times, means, 8 * T)


# PULSES AND GAIN

def test_width_of_known_pulses():
    time = np.arange(0, 8 * cp.PERIOD, PS / 2)
    signal = logic(time, [(k * cp.PERIOD + 100 * PS, k * cp.PERIOD + 145 * PS) for k in range(8)])
    assert cp.width(time, signal, VDD / 2, 0.0, 8) == pytest.approx(45 * PS, abs=0.6 * PS)


def test_width_refuses_a_missing_pulse():
    time = np.arange(0, 8 * cp.PERIOD, PS / 2)
    signal = logic(time, [(k * cp.PERIOD + 100 * PS, k * cp.PERIOD + 145 * PS) for k in range(7)])
    with pytest.raises(spice.SimulationError):
        cp.width(time, signal, VDD / 2, 0.0, 8)


def test_step_per_cycle_of_a_staircase():
    time = np.arange(0, 10 * cp.PERIOD, PS)
    vd = 1e-3 * np.floor(time / cp.PERIOD - 0.2) * 1.5
    assert cp.step_per_cycle(time, vd, 1 * cp.PERIOD, 6) == pytest.approx(1.5e-3, rel=1e-6)
    assert cp.step_per_cycle(time, -vd, 1 * cp.PERIOD, 6) == pytest.approx(-1.5e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        cp.step_per_cycle(time, vd, 5 * cp.PERIOD, 6)


def test_pump_gain_known_answer():
    widths = {"up40": 40e-12, "up60": 60e-12, "dn40": 40e-12, "dn60": 60e-12}
    # UP 0.03 mV/ps, DN 0.02 mV/ps, each with a fixed offset per pulse; both pulses gain 0.05 mV a cycle
    slopes = {"up40": 0.3e-3 + 1.2e-3, "up60": 0.3e-3 + 1.8e-3, "dn40": -0.1e-3 - 0.8e-3,
              "dn60": -0.1e-3 - 1.2e-3, "both45": 0.05e-3}
    gain, ratio, error = cp.pump_gain(slopes, widths)
    assert gain == pytest.approx(0.025e-3 / 1e-12)
    assert ratio == pytest.approx(1.5)
    assert error == pytest.approx(2e-12)
    slopes["both45"] = -0.05e-3
    assert cp.pump_gain(slopes, widths)[2] == pytest.approx(-2e-12)


def test_pump_gain_refuses_a_swapped_sign():
    widths = {"up40": 40e-12, "up60": 60e-12, "dn40": 40e-12, "dn60": 60e-12}
    slopes = {"up40": -1.2e-3, "up60": -1.8e-3, "dn40": 0.8e-3, "dn60": 1.2e-3, "both45": 0.0}
    with pytest.raises(measure.MeasureError):
        cp.pump_gain(slopes, widths)


# SEEDED SPREAD

def test_spread_picks_the_worst_with_its_sign_in_either_order():
    values = [1.0, -3.0, 2.0, 0.5]
    sigma, worst = cp.spread(values, 0.0)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert worst == -3.0
    assert cp.spread(values[::-1], 0.0)[1] == -3.0
    assert cp.spread([-1.0, 3.0, -2.0], 0.0)[1] == 3.0


def test_spread_about_the_mean_when_no_nominal_is_given():
    sigma, worst = cp.spread([10.0, 12.0, 14.0])
    assert sigma == pytest.approx(2.0)
    assert abs(worst) == pytest.approx(2.0)


def test_spread_refuses_too_few_or_garbled_values():
    with pytest.raises(measure.MeasureError):
        cp.spread([1.0])
    with pytest.raises(measure.MeasureError):
        cp.spread([1.0, np.nan, 2.0])


def test_seeded_decks_stop_just_after_the_last_window():
    netlist = spice.netlist_text(["cp", "dda"])
    decks, windows = cp.seeded_decks(".param vdd=0.7\n", netlist)
    assert sorted(decks) == cp.SEEDS
    # 3 cycles of 625 ps in each of 5 windows from 6 ns on, then 50 ps
    assert windows[-1][0] + windows[-1][1] * cp.PERIOD == pytest.approx(6e-9 + 15 * 625e-12)
    for deck in decks.values():
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck)[1])
        assert stop == pytest.approx(6e-9 + 15 * 625e-12 + 50e-12)
        assert ".options method=trap gminsteps=0\n" in deck
        assert "print @nxcp_nsink1_m0[delvtrand]" in deck


def test_pulse_deck_stops_just_after_the_disabled_window():
    windows = cp.pulse_plan(cp.PULSE_WINDOWS, cp.PULSE_SETTLE, cp.PULSE_CYCLES, cp.BOTH_CYCLES)
    deck = cp.pulse_deck(".param vdd=0.7\n", "", windows)
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck)[1])
    assert stop == pytest.approx(10e-9 + (5 * 4 + 8) * 625e-12 + 50e-12)
