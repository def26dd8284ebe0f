import numpy as np
import pytest

from areastrobe import measure, spice
from model import noise

RATE = 1.6e9
PERIOD = 1 / RATE
HEADER = ".param vdd=0.7\n.param cap_scale=1.2\n.temp 25\n"
NETLIST = "\n".join(f".subckt {name} a b\n.ends" for name in noise.SUBCIRCUITS)


def first_order(gain, frequency):
    z = np.exp(2j * np.pi * frequency / RATE)
    return gain / (z - 1 + gain)


# INTEGRATION AND SHAPING

def test_white_noise_through_one_minus_h():
    # 1 - H = (z - 1)/(z - 1 + G) has a noise gain of 2/(2 - G) over the Nyquist band
    gain, level = 0.145, 1e-30
    grid = np.geomspace(noise.BAND[0], RATE / 2, 3000)
    assert noise.closed_loop(gain, None, RATE, grid) == pytest.approx(first_order(gain, grid))
    density = np.full(grid.size, level) * np.abs(1 - noise.closed_loop(gain, None, RATE, grid)) ** 2
    expected = np.sqrt(level * RATE / 2 * 2 / (2 - gain))
    assert noise.band_rms(grid, density) == pytest.approx(expected, rel=0.02)
    assert noise.band_rms(grid, 2 * density) == pytest.approx(np.sqrt(2) * expected, rel=0.02)
    assert abs(noise.band_rms(grid, 2 * density) / expected - 1) > 0.3


def test_white_noise_through_h():
    # H = G/(z - 1 + G) has a noise gain of G/(2 - G)
    gain, level = 0.2, 4e-30
    grid = np.geomspace(noise.BAND[0], RATE / 2, 3000)
    density = level * np.abs(first_order(gain, grid)) ** 2
    expected = np.sqrt(level * RATE / 2 * gain / (2 - gain))
    assert noise.band_rms(grid, density) == pytest.approx(expected, rel=0.02)


def test_band_limits():
    frequency = np.geomspace(1e3, 1e10, 200)
    density = np.full(frequency.size, 1e-18)
    assert noise.band_rms(frequency, density, 1e6, 2e6) == pytest.approx(1e-9 * np.sqrt(1e6), rel=1e-3)
    assert noise.band_rms(frequency, density, 1e6, 5e6) == pytest.approx(2e-9 * np.sqrt(1e6), rel=1e-3)


def test_flicker_band():
    frequency = np.geomspace(1e3, 1e10, 200)
    density = 1e-20 / frequency
    assert noise.band_rms(frequency, density, 1e4, 1e8) == pytest.approx(np.sqrt(1e-20 * np.log(1e4)), rel=1e-3)


def test_folding_of_a_white_density():
    frequency = np.geomspace(1e3, 4.5 * RATE, 400)
    grid = np.geomspace(1e6, RATE / 2 * 0.99, 50)
    # nine half-bands of the sampling rate land on every point of the Nyquist band
    assert noise.folded(frequency, np.full(frequency.size, 3.0), RATE, grid) == pytest.approx(np.full(grid.size, 27.0), rel=1e-6)


def test_folding_keeps_the_shape():
    frequency = np.geomspace(1e3, 0.4 * RATE, 400)
    density = 1 / frequency
    grid = np.array([1e6, 1e7, 1e8])
    assert noise.folded(frequency, density, RATE, grid) == pytest.approx(1 / grid, rel=1e-6)


def test_gated_white_and_flicker():
    # a rectangle of 1/I over a window: variance S/2·window/I² a cycle
    current, window = 5e-6, 50e-12
    frequency = np.geomspace(1e3, 2e10, 300)
    white = 2e-24
    grid = np.geomspace(noise.BAND[0], RATE / 2, 3000)
    density = noise.gated_density(frequency, np.full(frequency.size, white), RATE, window / current,
                                  window / current ** 2, grid)
    expected = np.sqrt(white / 2 * window / current ** 2)
    assert noise.band_rms(grid, density) == pytest.approx(expected, rel=0.01)

    flicker = 1e-16 / frequency
    density = noise.gated_density(frequency, white + flicker, RATE, window / current, window / current ** 2, grid)
    slow = 1e-16 * (window / current) ** 2 * np.log(1e6 / 1e4)
    assert noise.band_rms(grid, density, 1e4, 1e6) ** 2 == pytest.approx(slow + expected ** 2 * (1e6 - 1e4) / (RATE / 2), rel=0.01)


def test_line_and_control_shaping():
    assert noise.line_shaping(np.array([0.0]))[0] == pytest.approx(15.0)
    assert noise.line_shaping(np.array([1.0]))[0] == pytest.approx(15 / 256 + 225 / 256)
    assert noise.tap_window(np.array([1.0]), PERIOD)[0] == pytest.approx(225.0, rel=1e-6)
    assert noise.tap_window(np.array([RATE]), PERIOD)[0] == pytest.approx(1.0, rel=1e-6)


# KICK SENSITIVITY

def synthetic_cycles(shifts, crossing=140e-12, edge=12e-12):
    """Differential tap edges, one rising edge a cycle, each moved by its shift."""
    time = np.arange(0, (len(shifts) + 1) * PERIOD, 0.5e-12)
    signal = -np.ones_like(time)
    for cycle, shift in enumerate(shifts):
        centre = cycle * PERIOD + crossing + shift
        near = np.abs(time - centre) < PERIOD / 4
        signal[near] = np.tanh((time[near] - centre) / edge)
        after = (time >= centre + PERIOD / 4) & (time < (cycle + 0.5) * PERIOD + crossing)
        signal[after] = 1.0
    return time, signal


def test_kick_sensitivity_of_a_known_edge():
    charge = 0.1e-15
    phases = np.linspace(-300e-12, 300e-12, 31)
    peak, width = 12e-12 / 1e-15, 25e-12
    known = peak * np.exp(-0.5 * ((phases + 10e-12) / width) ** 2)
    time, clean = synthetic_cycles(np.zeros(phases.size))
    kicked_time, kicked = synthetic_cycles(known * charge)
    clean_edges = measure.differential_edges(time, clean, np.zeros_like(clean))
    kicked_edges = measure.differential_edges(kicked_time, kicked, np.zeros_like(kicked))
    crossings = np.arange(phases.size) * PERIOD + 100e-12
    kicks = crossings + phases
    phase, sensitivity = noise.kick_sensitivity(kicks[::-1], crossings[::-1], kicked_edges[::-1], clean_edges[::-1],
                                                charge, PERIOD)
    assert phase == pytest.approx(phases)
    assert sensitivity == pytest.approx(known, abs=0.01 * peak)
    area, square = noise.cycle_integrals(phase, sensitivity, PERIOD)
    assert area == pytest.approx(peak * width * np.sqrt(2 * np.pi), rel=0.03)
    assert square == pytest.approx(peak ** 2 * width * np.sqrt(np.pi), rel=0.03)

    # an edge moved early gives a negative sensitivity
    _, swapped = noise.kick_sensitivity(kicks, crossings, clean_edges, kicked_edges, charge, PERIOD)
    assert swapped == pytest.approx(-known, abs=0.01 * peak)


def test_kick_sensitivity_refuses_bad_input():
    ones = np.arange(3) * PERIOD
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(ones, ones, ones, ones[:2], 1e-16, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(ones + 0.6 * PERIOD, ones, ones, ones, 1e-16, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(ones, ones, ones + PERIOD, ones, 1e-16, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(ones, ones, np.array([0, np.nan, 1]), ones, 1e-16, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(ones, ones, ones, ones, 0.0, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity([], [], [], [], 1e-16, PERIOD)


def test_periodic_reference():
    base = np.arange(2, 6)
    reference = 10e-12 * np.arange(4) + 140e-12 + base * PERIOD
    cycles = np.array([6, 7, 9, 13])
    expected = 140e-12 + cycles * PERIOD + 10e-12 * np.array([0, 1, 3, 3])
    assert noise.periodic(reference, base, cycles, PERIOD) == pytest.approx(expected)


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1.0]),
    ([1e3, 1e9, 1e10], [1.0, np.nan, 1.0]),
    ([1e10, 1e9, 1e3], [1.0, 1.0, 1.0]),
    ([1e3, 1e9, 1e10], [1.0, -1.0, 1.0]),
    ([1e3, 1e9, 1e10], [1.0, 1.0]),
    ([1e5, 1e9, 1e10], [1.0, 1.0, 1.0]),
    ([1e3, 1e6, 1e7], [1.0, 1.0, 1.0]),
])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequency, density)


def test_white_level_needs_points():
    with pytest.raises(noise.NoiseError):
        noise.white_level([1e3, 1e6, 1e9], [1, 1, 1], 2e9, 2e10)


@pytest.mark.parametrize("change", [
    {"frequency_hz": 0.0}, {"frequency_hz": float("nan")}, {"band": 8}, {"band": 2.5}, {"gain": 1.2},
    {"gain": "0.1"}, {"natural_hz": -1.0}, {"damping": 0.0}, {"damping": None}, {"vd_mv": 400.0},
    {"vd_mv": None},
])
def test_bad_lock_point_fails_before_any_run(tmp_path, change):
    arguments = dict(frequency_hz=RATE, band=2, vd_mv=1.0, gain=0.145, natural_hz=5.5e8, damping=0.66) | change
    with pytest.raises(noise.NoiseError):
        noise.random_jitter(HEADER, NETLIST, tmp_path, **arguments)
    assert not (tmp_path / "noise").exists()


def test_bad_header_or_netlist_fails(tmp_path):
    arguments = dict(frequency_hz=RATE, band=2, vd_mv=1.0, gain=0.145, natural_hz=5.5e8, damping=0.66)
    with pytest.raises(noise.NoiseError):
        noise.random_jitter(".temp 25\n", NETLIST, tmp_path, **arguments)
    with pytest.raises(noise.NoiseError, match="dcell"):
        noise.random_jitter(HEADER, NETLIST.replace(".subckt dcell", ".subckt other"), tmp_path, **arguments)
    with pytest.raises(noise.NoiseError):
        noise.random_jitter(HEADER, None, tmp_path, **arguments)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.spectrum(tmp_path, "absent")
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Points: 3\n")
    with pytest.raises(spice.SimulationError):
        noise.spectrum(tmp_path, "garbled")


def test_line_is_added_once():
    assert ".subckt line" in noise.line_text(NETLIST)
    assert noise.line_text(NETLIST + "\n.subckt line a b\n.ends\n") == ""
