"""Figures of the Karvane benches, from the records that their decks write."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from karvane import measure

CLOCK_S = 1 / measure.LOOP_CLOCK_HZ
LINE_OHMS = 100.0
RESISTOR_GAIN = 2.0
TRIM_LSB_MV = 1.0

# Calibration bench timing, in clocks from the SHORT and DONE edges
UNTRIMMED_LEAD_CLOCKS = 257
TRIMMED_GAP_CLOCKS = 26
RESET_WINDOW_CLOCKS = (16, 40)
SETTLE_CLOCKS = 40
STEP_CLOCKS = 34
SEARCH_STEPS = ("sign", "bit4", "bit3", "bit2", "bit1", "bit0")
DECISION_LEAD_S = 3e-9

# Calibration bench length, long enough for the trimmed window after the slowest ring
CALIBRATION_CLOCKS = 1240

# Calibrated benches: CAL rises after 46 clocks, and the DAC holds zero until this clock
CALIBRATED_START_CLOCKS = 800
SQNDR_SETTLE_CLOCKS = 150
SQNDR_RECORD_CLOCKS = 2048
RIPPLE_SETTLE_CLOCKS = 120
RIPPLE_RECORD_CLOCKS = 4096

# Ring measurement, sampled where the logic reads COMP
RTL = Path(__file__).resolve().parent.parent / "logic" / "karvane_cal.sv"
COMP_SAMPLE_LEAD_CLOCKS = 0.125


class RecordError(RuntimeError):
    """A record that is missing or cannot be read."""


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(place)


def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise RecordError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(record, name):
    if name not in record:
        raise RecordError(f"record has no column {name}")
    return record[name]


def window(time, start, length):
    """Indices of a whole number of samples starting at start and lasting length seconds."""
    step = time[1] - time[0]
    first = int(np.searchsorted(time, start - step / 2))
    count = int(round(length / step))
    if first + count > len(time):
        raise RecordError(f"record ends before {start + length:.4g} s")
    return slice(first, first + count)


def report(name, value):
    if not np.isfinite(value):
        raise RecordError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def calibrated_record(record, vdd, settle_clocks, record_clocks):
    """Time and line over the record of a bench that calibrates before its stimulus."""
    time, line = column(record, "time"), column(record, "line")
    start = CALIBRATED_START_CLOCKS * CLOCK_S
    if time[0] > start or time[-1] < start:
        raise RecordError("record does not cover the start of the stimulus")
    if np.interp(start, time, column(record, "done")) < vdd / 2:
        raise RecordError(f"DONE was not high on clock {CALIBRATED_START_CLOCKS}, when the stimulus started")
    span = window(time, start + settle_clocks * CLOCK_S, record_clocks * CLOCK_S)
    return time[span], line[span]


def sqndr_window(record, vdd):
    return calibrated_record(record, vdd, SQNDR_SETTLE_CLOCKS, SQNDR_RECORD_CLOCKS)


def sqndr():
    record = read_record(folder() / "sqndr_nodes.txt")
    vdd = supply()
    time, line = sqndr_window(record, vdd)
    frequency = 4 / (SQNDR_RECORD_CLOCKS * CLOCK_S)
    report("sqndr_db", measure.sqndr_db(time, line, frequency))
    for name, value in tuning_figures(record, vdd).items():
        report(name, value)


def tone():
    line = read_record(folder() / "tone_line.txt")
    supply = read_record(folder() / "tone_supply.txt")
    time, voltage = column(line, "time"), column(line, "line")
    supply_time = column(supply, "time")
    span = window(time, time[np.searchsorted(time, supply_time[0])], 2 / 100e3)
    amplitude = measure.fundamental(time[span], voltage[span], 100e3)
    start = time[span][0]
    stop = start + 2 / 100e3
    watts = [measure.time_mean(supply_time, column(supply, name), start, stop) for name in ("pvdd", "pvddh")]
    report("gain_error_db", measure.gain_error_db(amplitude, 0.5, RESISTOR_GAIN))
    report("efficiency_pct", measure.efficiency_pct(amplitude, LINE_OHMS, watts))
    report("vdd_power_mw", 1000 * watts[0])
    report("vddh_power_mw", 1000 * watts[1])
    report("line_amplitude_v", amplitude)


def fullscale():
    record = read_record(folder() / "fullscale_nodes.txt")
    outputs = [column(record, name) for name in ("out1p", "out1n", "out2p", "out2n")]
    supply = column(record, "supply")
    report("headroom_mv", measure.headroom_mv(0.0, float(supply.min()), *outputs))
    report("int1_swing_pp_v", float(np.ptp(outputs[0] - outputs[1])))
    report("int2_swing_pp_v", float(np.ptp(outputs[2] - outputs[3])))


def ripple():
    record = read_record(folder() / "ripple_nodes.txt")
    vdd = supply()
    time, line = calibrated_record(record, vdd, RIPPLE_SETTLE_CLOCKS, RIPPLE_RECORD_CLOCKS)
    ripple_volts = 0.05
    report("rejection_db", 20 * np.log10(ripple_volts / measure.fundamental(time, line, 138e3)))
    report("floor_db", 20 * np.log10(ripple_volts / measure.neighbour_floor(time, line, 138e3)))
    for name, value in tuning_figures(record, vdd).items():
        report(name, value)


def level_at(record, name, moment, vdd):
    return int(np.interp(moment, column(record, "time"), column(record, name)) > vdd / 2)


def tuning_figures(record, vdd):
    """The tuning code and TUNE_FAIL that the logic set, and the ring count read again from COMP.

    The logic clocks on the falling loop clock edge and reads the comparator's decision of the
    rising edge before it, so COMP is sampled an eighth of a clock ahead of each falling edge.
    The kick begins where RESET falls for the last time before DONE, and the ring's samples
    start on the logic clock after the DAC returns from it. They end on the clock that ends the
    ring, which FORCE follows by the logic's delay, so the clock edge found on a coarse time
    grid can come out after FORCE's own edge.
    """
    from karvane.model import count_ring, read_ring_parameters

    ring = read_ring_parameters(RTL)
    time = column(record, "time")
    done = rising_edge(time, column(record, "done"), vdd / 2)
    resets = measure.crossings(time, column(record, "reset"), vdd / 2, rising=False)
    resets = resets[resets < done - CLOCK_S / 2]
    if len(resets) == 0:
        raise RecordError("RESET never fell before DONE, so the ring cannot be found")
    kick = resets[-1]
    forces = measure.crossings(time, column(record, "force"), vdd / 2, rising=False)
    forces = forces[(forces > kick) & (forces < done)]
    if len(forces) == 0:
        raise RecordError("FORCE never fell between the kick and DONE")
    clocks = measure.crossings(time, column(record, "clk"), vdd / 2, rising=False)
    clocks = clocks[(clocks > kick + (ring.kick_clocks + 0.5) * CLOCK_S) & (clocks < forces[0] + CLOCK_S / 4)]
    samples = [level_at(record, "comp", moment - COMP_SAMPLE_LEAD_CLOCKS * CLOCK_S, vdd) for moment in clocks]
    try:
        count, failed = count_ring(samples, ring)
    except ValueError as error:
        raise RecordError(f"ring count: {error}") from None

    end = time[-1]
    code = sum(level_at(record, f"tune{bit}", end, vdd) << bit for bit in range(3))
    glitches = sum(1 for index in range(1, len(samples) - 1)
                   if samples[index - 1] == samples[index + 1] != samples[index])
    figures = {"tune_code": code, "tune_fail": level_at(record, "tune_fail", end, vdd),
               "ring_count_failed": int(failed), "ring_glitches": glitches}
    if count is not None:
        figures["ring_count_clocks"] = count
    return figures


def rising_edge(time, value, threshold, after=0.0):
    """First time after a given time at which value rises through threshold."""
    above = value > threshold
    crossings = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if len(crossings) == 0:
        raise RecordError("an expected logic edge never came")
    return float(time[crossings[0] + 1])


def calibration():
    record = read_record(folder() / "calibration_nodes.txt")
    vdd = supply()
    for name, value in calibration_figures(record, vdd).items():
        report(name, value)
    for name, value in tuning_figures(record, vdd).items():
        report(name, value)


def calibration_figures(record, vdd):
    """Figures of one calibration run, by name, from its record."""
    time = column(record, "time")
    bridge = column(record, "outp") - column(record, "outn")
    line = column(record, "linep") - column(record, "linen")
    int1 = column(record, "out1p") - column(record, "out1n")
    int2 = column(record, "out2p") - column(record, "out2n")
    short = rising_edge(time, column(record, "short"), vdd / 2)
    done = rising_edge(time, column(record, "done"), vdd / 2, after=short)

    # Untrimmed closed loop, ending one clock before SHORT
    untrimmed = measure.triangular_mean(time, bridge, short - UNTRIMMED_LEAD_CLOCKS * CLOCK_S) / RESISTOR_GAIN
    # FORCE over the search steps
    # The settle reset still carries the decay of the line current that closed-loop operation
    # left, which moves the bridge mean by up to 1 mV through the switches, so the mean is
    # taken from the end of the settle to the last decision.
    decisions = short + decision_offsets()
    forced = measure.time_mean(time, bridge, short + SETTLE_CLOCKS * CLOCK_S, decisions[-1]) / RESISTOR_GAIN
    # Each OTA as a follower in the settle reset, so its output reads its own offset
    settled = short + RESET_WINDOW_CLOCKS[0] * CLOCK_S, short + RESET_WINDOW_CLOCKS[1] * CLOCK_S
    ota1_offset = measure.time_mean(time, int1, *settled)
    ota2_offset = measure.time_mean(time, int2, *settled)
    # Trimmed closed loop, once the line has settled from the finish reset
    trimmed = measure.triangular_mean(time, bridge, done + TRIMMED_GAP_CLOCKS * CLOCK_S) / RESISTOR_GAIN
    line_dc = measure.triangular_mean(time, line, done + TRIMMED_GAP_CLOCKS * CLOCK_S)
    int2_decided = measure.values_at(time, int2, decisions)

    code = sum(int(column(record, f"trim{bit}")[-1] > vdd / 2) << bit for bit in range(5))
    sign = -1 if column(record, "sign")[-1] > vdd / 2 else 1
    figures = {
        "offset_untrimmed_mv": 1000 * abs(untrimmed),
        "offset_untrimmed_signed_mv": 1000 * untrimmed,
        "force_error_mv": 1000 * forced,
        "ota1_reset_offset_mv": 1000 * ota1_offset,
        "ota2_reset_offset_mv": 1000 * ota2_offset,
    }
    figures.update({f"int2_at_{step}_mv": 1000 * value for step, value in zip(SEARCH_STEPS, int2_decided)})
    figures.update({
        "offset_mv": 1000 * abs(trimmed),
        "offset_signed_mv": 1000 * trimmed,
        "line_dc_mv": 1000 * abs(line_dc),
        "trim_code": sign * code,
        "code_error_lsb": measure.code_error_lsb(sign * code, 1000 * untrimmed, TRIM_LSB_MV),
    })
    return figures


def decision_offsets():
    """Moments of the six comparator decisions of a search, in seconds after SHORT rises.

    The logic registers SHORT on a falling loop clock edge, and the comparator decides each
    step on the rising edge half a clock before the logic reads COMP. Each moment lies a few
    nanoseconds before that edge, ahead of the comparator's kickback.
    """
    first = SETTLE_CLOCKS + STEP_CLOCKS - 0.5
    return (first + STEP_CLOCKS * np.arange(len(SEARCH_STEPS))) * CLOCK_S - DECISION_LEAD_S


def probe_margin(name):
    """Phase margin of the loop gain from one probe record's Tian parts."""
    record = read_record(folder() / name)
    frequency = column(record, "frequency")
    parts = [column(record, f"re_{part}") + 1j * column(record, f"im_{part}") for part in ("vx", "vy", "iy")]
    return measure.phase_margin_deg(frequency, measure.loop_gain(*parts))


def loop():
    for mode in ("dm", "cm"):
        report(f"pm_{mode}_deg", probe_margin(f"probe_{mode}.txt"))


def loop_codes():
    """Phase margins at every tuning code, and the worst of them under the names the limits use."""
    margins = {}
    for mode in ("dm", "cm"):
        for code in range(8):
            margins[mode, code] = probe_margin(f"probe_{mode}_code{code}.txt")

    # Report only once every code has been read
    for mode in ("dm", "cm"):
        report(f"pm_{mode}_deg", min(margins[mode, code] for code in range(8)))
        for code in range(8):
            report(f"pm_{mode}_deg_code{code}", margins[mode, code])


def cost():
    text = (folder() / "run.log").read_text(errors="replace") if (folder() / "run.log").is_file() else ""
    seconds = re.findall(r"(?m)^Transient analysis time = ([0-9.eE+-]+)", text)
    points = re.findall(r"(?m)^Transient timepoints = ([0-9]+)", text)
    if not seconds or not points:
        raise RecordError("run.log has no transient analysis time")
    report("cpu_s_per_clock", float(seconds[-1]) / 50)
    report("timepoints_per_clock", float(points[-1]) / 50)


BENCHES = {"sqndr": sqndr, "tone": tone, "fullscale": fullscale, "ripple": ripple,
           "calibration": calibration, "loop": loop, "loop_codes": loop_codes, "cost": cost}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m karvane.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    print(f"post: {arguments[0]} figures from {folder()}")
    try:
        BENCHES[arguments[0]]()
    except (RecordError, measure.MeasurementError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
