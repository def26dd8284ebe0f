import numpy as np
import pytest

from areastrobe import spice
from synthetic import ROOT, VDD, script

dda = script("benches/dda.py")


def rail(vd, slow, fast):
    """A rail flag that rises on a 4 mV ramp centred on each trip, so interpolation finds it exactly."""
    return VDD * (np.clip((slow - vd) / 4e-3 + 0.5, 0, 1) + np.clip((vd - fast) / 4e-3 + 0.5, 0, 1))


def test_trip_points_of_a_known_flag():
    vd = np.arange(-0.09, 0.0901, 0.001)
    slow, fast = dda.trip_points(vd, rail(vd, -0.0473, 0.0512), VDD)
    assert slow == pytest.approx(-0.0473, abs=2e-5)
    assert fast == pytest.approx(0.0512, abs=2e-5)


def test_trip_points_refuse_a_flag_high_in_the_middle_or_never_high():
    vd = np.arange(-0.09, 0.0901, 0.001)
    with pytest.raises(spice.SimulationError):
        dda.trip_points(vd, np.full(vd.size, VDD), VDD)
    with pytest.raises(spice.SimulationError):
        dda.trip_points(vd, rail(vd, -0.2, 0.05), VDD)


def test_split_trip_of_a_sweep_that_skips_the_middle():
    u = np.arange(-0.05, 0.0505, 0.001)
    vd = np.where(u < 0, u - 0.026, u + 0.026)
    slow, fast = dda.split_trip(vd, rail(vd, -0.0391, 0.0627), VDD)
    assert slow == pytest.approx(-0.0391, abs=2e-5)
    assert fast == pytest.approx(0.0627, abs=2e-5)


def test_split_trip_refuses_a_garbled_sweep():
    u = np.arange(-0.05, 0.0505, 0.001)
    vd = np.where(u < 0, u - 0.026, u + 0.026)
    flag = rail(vd, -0.04, 0.05)
    with pytest.raises(spice.SimulationError):
        dda.split_trip(vd[::-1], flag[::-1], VDD)
    with pytest.raises(spice.SimulationError):
        dda.split_trip(vd, flag[:-1], VDD)
    broken = flag.copy()
    broken[10] = np.nan
    with pytest.raises(spice.SimulationError):
        dda.split_trip(vd, broken, VDD)
    with pytest.raises(spice.SimulationError):
        dda.split_trip(vd[vd > 0], flag[vd > 0], VDD)


def test_trip_summary_picks_the_inner_and_outer_trip_in_either_order():
    trips = [(-0.045, 0.052), (-0.038, 0.061)]
    for order in (trips, trips[::-1]):
        figures = dda.trip_summary(order)
        assert figures["rail_inner_mv"] == pytest.approx(38.0)
        assert figures["rail_outer_mv"] == pytest.approx(61.0)
        assert figures["rail_seeds_inside"] == 0
        assert figures["rail_seeds_beyond"] == 0
    figures = dda.trip_summary([(-0.030, 0.050), (-0.045, 0.070)])
    assert figures["rail_seeds_inside"] == 1
    assert figures["rail_seeds_beyond"] == 1
    assert figures["rail_fast_sigma_mv"] == pytest.approx(np.std([50, 70], ddof=1))


def test_trip_summary_refuses_missing_or_misplaced_trips():
    with pytest.raises(spice.SimulationError):
        dda.trip_summary([])
    with pytest.raises(spice.SimulationError):
        dda.trip_summary([(0.01, 0.05)])
    with pytest.raises(spice.SimulationError):
        dda.trip_summary([(-0.04, np.nan)])


def test_band_rms_of_a_white_density():
    frequency = np.geomspace(1e4, 2e9, 300)
    density = np.full(frequency.size, 24e-9)
    assert dda.band_rms(frequency, density, 45e6, 800e6) == pytest.approx(24e-9 * np.sqrt(755e6), rel=1e-3)
    # a density twice as high in the upper decade counts only there
    stepped = np.where(frequency > 80e6, 2 * density, density)
    low = 24e-9 ** 2 * (80e6 - 45e6)
    high = (48e-9) ** 2 * (800e6 - 80e6)
    assert dda.band_rms(frequency, stepped, 45e6, 800e6) == pytest.approx(np.sqrt(low + high), rel=0.02)


def test_band_rms_refuses_a_short_or_garbled_spectrum():
    frequency = np.geomspace(1e4, 5e8, 100)
    density = np.full(frequency.size, 1e-8)
    with pytest.raises(spice.SimulationError):
        dda.band_rms(frequency, density, 45e6, 800e6)
    with pytest.raises(spice.SimulationError):
        dda.band_rms(frequency[::-1], density, 1e5, 1e6)
    with pytest.raises(spice.SimulationError):
        dda.band_rms(frequency, density[:-1], 1e5, 1e6)


def test_trip_deck_turns_off_the_transient_operating_point_before_its_sweep():
    netlist = (ROOT / "circuits" / "dda.sp").read_text()
    control = dda.trip_deck("", netlist, 101).split(".control\n")[1].split("\n")
    assert control[0].split() == ["optran", "1", "1", "1", "0", "10u", "0"]
    assert any(line.startswith("dc vu ") for line in control[1:])


@pytest.mark.parametrize("frequency", [50e6, 300e6])
def test_ripple_deck_steps_at_200_points_a_period(frequency):
    analysis = [line for line in dda.ripple_deck("", "", frequency).split("\n") if line.startswith("tran")][0]
    step, stop, _, largest = analysis.split()[1:]
    assert float(largest) == pytest.approx(1 / frequency / 200, rel=1e-3)
    assert float(stop) == pytest.approx((dda.RIPPLE_CYCLES + 1) / frequency)
