"""Spread and jitter figures"""

import numpy as np
from scipy import signal

JTF_CORNER = 2.1e6
AVERAGE_CYCLES = 10


def _series(times, values, name):
    t = np.asarray(times, dtype=float)
    x = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 3:
        raise ValueError("%s: times and values must be equal 1-D arrays of three or more" % name)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("%s: non-finite sample" % name)
    if np.any(np.diff(t) <= 0):
        raise ValueError("%s: times must rise strictly" % name)
    return t, x


def average_frequency(times, cycles, span=AVERAGE_CYCLES):
    """Frequency over a sliding window of `span` reference cycles.

    times are the reference edges and cycles the output cycles counted at
    each. Returns (window centres, frequencies).
    """
    t, n = _series(times, cycles, "average_frequency")
    if len(t) <= span:
        raise ValueError("average_frequency: fewer than %d cycles" % (span + 1))
    f = (n[span:] - n[:-span]) / (t[span:] - t[:-span])
    return (t[span:] + t[:-span]) / 2, f


def spread_ppm(frequencies):
    """Down-spread depth: the span of the frequency below its top, in ppm."""
    f = np.asarray(frequencies, dtype=float)
    if f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("spread_ppm: frequencies must be positive and finite")
    return float((f.max() - f.min()) / f.max() * 1e6)


def spread_period(times, frequencies):
    """Period of the spread profile from crossings of its mid level.

    Crossings are taken with hysteresis at a quarter and three quarters of
    the span, so the modulator's ripple does not add crossings. The period is
    the mean spacing of like crossings (falling with falling, rising with
    rising), which needs at least one whole period.
    """
    t, f = _series(times, frequencies, "spread_period")
    low, high = f.min(), f.max()
    if not high > low:
        raise ValueError("spread_period: the frequency does not move")
    mid = (low + high) / 2
    lower, upper = low + (high - low) / 4, high - (high - low) / 4

    # Arm at one quarter level, take the mid crossing, re-arm at the other
    crossings = {"rise": [], "fall": []}
    state = None
    for k in range(1, len(f)):
        if f[k] <= lower:
            state = "low"
        elif f[k] >= upper:
            state = "high"
        if f[k - 1] < mid <= f[k] and state == "low":
            crossings["rise"].append(t[k - 1] + (mid - f[k - 1]) * (t[k] - t[k - 1]) / (f[k] - f[k - 1]))
            state = "rising"
        elif f[k - 1] > mid >= f[k] and state == "high":
            crossings["fall"].append(t[k - 1] + (f[k - 1] - mid) * (t[k] - t[k - 1]) / (f[k - 1] - f[k]))
            state = "falling"
    spans = [np.diff(c) for c in crossings.values() if len(c) >= 2]
    if not spans:
        raise ValueError("spread_period: less than one whole period")
    return float(np.mean(np.concatenate(spans)))


def jtf_filter(sample_rate, corner=JTF_CORNER):
    """Second-order Butterworth high-pass with its -3 dB point at `corner`, as z-domain b, a."""
    if not (np.isfinite(sample_rate) and np.isfinite(corner) and 0 < corner < sample_rate / 2):
        raise ValueError("jtf_filter: corner must lie below half the sample rate")
    return signal.butter(2, corner, btype="highpass", fs=sample_rate)


def filtered_time_error(times, time_error, corner=JTF_CORNER):
    """Time error after the jitter transfer function, on uniform samples."""
    t, x = _series(times, time_error, "filtered_time_error")
    step = np.diff(t)
    if np.max(np.abs(step / step.mean() - 1)) > 0.05:
        raise ValueError("filtered_time_error: samples are not uniform")
    b, a = jtf_filter(1 / step.mean(), corner)
    return signal.lfilter(b, a, x - x[0])


def deterministic_jitter(times, time_error, start, corner=JTF_CORNER):
    """Peak-to-peak filtered time error from `start` on, in seconds."""
    t, _ = _series(times, time_error, "deterministic_jitter")
    filtered = filtered_time_error(times, time_error, corner)
    judged = filtered[t >= start]
    if len(judged) < 2:
        raise ValueError("deterministic_jitter: nothing after the start time")
    return float(judged.max() - judged.min())


def worst_bandwidth(bandwidths, low=0.7e6, high=1.4e6):
    """The bandwidth farthest from the row's centre on a log scale."""
    values = np.asarray(bandwidths, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("worst_bandwidth: bandwidths must be positive and finite")
    centre = np.sqrt(low * high)
    return float(values[np.argmax(np.abs(np.log(values / centre)))])
