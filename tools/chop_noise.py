#!/usr/bin/env python3
"""Estimate of the low-band input noise without and with chopping once per sample and pair averaging."""
import argparse
import sys

import numpy as np

from wrdata import DataError, read_columns

# the S/H's sample rate and the low band's top, as a share of it
RATE_HZ = 1 / 604e-9
BAND_SHARE = 1 / 20
GRID = 4000


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Frequency (Hz) and input-referred density (V/rtHz) from wrdata of inoise_spectrum."""
    data = read_columns(path, 2, 20)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the first column is not a rising frequency")
    if np.any(density <= 0):
        raise NoiseError(f"{path}: a density is zero or negative")
    if np.any(density > 1e-3):
        raise NoiseError(f"{path}: a density above 1 mV/rtHz, not a noise spectrum")
    return frequency, density


class Spectrum:
    """One-sided power density, log-log between the points, held at the floor above top."""

    def __init__(self, frequency, density, top=None):
        self.log_f = np.log(frequency)
        self.log_s = np.log(density ** 2)
        if top is None:
            top = frequency[np.argmin(density)]
        if not frequency[0] <= top <= frequency[-1]:
            raise NoiseError(f"the floor's frequency {top:.4g} Hz is outside the sweep")
        self.top = top
        self.floor = self(np.array([top]))[0]

    def __call__(self, f):
        f = np.minimum(f, self.top)
        if np.any(f < np.exp(self.log_f[0]) * (1 - 1e-9)):
            raise NoiseError(f"the density is needed below the sweep's start, at {f.min():.4g} Hz")
        return np.exp(np.interp(np.log(f), self.log_f, self.log_s))


def chopped_density(spectrum, f, chop_hz):
    """Sum of |c_k|^2 S(|f - k f_chop|) over a +-1 square wave's odd harmonics."""
    harmonics = np.arange(1, 2 * max(int(np.ceil(spectrum.top / chop_hz)), 1) + 2, 2)
    weight = 4 / (np.pi ** 2 * harmonics ** 2)
    below = spectrum(np.abs(harmonics[:, None] * chop_hz - f[None, :]))
    above = spectrum(harmonics[:, None] * chop_hz + f[None, :])
    total = (weight[:, None] * (below + above)).sum(axis=0)
    # harmonics past the last one summed all sit on the floor
    return total + (1 - 2 * weight.sum()) * spectrum.floor


def pair_average(f, rate):
    """Power gain of the mean of two consecutive samples."""
    return np.cos(np.pi * f / rate) ** 2


def band_noise(frequency, density, rate=RATE_HZ, band=None, top=None, pair=True, start=None):
    """Rms noise (V) from start (the sweep's start unless given) to band, unchopped and chopped."""
    band = rate * BAND_SHARE if band is None else band
    start = frequency[0] if start is None else start
    chop_hz = rate / 2
    if not frequency[0] <= start < band:
        raise NoiseError(f"the band's start {start:.4g} Hz is outside the sweep or above its top")
    if frequency[0] > band / 100:
        raise NoiseError(f"the sweep starts at {frequency[0]:.4g} Hz, above 1 % of the band")
    if frequency[-1] < 10 * chop_hz:
        raise NoiseError(f"the sweep ends at {frequency[-1]:.4g} Hz, under ten chop frequencies")
    spectrum = Spectrum(frequency, density, top)
    grid = np.geomspace(start, band, GRID)
    plain = np.trapezoid(spectrum(grid), grid)
    chopped = chopped_density(spectrum, grid, chop_hz)
    if pair:
        chopped = chopped * pair_average(grid, rate)
    return np.sqrt(plain), np.sqrt(np.trapezoid(chopped, grid)), spectrum


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of inoise_spectrum: frequency, V/rtHz")
    parser.add_argument("--rate", type=float, default=RATE_HZ, help="sample rate (Hz)")
    parser.add_argument("--band", type=float, help="top of the low band (Hz), rate/20 unless given")
    parser.add_argument("--top", type=float,
                        help="frequency above which the density is held (Hz); the spectrum's "
                             "minimum unless given, since above it the input-referred density "
                             "rises with the falling gain")
    args = parser.parse_args(argv)
    try:
        frequency, density = read_spectrum(args.data)
        plain, chopped, spectrum = band_noise(frequency, density, args.rate, args.band, args.top)
    except (OSError, ValueError, DataError, NoiseError) as error:
        print(f"chop_noise: {error}", file=sys.stderr)
        return 1
    band = args.band or args.rate * BAND_SHARE
    print(f"# estimate from {frequency[0]:.3g} Hz to {band:.4g} Hz, chopped at {args.rate / 2:.4g} Hz, "
          f"floor held above {spectrum.top:.4g} Hz")
    print(f"vn_band_uv = {plain * 1e6:.5g}")
    print(f"vn_band_chopped_uv = {chopped * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
