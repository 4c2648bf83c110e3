"""Karvane loop model"""

from dataclasses import dataclass, replace

import numpy as np

from karvane import measure

CLOCK_S = 1 / measure.LOOP_CLOCK_HZ
DAC_SOURCE_OHMS = 1e3


@dataclass(frozen=True)
class Loop:
    """Differential loop filter, bridge and line, with values per side."""

    rin: float = 19e3
    rfb1: float = 40e3
    c1: float = 14e-12
    r2: float = 25e3
    rfb2: float = 120e3
    c2: float = 6.6e-12
    rres: float = 1.41e6
    vddh: float = 3.3
    delay: float = 10e-9
    threshold_dither: float = 0.0
    line_inductance: float = 40e-6
    line_series_ohms: float = 4.4
    line_capacitance: float = 2.2e-9
    line_ohms: float = 100.0

    # Comparator and bridge errors
    # The on-resistances are differential, both conducting switches of each bridge state in
    # series. Both legs open dead_time before the excess delay ends.
    hysteresis: float = 0.0
    dead_time: float = 0.0
    on_ohms_positive: float = 0.0
    on_ohms_negative: float = 0.0

    def at_passives(self, resistance, capacitance):
        """The same loop with every resistor and capacitor scaled, as at a process corner."""
        return replace(self, rin=self.rin * resistance, rfb1=self.rfb1 * resistance,
                       r2=self.r2 * resistance, rfb2=self.rfb2 * resistance, rres=self.rres * resistance,
                       c1=self.c1 * capacitance, c2=self.c2 * capacitance)


def state_matrices(loop):
    """State equations dx/dt = A x + B u.

    x is (v1, v2, line current, line voltage), all differential; u is (input, bridge).
    """
    a = np.zeros((4, 4))
    b = np.zeros((4, 2))

    # First integrator: input, bridge feedback and resonator
    a[0, 1] = -1 / (loop.rres * loop.c1)
    b[0, 0] = 1 / ((loop.rin + DAC_SOURCE_OHMS) * loop.c1)
    b[0, 1] = -1 / (loop.rfb1 * loop.c1)

    # Second integrator
    a[1, 0] = 1 / (loop.r2 * loop.c2)
    b[1, 1] = -1 / (loop.rfb2 * loop.c2)

    # LC line filter
    a[2, 2] = -loop.line_series_ohms / loop.line_inductance
    a[2, 3] = -1 / loop.line_inductance
    b[2, 1] = 1 / loop.line_inductance
    a[3, 2] = 1 / loop.line_capacitance
    a[3, 3] = -1 / (loop.line_ohms * loop.line_capacitance)
    return a, b


def discretize(a, b, span):
    """Exact step over span with the inputs held: x' = F x + G u."""
    size = a.shape[0]
    block = np.zeros((size + b.shape[1], size + b.shape[1]))
    block[:size, :size] = a * span
    block[:size, size:] = b * span
    exponential = _expm(block)
    return exponential[:size, :size], exponential[:size, size:]


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def simulate(loop, clocks, source, ripple=None, seed=1, steps_per_clock=4):
    """Run the loop for a number of clocks.

    source(time) gives the differential DAC voltage, held over each sub-step. ripple(time),
    if given, is added to VDDH. The comparator decides sign(v2 - dither + hysteresis times
    the held decision) on each clock edge and the bridge follows after the excess delay,
    through the on-resistance of the state it takes. Returns times, line voltage, v1, v2
    and the decisions.
    """
    a, b = state_matrices(loop)
    if not 0 <= loop.delay < CLOCK_S:
        raise ValueError("excess delay must lie within one clock")
    if not 0 <= loop.dead_time <= loop.delay:
        raise ValueError("dead time must lie within the excess delay")
    sub = CLOCK_S / steps_per_clock

    # Discretize each bridge state with its on-resistance
    systems = {}
    for state_level, ohms in ((1.0, loop.on_ohms_positive), (-1.0, loop.on_ohms_negative)):
        a_level = a.copy()
        a_level[:, 2] -= ohms * b[:, 1]
        before = discretize(a_level, b, loop.delay) if loop.delay > 0 else None
        held = discretize(a_level, b, loop.delay - loop.dead_time) if loop.dead_time > 0 else None
        rest = [discretize(a_level, b, sub - loop.delay)] + [discretize(a_level, b, sub)] * (steps_per_clock - 1)
        systems[state_level] = before, held, rest
    if loop.dead_time > 0:
        gap = discretize(a, b, loop.dead_time)
    generator = np.random.default_rng(seed)

    state = np.zeros(4)
    level = 1.0
    count = clocks * steps_per_clock
    times = (np.arange(count) + 1) * sub
    line = np.empty(count)
    v1 = np.empty(count)
    v2 = np.empty(count)
    decisions = np.empty(clocks)
    for clock in range(clocks):
        start = clock * CLOCK_S
        dither = loop.threshold_dither * (2 * generator.random() - 1)
        new_level = 1.0 if state[1] > dither - loop.hysteresis * level else -1.0
        decisions[clock] = new_level
        supply = loop.vddh + (ripple(start) if ripple else 0.0)
        before, held, _ = systems[level]
        if loop.dead_time > 0 and new_level != level:
            state = held[0] @ state + held[1] @ np.array([source(start), level * supply])

            # Open both legs: the body diodes then drive the bridge against the line current
            clamp = -np.sign(state[2]) * supply
            state = gap[0] @ state + gap[1] @ np.array([source(start), clamp])
        elif loop.delay > 0:
            state = before[0] @ state + before[1] @ np.array([source(start), level * supply])
        level = new_level
        for index, (transition, gain) in enumerate(systems[level][2]):
            moment = start + (loop.delay if index == 0 else index * sub)
            supply = loop.vddh + (ripple(moment) if ripple else 0.0)
            state = transition @ state + gain @ np.array([source(moment), level * supply])
            position = clock * steps_per_clock + index
            line[position], v1[position], v2[position] = state[3], state[0], state[1]
    return times, line, v1, v2, decisions
