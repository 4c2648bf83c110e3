"""Ideal loop model tests"""

import numpy as np
import pytest

from karvane import measure, model, model_bench


def test_dc_gain_is_the_resistor_ratio_for_either_sign():
    loop = model.Loop()
    for level in (0.25, -0.4):
        _, line, _, _, decisions = model.simulate(loop, 3000, lambda time, level=level: level)
        assert decisions[1000:].mean() * loop.vddh == pytest.approx(2 * level, abs=0.01)
        divider = loop.line_ohms / (loop.line_ohms + loop.line_series_ohms)
        assert line[4000:].mean() == pytest.approx(2 * level * divider, abs=0.01)


def test_bridge_feedback_discharges_both_integrators():
    a, b, _ = model.state_matrices(model.Loop())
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
        loop = model.Loop(ron_p_high=positive / 2, ron_n_low=positive / 2,
                          ron_p_low=negative / 2, ron_n_high=negative / 2)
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


def test_equal_leg_timing_matches_the_common_delay():
    common = model.Loop(delay=9e-9, dead_time=2e-9)
    legs = model.Loop(leg_timing=tuple((name, (9e-9, 2e-9)) for name in model.EDGES))
    source = lambda time: 0.3 * np.sin(2 * np.pi * 34.5e3 * time)
    *_, first = model.simulate(common, 1500, source)
    *_, second = model.simulate(legs, 1500, source)
    assert np.array_equal(first, second)


def test_a_late_leg_moves_the_line_by_its_share_of_the_clock():
    level = 0.3
    late = 6e-9
    timing = {name: (10e-9, 0.0) for name in model.EDGES}
    timing["p_rise"] = (10e-9 + late, 0.0)
    loop = model.Loop(leg_timing=tuple(timing.items()))
    _, line, _, _, decisions = model.simulate(loop, 3000, lambda time: level)
    rises = np.sum((decisions[1001:] > 0) & (decisions[1000:-1] < 0)) / len(decisions[1001:])
    # leg P alone loses the late time on its rise, half the bridge swing
    lost = loop.vddh * late / model.CLOCK_S * rises
    assert decisions[1001:].mean() * loop.vddh == pytest.approx(2 * level + lost, abs=0.01)


def test_finite_amplifiers_keep_the_dc_gain():
    level = 0.3
    loop = model.Loop(ota1_gain=300.0, ota1_ugf=60e6, ota2_gain=200.0, ota2_ugf=80e6)
    _, line, _, _, _ = model.simulate(loop, 3000, lambda time: level)
    divider = loop.line_ohms / (loop.line_ohms + loop.line_series_ohms)
    assert line[4000:].mean() == pytest.approx(2 * level * divider, rel=0.01)


def test_finite_amplifiers_approach_the_ideal_loop():
    source = lambda time: 0.3 * np.sin(2 * np.pi * 34.5e3 * time)
    ideal = model.simulate(model.Loop(), 600, source)
    strong = model.simulate(model.Loop(ota1_gain=1e5, ota1_ugf=5e9, ota2_gain=1e5, ota2_ugf=5e9), 600, source)
    assert np.array_equal(ideal[4][:400], strong[4][:400])
    assert np.max(np.abs(ideal[3][:1600] - strong[3][:1600])) < 0.01


def test_state_matrices_of_finite_amplifiers_settle_the_summing_node():
    a, _, (v1, v2, _, _) = model.state_matrices(model.Loop(ota1_gain=100.0, ota2_gain=100.0))
    # a held capacitor voltage q leaves the output at q gain / (gain + 1)
    assert -a[v1, 0] / a[v1, v1] == pytest.approx(100 / 101)


def test_input_noise_reaches_the_line_at_twice_its_density():
    density = 10e-6
    loop = model.Loop(int1_noise_density=density)
    times, line, _, _, _ = model.simulate(loop, 36864, lambda time: 0.0, seed=3)
    measured = np.sqrt(measure.band_power(times[4096:], line[4096:]))
    divider = loop.line_ohms / (loop.line_ohms + loop.line_series_ohms)
    expected = 2 * divider * density * np.sqrt(measure.BAND_HZ[1] - measure.BAND_HZ[0])
    assert measured == pytest.approx(expected, rel=0.12)


def test_noise_draws_repeat_with_the_seed():
    loop = model.Loop(int1_noise_density=1e-6, int2_noise_density=1e-6)
    first = model.simulate(loop, 300, lambda time: 0.0, seed=5)[1]
    again = model.simulate(loop, 300, lambda time: 0.0, seed=5)[1]
    other = model.simulate(loop, 300, lambda time: 0.0, seed=6)[1]
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_leg_timing_beyond_a_clock_fails():
    timing = tuple((name, (60e-9, 0.0)) for name in model.EDGES)
    with pytest.raises(ValueError):
        model.simulate(model.Loop(leg_timing=timing), 10, lambda time: 0.0)


LSB_CURRENT = 1e-3 / 20e3


def test_closed_loop_offset_of_the_first_amplifier():
    loop = model.Loop()
    rin = loop.rin + model.DAC_SOURCE_OHMS
    factor = 1 + rin / loop.rfb1 + rin / loop.rres
    for offset in (2e-3, -3e-3):
        assert model.closed_loop_offset(loop, model.Offsets(ota1=offset)) == pytest.approx(-factor * offset)
    assert model.closed_loop_offset(loop, model.Offsets(ota2=5e-3)) == 0.0


def test_search_rounds_an_error_current_to_the_nearest_code_of_either_sign():
    loop = model.Loop()
    # an Rfb1 mismatch acts the same in the search and in closed loop, so only rounding is left
    per_unit = model.closed_loop_offset(loop, model.Offsets(rfb1_mismatch=1.0))
    # a positive offset is trimmed by a negative code
    for wanted_mv, code in ((4.4, -4), (4.6, -5), (-4.4, 4), (-4.6, 5), (0.2, 0), (30.6, -31)):
        offsets = model.Offsets(rfb1_mismatch=wanted_mv * 1e-3 / per_unit)
        found, residual = model.trimmed_offset(loop, offsets, LSB_CURRENT)
        assert found == code
        assert abs(residual) <= 0.5e-3 + 1e-9


def test_search_residual_follows_each_offset_linearly_with_its_sign():
    loop = model.Loop()
    for field in ("ota1", "ota2", "comparator", "force_mismatch"):
        unit = 1e-12 if field == "force_mismatch" else 1e-3
        one = model.search_residual(loop, model.Offsets(**{field: unit}))
        assert one != 0
        assert model.search_residual(loop, model.Offsets(**{field: 2 * unit})) == pytest.approx(2 * one)
        assert model.search_residual(loop, model.Offsets(**{field: -unit})) == pytest.approx(-one)
    assert model.search_residual(loop, model.Offsets(rfb1_mismatch=1e-3)) == pytest.approx(0.0, abs=1e-12)


def test_force_mismatch_residual_is_half_the_bridge_error():
    loop = model.Loop()
    skew = 10e-12
    span = 32 * model.CLOCK_S
    # the search nulls the forced bridge error through both integrators; the error is absent in closed loop
    forced = loop.vddh * skew / model.CLOCK_S
    current = forced / loop.rfb1 + forced * 2 * loop.r2 * loop.c1 / (loop.rfb2 * span)
    expected = current * (loop.rin + model.DAC_SOURCE_OHMS)
    found = model.search_residual(loop, model.Offsets(force_mismatch=skew), model.Search(integrate_clocks=32))
    assert abs(found) == pytest.approx(expected, rel=0.02)


def test_a_longer_integration_lightens_the_amplifier_offsets():
    loop = model.Loop()
    for field in ("ota1", "ota2"):
        short = model.search_residual(loop, model.Offsets(**{field: 1e-3}), model.Search(integrate_clocks=32))
        long = model.search_residual(loop, model.Offsets(**{field: 1e-3}), model.Search(integrate_clocks=64))
        assert abs(long) < abs(short) / 2


def test_outputs_are_the_amplifier_states_without_output_resistance():
    loop = model.Loop(ota1_gain=3000.0, ota2_gain=2000.0)
    _, _, (v1, v2, _, _) = model.state_matrices(loop)
    c, d = model.output_matrices(loop)
    assert c[0, v1] == 1.0 and c[1, v2] == 1.0
    assert np.count_nonzero(c) == 2 and not np.any(d)


def test_a_bridge_step_lifts_the_second_output_through_its_output_resistance():
    # With the amplifier's internal voltage held, a bridge step that makes v2 fall carries
    # its current through C2 into the output, which first rises by ro2 dI / (1 + ro2 / R)
    ro2 = 1500.0
    loop = model.Loop(ota1_gain=3000.0, ota2_gain=2000.0, ota2_ro=ro2)
    _, d = model.output_matrices(loop)
    conductance = 1 / loop.r2 + 1 / loop.rfb2
    assert d[1, 1] == pytest.approx(ro2 / loop.rfb2 / (1 + ro2 * conductance), rel=0.01)
    # and it falls afterwards, as the bridge's current integrates on C2
    a, b, (_, v2, _, _) = model.state_matrices(loop)
    c, _ = model.output_matrices(loop)
    assert (c[1] @ b[:, 1]) < 0


def test_output_resistance_leaves_the_loop_settling_to_the_same_dc():
    level = 0.3
    loop = model.Loop(ota1_gain=3000.0, ota1_ugf=60e6, ota1_ro=600.0, ota2_gain=3000.0, ota2_ugf=60e6,
                      ota2_ro=1500.0)
    _, line, _, _, _ = model.simulate(loop, 3000, lambda time: level)
    divider = loop.line_ohms / (loop.line_ohms + loop.line_series_ohms)
    assert line[4000:].mean() == pytest.approx(2 * level * divider, rel=0.01)


def test_a_longer_p_side_rfb1_gives_a_negative_offset():
    # The P summing node takes its Rfb1 current from OUTN at the bridge common mode, 0.5 V above it
    loop = model.Loop()
    rin = loop.rin + model.DAC_SOURCE_OHMS
    for mismatch in (0.01, -0.02):
        found = model.closed_loop_offset(loop, model.Offsets(rfb1_mismatch=mismatch))
        assert found == pytest.approx(-0.5 * mismatch * rin / loop.rfb1)


def test_block_deck_offsets_enter_the_model_with_their_follower_sign():
    # A block deck offset is the OTA's own output imbalance, so a positive ota1 figure is a
    # follower output above zero in reset, a summing node below zero and a positive untrimmed offset
    loop = model.Loop()
    rin = loop.rin + model.DAC_SOURCE_OHMS
    factor = 1 + rin / loop.rfb1 + rin / loop.rres
    figures = {"trim_lsb_a": LSB_CURRENT, "trim_round_a": LSB_CURRENT / 2}
    for offset in (2e-3, -3e-3):
        figures.update({"ota1_offset_1": offset, "ota2_offset_1": 0.0, "comparator_offset_1": 0.0,
                        "rfb1_mismatch_1": 0.0, "force_mismatch_1": 0.0})
        _, untrimmed, _ = model_bench.offset_budget(loop, figures, [1])
        assert untrimmed[0] == pytest.approx(1000 * factor * offset)
        figures.update({"ota1_offset_1": 0.0, "ota2_offset_1": offset})
        first = model.search_trajectory(loop, model.Offsets(ota2=-offset), 0.0)[0]
        assert first[1] == pytest.approx(offset)


def test_search_step_starts_from_the_follower_outputs_and_its_release_steps():
    loop = model.Loop()
    offsets = model.Offsets(ota1=1e-3, ota2=-2e-3)
    start = model.search_trajectory(loop, offsets, 0.0, model.Search(release=(0.3e-3, 0.4e-3)))[0]
    assert start == pytest.approx([-1e-3 + 0.3e-3, 2e-3 + 0.4e-3])


def test_a_held_second_integrator_keeps_its_reset_output_until_released():
    loop = model.Loop()
    offsets = model.Offsets(ota1=1e-3, ota2=-2e-3)
    search = model.Search(int2_hold_clocks=8, release=(0.0, 0.5e-3))
    trajectory = model.search_trajectory(loop, offsets, 0.0, search)
    assert len(trajectory) == 65
    assert trajectory[:16, 1] == pytest.approx(np.full(16, 2e-3))
    assert trajectory[16, 1] == pytest.approx(2.5e-3)
    assert abs(trajectory[20, 1] - trajectory[16, 1]) > 1e-6
    for wrong in (model.Search(int2_hold_clocks=32), model.Search(integrate_clocks=31.25)):
        with pytest.raises(ValueError):
            model.search_trajectory(loop, offsets, 0.0, wrong)


def test_a_smaller_search_c1_lightens_both_amplifier_offsets():
    loop = model.Loop(c1=21e-12, r2=16.7e3, c2=8.6e-12)
    for field in ("ota1", "ota2"):
        full = model.search_residual(loop, model.Offsets(**{field: 1e-3}))
        small = model.search_residual(loop, model.Offsets(**{field: 1e-3}), model.Search(c1_share=0.27))
        assert abs(small) < abs(full) / 2.5


def test_the_msb_step_on_the_whole_bank_keeps_the_small_search_code():
    loop = model.Loop(c1=21e-12, r2=16.7e3, c2=8.6e-12)
    per_unit = model.closed_loop_offset(loop, model.Offsets(rfb1_mismatch=1.0))
    lsb_mv = 1e3 * LSB_CURRENT * (loop.rin + model.DAC_SOURCE_OHMS)
    small = model.Search(c1_share=0.2)
    mixed = model.Search(c1_share=0.2, full_bits=(4,))
    # MSB kept (20.2 LSB) and cleared (6.3 LSB), both signs
    for units in (20.2, -20.2, 6.3, -6.3):
        offsets = model.Offsets(rfb1_mismatch=units * lsb_mv * 1e-3 / per_unit)
        expected = model.trimmed_offset(loop, offsets, LSB_CURRENT, small)[0]
        assert model.trimmed_offset(loop, offsets, LSB_CURRENT, mixed)[0] == expected
        assert abs(expected) in (20, 6)
    # an amplifier offset keeps the small capacitor's lighter weight
    full = model.search_residual(loop, model.Offsets(ota2=1e-3))
    assert abs(model.search_residual(loop, model.Offsets(ota2=1e-3), mixed)) < abs(full) / 2.5


def test_a_larger_round_unit_keeps_the_higher_code():
    loop = model.Loop()
    per_unit = model.closed_loop_offset(loop, model.Offsets(rfb1_mismatch=1.0))
    lsb_mv = 1e3 * LSB_CURRENT * (loop.rin + model.DAC_SOURCE_OHMS)
    offsets = model.Offsets(rfb1_mismatch=4.55 * lsb_mv * 1e-3 / per_unit)
    assert model.trimmed_offset(loop, offsets, LSB_CURRENT)[0] == -5
    assert model.trimmed_offset(loop, offsets, LSB_CURRENT, model.Search(round_share=0.4))[0] == -4
    assert model.trimmed_offset(loop, offsets, LSB_CURRENT, model.Search(round_share=0.6))[0] == -5


def test_refinement_moves_one_code_only_when_the_neighbour_is_closer():
    loop = model.Loop(c1=21e-12, r2=16.7e3, c2=8.6e-12)
    # the search misses by more than an LSB on a large ota2 offset
    offsets = model.Offsets(ota2=-5e-3)
    code, offset = model.trimmed_offset(loop, offsets, LSB_CURRENT)
    refined, better = model.refined_offset(loop, offsets, LSB_CURRENT)
    assert abs(offset) > 1e-3
    assert abs(refined - code) == 1 and abs(better) == pytest.approx(abs(offset) - 1e-3, abs=1e-6)
    # an offset within half an LSB of a code keeps it
    per_unit = model.closed_loop_offset(loop, model.Offsets(rfb1_mismatch=1.0))
    near = model.Offsets(rfb1_mismatch=3.2e-3 / per_unit)
    assert model.refined_offset(loop, near, LSB_CURRENT) == model.trimmed_offset(loop, near, LSB_CURRENT)


def test_a_search_current_into_the_first_node_acts_as_the_trim_and_the_second_moves_v2():
    loop = model.Loop()
    offsets = model.Offsets(ota1=1e-3, ota2=-2e-3)
    trimmed = model.search_trajectory(loop, offsets, 3 * LSB_CURRENT)
    added = model.search_trajectory(loop, offsets, 0.0, model.Search(currents=(3 * LSB_CURRENT, 0.0)))
    assert added == pytest.approx(trimmed, abs=1e-12)
    plain = model.search_trajectory(loop, offsets, 0.0)
    second = model.search_trajectory(loop, offsets, 0.0, model.Search(currents=(0.0, 10e-9)))
    # v1 sees the second node's current only back through the resonator
    moved = second[-1] - plain[-1]
    assert moved[1] > 1e-3 and abs(moved[0]) < 0.1 * moved[1]
