"""Measurements of the Karvane benches."""

import numpy as np

LOOP_CLOCK_HZ = 17.664e6
BAND_HZ = (25e3, 138e3)


class MeasurementError(ValueError):
    """A record that cannot give the figure asked of it."""


def _record(time, value, least=8, uniform=True):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if len(time) < least:
        raise MeasurementError(f"record has {len(time)} samples, fewer than {least}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("record holds a non-finite sample")
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasurementError("time must increase")
    if uniform and np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("samples must be uniformly spaced")
    return time, value


def sine_fit(time, value, frequency):
    """Least-squares amplitude, phase and offset of a sine of known frequency."""
    time, value = _record(time, value)
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return np.hypot(cosine, sine), np.arctan2(-sine, cosine), offset, value - basis @ [cosine, sine, offset]


def band_power(time, value, band=BAND_HZ):
    """Power of a record in a band, from its Hann-windowed spectrum."""
    time, value = _record(time, value)
    window = np.hanning(len(value))
    spectrum = np.fft.rfft(value * window)
    frequency = np.fft.rfftfreq(len(value), time[1] - time[0])
    power = 2 * np.abs(spectrum) ** 2 / (len(value) * np.sum(window**2))
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise MeasurementError("no spectral bin falls in the band")
    return float(np.sum(power[inside]))


def sqndr_db(time, value, frequency, band=BAND_HZ):
    """Signal to in-band residual: sine fit, then the Hann-windowed residual in the band."""
    amplitude, _, _, residual = sine_fit(time, value, frequency)
    cycles = frequency * (time[-1] - time[0] + (time[1] - time[0]))
    if abs(cycles - round(cycles)) > 0.01 or round(cycles) < 1:
        raise MeasurementError(f"record holds {cycles:.3f} cycles of the tone, not a whole number")
    noise = band_power(time, residual, band)
    if noise <= 0:
        raise MeasurementError("residual has no power in the band")
    return 10 * np.log10(amplitude**2 / 2 / noise)


def fundamental(time, value, frequency):
    """Amplitude of the Fourier component at frequency, over whole cycles."""
    time, value = _record(time, value)
    step = time[1] - time[0]
    cycles = frequency * step * len(time)
    if abs(cycles - round(cycles)) > 0.01 or round(cycles) < 1:
        raise MeasurementError(f"record holds {cycles:.3f} cycles of the tone, not a whole number")
    phasor = np.sum(value * np.exp(-2j * np.pi * frequency * time)) * 2 / len(time)
    return float(np.abs(phasor))


def gain_error_db(output_amplitude, input_amplitude, nominal_gain=2.0):
    """Gain against the resistor-ratio gain, in dB."""
    if input_amplitude <= 0 or output_amplitude <= 0 or nominal_gain <= 0:
        raise MeasurementError("amplitudes and gain must be positive")
    return 20 * np.log10(output_amplitude / (nominal_gain * input_amplitude))



def crossings(time, value, level, rising=True):
    """Times at which a trace passes a level in one direction, by linear interpolation."""
    time, value = _record(time, value, least=2, uniform=False)
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])[0]
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)

def time_mean(time, value, start=None, stop=None):
    """Mean over time of a record with any sampling, trapezoidal, between start and stop."""
    time, value = _record(time, value, least=2, uniform=False)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window reaches outside the record")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def values_at(time, value, moments):
    """A record's values at given moments, interpolated between its samples."""
    time, value = _record(time, value, least=2, uniform=False)
    moments = np.atleast_1d(np.asarray(moments, dtype=float))
    if moments.size == 0 or not np.all(np.isfinite(moments)):
        raise MeasurementError("no finite moment given")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasurementError("a moment lies outside the record")
    return np.interp(moments, time, value)


def average_power(time, voltage, current):
    """Mean of voltage times current over the record, trapezoidal."""
    time, voltage = _record(time, voltage, uniform=False)
    _, current = _record(time, current, uniform=False)
    return time_mean(time, voltage * current)


def efficiency_pct(line_amplitude, line_ohms, supply_watts):
    """Fundamental line power over the total supply power, in percent."""
    supply = float(np.sum(supply_watts))
    if line_ohms <= 0 or supply <= 0 or line_amplitude < 0:
        raise MeasurementError("line resistance and supply power must be positive")
    if any(watts < 0 for watts in np.atleast_1d(supply_watts)):
        raise MeasurementError("a supply delivers negative power")
    return 100 * line_amplitude**2 / (2 * line_ohms) / supply


def triangular_mean(time, value, start, clocks=128, clock_hz=LOOP_CLOCK_HZ):
    """Mean under a triangular window of two rectangles of a number of clocks each, from start.

    The record may be sampled unevenly, as a simulator writes it, and is integrated as
    straight lines between its samples, so a pulse train keeps its exact duty cycle.
    """
    time, value = _record(time, value, least=2, uniform=False)
    span = 2 * clocks / clock_hz
    stop = start + span
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("triangular window reaches outside the record")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [start + span / 2], [stop]])
    grid = np.unique(grid)
    weight = 1 - np.abs(2 * (grid - start) / span - 1)
    return float(np.trapezoid(weight * np.interp(grid, time, value), grid) / (span / 2))


def code_error_lsb(code, untrimmed_mv, lsb_mv=1.0):
    """Kept trim code against the code that cancels the untrimmed offset, in LSB.

    A positive offset is trimmed by a negative code (SIGN high), so the ideal code is
    -untrimmed_mv / lsb_mv.
    """
    if lsb_mv <= 0 or not (np.isfinite(code) and np.isfinite(untrimmed_mv)):
        raise MeasurementError("code, offset and LSB must be finite, and the LSB positive")
    return float(code + untrimmed_mv / lsb_mv)


def loop_gain(vx_voltage_run, vy_voltage_run, iy_current_run):
    """Loop gain from a two-run probe.

    The probe is a voltage source from x (the driving side) to y (the sensing side) and a
    unit current injected into x. The first run drives the voltage source, the second the
    current source; iy is the current through the voltage source towards y.
    """
    vx, vy, iy = (np.asarray(part, dtype=complex) for part in (vx_voltage_run, vy_voltage_run, iy_current_run))
    if np.any(vy == 0) or np.any(iy == 0):
        raise MeasurementError("probe data holds a zero where it divides")
    voltage_ratio = -vx / vy
    current_ratio = (1 - iy) / iy
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin_deg(frequency, gain):
    """Phase margin at the first fall of the loop gain through unity."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise MeasurementError("frequency and loop gain must be matching vectors")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise MeasurementError("frequency must increase and the gain must be finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise MeasurementError("loop gain is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never falls to unity")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    # Fold the unwrapped phase into one turn, so that a phase that rose past zero on the
    # way to the crossing reads as the margin it leaves, not 360 degrees more.
    return float((np.degrees(crossing) + 360) % 360 - 180)


def headroom_mv(low_rail, high_rail, *waveforms):
    """Least distance of any waveform from either rail, in mV."""
    if not waveforms:
        raise MeasurementError("no waveform given")
    if high_rail <= low_rail:
        raise MeasurementError("high rail must lie above the low rail")
    distances = []
    for waveform in waveforms:
        waveform = np.asarray(waveform, dtype=float)
        if waveform.size == 0 or not np.all(np.isfinite(waveform)):
            raise MeasurementError("a waveform is empty or non-finite")
        distances += [waveform.min() - low_rail, high_rail - waveform.max()]
    return 1000 * min(distances)


def neighbour_floor(time, value, frequency):
    """Largest amplitude in the two bins beside a coherent tone."""
    time, value = _record(time, value)
    bin_hz = 1 / (len(time) * (time[1] - time[0]))
    return max(fundamental(time, value, frequency - bin_hz), fundamental(time, value, frequency + bin_hz))


def mtpr_db(time, value, spacing, loaded, empty):
    """Multitone power ratio: mean power of the loaded tones against the power in the empty tone's slot.

    Tones sit at whole multiples of spacing, and the record must hold a whole number of
    spacing periods, so every tone falls on a bin of the rectangular-window spectrum. The
    empty slot is the band of one spacing centred on its tone, as a DMT receiver's bin sees it.
    """
    time, value = _record(time, value)
    loaded = [int(tone) for tone in loaded]
    if not loaded:
        raise MeasurementError("no loaded tone given")
    if int(empty) in loaded:
        raise MeasurementError(f"tone {empty} is both loaded and empty")
    step = time[1] - time[0]
    periods = spacing * len(time) * step
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"record holds {periods:.4f} periods of the tone spacing, not a whole number")
    periods = int(round(periods))
    spectrum = np.fft.rfft(value - value.mean())
    power = 2 * np.abs(spectrum) ** 2 / len(value) ** 2
    if (max(loaded + [int(empty)]) + 1) * periods >= len(power):
        raise MeasurementError("a tone lies above the Nyquist frequency")
    tones = np.array([power[tone * periods] for tone in loaded])
    half = periods // 2
    slot = power[int(empty) * periods - half:int(empty) * periods + periods - half]
    if np.sum(slot) <= 0:
        raise MeasurementError("the empty slot holds no power")
    return float(10 * np.log10(tones.mean() / np.sum(slot)))
