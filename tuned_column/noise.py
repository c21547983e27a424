# ============================================================================
# noise.py            readout noise from .noise spectra and kT/C
# ============================================================================
"""Readout and reset noise of the column, referred to the column line.

ngspice has no periodic noise analysis, so the clocked readout is an estimate
from .noise spectra at the line's operating points plus the sampled kT/C.
"""

import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """A spectrum or figure that can't be used."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_columns(path, columns=2):
    """Rows of numbers from an ngspice wrdata file, as an array of shape (n, columns)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) < columns:
            raise NoiseError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values[:columns])
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    return data


def read_spectrum(path):
    """Frequency (Hz) and noise density (V/sqrt(Hz)) from a wrdata file of one spectrum."""
    data = read_columns(path)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies must rise from above 0 Hz")
    if np.any(density < 0):
        raise NoiseError(f"{path}: negative noise density")
    return frequency, density


def read_scalars(path):
    """name = value lines, as a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise NoiseError(f"{path}:{number}: not 'name = number': {line.strip()!r}") from None
        if not equals or not math.isfinite(found[name.strip()]):
            raise NoiseError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
    return found


# ----------------------------------------------------------------------------
# Weighting and integration
# ----------------------------------------------------------------------------

def bin_edges(frequency):
    """Edges of the bins that the points stand for: geometric midpoints, the ends kept."""
    middle = np.sqrt(frequency[1:] * frequency[:-1])
    return np.concatenate(([frequency[0]], middle, [frequency[-1]]))


def cds_weight(frequency, interval):
    """Power transfer of a difference of two samples taken interval seconds apart, averaged over each bin.

    The exact weight 4 sin^2(pi f T) swings faster than any log grid can follow
    above 1/T, so each point takes the mean of 2 - 2 cos(2 pi f T) over its bin.
    """
    if not interval > 0:
        raise NoiseError(f"sampling interval must be positive, not {interval}")
    edges = bin_edges(np.asarray(frequency, dtype=float))
    low, high = edges[:-1], edges[1:]
    omega = 2 * math.pi * interval
    width = high - low
    exact = 2 - 2 * np.cos(omega * np.asarray(frequency))
    safe = np.where(width > 0, width, 1.0)
    mean = 2 - 2 * (np.sin(omega * high) - np.sin(omega * low)) / (omega * safe)
    return np.where(width > 0, mean, exact)


def integrate(frequency, density, weight=None, low=None, high=None):
    """Mean square (V^2) of a density in V/sqrt(Hz), times a power weight, between two frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if weight is not None:
        power = power * weight
    edges = bin_edges(frequency)
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if low >= high:
        raise NoiseError(f"empty band {low:g} to {high:g} Hz")
    width = np.clip(edges[1:], low, high) - np.clip(edges[:-1], low, high)
    return float(np.sum(power * width))


def ktc(capacitance, kelvin):
    """Mean square of one kT/C sample."""
    if not capacitance > 0:
        raise NoiseError(f"capacitance must be positive, not {capacitance}")
    return BOLTZMANN * kelvin / capacitance


# ----------------------------------------------------------------------------
# Column figures
# ----------------------------------------------------------------------------

def readout(folder):
    """Readout and reset noise in uV rms at the column line, with their parts."""
    folder = Path(folder)
    scalars = read_scalars(folder / "noise_scalars.txt")
    for name in ("interval", "kelvin", "clamp_farad", "attenuation", "follower_gain"):
        if name not in scalars:
            raise NoiseError(f"{folder / 'noise_scalars.txt'}: no {name}")
    interval, kelvin = scalars["interval"], scalars["kelvin"]
    attenuation, gain = scalars["attenuation"], scalars["follower_gain"]
    if not 0 < attenuation <= 1.05 or not 0 < gain <= 1.05:
        raise NoiseError(f"attenuation {attenuation} or follower gain {gain} out of range")

    frequency, density = read_spectrum(folder / "column_noise.txt")
    column = integrate(frequency, density, cds_weight(frequency, interval))

    clamp = 2 * ktc(scalars["clamp_farad"], kelvin) / attenuation ** 2

    frequency, density = read_spectrum(folder / "comparator_noise.txt")
    comparator = integrate(frequency, density, low=1 / interval) / attenuation ** 2

    frequency, density = read_spectrum(folder / "reset_noise.txt")
    reset = integrate(frequency, density) * gain ** 2

    parts = {"column_uv": column, "clamp_uv": clamp, "comparator_uv": comparator}
    figures = {name: math.sqrt(value) * 1e6 for name, value in parts.items()}
    figures["readout_uv"] = math.sqrt(sum(parts.values())) * 1e6
    figures["reset_uv"] = math.sqrt(reset) * 1e6
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tuned_column.noise RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = readout(argv[1])
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
