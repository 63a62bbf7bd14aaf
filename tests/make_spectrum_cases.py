#!/usr/bin/env python3
"""Write the spectrum test records into tests/cases."""

import os

import numpy as np

LENGTH = 32768
RATE = 100e6
BAND_BINS = int(1e6 * LENGTH / RATE)
TONE_BIN = 67
TONE_PEAK = 2.0 * 10 ** (-3.0 / 20.0)
HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def tone(length=LENGTH):
    n = np.arange(length)
    return 3.5 + TONE_PEAK * np.sin(2 * np.pi * TONE_BIN * n / LENGTH + 0.3)


def write(name, values):
    path = os.path.join(HERE, name)
    np.savetxt(path, values, fmt="%.7f")
    print(f"make_spectrum_cases: wrote {path}")


def main():
    generator = np.random.default_rng(7)
    signal_power = TONE_PEAK ** 2 / 2
    n = np.arange(LENGTH)

    # Tones 11 bins apart carry 60 dB of noise in the band, so no two window lobes
    # overlap and the answer is exact. None sits beside the tone or DC, where the
    # analysis fills its excluded bins. Large tones just above the band must not count.
    spurs = [k for k in range(21, BAND_BINS - 4, 11) if abs(k - TONE_BIN) > 22]
    spur_peak = np.sqrt(2 * signal_power * 10 ** (-60.0 / 10) / len(spurs))
    values = tone()
    for k in spurs:
        values += spur_peak * np.cos(2 * np.pi * k * n / LENGTH + generator.uniform(0, 2 * np.pi))
    for k in (BAND_BINS + 20, 2 * BAND_BINS - 10, 6000):
        values += 0.1 * np.cos(2 * np.pi * k * n / LENGTH)
    write("spectrum_tone_spurs.txt", values)

    # White noise at 65 dB in the band: every bin the same power, random phases
    per_bin = signal_power * 10 ** (-65.0 / 10) / BAND_BINS
    spectrum = np.sqrt(per_bin / 2) * LENGTH * np.exp(1j * generator.uniform(0, 2 * np.pi, LENGTH // 2 + 1))
    spectrum[0] = 0
    spectrum[-1] = 0
    write("spectrum_tone_noise.txt", tone() + np.fft.irfft(spectrum, LENGTH))

    # A record cut short, and a short one with a garbled line
    write("spectrum_short.txt", tone(4096))
    garbled = [f"{value:.7f}" for value in tone(4096)]
    garbled[2000] = "3.5O00000"
    path = os.path.join(HERE, "spectrum_garbled.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(garbled) + "\n")
    print(f"make_spectrum_cases: wrote {path}")


if __name__ == "__main__":
    main()
