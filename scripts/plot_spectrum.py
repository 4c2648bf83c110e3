#!/usr/bin/env python3
"""Line spectrum of the SQNDR bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from karvane import measure, post  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder holding sqndr_nodes.txt")
    parser.add_argument("png", type=Path)
    parser.add_argument("--label", default="")
    arguments = parser.parse_args()

    # Read the record
    record = post.read_record(arguments.run / "sqndr_nodes.txt")
    time, line = post.sqndr_window(record, post.supply())
    tone = 4 / (post.SQNDR_RECORD_CLOCKS * post.CLOCK_S)
    figure = measure.sqndr_db(time, line, tone)
    print(f"plot_spectrum: SQNDR {figure:.1f} dB from {arguments.run}")

    # Compute the Hann-windowed spectrum
    window = np.hanning(len(line))
    spectrum = np.abs(np.fft.rfft((line - line.mean()) * window)) * 2 / np.sum(window)
    frequency = np.fft.rfftfreq(len(line), time[1] - time[0])

    # Plot it
    fig, axis = plt.subplots(figsize=(7, 4), dpi=100)
    axis.semilogx(frequency[1:], 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.8)
    axis.axvspan(*measure.BAND_HZ, color="tab:green", alpha=0.12, label="upstream band")
    axis.set_xlim(5e3, frequency[-1])
    axis.set_ylim(-160, 10)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Line voltage (dBV peak)")
    axis.set_title(f"Line spectrum, -6 dBFS 34.5 kHz, SQNDR {figure:.1f} dB\n{arguments.label}".strip(), fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right")
    fig.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(arguments.png)
    print(f"plot_spectrum: wrote {arguments.png}")


if __name__ == "__main__":
    main()
