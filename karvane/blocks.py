"""Karvane block parameters"""

import argparse
import json
import os
import re
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from karvane import measure
from karvane.measure import MeasurementError, _record, crossings
from karvane.post import RecordError, read_record

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"
CLOCK_S = 1 / measure.LOOP_CLOCK_HZ
PARALLEL = 2
DITHER_DRIVES = ("dp1", "dp0", "dn1", "dn0")

# Network drive
# Each resistor is read from a step of 20 mV either side of its operating point, so the
# voltage coefficient of the poly resistors cancels to first order.
STEP_V = 0.02
AC_HZ = 100e3
TRIM_CODES = 31

# Switching path stimulus
CLOCK_START_S = 20e-9
DECISION_V = 0.1
PATH_WARMUP = [1, 0] * 3
PATH_REPEATS = 10
PATH_MEASURED = 4
FORCE_CLOCKS = 24
FORCE_MEASURED = 16

# Band for the OTA output resistance, above the dominant pole and below the unity-gain frequency
RO_BAND_HZ = (5e6, 30e6)

# Comparator ramps
# The corner run resolves the hysteresis to 0.5 mV about the symmetric circuit's zero
# threshold. A mismatch sample needs a wider span and 1 mV steps are enough for its offset.
RAMP_SPAN_V = 0.02
RAMP_CLOCKS = 80
SAMPLE_SPAN_V = 0.04
SAMPLE_CLOCKS = 80
RAMP_HOLD = 4

SPICEINIT = "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset num_threads=1\n"
ERROR_PATTERN = re.compile(
    r"(?im)^.*(\berror\b|aborted|timestep too small|singular matrix|unknown subckt|no such vector|"
    r"could not find|cannot find|not found).*$")
VALUE_PATTERN = re.compile(r"(?m)^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

NETWORK_KEYS = [f"{name}_{side}" for name in ("rin", "rfb1", "c1", "r2", "rfb2", "c2", "rres") for side in "pn"]

# Stages of the switching path, in signal order, with the supply each swings to
PATH_STAGES = (("comp", "vdd"), ("lega", "vdd"), ("ngp", "vddh"), ("pgp", "vddh"), ("gnp", "vddh"),
               ("gpp", "vddh"), ("outp", "vddh"))

KEYS = NETWORK_KEYS + [
    "trim_lsb_a", "trim_round_a",
    "ota1_gain", "ota1_ugf_hz", "ota1_pole_hz", "ota1_loaded_ugf_hz", "ota1_ro",
    "ota2_gain", "ota2_ugf_hz", "ota2_pole_hz", "ota2_loaded_ugf_hz", "ota2_ro",
    "delay_p_rise", "delay_p_fall", "delay_n_rise", "delay_n_fall",
    "dead_p_rise", "dead_p_fall", "dead_n_rise", "dead_n_fall",
    "ron_p_high", "ron_p_low", "ron_n_high", "ron_n_low",
    "comparator_hysteresis",
    "int1_noise_density", "int2_noise_density", "int1_resistor_noise_share",
    "dither_dp1", "dither_dp0", "dither_dn1", "dither_dn0",
    "dither_settled_unit", "dither_settled_spread", "dither_asymmetry", "dither_superposition_error",
    "dither_response_grid_s", "dither_peak_2", "dither_peak_4", "dither_peak_6",
    "dither_peak_time_2", "dither_peak_time_4", "dither_peak_time_6",
]
KEYS += [f"stage_{name}_{edge}" for name, _ in PATH_STAGES for edge in ("rise", "fall")]
TABLE_KEYS = ["dither_response_2", "dither_response_4", "dither_response_6"]
SEED_KEYS = ["ota1_offset", "ota2_offset", "comparator_offset", "rfb1_mismatch", "force_mismatch"]


class DeckError(RuntimeError):
    """A deck that failed to run or to print what it must."""


# Waveform measurements
def _trace(time, value, least=2):
    return _record(time, value, least=least, uniform=False)


def edge_delays(reference, edges, longest):
    """Delay of each edge from the latest reference edge before it."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.ndim != 1 or edges.ndim != 1 or len(reference) == 0 or len(edges) == 0:
        raise MeasurementError("reference and edges must be non-empty vectors")
    if np.any(np.diff(reference) <= 0):
        raise MeasurementError("reference edges must increase")
    position = np.searchsorted(reference, edges) - 1
    if np.any(position < 0):
        raise MeasurementError("an edge comes before the first reference edge")
    delay = edges - reference[position]
    if np.any(delay > longest):
        raise MeasurementError(f"an edge lies more than {longest:.3g} s after its reference edge")
    return delay


def dead_times(time, off_drive, on_drive, longest, start=None, stop=None):
    """Gap from one switch turning off to the other turning on, negative for an overlap.

    A drive is the gate overdrive beyond the switch's threshold, positive while it conducts.
    Each turn-on between start and stop is paired with the nearest turn-off.
    """
    off = crossings(time, off_drive, 0.0, rising=False)
    on = crossings(time, on_drive, 0.0, rising=True)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    on = on[(on >= start) & (on < stop)]
    if len(on) == 0 or len(off) == 0:
        raise MeasurementError("no switch turns on or off in the window")
    nearest = off[np.argmin(np.abs(on[:, None] - off[None, :]), axis=1)]
    gap = on - nearest
    if np.any(np.abs(gap) > longest):
        raise MeasurementError(f"a turn-on has no turn-off within {longest:.3g} s")
    return gap


def pulse_widths(time, value, level, start=None, stop=None):
    """Widths of the high pulses that begin and end between start and stop."""
    time, value = _trace(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later) and later[0] < stop:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError("no whole pulse lies in the window")
    return np.array(widths)


def sample(time, value, moments):
    """Values of a trace at given moments, which must lie inside it."""
    time, value = _trace(time, value)
    moments = np.asarray(moments, dtype=float)
    if np.any(moments < time[0]) or np.any(moments > time[-1]):
        raise MeasurementError("a sampling moment lies outside the trace")
    return np.interp(moments, time, value)


def switching_level(levels, decisions):
    """Input level at which a ramped comparator changes its decision.

    The level is taken midway between the last sample before the change and the first one
    after it, so the resolution is half a ramp step.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or len(levels) < 2:
        raise MeasurementError("levels and decisions must be vectors of equal length")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    step = np.diff(levels)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasurementError("levels must ramp in one direction")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    changes = np.nonzero(np.diff(decisions.astype(int)))[0]
    if len(changes) != 1:
        raise MeasurementError(f"the decision changes {len(changes)} times in the ramp, not once")
    return float((levels[changes[0]] + levels[changes[0] + 1]) / 2)


# Small-signal measurements
def incremental_resistance(step, current_up, current_down):
    """Resistance from the currents at a terminal stepped by +step and -step."""
    difference = current_up - current_down
    if not (np.isfinite(step) and np.isfinite(difference)) or step <= 0 or difference <= 0:
        raise MeasurementError("the current must rise with the voltage step")
    return float(2 * step / difference)


def capacitance(current_imaginary, frequency):
    """Capacitance from the imaginary current that a unit AC voltage drives through it."""
    if not (np.isfinite(current_imaginary) and np.isfinite(frequency)) or current_imaginary <= 0 or frequency <= 0:
        raise MeasurementError("the capacitive current must be positive at a positive frequency")
    return float(current_imaginary / (2 * np.pi * frequency))


def on_resistance(current, drop):
    """Chord resistance of a switch from its currents and voltage drops, least squares."""
    current = np.asarray(current, dtype=float)
    drop = np.asarray(drop, dtype=float)
    if current.ndim != 1 or current.shape != drop.shape or len(current) == 0:
        raise MeasurementError("current and drop must be vectors of equal length")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(drop))):
        raise MeasurementError("current or drop is not finite")
    if np.any(current <= 0) or np.any(drop <= 0):
        raise MeasurementError("current and drop must both be positive")
    return float(np.sum(drop * current) / np.sum(current**2))


def falling_crossing(frequency, magnitude, level):
    """Frequency at which a magnitude first falls through a level, interpolated log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if magnitude[0] <= level:
        raise MeasurementError("the magnitude starts at or below the level")
    below = np.nonzero(magnitude <= level)[0]
    if len(below) == 0:
        raise MeasurementError("the magnitude never falls to the level")
    index = below[0]
    share = np.log(magnitude[index - 1] / level) / np.log(magnitude[index - 1] / magnitude[index])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def amplifier_response(frequency, gain):
    """DC gain, dominant pole and unity-gain frequency of an open-loop response."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise MeasurementError("frequency and gain must be vectors of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasurementError("frequency or gain is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increase")
    magnitude = np.abs(gain)
    dc_gain = float(magnitude[0])
    if np.real(gain[0]) <= 0:
        raise MeasurementError("the gain is inverting at the lowest frequency")
    pole = falling_crossing(frequency, magnitude, dc_gain / np.sqrt(2))
    if pole < 10 * frequency[0]:
        raise MeasurementError("the lowest frequency is not a decade below the pole")
    return dc_gain, pole, falling_crossing(frequency, magnitude, 1.0)


def output_resistance(frequency, own, loaded, capacitance, conductance, band=RO_BAND_HZ):
    """Output resistance from an amplifier's own gain and its gain into a known load.

    A source of gain A behind a resistance Ro into a load admittance Y gives A / (1 + Ro Y),
    so Ro = (A / A_loaded - 1) / Y. Returns the median of its real part over the band, where
    the amplifier still has gain and the load is mostly the capacitor.
    """
    frequency = np.asarray(frequency, dtype=float)
    own = np.asarray(own, dtype=complex)
    loaded = np.asarray(loaded, dtype=complex)
    if frequency.ndim != 1 or own.shape != frequency.shape or loaded.shape != frequency.shape:
        raise MeasurementError("frequency and both gains must be vectors of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(own)) and np.all(np.isfinite(loaded))):
        raise MeasurementError("frequency or a gain is not finite")
    if not (capacitance > 0 and conductance >= 0):
        raise MeasurementError("the load needs a positive capacitance")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three frequencies fall in the band")
    admittance = conductance + 2j * np.pi * frequency[inside] * capacitance
    resistance = np.real((own[inside] / loaded[inside] - 1) / admittance)
    value = float(np.median(resistance))
    if value <= 0:
        raise MeasurementError("the loaded gain is not below the amplifier's own gain")
    return value


def band_rms(frequency, density, band=measure.BAND_HZ):
    """Root mean square of a spectral density over a band: the square root of its power per hertz."""
    frequency, density = _trace(frequency, density)
    low, high = band
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError("the band reaches outside the spectrum")
    if np.any(density < 0):
        raise MeasurementError("a density is negative")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(grid, frequency, density**2)
    return float(np.sqrt(np.trapezoid(power, grid) / (high - low)))


def noise_totals(record):
    """Noise density columns of each device, without the columns of its parts.

    ngspice names a device's total onoise.NAME or onoise_NAME, and its parts the same with
    .PART or _PART added.
    """
    names = [name for name in record if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    return [name for name in names
            if not any(name.startswith((other + ".", other + "_")) for other in names if other != name)]


def resistor_noise_share(record, band=measure.BAND_HZ):
    """Share of the output noise power in a band that comes from the poly resistors."""
    frequency = record["frequency"]
    totals = noise_totals(record)
    resistors = [name for name in totals if name.endswith((".rbody", ".rhead"))]
    if not resistors:
        raise MeasurementError("the record holds no poly resistor noise")
    summed = np.sqrt(sum(record[name] ** 2 for name in totals))
    total = band_rms(frequency, record["onoise_spectrum"], band)
    if abs(band_rms(frequency, summed, band) / total - 1) > 0.01:
        raise MeasurementError("the device contributions do not add up to the output noise")
    part = band_rms(frequency, np.sqrt(sum(record[name] ** 2 for name in resistors)), band)
    return (part / total) ** 2


# Headers and decks
def seeded_header(text, seed):
    """A header with mismatch on and the given seed, as sign-off writes for a sample."""
    switched, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise DeckError("the header sets MC_MM_SWITCH not exactly once")
    seeded, count = re.subn(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{int(seed)}", switched)
    if count == 0:
        seeded = f".option seed={int(seed)}\n" + switched
    return seeded


def without_includes(path):
    """A netlist's text without its includes, whose leaves the cell netlist holds."""
    return "".join(line + "\n" for line in Path(path).read_text().splitlines()
                   if not line.lower().startswith(".include"))


def hierarchy():
    """The integrator netlists without their includes."""
    return "".join(without_includes(ROOT / "circuits" / f"{name}.sp") for name in ("integrator1", "integrator2"))


def compose(template, **fields):
    text = (DECKS / f"{template}.sp").read_text()
    try:
        return string.Template(text).substitute(fields)
    except (KeyError, ValueError) as error:
        raise DeckError(f"deck {template} has a field that is not filled: {error}") from None


def pwl(points):
    return "".join(f"\n+ {moment:.6e} {level:.6e}" for moment, level in points) + "\n+ "


def decision_points(decisions, common, swing):
    """PWL corners of one comparator input, changing in the low phase before each clock edge."""
    points = [(0.0, common + swing * (decisions[0] - 0.5))]
    for index in range(1, len(decisions)):
        if decisions[index] != decisions[index - 1]:
            edge = CLOCK_START_S + index * CLOCK_S - 0.4 * CLOCK_S
            points += [(edge, common + swing * (decisions[index - 1] - 0.5)),
                       (edge + 1e-9, common + swing * (decisions[index] - 0.5))]
    return points


def clock_edge(index):
    return CLOCK_START_S + index * CLOCK_S


def run_deck(folder, name, text):
    """Run one deck in batch mode and return the scalars that it printed and its CPU time."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    print(f"blocks: {name} started", flush=True)
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    report = log.read_text(errors="replace")
    if process.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {process.returncode}, see {log}")
    problem = ERROR_PATTERN.search(report)
    if problem:
        raise DeckError(f"{name}: {problem.group(0).strip()}")
    print(f"blocks: {name} finished, {cpu:.1f} CPU s", flush=True)
    return {key: float(value) for key, value in VALUE_PATTERN.findall(report)}, cpu


def printed(values, name, deck):
    if name not in values or not np.isfinite(values[name]):
        raise DeckError(f"{deck} did not print {name}")
    return values[name]


class Columns(dict):
    """Columns of a record by name, failing with the file's name when one is missing."""

    source = ""

    def __missing__(self, name):
        raise DeckError(f"{self.source} has no column {name}")


def record(folder, name):
    try:
        columns = Columns(read_record(folder / name))
    except RecordError as error:
        raise DeckError(str(error)) from None
    columns.source = name
    return columns


# Deck texts
def network_steps(point, vdd):
    """Control lines that step each terminal either side of its operating point."""
    terminals = {
        "rin_p": ("Vin1p", "input1", "vsum1p"), "rin_n": ("Vin1n", "input1", "vsum1n"),
        "rfb1_p": ("Vfb1p", "feedback", "vsum1p"), "rfb1_n": ("Vfb1n", "feedback", "vsum1n"),
        "r2_p": ("Vin2p", "output1", "vsum2p"), "r2_n": ("Vin2n", "output1", "vsum2n"),
        "rfb2_p": ("Vfb2p", "feedback", "vsum2p"), "rfb2_n": ("Vfb2n", "feedback", "vsum2n"),
    }
    lines = []
    for key, (source, level, probe) in terminals.items():
        for direction, sign in (("up", 1), ("down", -1)):
            lines += [f"alter {source} dc = {point[level] + sign * STEP_V:.9g}", "op",
                      f"let {key}_{direction} = i({probe})", f"print {key}_{direction}"]
        lines.append(f"alter {source} dc = {point[level]:.9g}")

    # Resonator, the second outputs moved in antiphase
    output = point["output2"]
    for direction, sign in (("up", 1), ("down", -1)):
        lines += [f"alter Vout2n dc = {output + sign * STEP_V:.9g}", f"alter Vout2p dc = {output - sign * STEP_V:.9g}",
                  "op", f"let rres_p_{direction} = i(vres2p)", f"let rres_n_{direction} = -i(vres2n)",
                  f"print rres_p_{direction}", f"print rres_n_{direction}"]
    lines += [f"alter Vout2n dc = {output:.9g}", f"alter Vout2p dc = {output:.9g}"]

    # Trim range with SIGN high, which sinks the current from the P summing node
    lines += ["op", "let trim_zero = i(vsum1p)", "let trim_zero_n = i(vsum1n)", "print trim_zero", "print trim_zero_n",
              f"alter Vtrim dc = {vdd:.9g}", "op", "let trim_full = i(vsum1p)", "print trim_full",
              "alter Vtrim dc = 0"]

    # Round unit alone, which SIGN high steers to the N summing node
    lines += [f"alter Vround dc = {vdd:.9g}", "op", "let trim_round_p = i(vsum1p)", "let trim_round_n = i(vsum1n)",
              "print trim_round_p", "print trim_round_n", "alter Vround dc = 0"]

    # Capacitances from the antiphase output drive
    lines += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              "let c1_p_current = imag(i(vsum1p))", "let c1_n_current = -imag(i(vsum1n))",
              "let c2_p_current = imag(i(vsum2p))", "let c2_n_current = -imag(i(vsum2n))",
              "print c1_p_current", "print c1_n_current", "print c2_p_current", "print c2_n_current"]
    return "\n".join(lines)


def dither_deck(header, netlist, summing):
    """One copy of the dither cell for each drive, which alone carries a unit AC voltage.

    The summing nodes are held at the second integrator's operating point, so each copy's
    summing node current gives the capacitance from its drive into its own side.
    """
    lines = ["* Karvane dither capacitances", "", f".include {header}", f".include {netlist}", "",
             "Vvdd vdd 0 {vdd}"]
    for drive in DITHER_DRIVES:
        pins = [f"{drive}_drive" if other == drive else "0" for other in DITHER_DRIVES]
        lines += ["", f"* Drive {drive.upper()}",
                  f"V{drive} {drive}_drive 0 dc 0 ac 1",
                  f"V{drive}_sump {drive}_sump 0 {summing:.9g}",
                  f"V{drive}_sumn {drive}_sumn 0 {summing:.9g}",
                  f"X{drive} {' '.join(pins)} {drive}_sump {drive}_sumn vdd 0 dither"]
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for drive in DITHER_DRIVES:
        own, other = ("sump", "sumn") if drive.startswith("dp") else ("sumn", "sump")
        lines += [f"let {drive}_current = imag(i(v{drive}_{own}))", f"print {drive}_current",
                  f"let {drive}_crossed = imag(i(v{drive}_{other}))", f"print {drive}_crossed"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def dither_figures(values, deck):
    """Capacitance from each dither drive into its summing node, none into the other side."""
    figures = {}
    for drive in DITHER_DRIVES:
        value = capacitance(printed(values, f"{drive}_current", deck), AC_HZ)
        crossed = printed(values, f"{drive}_crossed", deck) / (2 * np.pi * AC_HZ)
        if abs(crossed) > 0.01 * value:
            raise MeasurementError(f"drive {drive.upper()} reaches the other summing node")
        figures[f"dither_{drive}"] = value
    return figures


# Dither response
# Each level change of the logic's sequence leaves from one level only: +2 from -3, +4 from
# -1, +6 from -3, and each negative change from the mirrored level. The sequence below holds
# every change once, each level long enough for the output to settle.
RESPONSE_LEVELS = (-3, -1, 3, 1, -3, 3, -3)
RESPONSE_HOLD_S = 200e-9
RESPONSE_RISE_S = 100e-12
RESPONSE_SPAN_S = 60e-9
RESPONSE_GRID_S = 0.1e-9
RESPONSE_FINAL_S = (100e-9, 190e-9)
RESPONSE_SETTLED = 0.005
RESPONSE_SIZES = (2, 4, 6)


def level_drives(level):
    """DP1, DP0, DN1 and DN0 (0 or 1) for a differential dither level of -3, -1, 1 or 3."""
    if level not in (-3, -1, 1, 3):
        raise ValueError(f"{level} is not a dither level")
    pair, unit = int(level > 0), int(level in (-1, 3))
    return pair, unit, 1 - pair, 1 - unit


def response_edges():
    """Moments of the drive edges of the response deck, at their midpoints."""
    return [(index + 1) * RESPONSE_HOLD_S + RESPONSE_RISE_S / 2 for index in range(len(RESPONSE_LEVELS) - 1)]


def dither_response_deck(header, netlist, point, vdd, vddh):
    """The second integrator with the dither cell and the comparator's load, stepped through every level change.

    The first integrator's outputs, the resonator's far ends and the bridge are held at the
    operating point, so the second integrator's output moves with the dither alone.
    """
    # Step each drive at the level changes
    drives = np.array([level_drives(level) for level in RESPONSE_LEVELS])
    sources = []
    for column, drive in enumerate(DITHER_DRIVES):
        points = [(0.0, vdd * drives[0, column])]
        for index, edge in enumerate(response_edges(), start=1):
            start = edge - RESPONSE_RISE_S / 2
            points += [(start, vdd * drives[index - 1, column]), (start + RESPONSE_RISE_S, vdd * drives[index, column])]
        sources.append(f"V{drive} {drive} 0 PWL({pwl(points)})")
    stop = len(RESPONSE_LEVELS) * RESPONSE_HOLD_S
    lines = [
        "* Karvane dither response", "", f".include {header}", f".include {netlist}",
        without_includes(ROOT / "circuits" / "integrator2.sp"),
        "* Supplies and bias", "Vvdd vddsrc 0 {vdd}", "Rvdd vddsrc vdd 0.2", "Ibias vdd ibias 10u",
        "Ven en 0 {vdd}", "Xbias ibias en ib_ota1 ib_cmfb1 ib_ota2 ib_cmfb2 ib_trim vdd 0 bias", "",
        "* First integrator and resonator ends at the operating point, bridge at its mean level",
        f"Vout1p out1p 0 {point['output1']:.9g}", f"Vout1n out1n 0 {point['output1']:.9g}",
        f"Vsum1p sum1p 0 {point['sum1']:.9g}", f"Vsum1n sum1n 0 {point['sum1']:.9g}",
        f"Vbridge bridge 0 {vddh / 2:.9g}", "Rbridgep bridge outp 5", "Rbridgen bridge outn 5", "",
        "* Second integrator, dither cell and the comparator in precharge",
        "* No DC paths. With mismatch off the outputs balance by symmetry, and a 1 uS path as in",
        "* the operating point deck would pull each settled step back by about 1 % in 50 ns.",
        "Xint2 out1p out1n outn outp sum2p sum2n out2p out2n sum1p sum1n 0 0 vdd vdd ib_ota2 ib_cmfb2 vdd 0 integrator2",
        "Xdither dp1 dp0 dn1 dn0 sum2p sum2n vdd 0 dither",
        "Xcomp out2p out2n 0 q qb vdd 0 comparator",
        "Cwire_out2p out2p 0 30f", "Cwire_out2n out2n 0 30f", "",
        "* Drives with the logic buffers' edges", *sources, "",
        ".save v(out2p) v(out2n)",
        f".tran 50p {stop:.6e} 0 50p",
        ".control", "set num_threads=1", "run", "let response = v(out2p) - v(out2n)",
        "set wr_singlescale", "set wr_vecnames", "wrdata dither_response.txt response", ".endc", "", ".end", "",
    ]
    return "\n".join(lines)


def settled_level(time, value, start, stop, step):
    """Mean of a trace over a window, which must stay within a small share of a step."""
    values = sample(time, value, np.linspace(start, stop, 41))
    if np.ptp(values) > RESPONSE_SETTLED * abs(step):
        raise MeasurementError(f"the output moves by {1e3 * np.ptp(values):.3g} mV between "
                               f"{1e9 * start:.0f} and {1e9 * stop:.0f} ns")
    return float(np.mean(values))


def dither_response_figures(folder, record_name):
    """Settled step per unit of level change, and the response after a change of each size.

    A response is the output's deviation from its settled step, per volt of that step, from
    the drive edge's midpoint, and each size's table is the mean of its two signs. A change
    of 2 moves the units and one of 4 the pairs, so the changes of 6, which move both, show
    how far the two add.
    """
    data = record(folder, record_name)
    time, response = data["time"], data["response"]
    grid = RESPONSE_GRID_S * np.arange(round(RESPONSE_SPAN_S / RESPONSE_GRID_S) + 1)

    # Read each change's settled step and response, judging the settling against its rough size
    units, curves = {}, {}
    for index, edge in enumerate(response_edges()):
        change = RESPONSE_LEVELS[index + 1] - RESPONSE_LEVELS[index]
        rough = sample(time, response, [edge + RESPONSE_FINAL_S[1]])[0] - sample(time, response, [edge - 1e-9])[0]
        before = settled_level(time, response, edge - 20e-9, edge - 1e-9, rough)
        final = settled_level(time, response, edge + RESPONSE_FINAL_S[0], edge + RESPONSE_FINAL_S[1], rough)
        if (final - before) * change <= 0:
            raise MeasurementError(f"a change of {change:+d} units moves the output the other way")
        units[change] = (final - before) / change
        curves[change] = (sample(time, response, edge + grid) - final) / (final - before)

    # Average the two signs of each size, and compare the signs and the two kinds of capacitor
    tables = {size: (curves[size] + curves[-size]) / 2 for size in RESPONSE_SIZES}
    asymmetry = max(np.max(np.abs(curves[size] - curves[-size])) / np.max(np.abs(tables[size]))
                    for size in RESPONSE_SIZES)
    added = (4 * tables[4] + 2 * tables[2]) / 6
    superposition = np.max(np.abs(tables[6] - added)) / np.max(np.abs(tables[6]))
    steps = np.array(list(units.values()))
    figures = {
        "dither_settled_unit": float(np.mean(steps)),
        "dither_settled_spread": float(np.ptp(steps) / np.mean(steps)),
        "dither_asymmetry": float(asymmetry),
        "dither_superposition_error": float(superposition),
        "dither_response_grid_s": RESPONSE_GRID_S,
    }
    for size, table in tables.items():
        figures[f"dither_peak_{size}"] = float(table[np.argmax(np.abs(table))])
        figures[f"dither_peak_time_{size}"] = float(grid[np.argmax(np.abs(table))])
    return figures, {f"dither_response_{size}": table for size, table in tables.items()}


AMPLIFIER_AC = """ac dec 20 1 1G
let gain1 = (v(o1p) - v(o1n)) / (v(a1p) - v(a1n))
let gain2 = (v(o2p) - v(o2n)) / (v(a2p) - v(a2n))
let own1 = (v(u1p) - v(u1n)) / (v(b1p) - v(b1n))
let own2 = (v(u2p) - v(u2n)) / (v(b2p) - v(b2n))
let re_gain1 = real(gain1)
let im_gain1 = imag(gain1)
let re_gain2 = real(gain2)
let im_gain2 = imag(gain2)
let re_own1 = real(own1)
let im_own1 = imag(own1)
let re_own2 = real(own2)
let im_own2 = imag(own2)
set wr_singlescale
set wr_vecnames
wrdata amplifiers_ac.txt re_gain1 im_gain1 re_gain2 im_gain2 re_own1 im_own1 re_own2 im_own2"""


def path_schedule():
    """Decisions of the path deck and its two measured windows.

    The first half holds leg P high two clocks in three, so about 10 mA flows from OUTP to
    OUTN, and the second half reverses it. Each window holds the last repeats of a half.
    """
    half = 3 * PATH_REPEATS
    decisions = PATH_WARMUP + [1, 1, 0] * PATH_REPEATS + [0, 0, 1] * PATH_REPEATS
    windows = []
    for end in (len(PATH_WARMUP) + half, len(PATH_WARMUP) + 2 * half):
        first = end - 3 * PATH_MEASURED
        windows.append((clock_edge(first) - 0.25 * CLOCK_S, clock_edge(end) - 0.25 * CLOCK_S))
    return decisions, windows


def ramp_points(common, span, clocks):
    """PWL corners of the comparator inputs: hold, ramp up, hold, ramp down, hold."""
    corners = [0, RAMP_HOLD, RAMP_HOLD + clocks, 2 * RAMP_HOLD + clocks,
               2 * RAMP_HOLD + 2 * clocks, 3 * RAMP_HOLD + 2 * clocks]
    levels = [-span, -span, span, span, -span, -span]

    # Shift the ramps by half a clock, so that no clock edge samples the symmetric
    # threshold itself and the two ramps straddle it alike
    moments = [0.0] + [clock_edge(index) - 0.5 * CLOCK_S for index in corners[1:]]
    positive = [(moment, common + level / 2) for moment, level in zip(moments, levels)]
    negative = [(moment, common - level / 2) for moment, level in zip(moments, levels)]
    ramps = [(moments[1], moments[2]), (moments[3], moments[4])]
    return positive, negative, ramps, moments[-1]


def path_deck(fields, record_name, force):
    decisions, windows = path_schedule()
    if force:
        decisions = [0] * FORCE_CLOCKS
    common = fields["output2"]
    stop = clock_edge(len(decisions)) + 0.5 * CLOCK_S
    text = compose("path", **fields, clock_start=f"{CLOCK_START_S:g}",
                   input_p=pwl(decision_points(decisions, common, DECISION_V)),
                   input_n=pwl(decision_points([1 - decision for decision in decisions], common, DECISION_V)),
                   force=f"{fields['supply']:.9g}" if force else "0", stop=f"{stop:.6e}",
                   record=record_name)
    return text, windows


def comparator_deck(fields, record_name, span, clocks):
    positive, negative, ramps, stop = ramp_points(fields["output2"], span, clocks)
    text = compose("comparator", **fields, clock_start=f"{CLOCK_START_S:g}", input_p=pwl(positive),
                   input_n=pwl(negative), stop=f"{stop + 0.5 * CLOCK_S:.6e}", record=record_name)
    return text, ramps


# Figures from the records
def network_figures(values, deck):
    figures = {}
    for key in ("rin_p", "rin_n", "rfb1_p", "rfb1_n", "r2_p", "r2_n", "rfb2_p", "rfb2_n", "rres_p", "rres_n"):
        figures[key] = incremental_resistance(STEP_V, printed(values, f"{key}_up", deck),
                                              printed(values, f"{key}_down", deck))
    for key in ("c1_p", "c1_n", "c2_p", "c2_n"):
        figures[key] = capacitance(printed(values, f"{key}_current", deck), AC_HZ)
    # Take the LSB as the mean step over the whole code range, because the bits need not be
    # exact multiples of bit 0 (a narrow unit loses current to its narrow-width threshold shift).
    lsb = (printed(values, "trim_zero", deck) - printed(values, "trim_full", deck)) / TRIM_CODES
    if lsb <= 0:
        raise MeasurementError("the trim DAC does not sink current from the P summing node")
    figures["trim_lsb_a"] = lsb
    figures["trim_round_a"] = round_unit_current(*(printed(values, name, deck) for name in
                                                   ("trim_zero", "trim_zero_n", "trim_round_p", "trim_round_n")))
    return figures


def round_unit_current(zero_p, zero_n, round_p, round_n):
    """Current of the round unit from the summing-node currents with it off and on, SIGN high.

    The unit opposes the bits, so with SIGN high it adds to the differential current of the
    P side over the N side.
    """
    current = (round_p - round_n) - (zero_p - zero_n)
    if not np.isfinite(current) or current <= 0:
        raise MeasurementError("the round unit does not act against the bits")
    return float(current)


def amplifier_figures(folder, loads):
    """Each OTA's own response and its output resistance.

    loads gives, for each OTA, the capacitance and conductance that its network hangs on
    its output in the amplifiers deck, where the far ends are held.
    """
    data = record(folder, "amplifiers_ac.txt")
    figures = {}
    for index in (1, 2):
        loaded = data[f"re_gain{index}"] + 1j * data[f"im_gain{index}"]
        own = data[f"re_own{index}"] + 1j * data[f"im_own{index}"]
        dc_gain, pole, ugf = amplifier_response(data["frequency"], own)
        capacitance, conductance = loads[index]
        figures.update({f"ota{index}_gain": dc_gain, f"ota{index}_pole_hz": pole, f"ota{index}_ugf_hz": ugf,
                        f"ota{index}_loaded_ugf_hz": amplifier_response(data["frequency"], loaded)[2],
                        f"ota{index}_ro": output_resistance(data["frequency"], own, loaded, capacitance, conductance)})
    return figures


def path_figures(folder, record_name, windows, vdd, vddh):
    """Delays and dead times of both legs, each the mean over both windows.

    A delay runs from the CLK rising edge at the comparator (CLKI at VDD/2) to the leg
    output crossing VDDH/2. A switch conducts while its gate drive exceeds the threshold
    that the model gives for it at that instant: the NMOS while its gate is above vth,
    the PMOS while its gate is below the VDDH pin by more than |vth|. The dead time of
    an edge runs from the one switch ceasing to conduct to the other starting, and is
    negative where both conduct.
    """
    data = record(folder, record_name)
    time = data["time"]
    clock = crossings(time, data["clock"], vdd / 2)
    figures = {}
    for leg in "pn":
        output = data[f"out{leg}"]
        high_drive = data["vddh"] - data[f"gp{leg}"] - np.abs(data[f"vth_p{leg}"])
        low_drive = data[f"gn{leg}"] - np.abs(data[f"vth_n{leg}"])
        for edge, rising in (("rise", True), ("fall", False)):
            off, on = (low_drive, high_drive) if rising else (high_drive, low_drive)
            delays, gaps = [], []
            for start, stop in windows:
                edges = crossings(time, output, vddh / 2, rising)
                edges = edges[(edges >= start) & (edges < stop)]
                if len(edges) < PATH_MEASURED:
                    raise MeasurementError(f"leg {leg} has {len(edges)} {edge} edges in a window")
                delays.append(edge_delays(clock, edges, CLOCK_S))
                gaps.append(dead_times(time, off, on, 0.5 * CLOCK_S, start, stop))
            figures[f"delay_{leg}_{edge}"] = float(np.mean(np.concatenate(delays)))
            figures[f"dead_{leg}_{edge}"] = float(np.mean(np.concatenate(gaps)))
    return figures


def path_stage_figures(folder, record_name, windows, vdd, vddh):
    """Delay from the CLK edge at the comparator to each stage of leg P, for each output edge.

    Each stage's moment is its first crossing of mid-supply, in either direction, within half
    a clock of the edge. On the edge that the line current commutates, the output crosses
    during the dead time, before the gate that turns the leg on.
    """
    data = record(folder, record_name)
    time = data["time"]
    clock = crossings(time, data["clock"], vdd / 2)
    levels = {"vdd": vdd / 2, "vddh": vddh / 2}
    stage_edges = {name: np.sort(np.concatenate([crossings(time, data[name], levels[supply], rising)
                                                 for rising in (True, False)]))
                   for name, supply in PATH_STAGES}
    figures = {}
    for edge, rising in (("rise", True), ("fall", False)):
        outputs = crossings(time, data["outp"], vddh / 2, rising)
        outputs = np.concatenate([outputs[(outputs >= start) & (outputs < stop)] for start, stop in windows])
        if len(outputs) < PATH_MEASURED:
            raise MeasurementError(f"leg p has {len(outputs)} {edge} edges in the windows")
        starts = clock[np.searchsorted(clock, outputs) - 1]
        for name, _ in PATH_STAGES:
            moments = stage_edges[name]
            delays = []
            for start in starts:
                inside = moments[(moments >= start) & (moments < start + 0.5 * CLOCK_S)]
                if len(inside) == 0:
                    raise MeasurementError(f"{name} does not cross mid-supply within half a clock of an output {edge}")
                delays.append(inside[0] - start)
            figures[f"stage_{name}_{edge}"] = float(np.mean(delays))
    return figures


def force_figure(folder, record_name, vddh):
    data = record(folder, record_name)
    time = data["time"]
    start = clock_edge(FORCE_CLOCKS - FORCE_MEASURED) - 0.25 * CLOCK_S
    stop = clock_edge(FORCE_CLOCKS) - 0.25 * CLOCK_S
    widths = [pulse_widths(time, data[name], vddh / 2, start, stop) for name in ("outp", "outn")]
    if min(len(width) for width in widths) < FORCE_MEASURED - 1:
        raise MeasurementError("a leg misses pulses in FORCE")
    return float(np.mean(widths[0]) - np.mean(widths[1]))


def comparator_thresholds(folder, record_name, ramps, vdd):
    data = record(folder, record_name)
    time = data["time"]
    edges = crossings(time, data["clock"], vdd / 2)
    edges = edges[edges + 0.5 * CLOCK_S < time[-1]]
    levels = sample(time, data["input"], edges)
    decisions = (sample(time, data["decision"], edges + 0.5 * CLOCK_S) > vdd / 2).astype(int)
    thresholds = []
    for start, stop in ramps:
        inside = (edges > start) & (edges < stop)
        thresholds.append(switching_level(levels[inside], decisions[inside]))
    return thresholds


def ron_figures(folder):
    forward = record(folder, "ron_forward.txt")
    reverse = record(folder, "ron_reverse.txt")
    current_forward = forward[next(iter(forward))]
    current_reverse = -reverse[next(iter(reverse))]
    return {
        "ron_p_high": on_resistance(current_forward, forward["high_drop_p"]),
        "ron_n_low": on_resistance(current_forward, forward["low_drop_n"]),
        "ron_p_low": on_resistance(current_reverse, reverse["low_drop_p"]),
        "ron_n_high": on_resistance(current_reverse, reverse["high_drop_n"]),
    }


def noise_figures(folder):
    solvers = re.findall(r"(?m)^Using (.+?) as Direct Linear Solver", (folder / "noise.log").read_text(errors="replace"))
    if not solvers or not all(solver.startswith("SPARSE") for solver in solvers):
        raise DeckError(f"the noise deck ran on {', '.join(solvers) or 'an unnamed solver'}, not on SPARSE")
    first = record(folder, "noise_int1.txt")
    second = record(folder, "noise_int2.txt")
    return {
        "int1_noise_density": band_rms(first["frequency"], first["inoise_spectrum"]),
        "int2_noise_density": band_rms(second["frequency"], second["inoise_spectrum"]),
        "int1_resistor_noise_share": resistor_noise_share(first),
    }


# Whole run
def measure(workdir, header, netlist, vdd, vddh, seeds=()):
    """Simulate the block decks at the corner of the header and return every parameter."""
    folder = Path(workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise DeckError(f"{path} does not exist")
    (folder / ".spiceinit").write_text(SPICEINIT)
    cpu = 0.0

    # Operating point of the loop filter
    values, seconds = run_deck(folder, "op", compose("op", header=header, netlist=netlist, hierarchy=hierarchy()))
    cpu += seconds
    point = {name: printed(values, name, "op")
             for name in ("input1", "feedback", "sum1", "output1", "sum2", "output2")}
    print("blocks: operating point " + ", ".join(f"{name} {value:.4f} V" for name, value in point.items()), flush=True)

    # Decks of the corner, then of each mismatch sample
    decks = {}
    headers = {None: header}
    for seed in seeds:
        headers[seed] = folder / f"header_seed{seed}.spice"
        headers[seed].write_text(seeded_header(header.read_text(), seed))
    windows = None
    ramps = {}
    for seed, seed_header in headers.items():
        suffix = "" if seed is None else f"_seed{seed}"
        fields = dict(point, header=seed_header, netlist=netlist, supply=vdd)
        decks[f"networks{suffix}"] = compose("networks", **fields, steps=network_steps(point, vdd))
        decks[f"amplifiers{suffix}"] = compose("amplifiers", **fields, analysis=AMPLIFIER_AC if seed is None else "")
        span, clocks = (RAMP_SPAN_V, RAMP_CLOCKS) if seed is None else (SAMPLE_SPAN_V, SAMPLE_CLOCKS)
        decks[f"comparator{suffix}"], ramps[seed] = comparator_deck(fields, f"comparator{suffix}.txt", span, clocks)
        if seed is None:
            decks["dither"] = dither_deck(seed_header, netlist, point["sum2"])
            decks["dither_response"] = dither_response_deck(seed_header, netlist, point, vdd, vddh)
            decks["noise"] = compose("noise", **fields, hierarchy=hierarchy())
            decks["path"], windows = path_deck(fields, "path.txt", force=False)
            decks["ron"] = compose("ron", **fields, vddh=f"{vddh:.9g}")
        else:
            decks[f"force{suffix}"], _ = path_deck(fields, f"force{suffix}.txt", force=True)

    # Start the long transients first, so that the short decks fill in beside them
    order = ("path", "comparator", "force", "noise", "amplifiers", "networks", "ron", "dither")
    queue = sorted(decks, key=lambda name: order.index(name.split("_")[0]))
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(run_deck, folder, name, decks[name]) for name in queue}
        outcomes = {}
        failures = []
        for name, future in futures.items():
            try:
                outcomes[name] = future.result()
            except DeckError as error:
                failures.append(str(error))
    if failures:
        raise DeckError("; ".join(failures))
    cpu += sum(seconds for _, seconds in outcomes.values())

    # Nominal figures
    results = network_figures(outcomes["networks"][0], "networks")
    side = {name: (results[f"{name}_p"] + results[f"{name}_n"]) / 2 for name in ("c1", "c2", "r2", "rres")}
    results.update(amplifier_figures(folder, {1: (side["c1"], 1 / side["r2"]), 2: (side["c2"], 1 / side["rres"])}))
    results.update(noise_figures(folder))
    results.update(path_figures(folder, "path.txt", windows, vdd, vddh))
    results.update(path_stage_figures(folder, "path.txt", windows, vdd, vddh))
    results.update(ron_figures(folder))
    results.update(dither_figures(outcomes["dither"][0], "dither"))
    response, tables = dither_response_figures(folder, "dither_response.txt")
    results.update(response)
    rising, falling = comparator_thresholds(folder, "comparator.txt", ramps[None], vdd)
    results["comparator_hysteresis"] = rising - falling

    # Mismatch samples
    # Signs: an OTA offset is the input voltage that, added at INP, would give the output
    # its own imbalance; a comparator offset likewise, so its threshold is minus its offset.
    for seed in seeds:
        suffix = f"_seed{seed}"
        amplifier = outcomes[f"amplifiers{suffix}"][0]
        network = network_figures(outcomes[f"networks{suffix}"][0], f"networks{suffix}")
        rising, falling = comparator_thresholds(folder, f"comparator{suffix}.txt", ramps[seed], vdd)
        results[f"ota1_offset_{seed}"] = printed(amplifier, "ota1_offset", f"amplifiers{suffix}")
        results[f"ota2_offset_{seed}"] = printed(amplifier, "ota2_offset", f"amplifiers{suffix}")
        results[f"comparator_offset_{seed}"] = -(rising + falling) / 2
        results[f"rfb1_mismatch_{seed}"] = 2 * (network["rfb1_p"] - network["rfb1_n"]) / (network["rfb1_p"] + network["rfb1_n"])
        results[f"force_mismatch_{seed}"] = force_figure(folder, f"force{suffix}.txt", vddh)

    expected = KEYS + [f"{key}_{seed}" for seed in seeds for key in SEED_KEYS]
    missing = [key for key in expected if key not in results or not np.isfinite(results[key])]
    missing += [key for key in TABLE_KEYS if key not in tables or not np.all(np.isfinite(tables[key]))]
    if missing:
        raise DeckError("missing or non-finite: " + ", ".join(missing))
    print(f"blocks: {len(decks) + 1} decks, {cpu:.1f} CPU s", flush=True)
    figures = {key: float(results[key]) for key in expected}
    figures.update({key: [float(value) for value in tables[key]] for key in TABLE_KEYS})
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Simulate the block decks and print the loop model's parameters.")
    parser.add_argument("--out", required=True, help="folder for the decks, logs and blocks.json")
    parser.add_argument("--seeds", default="", help="mismatch seeds, comma separated")
    options = parser.parse_args(arguments)
    try:
        seeds = [int(word) for word in options.seeds.split(",") if word.strip()]
        if len(set(seeds)) != len(seeds):
            raise ValueError("a seed is given twice")
        folder = Path(options.out)
        print(f"blocks: corner {os.environ.get('SIGNOFF_CORNER', '(unnamed)')}, "
              f"{os.environ.get('SIGNOFF_TEMP', '?')} C, seeds {seeds or 'none'}", flush=True)
        results = measure(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                          float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDH")), seeds)
    except (DeckError, MeasurementError, RecordError, ValueError, OSError) as error:
        print(f"blocks: failed: {error}", file=sys.stderr, flush=True)
        return 1
    (folder / "blocks.json").write_text(json.dumps(results, indent=1) + "\n")
    for key, value in results.items():
        if key in TABLE_KEYS:
            print(f"{key}: {len(value)} points, peak {max(value, key=abs):.4g}")
        else:
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
