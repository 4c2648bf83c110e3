"""Ideal loop model tests"""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from karvane import blocks, measure, model, model_bench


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


# Dither cell and the logic's sequence

DITHER_CELL = (86.5e-15, 43.2e-15, 86.5e-15, 43.2e-15)


def reference_sequence(seed, clocks):
    """s[0] to s[clocks] by the recurrence s[n] = s[n - 23] xor s[n - 18], seed bit i as s[-i]."""
    bits = [(seed >> index) & 1 for index in reversed(range(23))]
    for _ in range(clocks):
        bits.append(bits[-23] ^ bits[-18])
    return np.array(bits[22:])


def test_lfsr_follows_the_polynomial_from_the_seed():
    expected = reference_sequence(model.LFSR_SEED, 5000)
    assert np.array_equal(model.lfsr_sequence(model.LFSR_SEED, 5000), expected)
    assert model.lfsr_sequence(model.LFSR_SEED, 0)[0] == model.LFSR_SEED & 1
    # about as many ones as zeros, as a maximal sequence gives
    assert abs(expected.mean() - 0.5) < 0.02


def test_lfsr_rejects_the_zero_state():
    with pytest.raises(ValueError):
        model.lfsr_sequence(0, 10)


def test_first_dither_levels_are_those_of_the_logic_cosimulation():
    # The harness's logic, with RST_N released at 20 ns and EN at 100 ns, put these levels
    # on DP1 to DN0 before decisions 13 to 17.
    levels = model.dither_levels(model.Loop(), 17)
    assert list(levels[:12]) == [0] * 12
    assert list(levels[12:]) == [-1, -1, 3, 1, -3]


def test_dither_takes_four_balanced_levels_from_its_start_clock():
    loop = model.Loop(dither_capacitance=DITHER_CELL)
    clocks = 20000
    drives = model.dither_drives(loop, clocks)
    levels = model.dither_levels(loop, clocks)
    start = loop.dither_start - 1
    assert not np.any(drives[:start]) and not np.any(levels[:start])
    assert set(levels[start:]) == {-3, -1, 1, 3}
    assert abs(levels[start:].mean()) < 0.05
    for level in (-3, -1, 1, 3):
        assert np.mean(levels[start:] == level) == pytest.approx(0.25, abs=0.02)
    # the pair follows s[n] and the unit the complement of s[n - 1], one side against the other
    bits = reference_sequence(loop.dither_seed, clocks)
    n = np.arange(loop.dither_start, clocks + 1)
    assert np.array_equal(levels[start:], 2 * (2 * bits[n] - 1) - (2 * bits[n - 1] - 1))
    assert np.array_equal(drives[start:, 0], 1 - drives[start:, 2])
    assert np.array_equal(drives[start:, 1], 1 - drives[start:, 3])


def test_a_later_start_clock_keeps_the_dither_off_until_it():
    loop = model.Loop(dither_capacitance=DITHER_CELL, dither_start=40)
    steps = model.dither_steps(loop, 60)
    assert not np.any(steps[:39]) and steps[39] != 0


def first_dither_step(loop, steps_per_clock=64):
    """v2 with the dither less v2 without it, over the first clock, with the dither on from logic clock 1."""
    source = lambda time: 0.0
    on = model.simulate(replace(loop, dither_start=1), 1, source, steps_per_clock=steps_per_clock)[3]
    off = model.simulate(replace(loop, dither_capacitance=None), 1, source, steps_per_clock=steps_per_clock)[3]
    return on - off


def test_a_charge_step_into_the_p_summing_node_raises_v2_by_cd_vdd_over_c2():
    # Only the pair on the P side, and a seed whose first new bit is high, so DP1 alone rises
    # at logic clock 1
    seed = 1 << 22
    assert reference_sequence(seed, 1)[1] == 1
    cd = 43.2e-15
    fast = model.Loop(ota1_gain=1e5, ota1_ugf=5e9, ota2_gain=1e5, ota2_ugf=5e9, ota2_ro=1500.0)
    for loop in (model.Loop(), fast):
        loop = replace(loop, dither_capacitance=(2 * cd, 0.0, 0.0, 0.0), dither_seed=seed, vdd=1.8)
        difference = first_dither_step(loop)
        expected = 2 * cd * loop.vdd / loop.c2
        # nothing before the logic clock at half a period, the step after it
        assert np.all(difference[:32] == 0)
        assert difference[-1] == pytest.approx(expected, rel=0.002)


def test_a_slow_second_amplifier_loses_the_charge_that_the_resistors_carry_while_it_settles():
    # The summing node stands off its balance for about one amplifier time constant, while
    # R2 and Rfb2 carry charge away: a share of about tau / (R C2) of the step
    cd = 43.2e-15
    loop = model.Loop(ota1_gain=3000.0, ota1_ugf=60e6, ota2_gain=2000.0, ota2_ugf=60e6,
                      dither_capacitance=(2 * cd, 0.0, 0.0, 0.0), dither_seed=1 << 22, vdd=1.8)
    resistance = 1 / (1 / loop.r2 + 1 / loop.rfb2)
    share = 1 / (2 * np.pi * loop.ota2_ugf) / (resistance * loop.c2)
    expected = 2 * cd * loop.vdd / loop.c2 * (1 - share)
    assert first_dither_step(loop)[-1] == pytest.approx(expected, rel=0.003)


def test_the_n_side_lowers_v2_and_the_unit_is_cd_vdd_over_c2():
    cd = 43.2e-15
    seed = 1
    assert reference_sequence(seed, 1)[1] == 0
    loop = model.Loop(dither_capacitance=(0.0, 0.0, 2 * cd, 0.0), dither_seed=seed, vdd=1.8)
    assert first_dither_step(loop)[-1] == pytest.approx(-2 * cd * loop.vdd / loop.c2, rel=0.01)
    assert model.Loop(dither_capacitance=(2 * cd, cd, 2 * cd, cd), vdd=1.8).dither_unit == pytest.approx(
        cd * 1.8 / model.Loop().c2)


def test_the_dither_scales_with_the_capacitors_of_a_corner():
    loop = model.Loop(dither_capacitance=DITHER_CELL)
    assert loop.at_passives(1.1, 1.2).dither_unit == pytest.approx(loop.dither_unit)
    assert model.Loop().dither_unit == 0.0


def test_the_dither_keeps_the_dc_gain():
    level = 0.3
    loop = model.Loop(dither_capacitance=DITHER_CELL)
    _, line, _, _, _ = model.simulate(loop, 3000, lambda time: level)
    divider = loop.line_ohms / (loop.line_ohms + loop.line_series_ohms)
    assert line[4000:].mean() == pytest.approx(2 * level * divider, abs=0.01)


def block_figures():
    network = {"rin": 19e3, "rfb1": 40e3, "c1": 21e-12, "r2": 16.7e3, "rfb2": 120e3, "c2": 8.6e-12, "rres": 1.08e6}
    figures = {f"{name}_{side}": value for name, value in network.items() for side in "pn"}
    figures.update({f"delay_{edge}": 10e-9 for edge in model.EDGES})
    figures.update({f"dead_{edge}": 1e-9 for edge in model.EDGES})
    figures.update({"ota1_gain": 3000.0, "ota1_ugf_hz": 60e6, "ota1_ro": 600.0, "ota2_gain": 2000.0,
                    "ota2_ugf_hz": 60e6, "ota2_ro": 1400.0, "comparator_hysteresis": 1e-3,
                    "ron_p_high": 5.0, "ron_p_low": 5.0, "ron_n_high": 5.0, "ron_n_low": 5.0,
                    "int1_noise_density": 150e-9, "int2_noise_density": 100e-9,
                    "dither_dp1": 86.5e-15, "dither_dp0": 43.2e-15, "dither_dn1": 86.5e-15, "dither_dn0": 43.2e-15,
                    "dither_response_grid_s": 1e-9})
    figures.update({f"dither_response_{size}": list(kick_table(size)) for size in model.DITHER_CHANGES})
    return figures


def test_the_bench_loop_takes_the_dither_cell_and_vdd_from_the_corner():
    loop = model_bench.loop_from_blocks(block_figures(), 1.71, 3.0)
    assert loop.dither_capacitance == (86.5e-15, 43.2e-15, 86.5e-15, 43.2e-15)
    assert loop.dither_unit == pytest.approx(43.2e-15 * 1.71 / 8.6e-12, rel=1e-3)
    assert model_bench.without_dither(loop).dither_capacitance is None
    assert loop.dither_response_step == 1e-9
    assert [table[0] for table in loop.dither_response] == [-1.0, -2.0, -3.0]


@pytest.mark.parametrize("drive", ["dither_dp1", "dither_dp0", "dither_dn1", "dither_dn0"])
def test_a_missing_dither_figure_fails(drive):
    figures = block_figures()
    del figures[drive]
    with pytest.raises(model_bench.BenchError, match=drive):
        model_bench.loop_from_blocks(figures, 1.8, 3.3)
    figures[drive] = float("nan")
    with pytest.raises(model_bench.BenchError, match=drive):
        model_bench.loop_from_blocks(figures, 1.8, 3.3)


# Transistor response to the dither edges

def kick_table(size, points=81):
    """A kick against the step, size / 2 times the step at the edge, falling linearly to nothing at the table's end."""
    return -size / 2 * (1 - np.arange(points) / (points - 1))


def kicked_loop(**changes):
    tables = tuple(tuple(kick_table(size)) for size in model.DITHER_CHANGES)
    return model.Loop(dither_capacitance=DITHER_CELL, dither_start=1, dither_response=tables,
                      dither_response_step=1e-9, **changes)


def test_each_dither_edge_adds_its_own_size_table_at_the_decisions_and_the_marks():
    # Ideal amplifiers take the step at once, and the resonator is cut, so the term is the table itself
    loop = kicked_loop(rres=1e15)
    clocks, steps_per_clock = 30, 8
    decisions, marks = model.dither_kicks(loop, clocks, steps_per_clock)
    steps = model.dither_steps(loop, clocks)
    sizes = np.abs(np.diff(model.dither_levels(loop, clocks), prepend=0))
    span = 80e-9

    def expected(moment):
        total = 0.0
        for clock in range(clocks):
            delay = moment - (clock * model.CLOCK_S + model.LOGIC_CLOCK_S)
            if sizes[clock] in model.DITHER_CHANGES and 1e-15 < delay <= span:
                total += steps[clock] * -sizes[clock] / 2 * (1 - delay / span)
        return total

    for clock in range(clocks):
        assert decisions[clock] == pytest.approx(expected(clock * model.CLOCK_S), abs=1e-7)
        for mark in range(steps_per_clock):
            moment = clock * model.CLOCK_S + (mark + 1) * model.CLOCK_S / steps_per_clock
            assert marks[clock, mark] == pytest.approx(expected(moment), abs=1e-7)

    # The first edge from every drive low has no table, the next is a rise of six units
    assert sizes[0] == 3 and not np.any(marks[0])
    assert sizes[1] == 6 and steps[1] > 0
    delay = model.CLOCK_S / steps_per_clock
    assert marks[1, steps_per_clock // 2 - 1] == 0.0
    assert marks[1, steps_per_clock // 2] == pytest.approx(-3 * steps[1] * (1 - delay / span), rel=1e-3)
    # the decision after it still sees the kick, 28 ns on
    assert decisions[2] == pytest.approx(-3 * steps[1] * (1 - model.LOGIC_CLOCK_S / span), rel=1e-3)


def test_a_finite_amplifier_loop_shows_the_tables_shape_instead_of_its_own():
    loop = kicked_loop(ota1_gain=3000.0, ota1_ugf=60e6, ota2_gain=2000.0, ota2_ugf=60e6, ota2_ro=1400.0)
    steps_per_clock = 64
    source = lambda time: 0.0
    kicked = model.simulate(loop, 2, source, steps_per_clock=steps_per_clock)
    plain = model.simulate(replace(loop, dither_capacitance=None), 2, source, steps_per_clock=steps_per_clock)
    assert np.array_equal(kicked[4], plain[4])
    difference = kicked[3] - plain[3]

    # Against the level just before the rise of six units, half a clock into clock 1
    edge = steps_per_clock + steps_per_clock // 2 - 1
    _, settled = model.own_dither_response(loop, 81, 1e-9)
    step = model.dither_steps(loop, 2)[1]
    for offset in (1, 2, 4, 16, 31):
        delay = offset * model.CLOCK_S / steps_per_clock
        shape = 1 + np.interp(delay, 1e-9 * np.arange(81), kick_table(6))
        assert difference[edge + offset] - difference[edge] == pytest.approx(settled * step * shape, abs=0.01 * step)
    # right after the edge the output moves against the step by about twice the step
    assert difference[edge + 1] - difference[edge] < -1.5 * step


def test_without_a_table_the_edges_keep_the_models_own_response():
    loop = replace(kicked_loop(), dither_response=None)
    decisions, marks = model.dither_kicks(loop, 20, 4)
    assert not np.any(decisions) and not np.any(marks)


@pytest.mark.parametrize("size", model.DITHER_CHANGES)
def test_a_missing_response_table_fails(size):
    key = f"dither_response_{size}"
    figures = block_figures()
    del figures[key]
    with pytest.raises(model_bench.BenchError, match=key):
        model_bench.loop_from_blocks(figures, 1.8, 3.3)
    figures[key] = [float("nan")] * 81
    with pytest.raises(model_bench.BenchError, match=key):
        model_bench.loop_from_blocks(figures, 1.8, 3.3)
    figures[key] = list(kick_table(size, 41))
    with pytest.raises(model_bench.BenchError, match="length"):
        model_bench.loop_from_blocks(figures, 1.8, 3.3)


def test_response_tables_that_end_before_the_decision_fail():
    figures = block_figures()
    for size in model.DITHER_CHANGES:
        figures[f"dither_response_{size}"] = list(kick_table(size, 21))
    with pytest.raises(model_bench.BenchError, match="decision"):
        model_bench.loop_from_blocks(figures, 1.8, 3.3)
    figures["dither_response_grid_s"] = float("nan")
    with pytest.raises(model_bench.BenchError, match="dither_response_grid_s"):
        model_bench.loop_from_blocks(figures, 1.8, 3.3)


def test_the_response_deck_levels_are_those_of_the_drives():
    for level in (-3, -1, 1, 3):
        p1, p0, n1, n0 = blocks.level_drives(level)
        assert 2 * p1 + p0 - 2 * n1 - n0 == level
        assert p1 + n1 == 1 and p0 + n0 == 1
    with pytest.raises(ValueError):
        blocks.level_drives(0)
    changes = set(np.diff(blocks.RESPONSE_LEVELS))
    assert changes == {2, -2, 4, -4, 6, -6}


def synthetic_response(path, unit, shapes, asymmetry=0.0):
    """A response record in which each change settles to change * unit along its size's shape."""
    time = np.arange(0, len(blocks.RESPONSE_LEVELS) * blocks.RESPONSE_HOLD_S, 50e-12)
    response = np.full_like(time, blocks.RESPONSE_LEVELS[0] * unit)
    for index, edge in enumerate(blocks.response_edges()):
        change = blocks.RESPONSE_LEVELS[index + 1] - blocks.RESPONSE_LEVELS[index]
        after = time > edge
        delay = time[after] - edge
        shape = shapes[abs(change)](delay) * (1 + asymmetry * np.sign(change))
        response[after] += change * unit * (1 + shape)
    lines = [" time response"] + [f" {moment:.10e} {value:.10e}" for moment, value in zip(time, response)]
    path.write_text("\n".join(lines) + "\n")


def test_response_figures_recover_the_unit_and_each_sizes_shape(tmp_path):
    def kick(peak, width):
        return lambda delay: peak * (delay / width) * np.exp(1 - delay / width) - np.exp(-delay / (0.2 * width))
    shapes = {2: kick(-1.2, 1.3e-9), 4: kick(-1.6, 1.2e-9), 6: kick(-1.5, 1.2e-9)}
    synthetic_response(tmp_path / "response.txt", 6.6e-3, shapes)
    figures, tables = blocks.dither_response_figures(tmp_path, "response.txt")
    grid = blocks.RESPONSE_GRID_S * np.arange(len(tables["dither_response_2"]))
    assert figures["dither_settled_unit"] == pytest.approx(6.6e-3, rel=1e-4)
    assert figures["dither_settled_spread"] < 1e-3
    assert figures["dither_asymmetry"] < 1e-3
    for size, shape in shapes.items():
        assert np.allclose(tables[f"dither_response_{size}"][1:], shape(grid[1:]), atol=0.02)
    # the sixes differ from the mixture of the twos and fours
    mixture = (4 * shapes[4](grid[1:]) + 2 * shapes[2](grid[1:])) / 6
    assert figures["dither_superposition_error"] == pytest.approx(
        np.max(np.abs(shapes[6](grid[1:]) - mixture)) / np.max(np.abs(shapes[6](grid[1:]))), abs=0.01)


def test_a_response_that_differs_with_the_sign_shows_its_asymmetry(tmp_path):
    shape = lambda delay: -2 * np.exp(-delay / 2e-9)
    synthetic_response(tmp_path / "response.txt", 6.6e-3, {2: shape, 4: shape, 6: shape}, asymmetry=0.05)
    figures, _ = blocks.dither_response_figures(tmp_path, "response.txt")
    assert figures["dither_asymmetry"] == pytest.approx(0.1, rel=0.05)


def test_a_response_that_has_not_settled_fails(tmp_path):
    slow = lambda delay: -np.exp(-delay / 100e-9)
    synthetic_response(tmp_path / "response.txt", 6.6e-3, {2: slow, 4: slow, 6: slow})
    with pytest.raises(blocks.MeasurementError, match="moves"):
        blocks.dither_response_figures(tmp_path, "response.txt")


# RC tuning

CASES = Path(__file__).resolve().parent / "cases"
RING_SOURCE = CASES / "ring_parameters.sv"
RTL = Path(__file__).resolve().parent.parent / "logic" / "karvane_cal.sv"


@pytest.fixture(scope="module")
def ring():
    return model.read_ring_parameters(RING_SOURCE)


def square(period, phase, start, samples=560):
    """COMP of a ring of a whole number of clocks: start until the first half-period mark past phase."""
    index = np.arange(samples)
    return (start ^ ((2 * (index + phase) // period) % 2).astype(bool)).astype(np.int8)


def test_ring_parameters_are_read_from_the_logic_source(ring):
    assert ring == model.Ring(reset_clocks=2, kick_clocks=12, kick_lsb=16, hold_clocks=2, min_clocks=130,
                              max_clocks=300, give_up_clocks=560, typical_clocks=209)
    assert model.read_ring_parameters(RTL) == ring


@pytest.mark.parametrize("name", list(model.RING_PARAMETERS))
def test_a_missing_ring_parameter_fails(tmp_path, name):
    text = RING_SOURCE.read_text()
    path = tmp_path / "missing.sv"
    path.write_text("\n".join(line for line in text.splitlines() if name not in line))
    with pytest.raises(ValueError, match=name):
        model.read_ring_parameters(path)


@pytest.mark.parametrize("value", ["", "2x", "-2", "8'd2", "TWO"])
def test_a_garbled_ring_parameter_fails(tmp_path, value):
    path = tmp_path / "garbled.sv"
    path.write_text(RING_SOURCE.read_text().replace("RING_HOLD_CLOCKS = 2,", f"RING_HOLD_CLOCKS = {value},"))
    with pytest.raises(ValueError, match="RING_HOLD_CLOCKS"):
        model.read_ring_parameters(path)


def test_a_twice_given_or_absent_ring_source_fails(tmp_path):
    path = tmp_path / "twice.sv"
    path.write_text(RING_SOURCE.read_text() + "    parameter int RING_KICK_LSB = 8,\n")
    with pytest.raises(ValueError, match="RING_KICK_LSB"):
        model.read_ring_parameters(path)
    with pytest.raises(ValueError):
        model.read_ring_parameters(tmp_path / "absent.sv")


@pytest.mark.parametrize("period", [130, 163, 209, 250, 300])
@pytest.mark.parametrize("phase", [0, 1, 37, 104])
@pytest.mark.parametrize("start", [False, True])
def test_a_square_ring_counts_its_period_from_any_phase_and_level(ring, period, phase, start):
    assert model.count_ring(square(period, phase, start), ring) == (period, False)


def test_unequal_halves_still_count_one_period(ring):
    index = np.arange(560)
    for period, phase in ((209, 0.3), (256, 40.7), (166, 99.5)):
        high = np.sin(2 * np.pi * (index + phase) / period) > 0.6
        assert model.count_ring(high, ring) == (period, False)
        assert model.count_ring(~high, ring) == (period, False)


def test_count_takes_the_next_change_in_the_same_direction(ring):
    # Halves of 40 and 170 clocks: the first change is low to high at 40 and the next rising one at 250
    comp = np.zeros(560, dtype=np.int8)
    comp[40:80] = 1
    comp[250:290] = 1
    comp[460:500] = 1
    assert model.count_ring(comp, ring) == (210, False)
    assert model.count_ring(1 - comp, ring) == (210, False)


def test_one_clock_chatter_is_ignored(ring):
    comp = square(209, 5, False)
    clean = model.count_ring(comp, ring)
    for edge in np.nonzero(np.diff(comp))[0] + 1:
        comp[edge - 3] = comp[edge]
        if edge + 2 < len(comp):
            comp[edge + 2] = 1 - comp[edge + 2]
    comp[150] = 1 - comp[150]
    assert model.count_ring(comp, ring) == clean == (209, False)


def test_a_change_held_exactly_the_hold_clocks_counts_at_its_first_sample(ring):
    comp = np.zeros(560, dtype=np.int8)
    comp[10:12] = 1
    comp[162:] = 1
    assert model.count_ring(comp, ring) == (152, False)
    comp[11] = 0
    assert model.count_ring(comp, ring) == (None, True)


def test_counts_at_the_window_edges_pass_and_beyond_them_fail(ring):
    assert model.count_ring(square(130, 3, True), ring) == (130, False)
    assert model.count_ring(square(300, 3, True), ring) == (300, False)
    assert model.count_ring(square(128, 3, True), ring) == (128, True)
    assert model.count_ring(square(302, 3, True), ring) == (302, True)
    comp = np.zeros(560, dtype=np.int8)
    comp[20:40] = 1
    comp[149:] = 1
    assert model.count_ring(comp, ring) == (129, True)
    comp[149] = 0
    comp[150:] = 1
    assert model.count_ring(comp, ring) == (130, False)


def test_the_count_gives_up_when_its_last_change_is_accepted_after_the_give_up(ring):
    comp = np.zeros(600, dtype=np.int8)
    comp[300:400] = 1
    comp[558:] = 1
    assert model.count_ring(comp, ring) == (258, False)
    comp[558] = 0
    assert model.count_ring(comp, ring) == (None, True)
    assert model.count_ring(np.ones(560), ring) == (None, True)


def test_a_short_or_garbled_comp_record_fails(ring):
    with pytest.raises(ValueError, match="ends"):
        model.count_ring(np.zeros(559), ring)
    for garbled in ([], [[0, 1], [1, 0]], [0, 1, 2] * 200, [0, 1, -1] * 200, [0.0, float("nan")] * 300, ["0", "1"] * 300):
        with pytest.raises(ValueError):
            model.count_ring(garbled, ring)


def test_thresholds_sit_halfway_between_the_codes_scale_factors(ring):
    # 30 P / (23 + 2k) with P = 209, rounded half up
    assert model.tune_thresholds(ring) == [251, 232, 216, 202, 190, 179, 169]
    assert model.tune_thresholds(replace(ring, typical_clocks=200)) == [240, 222, 207, 194, 182, 171, 162]


def test_each_threshold_picks_the_lower_code_and_one_below_it_the_higher(ring):
    for k, threshold in enumerate(model.tune_thresholds(ring), start=1):
        assert model.pick_tune_code(threshold, ring) == k - 1
        assert model.pick_tune_code(threshold - 1, ring) == k
    assert model.pick_tune_code(ring.max_clocks, ring) == 0
    assert model.pick_tune_code(ring.min_clocks, ring) == 7
    with pytest.raises(ValueError):
        model.pick_tune_code(None, ring)


def test_a_tuning_code_scales_both_banks_by_their_unit_counts():
    loop = model.Loop(dither_capacitance=DITHER_CELL)
    assert loop.tune_code == 3
    for code in range(8):
        tuned = loop.at_code(code)
        assert tuned.tune_code == code
        assert tuned.c1 == pytest.approx(loop.c1 * (12 + code) / 15, rel=1e-12)
        assert tuned.c2 == pytest.approx(loop.c2 * (12 + code) / 15, rel=1e-12)
        assert tuned.dither_unit == pytest.approx(loop.dither_unit * 15 / (12 + code), rel=1e-12)
        assert replace(tuned, c1=loop.c1, c2=loop.c2, tune_code=3) == loop
    assert loop.at_code(0).at_code(7).c1 == pytest.approx(loop.c1 * 19 / 15, rel=1e-12)
    for code in (-1, 8, 2.0, True):
        with pytest.raises(ValueError):
            loop.at_code(code)


def tt_loop():
    return model_bench.loop_from_blocks(block_figures(), 1.8, 3.3)


def resonance_clocks(loop):
    return 2 * np.pi * np.sqrt(loop.rres * loop.c1 * loop.r2 * loop.c2) / model.CLOCK_S


def test_the_ring_counts_the_resonators_period_at_code_3(ring):
    loop = tt_loop()
    comp, v2 = model.ring_response(loop, model.Offsets(), ring, 50e-9, 0, 0)
    assert len(comp) == ring.give_up_clocks
    count, failed = model.count_ring(comp, ring)
    assert not failed
    assert count == pytest.approx(resonance_clocks(loop), rel=0.03)
    # About 26 mV of kick on v1 rings about 0.3 V on v2
    assert 0.2 < np.max(np.abs(v2)) < 0.5


def test_the_ring_runs_at_code_3_whatever_the_loops_code(ring):
    loop = tt_loop()
    at_three = model.ring_response(loop, model.Offsets(), ring, 50e-9, 0, 0)
    at_six = model.ring_response(loop.at_code(6).at_code(0), model.Offsets(), ring, 50e-9, 0, 0)
    assert np.array_equal(at_three[0], at_six[0])


def test_the_kick_moves_against_the_searched_codes_sign(ring):
    loop = tt_loop()
    low, _ = model.ring_response(loop, model.Offsets(), ring, 50e-9, 0, 0)
    high, _ = model.ring_response(loop, model.Offsets(), ring, 50e-9, 1, 0)
    assert low[0] == 0 and high[0] == 1


def test_offsets_and_the_searched_code_move_the_ring_but_not_its_count(ring):
    loop = tt_loop()
    clean, _ = model.count_ring(model.ring_response(loop, model.Offsets(), ring, 50e-9, 0, 0)[0], ring)
    offsets = model.Offsets(ota1=1.5e-3, ota2=-2e-3, comparator=8e-3, rfb1_mismatch=2e-3, force_mismatch=10e-12)
    calibration = model.calibrate(loop, offsets, 50e-9, ring)
    assert calibration.offset_code == model.calibration_search(loop, offsets, 50e-9)
    assert calibration.ring_count == pytest.approx(clean, abs=2)
    _, v2 = model.ring_response(loop, offsets, ring, 50e-9, calibration.offset_code < 0, calibration.offset_code)
    assert abs(np.mean(v2)) > 1e-3


@pytest.mark.parametrize("scale", [1.22, 1.0, 0.79])
def test_calibration_picks_the_code_that_brings_the_period_nearest_typical(ring, scale):
    loop = tt_loop().at_passives(1.0, scale)
    calibration = model.calibrate(loop, model.Offsets(), 50e-9, ring, previous_code=5)
    assert not calibration.tune_fail
    assert calibration.ring_count == pytest.approx(scale * resonance_clocks(tt_loop()), rel=0.03)
    assert calibration.tune_code == model.pick_tune_code(calibration.ring_count, ring)
    tuned = calibration.ring_count * (12 + calibration.tune_code) / 15
    assert tuned == pytest.approx(ring.typical_clocks, rel=0.036)
    others = [calibration.ring_count * (12 + code) / 15 for code in range(8) if code != calibration.tune_code]
    assert all(abs(other - ring.typical_clocks) >= abs(tuned - ring.typical_clocks) - 0.5 for other in others)


def test_a_failed_ring_keeps_the_previous_code(ring):
    loop = tt_loop().at_passives(1.0, 1.6)
    calibration = model.calibrate(loop, model.Offsets(), 50e-9, ring, previous_code=5)
    assert calibration.tune_fail and calibration.ring_count > ring.max_clocks
    assert calibration.tune_code == 5


def test_comp_levels_may_be_bits_signs_or_booleans(ring):
    comp = square(187, 11, True)
    assert model.count_ring(comp, ring) == model.count_ring(2 * comp - 1, ring) \
        == model.count_ring(comp.astype(bool), ring) == model.count_ring(comp.tolist(), ring) == (187, False)
