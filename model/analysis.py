import numpy as np
from scipy.optimize import brentq
from scipy.signal import cont2discrete


def dda_lag(dda, frequency_hz, z):
    """The DDA's response w^2 / (s^2 + 2 zeta w s + w^2), dda = (natural frequency in Hz, damping), seen
    at the reference rate with the control held between pulses (step invariant), one sample ahead."""
    if dda is None:
        return np.ones_like(z)
    natural_hz, damping = dda
    if not natural_hz > 0 or not damping > 0:
        raise ValueError("the DDA's natural frequency and damping must be positive")
    omega = 2 * np.pi * natural_hz
    numerator, denominator, _ = cont2discrete(([omega ** 2], [1.0, 2 * damping * omega, omega ** 2]),
                                              1 / frequency_hz, method="zoh")
    numerator = np.atleast_2d(numerator)[0]
    return np.polyval(numerator, z) * z / np.polyval(denominator, z)


def closed_loop(gain, dda, frequency_hz, f):
    """Phase transfer H of the sampled loop at the frequencies f.

    The control integrates the span error once a reference cycle, u[n+1] = u[n] - G e[n], and the line
    sees u through the DDA's second-order response, dda = (natural frequency, damping) or None for none.
    H is the share of a control disturbance that reaches the span; line disturbances pass as 1 - H.
    """
    if not 0 < gain < 2:
        raise ValueError(f"a gain of {gain} a cycle gives no stable first-order loop")
    if frequency_hz <= 0:
        raise ValueError("the reference frequency must be positive")
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / frequency_hz)
    loop = gain * dda_lag(dda, frequency_hz, z) / (z - 1)
    return loop / (1 + loop)


def dominant_decay(gain, dda, frequency_hz):
    """Decay a cycle of the closed loop's slowest pole, -ln |z|, for the loop of closed_loop."""
    if not 0 < gain < 2:
        raise ValueError(f"a gain of {gain} a cycle gives no stable first-order loop")
    if dda is None:
        poles = np.array([1 - gain])
    else:
        natural_hz, damping = dda
        if not natural_hz > 0 or not damping > 0:
            raise ValueError("the DDA's natural frequency and damping must be positive")
        omega = 2 * np.pi * natural_hz
        numerator, denominator, _ = cont2discrete(([omega ** 2], [1.0, 2 * damping * omega, omega ** 2]),
                                                  1 / frequency_hz, method="zoh")
        numerator = np.atleast_2d(numerator)[0]
        # 1 + G num z / ((z - 1) den) = 0
        poles = np.roots(np.polyadd(np.polymul([1.0, -1.0], denominator), gain * np.polymul(numerator, [1.0, 0.0])))
    slowest = np.max(np.abs(poles))
    if not slowest < 1:
        raise ValueError(f"a gain of {gain} a cycle leaves a pole on or outside the unit circle")
    return float(-np.log(slowest))


def gain_for_decay(decay, dda, frequency_hz):
    """G whose closed loop decays by decay a cycle at its slowest pole."""
    if not 0 < decay < 2:
        raise ValueError(f"a decay of {decay} a cycle is out of reach")

    def excess(gain):
        try:
            return dominant_decay(gain, dda, frequency_hz) - decay
        except ValueError:
            return -decay

    high = 0.999
    while excess(high) < 0:
        high *= 0.9
        if high < 1e-3:
            raise ValueError(f"no gain gives a decay of {decay} a cycle")
    if excess(1e-6) > 0:
        raise ValueError(f"no gain gives a decay of {decay} a cycle")
    # the slowest pole's decay rises with G up to the gain at which the poles meet
    grid = np.linspace(1e-6, high, 400)
    values = np.array([excess(gain) for gain in grid])
    crossing = int(np.nonzero(values >= 0)[0][0])
    return float(brentq(excess, grid[crossing - 1], grid[crossing], xtol=1e-10))


def bandwidth_mhz(gain, dda, frequency_hz):
    """The -3 dB point of |H|, the first crossing above DC."""
    nyquist = frequency_hz / 2
    grid = np.linspace(nyquist * 1e-4, nyquist, 4001)
    excess = np.abs(closed_loop(gain, dda, frequency_hz, grid)) ** 2 - 0.5
    below = np.nonzero(excess < 0)[0]
    if below.size == 0:
        raise ValueError("|H| stays above -3 dB up to half the reference rate")
    k = below[0]
    if k == 0:
        raise ValueError("|H| is below -3 dB at the lowest frequency")

    def level(f):
        return abs(closed_loop(gain, dda, frequency_hz, [f])[0]) ** 2 - 0.5

    return brentq(level, grid[k - 1], grid[k], xtol=1.0) / 1e6


def first_order_mhz(gain, frequency_hz):
    return -np.log(1 - gain) * frequency_hz / (2 * np.pi) / 1e6
