"""Phase noise and jitter by source"""

import numpy as np

from model import linear

BAND_HZ = (10e3, 12.5e6)
F_OUT = 750e6
F_REF = 25e6
GRID_POINTS = 400

# Where each kind of source enters the loop
FREQUENCY = "frequency"    # free-running VCO frequency noise, Hz^2/Hz
CONTROL = "control"        # open-circuit noise at vctrl, V^2/Hz
REFERENCE = "reference"    # reference phase noise, rad^2/Hz at 25 MHz
KINDS = (FREQUENCY, CONTROL, REFERENCE)


class Source:
    """One noise source: its one-sided spectrum and where it enters the loop."""

    def __init__(self, name, kind, f_hz, psd):
        if kind not in KINDS:
            raise ValueError("%s: kind must be one of %s, got %r" % (name, ", ".join(KINDS), kind))
        self.name = name
        self.kind = kind
        self.f_hz, self.psd = check_spectrum(name, f_hz, psd)

    def scaled(self, power):
        return Source(self.name, self.kind, self.f_hz, self.psd * power)


def check_spectrum(name, f_hz, psd, band=BAND_HZ):
    """Frequencies and densities as arrays, refused when garbled or short of the band."""
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or s.shape != f.shape or len(f) < 2:
        raise ValueError("%s: a spectrum needs two 1-D arrays of one length, two points or more" % name)
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("%s: spectrum holds a non-finite value" % name)
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise ValueError("%s: frequencies must be positive and strictly increasing" % name)
    if np.any(s < 0):
        raise ValueError("%s: spectrum holds a negative density" % name)
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError("%s: spectrum spans %g to %g Hz, short of %g to %g Hz"
                         % (name, f[0], f[-1], band[0], band[1]))
    return f, s


def on_grid(source, f_grid):
    """Density of a source on f_grid, interpolated on log axes (linear where it is zero)."""
    f, s = source.f_hz, source.psd
    if np.all(s > 0):
        return np.exp(np.interp(np.log(f_grid), np.log(f), np.log(s)))
    return np.interp(np.log(f_grid), np.log(f), s)


def plan_loop(kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, n=30):
    """Open-loop gain G(f) of the charge-pump loop, as a function of frequency."""
    def gain(f_hz):
        return linear.open_loop_gain(f_hz, kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, n)
    return gain


def output_phase(source, f_grid, open_loop, kvco_hz_per_v, n=30):
    """One-sided phase noise of the output, rad^2/Hz, from one source in the closed loop.

    S_theta = S_f / f^2 / |1 + G|^2 for VCO frequency noise, with S_f = Kvco^2 S_v
    for noise at vctrl, and S_theta = N^2 S_ref |G / (1 + G)|^2 for the reference.
    """
    density = on_grid(source, f_grid)
    gain = open_loop(f_grid)
    if source.kind == REFERENCE:
        return n ** 2 * density * np.abs(gain / (1 + gain)) ** 2
    if source.kind == CONTROL:
        density = kvco_hz_per_v ** 2 * density
    return density / f_grid ** 2 / np.abs(1 + gain) ** 2


def integrate(f_grid, s_theta):
    """Integral of a density over f_grid by the trapezoid rule on a log axis."""
    x = np.log(f_grid)
    y = s_theta * f_grid
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def rms_jitter_s(f_grid, s_theta, f_out=F_OUT):
    """rms time jitter in s from a one-sided output phase density over f_grid."""
    return np.sqrt(integrate(f_grid, s_theta)) / (2 * np.pi * f_out)


def jitter(sources, open_loop, kvco_hz_per_v, n=30, band=BAND_HZ, f_out=F_OUT, points=GRID_POINTS):
    """Integrated jitter in s, in all and by source, with the output phase noise of each.

    Returns (total, {name: jitter}, f_grid, {name: S_theta}). Sources are taken
    as uncorrelated, so their powers add.
    """
    if not sources:
        raise ValueError("no noise source given")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise ValueError("source names repeat: %s" % ", ".join(names))
    if not (np.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise ValueError("oscillator gain must be finite and positive, got %r" % kvco_hz_per_v)

    # Output phase noise of each source
    f_grid = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    spectra = {}
    for source in sources:
        check_spectrum(source.name, source.f_hz, source.psd, band)
        spectra[source.name] = output_phase(source, f_grid, open_loop, kvco_hz_per_v, n)

    # Integrate each and add the powers
    parts = {name: rms_jitter_s(f_grid, s, f_out) for name, s in spectra.items()}
    total = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    if not np.isfinite(total):
        raise ValueError("integrated jitter is not finite")
    return total, parts, f_grid, spectra


def free_running_dbc(source, f_hz, kvco_hz_per_v):
    """L(f) in dBc/Hz of the free-running VCO from one frequency or control source."""
    if source.kind == REFERENCE:
        raise ValueError("%s is a reference source, not an oscillator one" % source.name)
    grid = np.atleast_1d(np.asarray(f_hz, dtype=float))
    density = on_grid(source, grid)
    if source.kind == CONTROL:
        density = kvco_hz_per_v ** 2 * density
    return 10 * np.log10(density / grid ** 2 / 2)


def plot(path, f_grid, spectra, parts, title):
    """Write the output phase noise by source, L(f) = S_theta / 2, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.5))
    total = sum(spectra.values())
    jitter_total = np.sqrt(sum(value ** 2 for value in parts.values()))
    axis.semilogx(f_grid, 10 * np.log10(total / 2), "k--", linewidth=2.5,
                  label="total (%.2f ps)" % (jitter_total * 1e12))
    for name, s_theta in spectra.items():
        axis.semilogx(f_grid, 10 * np.log10(np.maximum(s_theta, 1e-30) / 2),
                      label="%s (%.2f ps)" % (name, parts[name] * 1e12))
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
