import pytest

from areastrobe import spice
from synthetic import script

loop = script("benches/loop.py")
PS = 1e-12


def test_lock_point_on_the_two_nearest_presets():
    # middle +5 ps at 0 mV, fast quarter -20 ps at 33 mV, fast end -45 ps at 66 mV
    points = [(0.0, 5 * PS), (0.033, -20 * PS), (0.066, -45 * PS)]
    assert loop.lock_point(points) == pytest.approx(0.0066)
    assert loop.lock_point(points[::-1]) == pytest.approx(0.0066)


def test_lock_point_beyond_the_presets_is_extrapolated():
    points = [(0.0, -5 * PS), (0.033, -30 * PS), (0.066, -55 * PS)]
    assert loop.lock_point(points) == pytest.approx(-0.0066)


def test_lock_point_refuses_flat_presets():
    with pytest.raises(spice.SimulationError):
        loop.lock_point([(0.0, 5 * PS), (0.033, 5 * PS), (0.066, 20 * PS)])
