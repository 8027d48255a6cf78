#!/usr/bin/env python3
"""Spectrum of a tone run's bit stream: python3 tools/spectrum.py bits.txt out.png [SETTLE WINDOW]"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import fs4_tone, read_wrdata, tone_error_db  # noqa: E402

SETTLE = 128
WINDOW = 512
CLOCK = 8e6


def main(bits_path, png_path, settle=SETTLE, window_length=WINDOW):
    samples = read_wrdata(bits_path, 2)
    bits = 2 * samples[:, 1] - 1
    if len(bits) < settle + window_length:
        raise SystemExit(f"spectrum: {len(bits)} samples, need {settle + window_length}")

    amplitude = fs4_tone(bits, skip=settle, count=window_length)
    print(f"recovered amplitude {amplitude:.4f} of full scale, "
          f"{tone_error_db(amplitude):+.2f} dB against -6.02 dBFS")

    # Hann spectrum in dBFS: an fs/4 component of amplitude 1 reads 0 dBFS
    window = np.hanning(window_length)
    spectrum = np.fft.rfft(bits[settle:settle + window_length] * window) * 2 / window.sum()
    frequency = np.fft.rfftfreq(window_length, 1 / CLOCK)
    level = 20 * np.log10(np.maximum(np.abs(spectrum), 1e-12))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequency / 1e6, level, linewidth=0.8)
    axes.axvline(2.0, color="grey", linewidth=0.5, linestyle=":")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(f"level (dBFS, Hann, {window_length} clocks)")
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, CLOCK / 2e6)
    axes.set_title(f"-6.02 dBFS at 2.000 MHz, recovered {20 * np.log10(amplitude):.2f} dBFS")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit("usage: spectrum.py BITS PNG [SETTLE WINDOW]")
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
