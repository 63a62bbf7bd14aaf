#!/usr/bin/env python3
"""Spectrum and SNDR of a modulator code record."""

import argparse
import sys

import numpy as np

# Four-term Blackman-Harris window: its side lobes sit 92 dB down, and its main
# lobe spans four bins either side of a coherent tone.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
DC_BINS = 4


class RecordError(Exception):
    pass


def read_codes(path, length):
    """First column of a record, one number a line, exactly length lines."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    values = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            value = float(fields[0])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {fields[0]}")
        if not np.isfinite(value):
            raise RecordError(f"{path}:{number}: not finite: {fields[0]}")
        values.append(value)
    if len(values) != length:
        raise RecordError(f"{path}: {len(values)} samples, expected {length}")
    return np.array(values)


def window(length):
    phase = 2.0 * np.pi * np.arange(length) / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def analyse(codes, sample_rate, bandwidth, full_scale):
    """SNDR in the band and the tone's level in dBFS.

    full_scale is the peak amplitude, in codes, of a 0 dBFS sine.
    """
    length = len(codes)
    if length < 1024 or length & (length - 1):
        raise RecordError(f"record of {length} samples: a power of two of at least 1024 is needed")
    shape = window(length)
    spectrum = np.fft.rfft((codes - np.mean(codes)) * shape)
    power = np.abs(spectrum) ** 2
    band = int(np.floor(bandwidth * length / sample_rate))
    if band <= DC_BINS + 2 * LOBE_BINS + 1:
        raise RecordError(f"band of {band} bins is too narrow for this record")

    # Find the tone inside the band
    tone = DC_BINS + 1 + int(np.argmax(power[DC_BINS + 1:band + 1]))
    lobe = np.arange(max(tone - LOBE_BINS, DC_BINS + 1), min(tone + LOBE_BINS, band) + 1)
    signal = power[lobe].sum()

    # Noise and distortion in the band
    # The tone's lobe and the DC bins hold noise too. They are filled at the mean of
    # the five bins beside them, which follows a shaped noise floor better than the
    # band's mean would.
    noise = power[DC_BINS + 1:band + 1].sum() - signal
    beside = [k for k in range(lobe[0] - 5, lobe[-1] + 6)
              if DC_BINS < k <= band and not lobe[0] <= k <= lobe[-1]]
    noise += len(lobe) * power[beside].mean()
    noise += DC_BINS * power[DC_BINS + 1:DC_BINS + 6].mean()
    if noise <= 0.0:
        raise RecordError("no noise in the band: the record is not a modulator output")

    # Peak of the tone: a sine of peak A puts (A / 2)^2 N sum(w^2) into its positive lobe
    amplitude = 2.0 * np.sqrt(signal / (length * np.sum(shape ** 2)))
    return {
        "sndr_db": 10.0 * np.log10(signal / noise),
        "tone_dbfs": 20.0 * np.log10(amplitude / full_scale),
        "tone_bin": tone,
        "band_bins": band,
    }


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="codes, one a line (further columns are ignored)")
    parser.add_argument("--length", type=int, default=32768, help="samples the record must hold")
    parser.add_argument("--sample-rate", type=float, default=100e6, help="Hz")
    parser.add_argument("--bandwidth", type=float, default=1e6, help="Hz")
    parser.add_argument("--full-scale", type=float, default=2.0, help="peak codes of a 0 dBFS sine")
    options = parser.parse_args(arguments)

    print(f"spectrum: reading {options.record}", file=sys.stderr)
    try:
        codes = read_codes(options.record, options.length)
        result = analyse(codes, options.sample_rate, options.bandwidth, options.full_scale)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"tone_dbfs = {result['tone_dbfs']:.2f}")
    print(f"tone_bin = {result['tone_bin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
