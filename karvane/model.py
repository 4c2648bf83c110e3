"""Karvane loop model"""

import re
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from karvane import measure

CLOCK_S = 1 / measure.LOOP_CLOCK_HZ
DAC_SOURCE_OHMS = 1e3
EDGES = ("p_rise", "p_fall", "n_rise", "n_fall")
NETWORK_UNKNOWNS = ("i1", "i2", "x1", "x2", "v1", "v2")

# Dither sequence of the calibration logic, x^23 + x^18 + 1 in Fibonacci form
LFSR_LENGTH = 23
LFSR_TAPS = (22, 17)
LFSR_SEED = 0x4F1BD3
DITHER_START_CLOCK = 13

# The logic clocks on the loop clock's falling edge, half a period before the next decision
LOGIC_CLOCK_S = CLOCK_S / 2

# Sizes of the dither level changes, each with its own response table
DITHER_CHANGES = (2, 4, 6)

# Capacitor banks: (12 + code) units of Cu per side for C1 and C2 alike
BANK_FIXED_UNITS = 12
TUNE_CODES = range(8)
TUNE_RESET_CODE = 3


@dataclass(frozen=True)
class Loop:
    """Differential loop filter, bridge and line, with values per side.

    An OTA gain of None is an ideal amplifier. The bridge timing is the same for every edge
    unless leg_timing gives each leg and edge its own (turn-on delay, dead time) pair.
    threshold_dither is a uniform random threshold for studies. The circuit's own dither is the
    dither cell, a charge step into the second summing nodes on each logic clock.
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

    # Amplifiers, each a single-pole voltage source behind its output resistance
    ota1_gain: float | None = None
    ota1_ugf: float = 100e6
    ota1_ro: float = 0.0
    ota2_gain: float | None = None
    ota2_ugf: float = 100e6
    ota2_ro: float = 0.0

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

    # Dither cell
    # The capacitances are those from DP1, DP0, DN1 and DN0 into their summing nodes, and None
    # leaves the dither out. The drives swing from ground to vdd.
    dither_capacitance: tuple | None = None
    vdd: float = 1.8
    dither_seed: int = LFSR_SEED
    dither_start: int = DITHER_START_CLOCK

    # Response of the transistor second integrator to the dither edges
    # One table for each size of DITHER_CHANGES: the output's deviation from its settled step,
    # per volt of that step, every dither_response_step from the edge. None leaves it out.
    dither_response: tuple | None = None
    dither_response_step: float = 0.1e-9

    # Tuning code of both capacitor banks, at which c1 and c2 hold
    tune_code: int = TUNE_RESET_CODE

    def at_passives(self, resistance, capacitance):
        """The same loop with every resistor and capacitor scaled, as at a process corner."""
        dither = None if self.dither_capacitance is None else tuple(
            value * capacitance for value in self.dither_capacitance)
        return replace(self, rin=self.rin * resistance, rfb1=self.rfb1 * resistance,
                       r2=self.r2 * resistance, rfb2=self.rfb2 * resistance, rres=self.rres * resistance,
                       c1=self.c1 * capacitance, c2=self.c2 * capacitance, dither_capacitance=dither)

    def at_code(self, code):
        """The same loop with both capacitor banks at another tuning code.

        C1 and C2 scale together by their unit counts. The dither cell's capacitors are not in
        the banks, so its step Cd VDD / C2 grows as C2 shrinks, and the response tables, which
        are per volt of that step, are kept.
        """
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in TUNE_CODES:
            raise ValueError(f"tuning code {code} is outside 0 to 7")
        scale = (BANK_FIXED_UNITS + code) / (BANK_FIXED_UNITS + self.tune_code)
        return replace(self, c1=self.c1 * scale, c2=self.c2 * scale, tune_code=code)

    @property
    def dither_unit(self):
        """Step of v2 for one unit of the differential dither level, Cd VDD / C2 with Cd the mean unit."""
        if self.dither_capacitance is None:
            return 0.0
        p1, p0, n1, n0 = self.dither_capacitance
        return (p1 + p0 + n1 + n0) / 6 * self.vdd / self.c2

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
    has its capacitor voltage q and its amplifier's internal voltage a, with
    da/dt = 2 pi pole (gain (q - v) - a), and v1, v2 index a1, a2; the outputs themselves come
    from output_matrices, because each output sits below a by its output resistance times the
    current that it carries.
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
        i1, i2, x1, x2 = (NETWORK_UNKNOWNS.index(name) for name in ("i1", "i2", "x1", "x2"))
        state_map, input_map = _network_maps(loop)
        gain1 = loop.ota1_gain if loop.ota1_gain is not None else 1e6
        gain2 = loop.ota2_gain if loop.ota2_gain is not None else 1e6

        # Capacitors: C dq/dt is the current that the resistors bring into the summing node
        for q, i, c in ((q1, i1, loop.c1), (q2, i2, loop.c2)):
            a[q, :4] = state_map[i] / c
            b[q] = input_map[i] / c

        # Amplifiers
        for q, v, x, gain, ugf in ((q1, v1, x1, gain1, loop.ota1_ugf), (q2, v2, x2, gain2, loop.ota2_ugf)):
            pole = 2 * np.pi * ugf / gain
            a[v, :4] = pole * gain * state_map[x]
            a[v, v] -= pole
            b[v] = pole * gain * input_map[x]

    # LC line filter
    a[current, current] = -loop.line_series_ohms / loop.line_inductance
    a[current, line] = -1 / loop.line_inductance
    b[current, 1] = 1 / loop.line_inductance
    a[line, current] = 1 / loop.line_capacitance
    a[line, line] = -1 / (loop.line_ohms * loop.line_capacitance)
    return a, b, (v1, v2, current, line)


def _network_maps(loop):
    """The network's unknowns as linear maps of (q1, a1, q2, a2) and of u.

    The unknowns are the capacitor currents i1, i2, the summing nodes x1, x2 and the outputs
    v1, v2. Each output is its amplifier's internal voltage less its output resistance times
    the current that leaves it: its capacitor's current and its resistive load (R2 into the
    second summing node for the first, Rres into the first for the second). In the model's
    non-inverting form the nodes obey
        v1 + ro1 (i1 + (v1 - x2) / r2) = a1        x1 + v1 = q1
        v2 + ro2 (i2 + (v2 + x1) / rres) = a2      x2 + v2 = q2
        i1 = u / rin - bridge / rfb1 - v2 / rres - x1 / R1
        i2 = v1 / r2 - bridge / rfb2 + noise / r2 - x2 / R2
    with 1 / R the sum of the conductances at each summing node.
    """
    rin = loop.rin + DAC_SOURCE_OHMS
    i1, i2, x1, x2, v1, v2 = range(len(NETWORK_UNKNOWNS))
    g1 = 1 / rin + 1 / loop.rfb1 + 1 / loop.rres
    g2 = 1 / loop.r2 + 1 / loop.rfb2
    ro1, ro2 = loop.ota1_ro, loop.ota2_ro
    e = np.zeros((6, 6))
    f = np.zeros((6, 4))  # columns q1, a1, q2, a2
    h = np.zeros((6, 3))  # columns input, bridge, noise
    e[0, [v1, i1, x2]] = 1 + ro1 / loop.r2, ro1, -ro1 / loop.r2
    f[0, 1] = 1
    e[1, [v2, i2, x1]] = 1 + ro2 / loop.rres, ro2, ro2 / loop.rres
    f[1, 3] = 1
    e[2, [x1, v1]] = 1, 1
    f[2, 0] = 1
    e[3, [x2, v2]] = 1, 1
    f[3, 2] = 1
    e[4, [i1, v2, x1]] = 1, 1 / loop.rres, g1
    h[4, 0], h[4, 1] = 1 / rin, -1 / loop.rfb1
    e[5, [i2, v1, x2]] = 1, -1 / loop.r2, g2
    h[5, 1], h[5, 2] = -1 / loop.rfb2, 1 / loop.r2
    inverse = np.linalg.inv(e)
    return inverse @ f, inverse @ h


def output_matrices(loop):
    """v1 and v2 as C x + D u."""
    a, b, (v1, v2, _, _) = state_matrices(loop)
    c = np.zeros((2, a.shape[0]))
    d = np.zeros((2, b.shape[1]))
    if loop.ideal_amplifiers:
        c[0, v1] = c[1, v2] = 1.0
    else:
        state_map, input_map = _network_maps(loop)
        rows = [NETWORK_UNKNOWNS.index("v1"), NETWORK_UNKNOWNS.index("v2")]
        c[:, :4] = state_map[rows]
        d[:] = input_map[rows]
    return c, d


def charge_index(loop):
    """Index of the state that holds the second integrator's capacitor voltage."""
    return 1 if loop.ideal_amplifiers else 2


def lfsr_sequence(seed, clocks):
    """Bit 0 of the logic's LFSR after 0 to clocks logic clocks from the seed."""
    mask = (1 << LFSR_LENGTH) - 1
    if not 0 < seed <= mask:
        raise ValueError("the LFSR seed must be a non-zero 23-bit state")
    state = seed
    bits = np.empty(clocks + 1, dtype=np.int8)
    bits[0] = state & 1
    for clock in range(1, clocks + 1):
        feedback = ((state >> LFSR_TAPS[0]) ^ (state >> LFSR_TAPS[1])) & 1
        state = ((state << 1) & mask) | feedback
        bits[clock] = feedback
    return bits


def dither_drives(loop, clocks):
    """DP1, DP0, DN1 and DN0 (0 or 1) after each of logic clocks 1 to clocks.

    The pair 2 Cd follows s[k] and the unit Cd the complement of s[k - 1], from the logic
    clock at which the loop first runs. Before it every drive is low.
    """
    bits = lfsr_sequence(loop.dither_seed, clocks)
    now, before = bits[1:], bits[:-1]
    on = (np.arange(1, clocks + 1) >= loop.dither_start).astype(np.int8)
    return np.stack([on * now, on * (1 - before), on * (1 - now), on * before], axis=1)


def dither_levels(loop, clocks):
    """Differential dither in units of Cd after each logic clock: -3, -1, 1 or 3, and 0 while off."""
    return dither_drives(loop, clocks) @ np.array([2, 1, -2, -1])


def dither_steps(loop, clocks):
    """Step of the second capacitor's differential voltage at each logic clock, in volts.

    The drives move the charge on the dither capacitors, and the second amplifier carries the
    change onto C2, so a charge step Q into the P summing node raises v2 by Q / C2.
    """
    if loop.dither_capacitance is None:
        return np.zeros(clocks)
    weights = np.array(loop.dither_capacitance) * np.array([1, 1, -1, -1]) * loop.vdd
    charge = dither_drives(loop, clocks) @ weights
    return np.diff(charge, prepend=0.0) / loop.c2


def own_dither_response(loop, count, step):
    """The model's own v2 after a unit step of the second capacitor's voltage, every step from it.

    Returns the samples and the settled value, taken at the last sample.
    """
    a, _, _ = state_matrices(loop)
    output, _ = output_matrices(loop)
    transition = _expm(a * step)
    state = np.zeros(a.shape[0])
    state[charge_index(loop)] = 1.0
    samples = np.empty(count)
    for index in range(count):
        samples[index] = output[1] @ state
        state = transition @ state
    return samples, samples[-1]


def dither_kicks(loop, clocks, steps_per_clock):
    """Output term of the dither edges at each decision and at each sub-step mark of v2.

    Each edge adds its step times the transistors' response, scaled to the model's own
    settled step, less the model's own response, so v2 follows the transistors' shape and
    ends where the model's state has taken it. Only changes of DITHER_CHANGES have a table.
    The first edge from every drive low moves both summing nodes the same way and keeps the
    model's own response. It comes long before any record.
    """
    decisions = np.zeros(clocks)
    marks = np.zeros((clocks, steps_per_clock))
    if loop.dither_capacitance is None or loop.dither_response is None:
        return decisions, marks

    # Build the correction tables, zero beyond their span
    count = len(loop.dither_response[0])
    own, settled = own_dither_response(loop, count, loop.dither_response_step)
    grid = loop.dither_response_step * np.arange(count)
    corrections = {size: settled * (1 + np.asarray(table)) - own
                   for size, table in zip(DITHER_CHANGES, loop.dither_response)}

    def correction(size, delays):
        delays = np.asarray(delays, dtype=float)
        inside = (delays > 1e-15) & (delays <= grid[-1])
        return np.where(inside, np.interp(delays, grid, corrections[size]), 0.0)

    # Add each earlier edge's term by the size of its change
    steps = dither_steps(loop, clocks)
    changes = np.abs(np.diff(dither_levels(loop, clocks), prepend=0))
    delays = (np.arange(steps_per_clock) + 1) * CLOCK_S / steps_per_clock - LOGIC_CLOCK_S
    for lag in range(int(grid[-1] // CLOCK_S) + 2):
        for size in DITHER_CHANGES:
            earlier = np.zeros(clocks)
            earlier[lag:] = np.where(changes == size, steps, 0.0)[:max(clocks - lag, 0)]
            decisions += earlier * correction(size, lag * CLOCK_S - LOGIC_CLOCK_S)
            marks += earlier[:, None] * correction(size, lag * CLOCK_S + delays)[None, :]
    return decisions, marks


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
    if min(abs(time - LOGIC_CLOCK_S) for time in times) > 1e-15:
        times.add(LOGIC_CLOCK_S)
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
    if given, is added to VDDH. The comparator decides sign(v2 + offset - threshold dither +
    hysteresis times the held decision) on each clock edge and each leg follows at its own
    delay, open for its dead time, when its body diodes carry the line current. Half a clock
    after each edge the logic clock steps the second capacitor's voltage by the dither cell's
    charge step, and v2 carries the transistors' response to that edge. Noise is held over each
    sub-step. Returns times, line voltage, v1, v2 and the decisions.
    """
    _check_timing(loop)
    a, b, (_, _, current_index, line_index) = state_matrices(loop)
    output, feedthrough = output_matrices(loop)
    sub = CLOCK_S / steps_per_clock
    ron = {("p", 1): loop.ron_p_high, ("p", 0): loop.ron_p_low,
           ("n", 1): loop.ron_n_high, ("n", 0): loop.ron_n_low}

    def bridge_ohms(modes):
        return sum(ron[(leg, mode)] for leg, mode in zip("pn", modes) if mode is not None)

    def outputs(state, drive, ohms):
        """v1 and v2, with the bridge input less its switches' drop."""
        seen = drive.copy()
        seen[1] -= ohms * state[current_index]
        return output @ state + feedthrough @ seen

    # Discretize each interval of the four clock types
    cache = {}

    def system(span, modes):
        ohms = bridge_ohms(modes)
        key = (round(span * 1e15), ohms)
        if key not in cache:
            a_bridge = a.copy()
            a_bridge[:, current_index] -= ohms * b[:, 1]
            cache[key] = discretize(a_bridge, b, span)
        return cache[key]

    # Flag the interval that starts at the logic clock in each plan
    plans = {}
    for old in (1.0, -1.0):
        for new in (1.0, -1.0):
            schedule = _schedule(loop, old, new, steps_per_clock)
            starts = np.cumsum([0.0] + [span for span, _, _ in schedule[:-1]])
            logic = int(np.argmin(np.abs(starts - LOGIC_CLOCK_S)))
            plans[(old, new)] = [(system(span, modes), span, modes, mark, index == logic)
                                 for index, (span, modes, mark) in enumerate(schedule)]

    # Dither steps of each logic clock, clock k + 1 falling inside loop clock k
    # The transistors' kick at each edge is charge that rests on the summing node and output
    # capacitances while ota2 catches up. It leaves C2 and the resonator as they were, so it
    # is added to v2 where the comparator and the records see it, and kept out of the state.
    steps = dither_steps(loop, clocks)
    charge = charge_index(loop)
    kick_decisions, kick_marks = dither_kicks(loop, clocks, steps_per_clock)

    # Noise held over each sub-step, as a two-sided white density
    generator = np.random.default_rng(seed)
    noise_scale = np.array([loop.int1_noise_density, loop.int2_noise_density]) / np.sqrt(2 * sub)

    state = np.zeros(a.shape[0])
    last = (np.zeros(3), 0.0)
    level = 1.0
    count = clocks * steps_per_clock
    times = (np.arange(count) + 1) * sub
    line = np.empty(count)
    v1 = np.empty(count)
    v2 = np.empty(count)
    decisions = np.empty(clocks)
    for clock in range(clocks):
        start = clock * CLOCK_S
        threshold = loop.threshold_dither * (2 * generator.random() - 1)
        sensed = outputs(state, *last)[1] + kick_decisions[clock] + loop.comparator_offset
        new_level = 1.0 if sensed > threshold - loop.hysteresis * level else -1.0
        decisions[clock] = new_level
        noise = noise_scale[:, None] * generator.standard_normal((2, steps_per_clock))
        moment = start
        step = 0
        for (transition, gain), span, modes, mark, logic in plans[(level, new_level)]:
            if logic:
                state[charge] += steps[clock]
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
            last = (drive, bridge_ohms(modes))
            moment += span
            if mark is not None:
                position = clock * steps_per_clock + mark
                line[position] = state[line_index]
                v1[position], v2[position] = outputs(state, *last)
                v2[position] += kick_marks[clock, mark]
                step = min(mark + 1, steps_per_clock - 1)
        level = new_level
    return times, line, v1, v2, decisions


@dataclass(frozen=True)
class Offsets:
    """Input-referred offsets of the blocks, in volts, and the FORCE leg mismatch in seconds.

    An amplifier's offset is the summing-node voltage at which its output is balanced, so in
    reset its follower output reads minus the offset. The comparator decides on v2 plus its
    offset. rfb1_mismatch is (Rfb1 of the P side - that of the N side) over their mean, and
    force_mismatch is the P leg's high time less the N leg's in FORCE.
    """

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
    # The P summing node takes its Rfb1 current from OUTN, so a longer P side brings less of the
    # common-mode current and pulls the differential current down.
    mismatch_current = -(bridge_common_mode - summing_common_mode) * offsets.rfb1_mismatch / loop.rfb1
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


@dataclass(frozen=True)
class Search:
    """How the logic runs each search step, and what the circuit adds at the releases.

    The second integrator may be released int2_hold_clocks after the first, with the decision
    still integrate_clocks after the first release. C1 during the search is c1_share of the
    loop's own, except in the magnitude steps of full_bits, which integrate on the whole C1.
    round_share is the round unit in LSB. release holds the steps of v1 and v2 at their
    releases, in volts, and currents the currents that the search alone adds into the two
    summing nodes, in amperes.
    """

    integrate_clocks: float = 32
    int2_hold_clocks: float = 0
    c1_share: float = 1.0
    full_bits: tuple = ()
    round_share: float = 0.5
    release: tuple = (0.0, 0.0)
    currents: tuple = (0.0, 0.0)


def search_trajectory(loop, offsets, trim_current, search=Search(), summing_common_mode=1.15):
    """v1 and v2 at each half clock of one search step, from the first release to the decision.

    The step starts from reset (capacitors shorted, outputs one offset below zero) and
    integrates in FORCE, where the legs' pulse-width mismatch leaves a mean bridge voltage.
    While the second integrator is held, its output stays at its reset value. The logic
    releases on one clock edge and the comparator decides on an edge of the other sense, so
    the integration and the hold are whole numbers of half clocks.
    """
    count, hold = 2 * search.integrate_clocks, 2 * search.int2_hold_clocks
    if count != int(count) or hold != int(hold):
        raise ValueError("integration and hold must be whole numbers of half clocks")
    if not 0 <= hold < count:
        raise ValueError("the second integrator must be released before the decision")
    search_loop = replace(loop, c1=loop.c1 * search.c1_share)
    forced_bridge = loop.vddh * offsets.force_mismatch / CLOCK_S
    a, c, bridge = _offset_system(search_loop, offsets, trim_current, loop.vddh / 2, summing_common_mode)
    extra = np.array(search.currents) / np.array([search_loop.c1, loop.c2])
    drive = (c + bridge * forced_bridge + extra)[:, None]
    running = discretize(a, drive, CLOCK_S / 2)
    held_a, held_drive = a.copy(), drive.copy()
    held_a[1] = 0.0
    held_drive[1] = 0.0
    held = discretize(held_a, held_drive, CLOCK_S / 2)

    # Release the first integrator, then the second after its hold
    state = np.array([-offsets.ota1 + search.release[0], -offsets.ota2])
    if hold == 0:
        state[1] += search.release[1]
    states = [state]
    for step in range(1, int(count) + 1):
        transition, gain = held if step <= hold else running
        state = transition @ state + gain[:, 0]
        if step == hold:
            state[1] += search.release[1]
        states.append(state)
    return np.array(states)


def _search_sensed(loop, offsets, trim_current, search, summing_common_mode):
    """The comparator's input at the end of one search step: v2 plus the comparator offset."""
    return search_trajectory(loop, offsets, trim_current, search, summing_common_mode)[-1, 1] + offsets.comparator


def calibration_search(loop, offsets, lsb_current, search=Search(), bits=5, summing_common_mode=1.15):
    """The logic's search in FORCE with the input shorted: sign, then magnitude bits from the MSB.

    The sign step runs with no trim at all. Each magnitude step runs with the DAC short of the
    trial code by the round unit. A positive comparator output sets the sign bit, which steers
    the trim current negative. Returns the signed code.
    """
    sign, code = search_bits(loop, offsets, lsb_current, search, bits, summing_common_mode)
    return -code if sign else code


def search_bits(loop, offsets, lsb_current, search=Search(), bits=5, summing_common_mode=1.15):
    """The search's SIGN bit and magnitude, which keep the sign of a zero code."""
    def decide(trim_current, step=search):
        return _search_sensed(loop, offsets, trim_current, step, summing_common_mode) > 0

    sign = decide(0.0)
    polarity = -1.0 if sign else 1.0
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        step = replace(search, c1_share=1.0) if bit in search.full_bits else search
        if decide(polarity * (trial - search.round_share) * lsb_current, step) == sign:
            code = trial
    return int(sign), code


def trimmed_offset(loop, offsets, lsb_current, search=Search(), summing_common_mode=1.15):
    """Closed-loop input-referred offset once the searched code is applied without the round shift."""
    code = calibration_search(loop, offsets, lsb_current, search=search, summing_common_mode=summing_common_mode)
    return code, closed_loop_offset(loop, offsets, code * lsb_current, summing_common_mode=summing_common_mode)


def refined_offset(loop, offsets, lsb_current, search=Search(), summing_common_mode=1.15, resolution=0.0):
    """Closed-loop offset after the search and a comparison with one neighbouring code.

    The sign of the closed-loop offset at the searched code picks the neighbour, and the code
    whose closed-loop offset is smaller in magnitude is kept. A resolution other than zero
    counts the neighbour as better only when it wins by more than that.
    """
    code, offset = trimmed_offset(loop, offsets, lsb_current, search, summing_common_mode)
    neighbour = code - int(np.sign(offset))
    if neighbour == code or abs(neighbour) > 31:
        return code, offset
    other = closed_loop_offset(loop, offsets, neighbour * lsb_current, summing_common_mode=summing_common_mode)
    if abs(other) + resolution < abs(offset):
        return neighbour, other
    return code, offset


def search_residual(loop, offsets, search=Search(), summing_common_mode=1.15):
    """Closed-loop offset left by a trim current that exactly nulls the search's comparator input.

    This is the search error of the given offsets before rounding, the residual of the plan's
    offset budget for each term taken alone.
    """
    def sensed(trim_current):
        return _search_sensed(loop, offsets, trim_current, search, summing_common_mode)

    probe = 1e-7
    slope = (sensed(probe) - sensed(-probe)) / (2 * probe)
    null = -sensed(0.0) / slope
    return closed_loop_offset(loop, offsets, null, summing_common_mode=summing_common_mode)


# RC tuning

RING_PARAMETERS = {
    "RING_RESET_CLOCKS": "reset_clocks",
    "RING_KICK_CLOCKS": "kick_clocks",
    "RING_KICK_LSB": "kick_lsb",
    "RING_HOLD_CLOCKS": "hold_clocks",
    "RING_MIN_CLOCKS": "min_clocks",
    "RING_MAX_CLOCKS": "max_clocks",
    "RING_GIVE_UP_CLOCKS": "give_up_clocks",
    "RING_TYPICAL_CLOCKS": "typical_clocks",
}


@dataclass(frozen=True)
class Ring:
    """The calibration logic's ring measurement, in logic clocks and trim LSB."""

    reset_clocks: int
    kick_clocks: int
    kick_lsb: int
    hold_clocks: int
    min_clocks: int
    max_clocks: int
    give_up_clocks: int
    typical_clocks: int

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
                raise ValueError(f"ring parameter {field.name} must be a positive integer, not {value!r}")
        if not self.min_clocks <= self.max_clocks < self.give_up_clocks:
            raise ValueError("the ring's count window must lie below its give-up")


def read_ring_parameters(path):
    """The Ring of the calibration logic, from its `parameter int NAME = value` lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the ring parameters: {error}") from None
    values = {}
    for name, attribute in RING_PARAMETERS.items():
        found = re.findall(rf"(?m)^\s*parameter\s+int\s+{name}\s*=\s*([^,\n]*?)\s*,?\s*(?://.*)?$", text)
        if len(found) != 1:
            raise ValueError(f"{path}: parameter {name} is {'missing' if not found else 'given twice'}")
        if not re.fullmatch(r"\d+", found[0]):
            raise ValueError(f"{path}: parameter {name} has no decimal value ({found[0]!r})")
        values[attribute] = int(found[0])
    return Ring(**values)


def _comp_levels(samples):
    """COMP samples as booleans, from 0 and 1, -1 and 1, or booleans."""
    levels = np.asarray(samples)
    if levels.ndim != 1 or len(levels) == 0:
        raise ValueError("the COMP samples must be a non-empty sequence")
    if levels.dtype == bool:
        return levels
    if not np.issubdtype(levels.dtype, np.number) or not np.all(np.isfinite(levels)):
        raise ValueError("the COMP samples must be finite numbers")
    seen = set(np.unique(levels).tolist())
    if not (seen <= {0, 1} or seen <= {-1, 1}):
        raise ValueError(f"the COMP samples hold levels other than 0 and 1 or -1 and 1: {sorted(seen)}")
    return levels > 0


def count_ring(comp_samples, ring):
    """The logic's count of one ring period, and whether the measurement failed.

    Sample 0 is the first logic clock after the kick and sets the reference level. A change
    counts once COMP has held the other level for hold_clocks samples, at the first of them.
    The count runs from the first change to the next change in the same direction. It fails
    with no count when that change is not accepted within give_up_clocks samples, and with
    its count when the count lies outside the window. A record that ends before either the
    count or the give-up raises ValueError.
    """
    levels = _comp_levels(comp_samples)
    accepted = levels[0]
    changes = []
    start, run = 0, 0
    for index in range(1, min(len(levels), ring.give_up_clocks)):
        if levels[index] == accepted:
            run = 0
            continue
        if run == 0:
            start = index
        run += 1
        if run == ring.hold_clocks:
            changes.append(start)
            accepted = levels[index]
            run = 0
            if len(changes) == 3:
                break
    if len(changes) < 3:
        if len(levels) < ring.give_up_clocks:
            raise ValueError(f"the COMP record ends after {len(levels)} samples, before the count or the give-up")
        return None, True
    count = changes[2] - changes[0]
    return count, not ring.min_clocks <= count <= ring.max_clocks


def tune_thresholds(ring):
    """Count thresholds of codes 1 to 7: 30 P / (23 + 2k) rounded half up, with P the typical count.

    Code k brings a count into the typical period when count (11.5 + k) / 15 lies below P,
    which places each threshold halfway between two codes' scale factors.
    """
    return [(60 * ring.typical_clocks + divisor) // (2 * divisor)
            for divisor in (23 + 2 * k for k in range(1, len(TUNE_CODES)))]


def pick_tune_code(count, ring):
    """The tuning code of a count: how many thresholds lie above it."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"the ring count must be an integer, not {count!r}")
    return sum(count < threshold for threshold in tune_thresholds(ring))


def _amplified(loop):
    """The loop with finite amplifiers, so that offsets have states to act on."""
    if loop.ideal_amplifiers:
        return replace(loop, ota1_gain=1e6, ota2_gain=1e6)
    return loop


def ring_response(loop, offsets, ring, lsb_current, sign, code, summing_common_mode=1.15):
    """COMP as the logic samples it in the ring, and v2 at each of those decisions.

    The loop runs in FORCE with the input shorted at tuning code 3 and the dither off. Only
    the legs' pulse-width mismatch reaches the bridge mean, and the trim DAC, the kick and
    the Rfb1 mismatch enter as currents into the first summing node. Each amplifier drives
    its output until its summing node sits at its offset. From reset (capacitors shorted) the
    DAC holds the searched code moved kick_lsb against its sign for kick_clocks logic clocks,
    then the searched code. Sample n is taken at logic clock kick_clocks + n and holds the
    comparator's decision half a clock before it.
    """
    loop = _amplified(loop.at_code(TUNE_RESET_CODE))
    a, b, (v1, v2, _, _) = state_matrices(loop)
    output, feedthrough = output_matrices(loop)
    rin = loop.rin + DAC_SOURCE_OHMS

    # Constant drives of the two phases, with the offsets on the amplifier states
    mismatch_current = -(loop.vddh / 2 - summing_common_mode) * offsets.rfb1_mismatch / loop.rfb1
    bridge = loop.vddh * offsets.force_mismatch / CLOCK_S
    balance = np.zeros(a.shape[0])
    balance[v1] = -2 * np.pi * loop.ota1_ugf * offsets.ota1
    balance[v2] = -2 * np.pi * loop.ota2_ugf * offsets.ota2
    kicked = code + (ring.kick_lsb if sign else -ring.kick_lsb)
    inputs = {phase: np.array([(value * lsb_current + mismatch_current) * rin, bridge, 0.0])
              for phase, value in (("kick", kicked), ("ring", code))}
    steps = {phase: discretize(a, (b @ u + balance)[:, None], CLOCK_S / 2) for phase, u in inputs.items()}

    # Reset: capacitors shorted, every other state settled
    held = [index for index in range(a.shape[0]) if index not in (0, charge_index(loop))]
    state = np.zeros(a.shape[0])
    drive = b @ inputs["ring"] + balance
    state[held] = -np.linalg.solve(a[np.ix_(held, held)], drive[held])

    # Release, kick and ring, with a decision half a clock before each logic clock
    level = 1.0
    comp, sensed_v2 = [], []
    for half in range(2 * (ring.kick_clocks + ring.give_up_clocks) - 2):
        phase = "kick" if half < 2 * ring.kick_clocks else "ring"
        transition, gain = steps[phase]
        state = transition @ state + gain[:, 0]
        if half % 2 == 0:
            value = output[1] @ state + feedthrough[1] @ inputs[phase]
            sensed = value + offsets.comparator
            level = 1.0 if sensed > -loop.hysteresis * level else -1.0
            if half >= 2 * ring.kick_clocks - 2:
                comp.append(level > 0)
                sensed_v2.append(value)
    return np.array(comp, dtype=np.int8), np.array(sensed_v2)


@dataclass(frozen=True)
class Calibration:
    """The outcome of CAL: the signed offset code, the ring count, the tuning code and TUNE_FAIL."""

    offset_code: int
    ring_count: int | None
    tune_code: int
    tune_fail: bool


def calibrate(loop, offsets, lsb_current, ring, search=Search(), previous_code=TUNE_RESET_CODE,
              summing_common_mode=1.15):
    """The offset search at code 3, then the ring; a failed ring keeps previous_code."""
    loop = loop.at_code(TUNE_RESET_CODE)
    sign, magnitude = search_bits(loop, offsets, lsb_current, search, summing_common_mode=summing_common_mode)
    code = -magnitude if sign else magnitude
    comp, _ = ring_response(loop, offsets, ring, lsb_current, sign, code, summing_common_mode)
    count, failed = count_ring(comp, ring)
    tune = previous_code if failed else pick_tune_code(count, ring)
    return Calibration(code, count, tune, failed)
