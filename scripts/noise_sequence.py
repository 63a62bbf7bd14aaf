#!/usr/bin/env python3
"""Seeded per-clock input noise with the spectrum of a .noise run."""

import argparse
import sys

import numpy as np


def read_density(path):
    """Frequency and input-referred density (V/sqrt(Hz)) from ngspice's wrdata."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}")
    if table.shape[0] < 10 or table.shape[1] < 2:
        raise ValueError(f"{path}: expected at least 10 rows of frequency and density")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError(f"{path}: frequencies must rise and densities be positive")
    return frequency, density


def in_band_rms(frequency, density, low, high):
    """Trapezoid integral of the density squared between two frequencies."""
    inside = (frequency >= low) & (frequency <= high)
    power = density[inside] ** 2
    band = frequency[inside]
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))


def sequence(frequency, density, samples, sample_rate, seed):
    """Per-clock samples whose one-sided spectrum follows the density.

    The density is interpolated in log-log between its points, and held at its end
    values below the first and above the last frequency. Every bin gets exactly the
    density's power and a random phase, so the band holds the spectrum's noise.
    """
    generator = np.random.default_rng(seed)
    phases = generator.uniform(0.0, 2.0 * np.pi, samples // 2 + 1)
    bins = np.fft.rfftfreq(samples, 1.0 / sample_rate)
    clipped = np.clip(bins, frequency[0], frequency[-1])
    shape = np.exp(np.interp(np.log(clipped), np.log(frequency), np.log(density)))
    spectrum = np.sqrt(samples) * np.exp(1j * phases) * shape * np.sqrt(sample_rate / 2.0)
    spectrum[0] = 0.0
    return np.fft.irfft(spectrum, samples)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("density", help="wrdata file of inoise_spectrum")
    parser.add_argument("output", help="one sample (V) a line")
    parser.add_argument("--samples", type=int, default=65536)
    parser.add_argument("--sample-rate", type=float, default=100e6)
    parser.add_argument("--bandwidth", type=float, default=1e6)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--total-uv", type=float, default=0.0,
                        help="scale the band to this rms (ngspice's own integral), if given")
    options = parser.parse_args(arguments)

    print(f"noise_sequence: shaping {options.samples} samples from {options.density}", file=sys.stderr)
    try:
        frequency, density = read_density(options.density)
    except ValueError as error:
        print(f"noise_sequence: {error}", file=sys.stderr)
        return 1
    values = sequence(frequency, density, options.samples, options.sample_rate, options.seed)

    # Take ngspice's integral where it is given, because it reads a few percent
    # higher than the trapezoids over its own points
    if options.total_uv > 0.0:
        values *= 1e-6 * options.total_uv / in_band_rms(frequency, density, frequency[0], options.bandwidth)
    np.savetxt(options.output, values, fmt="%.6e")

    # Compare the sequence's band with the spectrum's
    spectrum = np.abs(np.fft.rfft(values)) ** 2 * 2.0 / (options.samples * options.sample_rate)
    bins = np.fft.rfftfreq(options.samples, 1.0 / options.sample_rate)
    step = bins[1]
    inside = (bins >= frequency[0]) & (bins <= options.bandwidth)
    print(f"noise_spectrum_uv = {1e6 * in_band_rms(frequency, density, frequency[0], options.bandwidth):.3f}")
    print(f"noise_sequence_uv = {1e6 * np.sqrt(np.sum(spectrum[inside]) * step):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
