"""Linear loop transfer"""

import numpy as np


def filter_impedance(s, r_ohm, c1_f, c2_f):
    """Impedance of the series R and C1 with C2 across them."""
    return (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * c1_f * c2_f / (c1_f + c2_f)))


def open_loop_gain(f_hz, kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, n=30):
    """Open-loop gain of the charge-pump loop at f_hz, continuous-time."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return icp_a * kvco_hz_per_v * filter_impedance(s, r_ohm, c1_f, c2_f) / (n * s)


def closed_loop(f_hz, *loop):
    """Reference-to-output phase transfer over N (unity at low frequency)."""
    gain = open_loop_gain(f_hz, *loop)
    return gain / (1 + gain)


def bandwidth_and_peaking(kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, n=30,
                          f_low=1e3, f_high=100e6, points=4000):
    """-3 dB bandwidth in Hz and peaking in dB of the closed loop."""
    loop = (kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, n)
    if not all(np.isfinite(x) and x > 0 for x in loop):
        raise ValueError("loop parameters must be finite and positive: %r" % (loop,))
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    magnitude = 20 * np.log10(np.abs(closed_loop(f, *loop)))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < -3.0)[0]
    if len(below) == 0:
        raise ValueError("closed loop does not fall 3 dB below %g Hz" % f_high)
    k = peak + below[0]
    # Interpolate on a log axis between the straddling points
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    bandwidth = 10 ** (x0 + (-3.0 - y0) * (x1 - x0) / (y1 - y0))
    return bandwidth, max(0.0, float(magnitude[peak]))
