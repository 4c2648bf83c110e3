"""Ideal loop model tests"""

import numpy as np
import pytest

from karvane import model


def test_dc_gain_is_the_resistor_ratio_for_either_sign():
    loop = model.Loop()
    for level in (0.25, -0.4):
        _, line, _, _, decisions = model.simulate(loop, 3000, lambda time, level=level: level)
        assert decisions[1000:].mean() * loop.vddh == pytest.approx(2 * level, abs=0.01)
        divider = loop.line_ohms / (loop.line_ohms + loop.line_series_ohms)
        assert line[4000:].mean() == pytest.approx(2 * level * divider, abs=0.01)


def test_bridge_feedback_discharges_both_integrators():
    a, b = model.state_matrices(model.Loop())
    assert b[0, 1] < 0 and b[1, 1] < 0
    assert b[0, 0] > 0 and a[1, 0] > 0
    # the resonator closes a negative loop between the integrators
    assert a[0, 1] * a[1, 0] < 0


def test_passive_scaling_keeps_the_time_constant_ratios():
    loop = model.Loop()
    scaled = loop.at_passives(1.2, 0.9)
    assert scaled.rfb1 * scaled.c1 == pytest.approx(loop.rfb1 * loop.c1 * 1.08)
    assert scaled.rfb1 / scaled.rin == pytest.approx(loop.rfb1 / loop.rin)


def test_exact_step_matches_a_decaying_exponential():
    transition, gain = model.discretize(np.array([[-2.0]]), np.array([[2.0]]), 0.5)
    assert transition[0, 0] == pytest.approx(np.exp(-1.0))
    assert gain[0, 0] == pytest.approx(1 - np.exp(-1.0))


def test_delay_outside_a_clock_fails():
    with pytest.raises(ValueError):
        model.simulate(model.Loop(delay=60e-9), 10, lambda time: 0.0)
