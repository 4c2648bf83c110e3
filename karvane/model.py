"""Karvane loop model"""

from dataclasses import dataclass, replace

import numpy as np

from karvane import measure

CLOCK_S = 1 / measure.LOOP_CLOCK_HZ
DAC_SOURCE_OHMS = 1e3
EDGES = ("p_rise", "p_fall", "n_rise", "n_fall")


@dataclass(frozen=True)
class Loop:
    """Differential loop filter, bridge and line, with values per side.

    An OTA gain of None is an ideal amplifier. The bridge timing is the same for every edge
    unless leg_timing gives each leg and edge its own (turn-on delay, dead time) pair.
    """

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

    # Amplifiers, single pole each
    ota1_gain: float | None = None
    ota1_ugf: float = 100e6
    ota2_gain: float | None = None
    ota2_ugf: float = 100e6

    # Comparator
    comparator_offset: float = 0.0
    hysteresis: float = 0.0

    # Bridge
    # A leg opens its conducting switch dead_time before its delay ends and turns the other on
    # at the delay. The on-resistances are those of single switches.
    dead_time: float = 0.0
    leg_timing: tuple | None = None
    ron_p_high: float = 0.0
    ron_p_low: float = 0.0
    ron_n_high: float = 0.0
    ron_n_low: float = 0.0

    # Noise, input-referred densities in V/sqrt(Hz)
    int1_noise_density: float = 0.0
    int2_noise_density: float = 0.0

    def at_passives(self, resistance, capacitance):
        """The same loop with every resistor and capacitor scaled, as at a process corner."""
        return replace(self, rin=self.rin * resistance, rfb1=self.rfb1 * resistance,
                       r2=self.r2 * resistance, rfb2=self.rfb2 * resistance, rres=self.rres * resistance,
                       c1=self.c1 * capacitance, c2=self.c2 * capacitance)

    def edge(self, name):
        """Turn-off and turn-on times of one leg's edge after the clock."""
        if self.leg_timing is None:
            delay, dead = self.delay, self.dead_time
        else:
            delay, dead = dict(self.leg_timing)[name]
        return delay - dead, delay

    @property
    def ideal_amplifiers(self):
        return self.ota1_gain is None and self.ota2_gain is None


def state_matrices(loop):
    """State equations dx/dt = A x + B u, and the indices of v1, v2, line current and line voltage.

    u is (input, bridge, noise at the second integrator's input), all differential. Both networks
    integrate non-inverting, with the bridge and the resonator crossed into the summing nodes.
    With ideal amplifiers x is (v1, v2, line current, line voltage). Otherwise each integrator
    has its capacitor voltage q and output v, with the summing node at q - v and the amplifier
    dv/dt = 2 pi pole (gain (q - v) - v).
    """
    rin = loop.rin + DAC_SOURCE_OHMS
    if loop.ideal_amplifiers:
        a = np.zeros((4, 4))
        b = np.zeros((4, 3))
        v1, v2, current, line = 0, 1, 2, 3

        # Integrators
        a[v1, v2] = -1 / (loop.rres * loop.c1)
        b[v1, 0] = 1 / (rin * loop.c1)
        b[v1, 1] = -1 / (loop.rfb1 * loop.c1)
        a[v2, v1] = 1 / (loop.r2 * loop.c2)
        b[v2, 1] = -1 / (loop.rfb2 * loop.c2)
        b[v2, 2] = 1 / (loop.r2 * loop.c2)
    else:
        a = np.zeros((6, 6))
        b = np.zeros((6, 3))
        q1, v1, q2, v2, current, line = range(6)
        gain1 = loop.ota1_gain if loop.ota1_gain is not None else 1e6
        gain2 = loop.ota2_gain if loop.ota2_gain is not None else 1e6

        # First integrator: C1 dq1/dt = sum of (source - node) / R
        conductance1 = 1 / rin + 1 / loop.rfb1 + 1 / loop.rres
        a[q1, q1] = -conductance1 / loop.c1
        a[q1, v1] = conductance1 / loop.c1
        a[q1, v2] = -1 / (loop.rres * loop.c1)
        b[q1, 0] = 1 / (rin * loop.c1)
        b[q1, 1] = -1 / (loop.rfb1 * loop.c1)

        # Second integrator
        conductance2 = 1 / loop.r2 + 1 / loop.rfb2
        a[q2, q2] = -conductance2 / loop.c2
        a[q2, v2] = conductance2 / loop.c2
        a[q2, v1] = 1 / (loop.r2 * loop.c2)
        b[q2, 1] = -1 / (loop.rfb2 * loop.c2)
        b[q2, 2] = 1 / (loop.r2 * loop.c2)

        # Amplifiers
        for q, v, gain, ugf in ((q1, v1, gain1, loop.ota1_ugf), (q2, v2, gain2, loop.ota2_ugf)):
            pole = 2 * np.pi * ugf / gain
            a[v, q] = pole * gain
            a[v, v] = -pole * (gain + 1)

    # LC line filter
    a[current, current] = -loop.line_series_ohms / loop.line_inductance
    a[current, line] = -1 / loop.line_inductance
    b[current, 1] = 1 / loop.line_inductance
    a[line, current] = 1 / loop.line_capacitance
    a[line, line] = -1 / (loop.line_ohms * loop.line_capacitance)
    return a, b, (v1, v2, current, line)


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


def _leg_modes(loop, old, new, moment):
    """State of each leg at a moment after the clock: 1 high, 0 low, None open."""
    modes = []
    for leg, sign in (("p", 1.0), ("n", -1.0)):
        before, after = (1 if old * sign > 0 else 0), (1 if new * sign > 0 else 0)
        if before == after:
            modes.append(before)
            continue
        off, on = loop.edge(f"{leg}_{'rise' if after else 'fall'}")
        modes.append(before if moment < off else (None if moment < on else after))
    return modes


def _schedule(loop, old, new, steps_per_clock):
    """Intervals of one clock: (span, leg modes, sub-step that ends there or None)."""
    sub = CLOCK_S / steps_per_clock
    marks = {index * sub: index - 1 for index in range(1, steps_per_clock + 1)}
    times = set(marks)
    if old != new:
        for name in EDGES:
            times.update(t for t in loop.edge(name) if 0 < t < CLOCK_S)
    times = sorted(times)
    intervals = []
    start = 0.0
    for stop in times:
        if stop - start > 1e-15:
            intervals.append((stop - start, tuple(_leg_modes(loop, old, new, start)), marks.get(stop)))
        start = stop
    return intervals


def _check_timing(loop):
    if not 0 <= loop.delay < CLOCK_S:
        raise ValueError("excess delay must lie within one clock")
    for name in EDGES:
        off, on = loop.edge(name)
        if not 0 <= off <= on < CLOCK_S:
            raise ValueError(f"edge {name}: dead time must lie within a delay shorter than one clock")


def simulate(loop, clocks, source, ripple=None, seed=1, steps_per_clock=4):
    """Run the loop for a number of clocks.

    source(time) gives the differential DAC voltage, held over each interval. ripple(time),
    if given, is added to VDDH. The comparator decides sign(v2 + offset - dither + hysteresis
    times the held decision) on each clock edge and each leg follows at its own delay, open
    for its dead time, when its body diodes carry the line current. Noise is held over each
    sub-step. Returns times, line voltage, v1, v2 and the decisions.
    """
    _check_timing(loop)
    a, b, (v1_index, v2_index, current_index, line_index) = state_matrices(loop)
    sub = CLOCK_S / steps_per_clock
    ron = {("p", 1): loop.ron_p_high, ("p", 0): loop.ron_p_low,
           ("n", 1): loop.ron_n_high, ("n", 0): loop.ron_n_low}

    # Discretize each interval of the four clock types
    cache = {}

    def system(span, modes):
        ohms = sum(ron[(leg, mode)] for leg, mode in zip("pn", modes) if mode is not None)
        key = (round(span * 1e15), ohms)
        if key not in cache:
            a_bridge = a.copy()
            a_bridge[:, current_index] -= ohms * b[:, 1]
            cache[key] = discretize(a_bridge, b, span)
        return cache[key]

    plans = {}
    for old in (1.0, -1.0):
        for new in (1.0, -1.0):
            plans[(old, new)] = [(system(span, modes), span, modes, mark)
                                 for span, modes, mark in _schedule(loop, old, new, steps_per_clock)]

    # Noise held over each sub-step, as a two-sided white density
    generator = np.random.default_rng(seed)
    noise_scale = np.array([loop.int1_noise_density, loop.int2_noise_density]) / np.sqrt(2 * sub)

    state = np.zeros(a.shape[0])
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
        sensed = state[v2_index] + loop.comparator_offset
        new_level = 1.0 if sensed > dither - loop.hysteresis * level else -1.0
        decisions[clock] = new_level
        noise = noise_scale[:, None] * generator.standard_normal((2, steps_per_clock))
        moment = start
        step = 0
        for (transition, gain), span, modes, mark in plans[(level, new_level)]:
            supply = loop.vddh + (ripple(moment) if ripple else 0.0)

            # Open legs are clamped by the body diode that the line current forward-biases
            high = list(modes)
            if high[0] is None:
                high[0] = 1 if state[current_index] < 0 else 0
            if high[1] is None:
                high[1] = 1 if state[current_index] > 0 else 0
            bridge = (high[0] - high[1]) * supply
            drive = np.array([source(moment) + noise[0, step], bridge, noise[1, step]])
            state = transition @ state + gain @ drive
            moment += span
            if mark is not None:
                position = clock * steps_per_clock + mark
                line[position], v1[position], v2[position] = state[line_index], state[v1_index], state[v2_index]
                step = min(mark + 1, steps_per_clock - 1)
        level = new_level
    return times, line, v1, v2, decisions


@dataclass(frozen=True)
class Offsets:
    """Input-referred offsets of the blocks, in volts, and the FORCE leg mismatch in seconds."""

    ota1: float = 0.0
    ota2: float = 0.0
    comparator: float = 0.0
    rfb1_mismatch: float = 0.0
    force_mismatch: float = 0.0


def _offset_system(loop, offsets, trim_current, bridge_common_mode, summing_common_mode):
    """Ideal-amplifier integrators with offsets: d(v1, v2)/dt = A (v1, v2) + c, and the bridge input column.

    An amplifier offset holds its summing node at the offset, so each resistor carries the
    offset back and the output sits one offset below its capacitor voltage. Unequal Rfb1
    sides turn the gap between the bridge and summing node common modes into a current.
    """
    rin = loop.rin + DAC_SOURCE_OHMS
    mismatch_current = (bridge_common_mode - summing_common_mode) * offsets.rfb1_mismatch / loop.rfb1
    a = np.array([[0.0, -1 / (loop.rres * loop.c1)], [1 / (loop.r2 * loop.c2), 0.0]])
    c = np.array([
        (-offsets.ota1 * (1 / rin + 1 / loop.rfb1 + 1 / loop.rres) + mismatch_current + trim_current) / loop.c1,
        -offsets.ota2 * (1 / loop.r2 + 1 / loop.rfb2) / loop.c2,
    ])
    bridge = np.array([-1 / (loop.rfb1 * loop.c1), -1 / (loop.rfb2 * loop.c2)])
    return a, c, bridge


def closed_loop_offset(loop, offsets, trim_current=0.0, bridge_common_mode=None, summing_common_mode=1.15):
    """Input-referred DC error in closed loop: the bridge mean over the resistor gain.

    The comparator holds v2 at minus its offset, so the first integrator's balance sets the
    bridge mean. The second amplifier's offset is absorbed by v1.
    """
    bridge_common_mode = loop.vddh / 2 if bridge_common_mode is None else bridge_common_mode
    a, c, bridge = _offset_system(loop, offsets, trim_current, bridge_common_mode, summing_common_mode)
    v2 = -offsets.comparator
    # balance of the first integrator: a[0,1] v2 + c[0] + bridge[0] mean = 0
    mean = -(a[0, 1] * v2 + c[0]) / bridge[0]
    return mean * (loop.rin + DAC_SOURCE_OHMS) / loop.rfb1


def _search_sensed(loop, offsets, trim_current, integrate_clocks, summing_common_mode):
    """The comparator's input at the end of one search step: v2 plus the comparator offset.

    The step starts from reset (capacitors shorted, outputs one offset below zero) and
    integrates in FORCE, where the legs' pulse-width mismatch leaves a mean bridge voltage.
    """
    forced_bridge = loop.vddh * offsets.force_mismatch / CLOCK_S
    a, c, bridge = _offset_system(loop, offsets, trim_current, loop.vddh / 2, summing_common_mode)
    transition, gain = discretize(a, (c + bridge * forced_bridge)[:, None], integrate_clocks * CLOCK_S)
    return (transition @ np.array([-offsets.ota1, -offsets.ota2]) + gain[:, 0])[1] + offsets.comparator


def calibration_search(loop, offsets, lsb_current, integrate_clocks=32, bits=5, summing_common_mode=1.15):
    """The logic's search in FORCE with the input shorted: sign, then magnitude bits from the MSB.

    The sign step runs with no trim at all. Each magnitude step runs with the DAC half an LSB
    short of the trial code. A positive comparator output sets the sign bit, which steers
    the trim current negative. Returns the signed code.
    """
    def decide(trim_current):
        return _search_sensed(loop, offsets, trim_current, integrate_clocks, summing_common_mode) > 0

    sign = decide(0.0)
    polarity = -1.0 if sign else 1.0
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if decide(polarity * (trial - 0.5) * lsb_current) == sign:
            code = trial
    return -code if sign else code


def trimmed_offset(loop, offsets, lsb_current, integrate_clocks=32, summing_common_mode=1.15):
    """Closed-loop input-referred offset once the searched code is applied without the round shift."""
    code = calibration_search(loop, offsets, lsb_current, integrate_clocks=integrate_clocks,
                              summing_common_mode=summing_common_mode)
    return code, closed_loop_offset(loop, offsets, code * lsb_current, summing_common_mode=summing_common_mode)


def search_residual(loop, offsets, integrate_clocks=32, summing_common_mode=1.15):
    """Closed-loop offset left by a trim current that exactly nulls the search's comparator input.

    This is the search error of the given offsets before rounding, the residual of the plan's
    offset budget for each term taken alone.
    """
    def sensed(trim_current):
        return _search_sensed(loop, offsets, trim_current, integrate_clocks, summing_common_mode)

    probe = 1e-7
    slope = (sensed(probe) - sensed(-probe)) / (2 * probe)
    null = -sensed(0.0) / slope
    return closed_loop_offset(loop, offsets, null, summing_common_mode=summing_common_mode)
