"""Tests of the measurement code against signals with known answers."""

import numpy as np
import pytest

from karvane import measure

CLOCK = measure.LOOP_CLOCK_HZ


def uniform(count, step=1 / (4 * CLOCK)):
    return np.arange(count) * step


# Sine fit
def test_sine_fit_recovers_amplitude_phase_offset():
    time = uniform(8192)
    frequency = 4 / (len(time) * (time[1] - time[0]))
    value = 0.7 * np.cos(2 * np.pi * frequency * time + 0.3) + 0.05
    amplitude, phase, offset, residual = measure.sine_fit(time, value, frequency)
    assert amplitude == pytest.approx(0.7, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(0.05, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-9


def test_sine_fit_phase_sign():
    time = uniform(4096)
    frequency = 2 / (len(time) * (time[1] - time[0]))
    _, lead, _, _ = measure.sine_fit(time, np.cos(2 * np.pi * frequency * time + 0.5), frequency)
    _, lag, _, _ = measure.sine_fit(time, np.cos(2 * np.pi * frequency * time - 0.5), frequency)
    assert lead == pytest.approx(0.5) and lag == pytest.approx(-0.5)


# SQNDR
def sqndr_record(spur_amplitude, spur_hz, noise_sigma=0.0, count=2048 * 4):
    time = uniform(count)
    frequency = 4 / (count * (time[1] - time[0]))
    rng = np.random.default_rng(7)
    value = np.sin(2 * np.pi * frequency * time) + spur_amplitude * np.sin(2 * np.pi * spur_hz * time + 1.0)
    return time, value + noise_sigma * rng.standard_normal(count), frequency


def test_sqndr_of_one_in_band_spur():
    time, value, frequency = sqndr_record(1e-3, 2 * 34.5e3)
    assert measure.sqndr_db(time, value, frequency) == pytest.approx(60.0, abs=0.05)


def test_sqndr_ignores_out_of_band_spur():
    # Hann leakage of a -20 dBc spur 58 bins out lies near -86 dBc in the band
    time, value, frequency = sqndr_record(0.1, 2e6)
    assert measure.sqndr_db(time, value, frequency) > 80
    time, value, frequency = sqndr_record(0.1, 100e3)
    assert measure.sqndr_db(time, value, frequency) == pytest.approx(20.0, abs=0.5)


def test_sqndr_of_white_noise():
    sigma = 1e-3
    time, value, frequency = sqndr_record(0.0, 1e6, noise_sigma=sigma)
    nyquist = 1 / (2 * (time[1] - time[0]))
    expected = 10 * np.log10(0.5 / (sigma**2 * (138e3 - 25e3) / nyquist))
    assert measure.sqndr_db(time, value, frequency) == pytest.approx(expected, abs=1.0)


def test_sqndr_rejects_incoherent_tone():
    time, value, frequency = sqndr_record(1e-3, 60e3)
    with pytest.raises(measure.MeasurementError):
        measure.sqndr_db(time, value, frequency * 1.1)


# Fundamental and gain
def test_fundamental_amplitude():
    time = uniform(4 * 354)
    frequency = 2 / (len(time) * (time[1] - time[0]))
    value = 0.8 * np.sin(2 * np.pi * frequency * time) + 0.3 * np.sin(2 * np.pi * 3 * frequency * time) + 0.2
    assert measure.fundamental(time, value, frequency) == pytest.approx(0.8, rel=1e-9)


def test_gain_error_sign():
    assert measure.gain_error_db(0.9, 0.5) == pytest.approx(20 * np.log10(0.9))
    assert measure.gain_error_db(1.1, 0.5) > 0 > measure.gain_error_db(0.9, 0.5)
    assert measure.gain_error_db(2.0, 0.5) == pytest.approx(6.0206, abs=1e-3)


# Efficiency
def test_efficiency_of_known_powers():
    assert measure.efficiency_pct(1.0, 100.0, [0.004, 0.006]) == pytest.approx(50.0)
    assert measure.efficiency_pct(1.0, 100.0, [0.006, 0.004]) == pytest.approx(50.0)
    with pytest.raises(measure.MeasurementError):
        measure.efficiency_pct(1.0, 100.0, [0.0, 0.0])
    with pytest.raises(measure.MeasurementError):
        measure.efficiency_pct(1.0, 100.0, [0.02, -0.01])


def test_average_power_of_sine_pair():
    time = uniform(4000)
    frequency = 10 / (len(time) * (time[1] - time[0]))
    voltage = np.full_like(time, 3.3)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * frequency * time)
    assert measure.average_power(time, voltage, current) == pytest.approx(6.6e-3, rel=2e-3)


# Triangular window
def test_triangular_mean_weights_centre():
    time = uniform(4 * 300)
    start = time[20]
    span = 256 / CLOCK
    centre = start + span / 2
    assert measure.triangular_mean(time, 3 * (time - centre), start) == pytest.approx(0.0, abs=1e-9)
    assert measure.triangular_mean(time, np.full_like(time, 2e-3), start) == pytest.approx(2e-3)


def test_triangular_mean_of_step_both_orders():
    time = uniform(4 * 300)
    start = time[0]
    centre = start + 128 / CLOCK
    rising = np.where(time < centre - 64 / CLOCK, 0.0, 1.0)
    falling = np.where(time < centre + 64 / CLOCK, 1.0, 0.0)
    assert measure.triangular_mean(time, rising, start) == pytest.approx(0.875, abs=0.01)
    assert measure.triangular_mean(time, falling, start) == pytest.approx(0.875, abs=0.01)


def test_triangular_window_outside_record_fails():
    time = uniform(4 * 100)
    with pytest.raises(measure.MeasurementError):
        measure.triangular_mean(time, np.zeros_like(time), time[0])


# Loop gain and phase margin
def probe_runs(loop, source, load):
    """A unilateral loop: a driver of gain -loop and impedance source feeding a load that it senses."""
    # voltage run: vy = vx + 1, (-loop*vy - vx)/source = vy/load
    vy = (1 / source) / ((1 + loop) / source + 1 / load)
    vx = vy - 1
    # current run: vy = vx, (-loop*vy - vx)/source + 1 = vy/load
    vy2 = 1 / ((1 + loop) / source + 1 / load)
    return vx, vy, vy2 / load


def test_code_error_of_exact_trim_is_zero_for_either_sign():
    assert measure.code_error_lsb(-7, 7.0) == pytest.approx(0.0)
    assert measure.code_error_lsb(12, -12.0) == pytest.approx(0.0)


def test_code_error_sign_and_lsb():
    # a code of the offset's own sign doubles the error
    assert measure.code_error_lsb(3, 3.0) == pytest.approx(6.0)
    assert measure.code_error_lsb(-3, 6.0, lsb_mv=2.0) == pytest.approx(0.0)
    assert measure.code_error_lsb(-3, 6.0) == pytest.approx(3.0)


@pytest.mark.parametrize("arguments", [(1, float("nan")), (float("inf"), 1.0), (1, 1.0, 0.0), (1, 1.0, -1.0)])
def test_code_error_rejects_garbled_input(arguments):
    with pytest.raises(measure.MeasurementError):
        measure.code_error_lsb(*arguments)


def test_loop_gain_of_loaded_unilateral_loop():
    loop, source, load = 50.0, 1e3, 4e3
    gain = measure.loop_gain(*probe_runs(loop, source, load))
    assert gain == pytest.approx(loop * load / (load + source))


def test_loop_gain_sign_of_positive_feedback():
    gain = measure.loop_gain(*probe_runs(-5.0, 1e3, 4e3))
    assert np.real(gain) < 0


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 10, 4001)
    gain = two_pole(frequency, 1000.0, 1e4, 1e7)
    crossing = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e7))
    assert measure.phase_margin_deg(frequency, gain) == pytest.approx(expected, abs=0.2)
    assert 45 < expected < 60


def test_phase_margin_folds_a_phase_that_rose_past_a_turn():
    frequency = np.logspace(2, 10, 4001)
    gain = two_pole(frequency, 1000.0, 1e4, 1e7)
    expected = measure.phase_margin_deg(frequency, gain)
    # a whole turn of phase lead below the crossing leaves the same margin
    lead = np.exp(1j * np.clip(np.log10(frequency / 1e3), 0, 1) * 2 * np.pi)
    assert measure.phase_margin_deg(frequency, gain * lead) == pytest.approx(expected, abs=0.2)
    lag = np.exp(-1j * np.radians(30) * np.clip(np.log10(frequency / 1e4) / 2, 0, 1))
    assert measure.phase_margin_deg(frequency, gain * lag) == pytest.approx(expected - 30, abs=0.2)


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    frequency = np.logspace(2, 10, 400)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin_deg(frequency, -two_pole(frequency, 1000.0, 1e4, 1e7))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin_deg(frequency, two_pole(frequency, 0.5, 1e4, 1e7))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin_deg(frequency[::-1], two_pole(frequency, 1000.0, 1e4, 1e7))


# Headroom and neighbour floor
def test_headroom_picks_worst_in_both_orders():
    near_low = np.array([0.30, 1.00])
    near_high = np.array([0.80, 1.60])
    assert measure.headroom_mv(0.0, 1.8, near_low, near_high) == pytest.approx(200.0)
    assert measure.headroom_mv(0.0, 1.8, near_high, near_low) == pytest.approx(200.0)
    assert measure.headroom_mv(0.0, 1.8, np.array([0.25, 1.2])) == pytest.approx(250.0)


def test_neighbour_floor_both_orders():
    time = uniform(4 * 2048)
    bin_hz = 1 / (len(time) * (time[1] - time[0]))
    tone = 16 * bin_hz
    for lower, upper in ((1e-3, 2e-3), (2e-3, 1e-3)):
        value = 0.1 * np.sin(2 * np.pi * tone * time) + lower * np.sin(2 * np.pi * 15 * bin_hz * time) \
            + upper * np.sin(2 * np.pi * 17 * bin_hz * time)
        assert measure.neighbour_floor(time, value, tone) == pytest.approx(2e-3, rel=1e-6)


# Garbled input
@pytest.mark.parametrize("time, value", [
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(10.0), np.r_[np.arange(9.0), np.nan]),
    (np.r_[np.arange(9.0), 8.5], np.arange(10.0)),
    (np.r_[np.arange(9.0), 20.0], np.arange(10.0)),
    (np.arange(3.0), np.arange(3.0)),
])
def test_garbled_records_fail(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.fundamental(time, value, 0.1)


def _multitone(amplitudes, spacing, count, step, extra=None):
    time = np.arange(count) * step
    value = sum(amplitude * np.cos(2 * np.pi * tone * spacing * time + tone)
                for tone, amplitude in amplitudes.items())
    if extra is not None:
        value = value + extra(time)
    return time, value


def test_mtpr_of_a_known_leak_into_the_empty_slot():
    spacing, step = 4312.5, 1 / 17.664e6
    tones = {tone: 0.1 for tone in range(6, 32) if tone != 18}
    leak = lambda time: 0.001 * np.sin(2 * np.pi * 18 * spacing * time)
    time, value = _multitone(tones, spacing, 4 * 4096, step, leak)
    assert measure.mtpr_db(time, value, spacing, list(tones), 18) == pytest.approx(40.0, abs=0.01)


def test_mtpr_counts_the_whole_slot_of_white_noise():
    spacing, step = 4312.5, 1 / 17.664e6
    generator = np.random.default_rng(4)
    tones = {tone: 0.1 for tone in range(6, 32) if tone != 18}
    density = 1e-5
    noise = lambda time: density * np.sqrt(0.5 / step) * generator.standard_normal(len(time))
    time, value = _multitone(tones, spacing, 64 * 4096, step, noise)
    expected = 10 * np.log10(0.1**2 / 2 / (density**2 * spacing))
    assert measure.mtpr_db(time, value, spacing, list(tones), 18) == pytest.approx(expected, abs=1.0)


def test_mtpr_takes_the_mean_of_unequal_tones_in_either_order():
    spacing, step = 4312.5, 1 / 17.664e6
    leak = lambda time: 0.001 * np.sin(2 * np.pi * 18 * spacing * time)
    for low, high in ((0.05, 0.2), (0.2, 0.05)):
        time, value = _multitone({17: low, 19: high}, spacing, 4096, step, leak)
        expected = 10 * np.log10((low**2 + high**2) / 2 / 0.001**2)
        assert measure.mtpr_db(time, value, spacing, [17, 19], 18) == pytest.approx(expected, abs=0.01)


def test_mtpr_refuses_a_broken_record():
    spacing, step = 4312.5, 1 / 17.664e6
    time, value = _multitone({17: 0.1}, spacing, 4096, step)
    with pytest.raises(measure.MeasurementError):
        measure.mtpr_db(time[:-100], value[:-100], spacing, [17], 18)
    with pytest.raises(measure.MeasurementError):
        measure.mtpr_db(time, value, spacing, [17, 18], 18)
    with pytest.raises(measure.MeasurementError):
        measure.mtpr_db(time, value, spacing, [], 18)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.mtpr_db(time, garbled, spacing, [17], 18)


def test_values_at_interpolates_unevenly_sampled_records():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 2.0, -1.0, 4.0])
    assert measure.values_at(time, value, [0.5, 1.25, 3.0]) == pytest.approx([1.0, 0.5, 2.0])
    assert measure.values_at(time, -value, 0.5) == pytest.approx([-1.0])


def test_values_at_refuses_moments_outside_or_broken_records():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 2.0])
    for moments in ([2.5], [-0.1, 1.0], [], [np.nan]):
        with pytest.raises(measure.MeasurementError):
            measure.values_at(time, value, moments)
    with pytest.raises(measure.MeasurementError):
        measure.values_at(time, np.array([0.0, np.nan, 2.0]), [1.0])
    with pytest.raises(measure.MeasurementError):
        measure.values_at(time[::-1], value, [1.0])
