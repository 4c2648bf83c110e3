#!/usr/bin/env python3
"""DAC stimuli for the Karvane benches."""

import argparse
import math
from pathlib import Path

CLOCK_HZ = 17.664e6
DAC_HZ = CLOCK_HZ / 2
RAMP_S = 20e-9
# DAC updates fall a quarter clock after the loop clock edges, because breakpoints that
# nearly coincide with the clock's stop ngspice with a timestep too small.
OFFSET_S = 0.25 / CLOCK_HZ
COMMON_MODE = 0.9
FULL_SCALE = 1.0

# name: (differential level in full scale, tone frequency, clocks)
STIMULI = {
    "tone": (0.5, 100e3, 474),
    "fullscale": (1.0, 100e3, 474),
    "sqndr": (0.5, 4 * CLOCK_HZ / 2048, 2198),
    "ripple": (0.5, 0.0, 4216),
    "calibration": (0.0, 0.0, 820),
    "power_sequence": (0.0, 0.0, 400),
}


def samples(level, frequency, clocks):
    """Differential DAC codes, one per update, as volts."""
    count = clocks // 2 + 2
    if frequency == 0:
        return [level * FULL_SCALE] * count
    return [level * FULL_SCALE * math.sin(2 * math.pi * frequency * index / DAC_HZ) for index in range(count)]


def pwl(name, node, values):
    """A PWL source that holds each value and ramps to the next over RAMP_S."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = index / DAC_HZ + OFFSET_S
            points += [(start, values[index - 1]), (start + RAMP_S, values[index])]
    if len(points) == 1:
        return f"{name} {node} 0 DC {values[0]:.9g}\n"
    body = "\n".join(f"+ {time:.9e} {value:.9g}" for time, value in points)
    return f"{name} {node} 0 PWL(\n{body} )\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Write one include per bench
    for name, (level, frequency, clocks) in STIMULI.items():
        values = samples(level, frequency, clocks)
        text = f"* DAC stimulus for the {name} bench, written by scripts/stimuli.py\n"
        text += pwl("Vdacp", "dacp", [COMMON_MODE + value / 2 for value in values])
        text += pwl("Vdacn", "dacn", [COMMON_MODE - value / 2 for value in values])
        (arguments.out / f"{name}.sp").write_text(text)
        print(f"stimuli: {name}, {len(values)} updates")


if __name__ == "__main__":
    main()
