import numpy as np
from scipy.interpolate import PchipInterpolator


class MeasureError(ValueError):
    pass


class Curve:
    """y(x) from points in any order, interpolated monotonically between them."""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
            raise MeasureError("a curve needs two or more points with one value each")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise MeasureError("a curve point is not finite")
        order = np.argsort(x, kind="stable")
        self.x = x[order]
        self.y = y[order]
        if np.any(np.diff(self.x) <= 0):
            raise MeasureError("a curve has two points at the same input")
        self._interpolate = PchipInterpolator(self.x, self.y, extrapolate=False)

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        if np.any(x < self.x[0] - 1e-12) or np.any(x > self.x[-1] + 1e-12):
            raise MeasureError(f"input outside the curve's span {self.x[0]:.4g} to {self.x[-1]:.4g}")
        return self._interpolate(np.clip(x, self.x[0], self.x[-1]))


def worst_difference(x, a, b):
    """Largest |a - b| and the x where it occurs."""
    difference = np.abs(np.asarray(a) - np.asarray(b))
    index = int(np.argmax(difference))
    return float(difference[index]), float(np.asarray(x)[index])


def harmonics(samples, cycles, count):
    """Amplitudes of the fundamental and its harmonics, from samples spanning exactly `cycles` periods."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / len(samples)
    bins = cycles * np.arange(1, count + 1)
    if bins[-1] >= len(spectrum):
        raise MeasureError(f"{len(samples)} samples cannot resolve harmonic {count} of {cycles} cycles")
    return np.abs(spectrum[bins])


def thd_db(samples, cycles, count=10):
    """Total harmonic distortion, harmonics 2 to count, in dB of the fundamental."""
    amplitude = harmonics(samples, cycles, count)
    if amplitude[0] <= 0:
        raise MeasureError("the fundamental is zero")
    return 20 * np.log10(np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])


def rms_noise(frequency, density, low, high):
    """rms of a noise density (per root hertz) from low to high, taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low} to {high} Hz")
    if np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise MeasureError("the spectrum needs rising frequencies and a positive density")

    edges = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    level = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(power)))
    total = 0.0
    for f1, f2, p1, p2 in zip(edges[:-1], edges[1:], level[:-1], level[1:]):
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total))


def dynamic_range_db(peak_to_peak, noise):
    """A sine's rms against an rms noise, in dB."""
    return float(20 * np.log10(peak_to_peak / (2 * np.sqrt(2)) / noise))
