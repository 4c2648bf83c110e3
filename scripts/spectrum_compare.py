#!/usr/bin/env python3
"""In-band residual of the sqndr bench against the loop model, band by band."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from karvane import measure, model, model_bench, post  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_study import load_loop  # noqa: E402

TONE_HZ = 4 / (post.SQNDR_RECORD_CLOCKS * post.CLOCK_S)
BANDS_HZ = [(25e3, 40e3), (40e3, 60e3), (60e3, 80e3), (80e3, 100e3), (100e3, 120e3), (120e3, 138e3)]
HARMONICS = (2, 3)


def residual_spectrum(time, line):
    """Tone amplitude, and the residual's Hann-windowed power per bin with its frequencies."""
    amplitude, _, _, residual = measure.sine_fit(time, line, TONE_HZ)
    window = np.hanning(len(residual))
    power = 2 * np.abs(np.fft.rfft(residual * window)) ** 2 / (len(residual) * np.sum(window**2))
    return amplitude, np.fft.rfftfreq(len(residual), time[1] - time[0]), power


def band_table(amplitude, frequency, power):
    """Residual power in each band and at the tone's harmonics, in dBc."""
    carrier = amplitude**2 / 2
    rows = {}
    for low, high in BANDS_HZ:
        inside = (frequency >= low) & (frequency < high)
        rows[f"{low / 1e3:.0f}-{high / 1e3:.0f} kHz"] = 10 * np.log10(np.sum(power[inside]) / carrier)
    step = frequency[1]
    for order in HARMONICS:
        index = int(round(order * TONE_HZ / step))
        rows[f"harmonic {order}"] = 10 * np.log10(np.sum(power[index - 1:index + 2]) / carrier)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sqndr run folder holding sqndr_nodes.txt")
    parser.add_argument("loop", type=Path, help="model_loop.json of the model bench at the same corner")
    parser.add_argument("--seeds", default="1,2,3,4")
    parser.add_argument("--untuned", action="store_true", help="run the model at code 3 instead of its picked code")
    arguments = parser.parse_args()

    # Read the transistor window
    vdd = float(json.loads(arguments.loop.read_text())["vdd"])
    record = post.read_record(arguments.run / "sqndr_nodes.txt")
    time, line = post.sqndr_window(record, vdd)
    transistor = band_table(*residual_spectrum(time, line))
    print(f"spectrum compare: transistors {measure.sqndr_db(time, line, TONE_HZ):.2f} dB from {arguments.run}", flush=True)

    # Run the model on the same stimulus, one window per seed
    loop = load_loop(arguments.loop, untuned=arguments.untuned)
    tables = []
    for index, seed in enumerate(int(word) for word in arguments.seeds.split(",")):
        times, values, *_ = model.simulate(loop, model_bench.SETTLE_CLOCKS + post.SQNDR_RECORD_CLOCKS,
                                           model_bench.tone(0.5, TONE_HZ, index * np.pi / 2), seed=seed)
        times, values = model_bench._tail(times, values, post.SQNDR_RECORD_CLOCKS)
        tables.append(band_table(*residual_spectrum(times, values)))
        print(f"spectrum compare: model seed {seed} at code {loop.tune_code}, "
              f"{measure.sqndr_db(times, values, TONE_HZ):.2f} dB", flush=True)

    # Print both, band by band
    print(f"{'band':>16} {'transistors':>12} {'model mean':>11} {'model range':>16}")
    for name, value in transistor.items():
        values = [table[name] for table in tables]
        print(f"{name:>16} {value:12.1f} {10 * np.log10(np.mean(10 ** (np.array(values) / 10))):11.1f} "
              f"{min(values):7.1f} to {max(values):5.1f}")


if __name__ == "__main__":
    main()
