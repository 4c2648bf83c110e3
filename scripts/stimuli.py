#!/usr/bin/env python3
"""DAC stimuli for the Karvane benches."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from karvane.post import CALIBRATED_START_CLOCKS, RIPPLE_SETTLE_CLOCKS, RIPPLE_RECORD_CLOCKS  # noqa: E402
from karvane.post import SQNDR_SETTLE_CLOCKS, SQNDR_RECORD_CLOCKS, CALIBRATION_CLOCKS  # noqa: E402

CLOCK_HZ = 17.664e6
DAC_HZ = CLOCK_HZ / 2
RAMP_S = 20e-9
# DAC updates fall a quarter clock after the loop clock edges, because breakpoints that
# nearly coincide with the clock's stop ngspice with a timestep too small.
OFFSET_S = 0.25 / CLOCK_HZ
COMMON_MODE = 0.9
FULL_SCALE = 1.0

# name: (differential level in full scale, tone frequency, clocks, clocks held at zero first)
# The sqndr and ripple benches calibrate first, and the DAC must stay at zero until DONE.
STIMULI = {
    "tone": (0.5, 100e3, 474, 0),
    "fullscale": (1.0, 100e3, 474, 0),
    "sqndr": (0.5, 4 * CLOCK_HZ / SQNDR_RECORD_CLOCKS,
              CALIBRATED_START_CLOCKS + SQNDR_SETTLE_CLOCKS + SQNDR_RECORD_CLOCKS, CALIBRATED_START_CLOCKS),
    "ripple": (0.5, 0.0, CALIBRATED_START_CLOCKS + RIPPLE_SETTLE_CLOCKS + RIPPLE_RECORD_CLOCKS,
               CALIBRATED_START_CLOCKS),
    "calibration": (0.0, 0.0, CALIBRATION_CLOCKS, 0),
    "power_sequence": (0.0, 0.0, 400, 0),
}


def samples(level, frequency, clocks, zero_clocks=0):
    """Differential DAC codes, one per update, as volts, starting after zero_clocks."""
    count = clocks // 2 + 2
    zeros = zero_clocks // 2
    if frequency == 0:
        return [0.0] * zeros + [level * FULL_SCALE] * (count - zeros)
    return [0.0] * zeros + [level * FULL_SCALE * math.sin(2 * math.pi * frequency * index / DAC_HZ)
                            for index in range(count - zeros)]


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
    for name, (level, frequency, clocks, zero_clocks) in STIMULI.items():
        values = samples(level, frequency, clocks, zero_clocks)
        text = f"* DAC stimulus for the {name} bench, written by scripts/stimuli.py\n"
        text += pwl("Vdacp", "dacp", [COMMON_MODE + value / 2 for value in values])
        text += pwl("Vdacn", "dacn", [COMMON_MODE - value / 2 for value in values])
        (arguments.out / f"{name}.sp").write_text(text)
        print(f"stimuli: {name}, {len(values)} updates")


if __name__ == "__main__":
    main()
