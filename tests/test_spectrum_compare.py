"""Tests of the band-by-band residual of the spectrum comparison"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spectrum_compare  # noqa: E402

from karvane import measure, post  # noqa: E402


def record(extra):
    time = np.arange(8 * post.SQNDR_RECORD_CLOCKS) * post.CLOCK_S / 8
    line = 0.5 * np.sin(2 * np.pi * spectrum_compare.TONE_HZ * time + 0.4)
    for frequency, amplitude in extra:
        line = line + amplitude * np.sin(2 * np.pi * frequency * time)
    return time, line


def test_residual_lands_in_its_band_at_its_level():
    bin_hz = spectrum_compare.TONE_HZ / 4
    time, line = record([(6 * bin_hz, 0.5e-3), (12 * bin_hz, 0.05e-3)])
    table = spectrum_compare.band_table(*spectrum_compare.residual_spectrum(time, line))
    assert 6 * bin_hz == pytest.approx(51.7e3, rel=0.01)
    # The Hann window leaves a sixth of a bin-centred tone in each neighbouring bin, and bin 7
    # (60.3 kHz) falls in the next band
    assert table["40-60 kHz"] == pytest.approx(-60.0 + 10 * np.log10(5 / 6), abs=0.02)
    assert table["60-80 kHz"] == pytest.approx(-60.0 + 10 * np.log10(1 / 6), abs=0.02)
    assert table["harmonic 3"] == pytest.approx(-80.0, abs=0.05)
    assert table["harmonic 2"] == pytest.approx(-60.0 + 10 * np.log10(1 / 6), abs=0.02)
    assert table["120-138 kHz"] < -120


def test_harmonic_orders_are_not_swapped():
    time, line = record([(2 * spectrum_compare.TONE_HZ, 0.5e-3)])
    table = spectrum_compare.band_table(*spectrum_compare.residual_spectrum(time, line))
    assert table["harmonic 2"] == pytest.approx(-60.0, abs=0.05)
    assert table["harmonic 3"] < -120


def test_uneven_record_fails():
    time, line = record([])
    time = time.copy()
    time[10] += 1e-9
    with pytest.raises(measure.MeasurementError):
        spectrum_compare.residual_spectrum(time, line)
