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


def test_dead_time_delays_the_rises_that_the_line_current_opposes():
    level = 0.4
    loop = model.Loop(dead_time=4e-9)
    _, line, _, _, decisions = model.simulate(loop, 3000, lambda time: level)
    rises = np.sum((decisions[1001:] > 0) & (decisions[1000:-1] < 0)) / len(decisions[1001:])
    # the loop restores the bridge mean by raising the duty by the time lost on each rise
    lost = 2 * loop.vddh * loop.dead_time / model.CLOCK_S * rises
    assert decisions[1001:].mean() * loop.vddh == pytest.approx(2 * level + lost, abs=0.01)
    divider = loop.line_ohms / (loop.line_ohms + loop.line_series_ohms)
    assert line[4004:].mean() == pytest.approx(2 * level * divider, abs=0.01)


def test_hysteresis_holds_the_decision_within_its_band():
    hysteresis = 0.05
    loop = model.Loop(hysteresis=hysteresis)
    _, _, _, v2, decisions = model.simulate(loop, 2000, lambda time: 0.2 * np.sin(2 * np.pi * 34.5e3 * time))
    edges = v2[3::4][:-1]
    expected = np.where(edges > -hysteresis * decisions[:-1], 1.0, -1.0)
    assert np.array_equal(decisions[1:], expected)
    held = (np.abs(edges) < hysteresis) & (np.sign(edges) != decisions[1:])
    assert held.sum() > 50


def test_on_resistance_of_each_bridge_state_lies_inside_the_loop():
    level = 0.4
    for positive, negative in ((20.0, 0.0), (0.0, 20.0), (10.0, 10.0)):
        loop = model.Loop(on_ohms_positive=positive, on_ohms_negative=negative)
        _, line, _, _, decisions = model.simulate(loop, 3000, lambda time: level)
        current = 2 * level / (loop.line_ohms + loop.line_series_ohms)
        high = (1 + decisions[1000:].mean()) / 2
        drop = current * (positive * high + negative * (1 - high))
        assert decisions[1000:].mean() * loop.vddh == pytest.approx(2 * level + drop, abs=0.01)
        divider = loop.line_ohms / (loop.line_ohms + loop.line_series_ohms)
        assert line[4000:].mean() == pytest.approx(2 * level * divider, abs=0.01)


def test_dead_time_longer_than_the_delay_fails():
    with pytest.raises(ValueError):
        model.simulate(model.Loop(delay=5e-9, dead_time=6e-9), 10, lambda time: 0.0)
