#!/usr/bin/env python3
"""Loop model studies from one corner's block figures."""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from karvane import model, model_bench  # noqa: E402

AMPLITUDES_DBFS = [-40, -30, -20, -12, -9, -6, -3, -1, 0, 1, 2, 3, 4, 5, 6]
DELAY_SHARES = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]


def load_loop(path, untuned=False):
    """The loop of a model bench run, at the tuning code that its ring picked unless untuned."""
    figures = json.loads(Path(path).read_text())
    vddh = float(figures.get("vddh", 3.3))
    loop = model_bench.loop_from_blocks(figures, float(figures["vdd"]), vddh)
    if untuned:
        return loop
    if "tune_code" not in figures:
        raise SystemExit(f"model study: {path} holds no tune_code; rerun the model bench or pass --untuned")
    return loop.at_code(int(figures["tune_code"]))


def costs(loop, seeds):
    """SNDR as each error is added to the ideal loop of the same coefficients.

    Each run takes its own noise seed and a tone phase a quarter turn on from the last, so
    that the loops without noise give more than one draw too.
    """
    ideal = model_bench.ideal_of(loop)
    steps = [
        ("ideal blocks", ideal),
        ("amplifier gain, bandwidth and output resistance",
         replace(ideal, ota1_gain=loop.ota1_gain, ota1_ugf=loop.ota1_ugf, ota1_ro=loop.ota1_ro,
                 ota2_gain=loop.ota2_gain, ota2_ugf=loop.ota2_ugf, ota2_ro=loop.ota2_ro)),
    ]
    steps.append(("bridge delays and dead times", replace(steps[-1][1], leg_timing=loop.leg_timing, delay=loop.delay)))
    steps.append(("switch resistance", replace(steps[-1][1], ron_p_high=loop.ron_p_high, ron_p_low=loop.ron_p_low,
                                               ron_n_high=loop.ron_n_high, ron_n_low=loop.ron_n_low)))
    steps.append(("comparator hysteresis", replace(steps[-1][1], hysteresis=loop.hysteresis)))
    steps.append(("noise from .noise", loop))
    rows = []
    for name, variant in steps:
        values = [model_bench.sndr_db(variant, seed, phase=index * np.pi / 2) for index, seed in enumerate(seeds)]
        print(f"model study: {name}: {', '.join(f'{value:.2f}' for value in values)} dB", flush=True)
        rows.append((name, values))
    return rows


def sweeps(loop):
    amplitudes = [10 ** (level / 20) for level in AMPLITUDES_DBFS]
    delays = [share * model.CLOCK_S for share in DELAY_SHARES]
    by_amplitude, by_delay = model_bench.stability_sweep(loop, amplitudes, delays)
    for level, value in zip(AMPLITUDES_DBFS, by_amplitude):
        print(f"model study: {level} dBFS: {value:.2f} dB", flush=True)
    for share, value in zip(DELAY_SHARES, by_delay):
        print(f"model study: delay {share:.2f} T: {value:.2f} dB", flush=True)
    return by_amplitude, by_delay


def dither_sweep(loop, peaks_mv, seeds):
    """Ripple windows, SNDR and MTPR with the dither cell scaled to each peak, and without it.

    Each seed gives its own noise draw, and the SNDR its own tone phase as in costs.
    """
    present = 3e3 * loop.dither_unit
    variants = [("none", model_bench.without_dither(loop))]
    variants += [(f"{peak:g} mV", replace(loop, dither_capacitance=tuple(value * peak / present
                                                                        for value in loop.dither_capacitance)))
                 for peak in peaks_mv]
    rows = []
    for name, variant in variants:
        windows, sndr = [], []
        for index, seed in enumerate(seeds):
            windows += model_bench.ripple_rejection_db(variant, seed)[1]
            sndr.append(model_bench.sndr_db(variant, seed, phase=index * np.pi / 2))
        mtpr = model_bench.mtpr_db(variant, seeds[0])
        print(f"model study: dither {name}: ripple median {np.median(windows):.2f} dB, min {np.min(windows):.2f} dB, "
              f"SNDR {', '.join(f'{value:.2f}' for value in sndr)} dB, MTPR {mtpr:.2f} dB", flush=True)
        rows.append((name, windows, sndr, mtpr))
    return rows


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for label, (by_amplitude, by_delay) in curves.items():
        left.plot(AMPLITUDES_DBFS, by_amplitude, "o-", markersize=3, label=label)
        right.plot(DELAY_SHARES, by_delay, "o-", markersize=3, label=label)
    left.set_xlabel("input (dBFS), 34.5 kHz tone")
    left.set_ylabel("SNDR in 25 to 138 kHz (dB)")
    right.set_xlabel("excess delay (clock periods), -6 dBFS")
    right.set_ylabel("SNDR in 25 to 138 kHz (dB)")
    for axes in (left, right):
        axes.axhline(64, color="grey", linestyle=":")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Loop model with block figures of each corner, 16,384 clocks per point", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"model study: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loops", type=Path, nargs="+", help="model_loop.json of model bench runs, tt first")
    parser.add_argument("--labels", default="tt,slow_cold,fast_hot")
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--seeds", default="1,2,3,4")
    parser.add_argument("--dither-peaks", default="", help="peaks of the dither in mV, comma separated")
    parser.add_argument("--dither-only", action="store_true", help="run the dither sweep alone")
    parser.add_argument("--untuned", action="store_true", help="keep every loop at tuning code 3")
    options = parser.parse_args()
    loops = [load_loop(path, options.untuned) for path in options.loops]
    for path, loop in zip(options.loops, loops):
        print(f"model study: {path} at tuning code {loop.tune_code}", flush=True)
    labels = options.labels.split(",")[:len(loops)]
    seeds = [int(seed) for seed in options.seeds.split(",")]

    # Dither amplitude at each corner
    peaks = [float(peak) for peak in options.dither_peaks.split(",") if peak]
    if peaks:
        for label, loop in zip(labels, loops):
            print(f"model study: dither sweep at {label}, present peak {3e3 * loop.dither_unit:.2f} mV", flush=True)
            rows = dither_sweep(loop, peaks, seeds)
            print(f"| Dither peak at {label} | Ripple windows, median and min (dB) | SNDR, median (dB) | MTPR (dB) |")
            print("|---|---|---|---|")
            for name, windows, sndr, mtpr in rows:
                print(f"| {name} | {np.median(windows):.1f}, {np.min(windows):.1f} | {np.median(sndr):.1f} | {mtpr:.1f} |")
    if options.dither_only:
        return

    # Cost of each error at the first corner
    rows = costs(loops[0], seeds)
    print("| Loop | SNDR, median (dB) | Each seed and tone phase (dB) |")
    print("|---|---|---|")
    for name, values in rows:
        print(f"| {name} | {np.median(values):.1f} | {', '.join(f'{value:.1f}' for value in values)} |")

    # Stability margin at each corner
    curves = {}
    for label, loop in zip(labels, loops):
        print(f"model study: sweeps at {label}", flush=True)
        curves[label] = sweeps(loop)
    if options.plot:
        plot(curves, options.plot)


if __name__ == "__main__":
    main()
