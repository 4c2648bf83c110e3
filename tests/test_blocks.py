"""Tests of the block measurement functions"""

import numpy as np
import pytest

from karvane import blocks
from karvane.measure import MeasurementError

NS = 1e-9


def ramp_trace(corners, step=10e-12):
    """Piecewise-linear trace through (time, value) corners, on a fine grid."""
    moments, levels = zip(*corners)
    time = np.arange(moments[0], moments[-1], step)
    return time, np.interp(time, moments, levels)


# Crossings
def test_crossings_of_a_triangle():
    time, value = ramp_trace([(0, 0), (10 * NS, 1), (20 * NS, 0), (30 * NS, 1)])
    assert blocks.crossings(time, value, 0.25) == pytest.approx([2.5 * NS, 22.5 * NS], abs=1e-15)
    assert blocks.crossings(time, value, 0.25, rising=False) == pytest.approx([17.5 * NS], abs=1e-15)


def test_crossings_interpolate_between_coarse_samples():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 4.0])
    assert blocks.crossings(time, value, 1.0) == pytest.approx([1.25])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
])
def test_crossings_reject_garbled_traces(time, value):
    with pytest.raises(MeasurementError):
        blocks.crossings(time, value, 0.5)


# Delays
def test_edge_delays_from_the_latest_clock_edge():
    clock = np.array([0.0, 56.0, 112.0, 168.0]) * NS
    edges = np.array([9.0, 121.0, 177.5]) * NS
    assert blocks.edge_delays(clock, edges, 56 * NS) == pytest.approx([9 * NS, 9 * NS, 9.5 * NS])


def test_edge_delays_reject_an_edge_before_the_clock():
    with pytest.raises(MeasurementError):
        blocks.edge_delays([10 * NS, 66 * NS], [5 * NS], 56 * NS)


def test_edge_delays_reject_an_edge_without_its_clock():
    with pytest.raises(MeasurementError):
        blocks.edge_delays([0.0, 56 * NS], [130 * NS], 56 * NS)


def test_edge_delays_reject_empty_input():
    with pytest.raises(MeasurementError):
        blocks.edge_delays([0.0, 56 * NS], [], 56 * NS)


# Dead times
def switch_drives(off_at, on_at):
    """Overdrives of two switches: one turns off through zero at off_at, the other on at on_at."""
    corners_off = [(0, 1.0), (off_at - 0.5 * NS, 1.0), (off_at + 0.5 * NS, -1.0), (40 * NS, -1.0)]
    corners_on = [(0, -1.0), (on_at - 0.5 * NS, -1.0), (on_at + 0.5 * NS, 1.0), (40 * NS, 1.0)]
    time, off = ramp_trace(corners_off)
    _, on = ramp_trace(corners_on)
    return time, off, on


def test_dead_time_of_a_gap():
    time, off, on = switch_drives(10 * NS, 12.5 * NS)
    assert blocks.dead_times(time, off, on, 20 * NS) == pytest.approx([2.5 * NS], abs=1e-14)


def test_dead_time_of_an_overlap_is_negative():
    time, off, on = switch_drives(10 * NS, 9 * NS)
    assert blocks.dead_times(time, off, on, 20 * NS) == pytest.approx([-1 * NS], abs=1e-14)


def test_dead_time_with_the_switches_swapped_fails():
    time, off, on = switch_drives(10 * NS, 12.5 * NS)
    with pytest.raises(MeasurementError):
        blocks.dead_times(time, on, off, 20 * NS)


def test_dead_time_outside_the_window_fails():
    time, off, on = switch_drives(10 * NS, 12.5 * NS)
    with pytest.raises(MeasurementError):
        blocks.dead_times(time, off, on, 20 * NS, start=20 * NS, stop=30 * NS)


# Pulse widths
def test_pulse_widths_of_whole_pulses_in_the_window():
    corners = [(0, 0)]
    for start, width in ((5, 20), (60, 21), (115, 22)):
        corners += [(start * NS, 0), (start * NS + 0.1 * NS, 1), ((start + width) * NS, 1),
                    ((start + width) * NS + 0.1 * NS, 0)]
    corners.append((150 * NS, 0))
    time, value = ramp_trace(corners)
    widths = blocks.pulse_widths(time, value, 0.5, start=10 * NS, stop=150 * NS)
    assert widths == pytest.approx([21 * NS, 22 * NS], abs=1e-13)


def test_pulse_widths_fail_without_a_whole_pulse():
    time, value = ramp_trace([(0, 0), (5 * NS, 0), (5.1 * NS, 1), (30 * NS, 1)])
    with pytest.raises(MeasurementError):
        blocks.pulse_widths(time, value, 0.5)


# Comparator thresholds
def test_switching_level_of_a_rising_ramp():
    levels = np.arange(-10, 11) * 1e-3
    decisions = (levels > 2.5e-3).astype(int)
    assert blocks.switching_level(levels, decisions) == pytest.approx(2.5e-3)


def test_switching_level_of_a_falling_ramp():
    levels = np.arange(10, -11, -1) * 1e-3
    decisions = (levels > -3.5e-3).astype(int)
    assert blocks.switching_level(levels, decisions) == pytest.approx(-3.5e-3)


@pytest.mark.parametrize("decisions", [
    [0, 0, 1, 0, 1, 1],
    [0, 0, 0, 0, 0, 0],
    [0, 0, 2, 2, 2, 2],
])
def test_switching_level_needs_one_clean_change(decisions):
    with pytest.raises(MeasurementError):
        blocks.switching_level(np.arange(6) * 1e-3, decisions)


def test_switching_level_needs_a_monotonic_ramp():
    with pytest.raises(MeasurementError):
        blocks.switching_level([0.0, 2e-3, 1e-3, 3e-3], [0, 0, 1, 1])


# Small-signal figures
def test_incremental_resistance():
    assert blocks.incremental_resistance(0.02, 1e-6 + 0.02 / 19e3, 1e-6 - 0.02 / 19e3) == pytest.approx(19e3)
    with pytest.raises(MeasurementError):
        blocks.incremental_resistance(0.02, 1e-6 - 0.02 / 19e3, 1e-6 + 0.02 / 19e3)


def test_capacitance():
    assert blocks.capacitance(2 * np.pi * 100e3 * 21e-12, 100e3) == pytest.approx(21e-12)
    with pytest.raises(MeasurementError):
        blocks.capacitance(-1e-6, 100e3)


def test_on_resistance_from_currents_and_drops():
    current = np.linspace(10e-3, 20e-3, 6)
    assert blocks.on_resistance(current, 4.2 * current) == pytest.approx(4.2)
    assert blocks.on_resistance(current, 4.2 * current + 1e-3) == pytest.approx(4.2 + 1e-3 / 15.3e-3, rel=0.01)


@pytest.mark.parametrize("current, drop", [
    ([10e-3, 20e-3], [-0.05, -0.1]),
    ([10e-3, 0.0], [0.05, 0.0]),
    ([10e-3, 20e-3], [0.05]),
    ([10e-3, np.inf], [0.05, 0.1]),
])
def test_on_resistance_rejects_bad_input(current, drop):
    with pytest.raises(MeasurementError):
        blocks.on_resistance(current, drop)


def test_amplifier_response_of_a_single_pole():
    frequency = np.logspace(0, 9, 361)
    gain = 1e4 / (1 + 1j * frequency / 1e3)
    dc_gain, pole, unity = blocks.amplifier_response(frequency, gain)
    assert dc_gain == pytest.approx(1e4, rel=1e-6)
    assert pole == pytest.approx(1e3, rel=2e-3)
    assert unity == pytest.approx(1e3 * np.sqrt(1e8 - 1), rel=2e-3)


def test_amplifier_response_rejects_an_inverting_gain():
    frequency = np.logspace(0, 9, 361)
    with pytest.raises(MeasurementError):
        blocks.amplifier_response(frequency, -1e4 / (1 + 1j * frequency / 1e3))


def test_amplifier_response_needs_the_flat_part():
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(MeasurementError):
        blocks.amplifier_response(frequency, 1e4 / (1 + 1j * frequency / 1e3))


# Noise
def test_band_rms_of_a_flat_density():
    frequency = np.logspace(4, 6, 81)
    assert blocks.band_rms(frequency, np.full(81, 30e-9)) == pytest.approx(30e-9, rel=1e-12)


def test_band_rms_of_a_rising_density():
    frequency = np.logspace(4, 6, 321)
    low, high = 25e3, 138e3
    expected = 1e-12 * np.sqrt((high**3 - low**3) / (3 * (high - low)))
    assert blocks.band_rms(frequency, 1e-12 * frequency, (low, high)) == pytest.approx(expected, rel=1e-4)


def test_band_rms_rejects_a_band_outside_the_spectrum():
    frequency = np.logspace(4.5, 6, 61)
    with pytest.raises(MeasurementError):
        blocks.band_rms(frequency, np.full(61, 1e-9))


def test_band_rms_rejects_a_negative_density():
    frequency = np.logspace(4, 6, 81)
    density = np.full(81, 1e-9)
    density[40] = -1e-9
    with pytest.raises(MeasurementError):
        blocks.band_rms(frequency, density)


def noise_record(resistor=3e-9, transistor=4e-9):
    frequency = np.logspace(4, 6, 81)
    flat = np.ones_like(frequency)
    return {
        "frequency": frequency,
        "inoise_spectrum": flat,
        "onoise_r.xint1.xrinp.rbody": resistor * flat,
        "onoise_r.xint1.xrinp.rbody.thermal": resistor * flat,
        "onoise_r.xint1.xrinp.rbody.1overf": 0 * flat,
        "onoise.m.xint1.xota.xminp.msky130_fd_pr__nfet_01v8": transistor * flat,
        "onoise.m.xint1.xota.xminp.msky130_fd_pr__nfet_01v8.id": transistor * flat,
        "onoise_rdac": 0 * flat,
        "onoise_rdac_thermal": 0 * flat,
        "onoise_spectrum": np.hypot(resistor, transistor) * flat,
    }


def test_noise_totals_leave_out_the_parts():
    assert sorted(blocks.noise_totals(noise_record())) == [
        "onoise.m.xint1.xota.xminp.msky130_fd_pr__nfet_01v8", "onoise_r.xint1.xrinp.rbody", "onoise_rdac"]


def test_resistor_noise_share():
    assert blocks.resistor_noise_share(noise_record(3e-9, 4e-9)) == pytest.approx(9 / 25)
    assert blocks.resistor_noise_share(noise_record(4e-9, 3e-9)) == pytest.approx(16 / 25)


def test_resistor_noise_share_needs_consistent_parts():
    record = noise_record()
    record["onoise_spectrum"] = 2 * record["onoise_spectrum"]
    with pytest.raises(MeasurementError):
        blocks.resistor_noise_share(record)


def test_resistor_noise_share_needs_resistors():
    record = noise_record()
    for name in [name for name in record if ".rbody" in name]:
        del record[name]
    record["onoise_spectrum"] = 4e-9 * np.ones(81)
    with pytest.raises(MeasurementError):
        blocks.resistor_noise_share(record)


# Sampled headers
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 reltol=1e-3 klu\n.temp 27\n"


def test_seeded_header_switches_mismatch_on_with_the_seed():
    text = blocks.seeded_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7 reltol=1e-3 klu" in text


def test_seeded_header_adds_a_missing_seed():
    text = blocks.seeded_header(HEADER.replace("seed=1 ", ""), 3)
    assert text.startswith(".option seed=3\n")


def test_seeded_header_needs_the_mismatch_switch():
    with pytest.raises(blocks.DeckError):
        blocks.seeded_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 3)


# Output resistance
def _single_pole(frequency):
    return 2e4 / (1 + 1j * frequency / 3e3)


def test_output_resistance_of_a_source_into_a_capacitor_and_resistor():
    frequency = np.logspace(0, 9, 181)
    own = _single_pole(frequency)
    admittance = 1 / 25e3 + 2j * np.pi * frequency * 20e-12
    loaded = own / (1 + 600.0 * admittance)
    assert blocks.output_resistance(frequency, own, loaded, 20e-12, 1 / 25e3) == pytest.approx(600.0, rel=1e-6)
    # the same gains read against half the capacitance give twice the resistance
    assert blocks.output_resistance(frequency, own, loaded, 10e-12, 0.0) == pytest.approx(1200.0, rel=0.02)


def test_output_resistance_rejects_swapped_gains():
    frequency = np.logspace(0, 9, 181)
    own = _single_pole(frequency)
    loaded = own / (1 + 600.0 * 2j * np.pi * frequency * 20e-12)
    with pytest.raises(MeasurementError):
        blocks.output_resistance(frequency, loaded, own, 20e-12, 0.0)


@pytest.mark.parametrize("change", ["nan", "short", "band", "capacitance"])
def test_output_resistance_rejects_bad_input(change):
    frequency = np.logspace(0, 9, 181)
    own = _single_pole(frequency)
    loaded = own / (1 + 600.0 * 2j * np.pi * frequency * 20e-12)
    capacitance = 20e-12
    if change == "nan":
        loaded[90] = np.nan
    elif change == "short":
        loaded = loaded[:-1]
    elif change == "band":
        frequency = np.logspace(0, 6, 181)
    else:
        capacitance = 0.0
    with pytest.raises(MeasurementError):
        blocks.output_resistance(frequency, own, loaded, capacitance, 0.0)


def test_round_unit_current_acts_against_the_bits():
    # With SIGN high the bits sink from the P summing node and the round unit from the N node
    assert blocks.round_unit_current(1.0e-6, 2.0e-6, 1.0e-6, 1.977e-6) == pytest.approx(23e-9, rel=1e-6)
    assert blocks.round_unit_current(1.0e-6, 2.0e-6, 1.046e-6, 2.0e-6) == pytest.approx(46e-9, rel=1e-6)
    with pytest.raises(MeasurementError):
        blocks.round_unit_current(1.0e-6, 2.0e-6, 1.0e-6, 2.023e-6)
    with pytest.raises(MeasurementError):
        blocks.round_unit_current(1.0e-6, 2.0e-6, np.nan, 2.0e-6)


# Switching path stages
STAGE_DELAYS_NS = {"comp": (0.5, 0.7), "lega": (7.0, 7.5), "ngp": (7.8, 8.0), "pgp": (7.9, 8.1),
                   "gnp": (8.5, 7.2), "gpp": (9.5, 8.8), "outp": (9.2, 8.3)}


def stage_record(path, delays):
    """Path record whose nodes follow the deck's decisions at known delays after the clock crosses VDD/2."""
    decisions, windows = blocks.path_schedule()
    time = np.arange(0, blocks.clock_edge(len(decisions)) + 0.5 * blocks.CLOCK_S, 50e-12)
    columns = {"time": time}
    phase = (time - blocks.CLOCK_START_S) % blocks.CLOCK_S
    columns["clock"] = np.interp(phase, [0, 1 * NS, 28 * NS, 29 * NS, blocks.CLOCK_S], [0, 1.8, 1.8, 0, 0])
    for name, (rise, fall) in delays.items():
        corners, level = [(0.0, 0.0)], 0
        for index, decision in enumerate(decisions):
            if decision != level:
                moment = blocks.clock_edge(index) + (0.5 + (rise if decision else fall)) * NS
                corners += [(moment - 50e-12, level), (moment + 50e-12, decision)]
                level = decision
        corners.append((time[-1] + 1e-9, level))
        moments, levels = zip(*corners)
        supply = 3.3 if blocks.PATH_STAGES[[stage for stage, _ in blocks.PATH_STAGES].index(name)][1] == "vddh" else 1.8
        columns[name] = supply * np.interp(time, moments, levels)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return windows


def test_path_stages_at_known_delays(tmp_path):
    windows = stage_record(tmp_path / "path.txt", STAGE_DELAYS_NS)
    figures = blocks.path_stage_figures(tmp_path, "path.txt", windows, 1.8, 3.3)
    for name, (rise, fall) in STAGE_DELAYS_NS.items():
        assert figures[f"stage_{name}_rise"] == pytest.approx(rise * NS, abs=20e-12)
        assert figures[f"stage_{name}_fall"] == pytest.approx(fall * NS, abs=20e-12)


def test_path_stage_that_never_switches_fails(tmp_path):
    delays = dict(STAGE_DELAYS_NS, lega=(40.0, 40.0))
    windows = stage_record(tmp_path / "path.txt", delays)
    with pytest.raises(MeasurementError):
        blocks.path_stage_figures(tmp_path, "path.txt", windows, 1.8, 3.3)


def test_path_stages_without_a_node_fail(tmp_path):
    delays = dict(STAGE_DELAYS_NS)
    del delays["gpp"]
    windows = stage_record(tmp_path / "path.txt", delays)
    with pytest.raises(blocks.DeckError):
        blocks.path_stage_figures(tmp_path, "path.txt", windows, 1.8, 3.3)
