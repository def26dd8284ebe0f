import numpy as np
from scipy.optimize import brentq


def closed_loop(gain, pole_hz, frequency_hz, f):
    """Phase transfer H of the sampled loop at the frequencies f.

    The control integrates the span error once a reference cycle, u[n+1] = u[n] - G e[n], and the line
    sees u through the DDA's pole, taken as a first-order lag sampled at the reference rate. H is the
    share of a control disturbance that reaches the span; line disturbances pass as 1 - H.
    """
    if not 0 < gain < 2:
        raise ValueError(f"a gain of {gain} a cycle gives no stable first-order loop")
    if frequency_hz <= 0:
        raise ValueError("the reference frequency must be positive")
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / frequency_hz)
    if pole_hz is None or np.isinf(pole_hz):
        lag = np.ones_like(z)
    else:
        if pole_hz <= 0:
            raise ValueError("the pole must be positive")
        keep = np.exp(-2 * np.pi * pole_hz / frequency_hz)
        lag = (1 - keep) / (1 - keep / z)
    loop = gain * lag / (z - 1)
    return loop / (1 + loop)


def bandwidth_mhz(gain, pole_hz, frequency_hz):
    """The -3 dB point of |H|, the first crossing above DC."""
    nyquist = frequency_hz / 2
    grid = np.linspace(nyquist * 1e-4, nyquist, 4001)
    excess = np.abs(closed_loop(gain, pole_hz, frequency_hz, grid)) ** 2 - 0.5
    below = np.nonzero(excess < 0)[0]
    if below.size == 0:
        raise ValueError("|H| stays above -3 dB up to half the reference rate")
    k = below[0]
    if k == 0:
        raise ValueError("|H| is below -3 dB at the lowest frequency")

    def level(f):
        return abs(closed_loop(gain, pole_hz, frequency_hz, [f])[0]) ** 2 - 0.5

    return brentq(level, grid[k - 1], grid[k], xtol=1.0) / 1e6


def first_order_mhz(gain, frequency_hz):
    return -np.log(1 - gain) * frequency_hz / (2 * np.pi) / 1e6
