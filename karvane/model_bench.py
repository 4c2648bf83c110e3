"""Karvane model bench"""

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from karvane import blocks, measure, model
from karvane.blocks import DITHER_DRIVES

ROOT = Path(__file__).resolve().parent.parent
CLOCK_S = model.CLOCK_S
DAC_HZ = measure.LOOP_CLOCK_HZ / 2
FULL_SCALE = 1.0
TONE_SPACING_HZ = measure.LOOP_CLOCK_HZ / 4096

# SNDR record: the 30 kHz tone repeats every 2944 clocks
SNDR_HZ = 30e3
SNDR_PERIOD_CLOCKS = 2944
SNDR_RECORD_CLOCKS = 23 * SNDR_PERIOD_CLOCKS
SETTLE_CLOCKS = 2048

# Multitone: upstream tones 6 to 31, tone 18 left out, peak 12 dB above the rms
MTPR_TONES = [tone for tone in range(6, 32) if tone != 18]
MTPR_EMPTY = 18
MTPR_RECORD_CLOCKS = 16 * 4096
MTPR_RMS = FULL_SCALE / 4

# Ripple bench conditions over 16 of its 4096-clock windows
RIPPLE_VOLTS = 0.05
RIPPLE_HZ = 138e3
RIPPLE_WINDOW_CLOCKS = 4096
RIPPLE_WINDOWS = 16
RIPPLE_RECORD_CLOCKS = RIPPLE_WINDOWS * RIPPLE_WINDOW_CLOCKS

# Tone bench conditions for the swing comparison
SWING_HZ = 100e3
SWING_SETTLE_CLOCKS = 120
SWING_RECORD_CLOCKS = 354
SWING_DRAWS = 8
SWING_STEPS_PER_CLOCK = 128
SWING_DECISION_LEAD_S = 2e-9

# Offset search: the sign step and bits 3 to 0 integrate on the 3 units of C1 that tuning
# code 3 leaves with FULL low; the MSB step keeps the whole bank.
C1_UNITS = 15
SEARCH_C1_UNITS = 3
SEARCH_FULL_BITS = (4,)

# Largest time step of the transistor run. With the 7 ns step of the loop benches the
# trapezoidal method flips the comparator's latch at some bridge edges at fast_hot, which the
# circuit does not do; with 1 ns no decision is lost at any corner.
TRANSISTOR_MAX_STEP = "1n"


class BenchError(RuntimeError):
    """A block figure or a transistor run that the model bench cannot use."""


def held(function):
    """The bench DAC: a value per DAC update, held between updates."""
    return lambda time: function(np.floor(time * DAC_HZ) / DAC_HZ)


def tone(amplitude, frequency, phase=0.0):
    return held(lambda time: amplitude * np.sin(2 * np.pi * frequency * time + phase))


def multitone_phases(tones, seed=7, draws=400):
    """Phases of the lowest-peak draw among a fixed number of seeded draws."""
    generator = np.random.default_rng(seed)
    time = np.arange(4096) / measure.LOOP_CLOCK_HZ
    best, best_peak = None, np.inf
    for _ in range(draws):
        phases = generator.uniform(0, 2 * np.pi, len(tones))
        wave = sum(np.cos(2 * np.pi * tone * TONE_SPACING_HZ * time + phase) for tone, phase in zip(tones, phases))
        peak = np.max(np.abs(wave)) / np.sqrt(len(tones) / 2)
        if peak < best_peak:
            best, best_peak = phases, peak
    return best, best_peak


def multitone(tones, rms, phases, clocks):
    """The multitone's DAC updates, computed once and held."""
    amplitude = rms / np.sqrt(len(tones) / 2)
    updates = np.arange(clocks // 2 + 2) / DAC_HZ
    values = amplitude * sum(np.cos(2 * np.pi * tone * TONE_SPACING_HZ * updates + phase)
                             for tone, phase in zip(tones, phases))
    return lambda time: values[int(time * DAC_HZ)]


def _required(blocks, key):
    if key not in blocks:
        raise BenchError(f"block figure {key} is missing")
    value = float(blocks[key])
    if not np.isfinite(value):
        raise BenchError(f"block figure {key} is not finite")
    return value


def _required_tables(blocks, keys, step):
    """Response tables of equal length that reach past the decision after their edge."""
    tables = []
    for key in keys:
        if key not in blocks:
            raise BenchError(f"block table {key} is missing")
        table = np.asarray(blocks[key], dtype=float)
        if table.ndim != 1 or len(table) < 2 or not np.all(np.isfinite(table)):
            raise BenchError(f"block table {key} is not a finite list")
        tables.append(tuple(float(value) for value in table))
    if len({len(table) for table in tables}) != 1:
        raise BenchError(f"the tables {', '.join(keys)} differ in length")
    if not step > 0 or (len(tables[0]) - 1) * step <= model.LOGIC_CLOCK_S:
        raise BenchError("the dither response tables end before the decision after their edge")
    return tuple(tables)


def loop_from_blocks(blocks, vdd, vddh):
    """The loop with every parameter taken from the block decks of one corner."""
    side = {name: (_required(blocks, f"{name}_p") + _required(blocks, f"{name}_n")) / 2
            for name in ("rin", "rfb1", "c1", "r2", "rfb2", "c2", "rres")}
    timing = tuple((name, (_required(blocks, f"delay_{name}"), _required(blocks, f"dead_{name}")))
                   for name in model.EDGES)
    return model.Loop(
        **side,
        vddh=vddh,
        delay=float(np.mean([delay for _, (delay, _) in timing])),
        ota1_gain=_required(blocks, "ota1_gain"),
        ota1_ugf=_required(blocks, "ota1_ugf_hz"),
        ota1_ro=_required(blocks, "ota1_ro"),
        ota2_gain=_required(blocks, "ota2_gain"),
        ota2_ugf=_required(blocks, "ota2_ugf_hz"),
        ota2_ro=_required(blocks, "ota2_ro"),
        hysteresis=_required(blocks, "comparator_hysteresis"),
        leg_timing=timing,
        ron_p_high=_required(blocks, "ron_p_high"),
        ron_p_low=_required(blocks, "ron_p_low"),
        ron_n_high=_required(blocks, "ron_n_high"),
        ron_n_low=_required(blocks, "ron_n_low"),
        int1_noise_density=_required(blocks, "int1_noise_density"),
        int2_noise_density=_required(blocks, "int2_noise_density"),
        dither_capacitance=tuple(_required(blocks, f"dither_{drive}") for drive in DITHER_DRIVES),
        vdd=vdd,
        dither_response=_required_tables(blocks, [f"dither_response_{size}" for size in model.DITHER_CHANGES],
                                         _required(blocks, "dither_response_grid_s")),
        dither_response_step=_required(blocks, "dither_response_grid_s"),
    )


def without_dither(loop):
    """The same loop with the dither cell left out."""
    return replace(loop, dither_capacitance=None)


def ideal_of(loop):
    """The same coefficients with ideal amplifiers, comparator and bridge, and no noise."""
    return replace(loop, ota1_gain=None, ota2_gain=None, hysteresis=0.0, comparator_offset=0.0,
                   leg_timing=None, dead_time=0.0, ron_p_high=0.0, ron_p_low=0.0, ron_n_high=0.0,
                   ron_n_low=0.0, int1_noise_density=0.0, int2_noise_density=0.0)


def _tail(times, values, clocks, steps_per_clock=4):
    count = clocks * steps_per_clock
    return times[-count:], values[-count:]


def sndr_db(loop, seed=1, phase=0.0):
    """-6 dBFS 30 kHz tone, 25 to 138 kHz, over 23 tone repeats after settling."""
    times, line, *_ = model.simulate(loop, SETTLE_CLOCKS + SNDR_RECORD_CLOCKS,
                                     tone(0.5 * FULL_SCALE, SNDR_HZ, phase), seed=seed)
    return measure.sqndr_db(*_tail(times, line, SNDR_RECORD_CLOCKS), SNDR_HZ)


def mtpr_db(loop, seed=1):
    phases, crest = multitone_phases(MTPR_TONES)
    if 20 * np.log10(crest) > 12:
        raise BenchError(f"no multitone draw has a crest factor within 12 dB ({20 * np.log10(crest):.2f} dB)")
    times, line, *_ = model.simulate(loop, SETTLE_CLOCKS + MTPR_RECORD_CLOCKS,
                                     multitone(MTPR_TONES, MTPR_RMS, phases, SETTLE_CLOCKS + MTPR_RECORD_CLOCKS),
                                     seed=seed)
    return measure.mtpr_db(*_tail(times, line, MTPR_RECORD_CLOCKS), TONE_SPACING_HZ, MTPR_TONES, MTPR_EMPTY)


def ripple_rejection_db(loop, seed=1):
    """Half-scale DC input with 50 mV at 138 kHz on VDDH, over 16 windows of the ripple bench.

    Returns the rejection over the whole record and that of each window.
    """
    ripple = lambda time: RIPPLE_VOLTS * np.sin(2 * np.pi * RIPPLE_HZ * time)
    times, line, *_ = model.simulate(loop, SETTLE_CLOCKS + RIPPLE_RECORD_CLOCKS, held(lambda time: 0.5 * FULL_SCALE),
                                     ripple=ripple, seed=seed)
    times, line = _tail(times, line, RIPPLE_RECORD_CLOCKS)
    whole = 20 * np.log10(RIPPLE_VOLTS / measure.fundamental(times, line, RIPPLE_HZ))
    size = len(line) // RIPPLE_WINDOWS
    windows = [20 * np.log10(RIPPLE_VOLTS / measure.fundamental(times[index * size:(index + 1) * size],
                                                                 line[index * size:(index + 1) * size], RIPPLE_HZ))
               for index in range(RIPPLE_WINDOWS)]
    return float(whole), windows


def decision_moments():
    """Moments SWING_DECISION_LEAD_S before each clock edge of the tone bench's window."""
    edges = np.arange(SWING_SETTLE_CLOCKS + 1, SWING_SETTLE_CLOCKS + SWING_RECORD_CLOCKS + 1)
    return edges * CLOCK_S - SWING_DECISION_LEAD_S


def int2_swing_pp(loop, seed=1, draws=SWING_DRAWS):
    """Peak-to-peak second integrator output in the tone bench's window, median of draws.

    Returns the swing of the whole window and that of the samples ahead of each decision.
    The peak of so short a window is a wide statistic, so the model gives the median over
    noise seeds seed, seed + 1, ... It samples often enough to catch the step that each
    bridge edge puts on the output through the amplifier's output resistance, and the peak of
    each dither edge's kick about a nanosecond after it.
    """
    swings, sampled = [], []
    for draw in range(draws):
        times, _, _, v2, _ = model.simulate(loop, SWING_SETTLE_CLOCKS + SWING_RECORD_CLOCKS,
                                            tone(0.5 * FULL_SCALE, SWING_HZ), seed=seed + draw,
                                            steps_per_clock=SWING_STEPS_PER_CLOCK)
        count = SWING_RECORD_CLOCKS * SWING_STEPS_PER_CLOCK
        swings.append(np.ptp(v2[-count:]))
        sampled.append(np.ptp(np.interp(decision_moments(), times[-count:], v2[-count:])))
    return float(np.median(swings)), float(np.median(sampled))


def stability_sweep(loop, amplitudes, delays, clocks=8 * 2048, seed=1):
    """SNDR against input amplitude, and against excess delay at -6 dBFS, 34.5 kHz tone."""
    frequency = 4 * measure.LOOP_CLOCK_HZ / 2048
    def figure(this, amplitude):
        times, line, *_ = model.simulate(this, SETTLE_CLOCKS + clocks, tone(amplitude, frequency), seed=seed)
        try:
            return measure.sqndr_db(*_tail(times, line, clocks), frequency)
        except measure.MeasurementError:
            return float("nan")
    by_amplitude = [figure(loop, amplitude) for amplitude in amplitudes]
    by_delay = []
    for delay in delays:
        shift = delay - loop.delay
        timing = None if loop.leg_timing is None else tuple(
            (name, (max(edge_delay + shift, dead), dead)) for name, (edge_delay, dead) in loop.leg_timing)
        by_delay.append(figure(replace(loop, delay=delay, leg_timing=timing), 0.5 * FULL_SCALE))
    return by_amplitude, by_delay


# Transistor run of the tone bench's stimulus

def kit_cells(names):
    """Subcircuits of the kit's standard cells that the logic buffers use."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    path = library / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    parts = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise BenchError(f"{name} is not in {path}")
        parts.append(match.group(0) + "\n")
    return "".join(parts)


def transistor_deck(header, netlist, stimulus, cosim):
    """The whole loop under the tone bench's stimulus, with the cells of this corner."""
    harness = blocks.without_includes(ROOT / "benches" / "loop_harness.sp").replace("$ROOT/build/cosim/karvane_cal_cosim.so",
                                                                               str(cosim))
    parts = [
        "* Karvane second integrator swing, tone stimulus\n",
        f".include {header}\n",
        f".include {netlist}\n",
        blocks.without_includes(ROOT / "circuits" / "integrator1.sp"),
        blocks.without_includes(ROOT / "circuits" / "integrator2.sp"),
        blocks.without_includes(ROOT / "circuits" / "karvane.sp"),
        (ROOT / "circuits" / "logic_buffers.sp").read_text(),
        kit_cells(sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", (ROOT / "circuits" / "logic_buffers.sp").read_text())))),
        f".include {stimulus}\n",
        harness,
        "Vvdd vddsrc 0 {vdd}\nRvdd vddsrc VDD 0.2\nVvddh vddhsrc 0 {vddh}\nRvddh vddhsrc VDDH 0.2\n",
        ".save v(xdut.out2p) v(xdut.out2n) v(dp1) v(dp0) v(dn1) v(dn0)\n",
        f".tran 7.07654n {(SWING_SETTLE_CLOCKS + SWING_RECORD_CLOCKS) * CLOCK_S:.6e} {SWING_SETTLE_CLOCKS * CLOCK_S:.6e}"
        f" {TRANSISTOR_MAX_STEP}\n",
        ".control\nset num_threads=1\nset xtrtol=7\nrun\nrusage all\n",
        "let int2 = v(xdut.out2p) - v(xdut.out2n)\nset wr_singlescale\nset wr_vecnames\n",
        f"wrdata swing_int2.txt int2 {' '.join(DITHER_DRIVES)}\n.endc\n.end\n",
    ]
    return "".join(parts)


def check_dither_sequence(record, vdd):
    """Fail unless the dither drives before each decision of a transistor record are the model's.

    The sample is taken a quarter clock before each clock edge, after the logic clock's new
    levels have settled. The drives depend on the seed and the start clock alone.
    """
    time = record["time"]
    clocks = SWING_SETTLE_CLOCKS + SWING_RECORD_CLOCKS
    edges = np.arange(SWING_SETTLE_CLOCKS + 1, clocks + 1)
    moments = (edges - 0.25) * CLOCK_S
    moments = moments[moments <= time[-1]]
    if len(moments) < SWING_RECORD_CLOCKS - 1:
        raise BenchError("the transistor record does not reach the decisions of its window")
    expected = model.dither_drives(model.Loop(), clocks)[edges[:len(moments)] - 1]
    for column, drive in enumerate(DITHER_DRIVES):
        seen = np.interp(moments, time, record[drive]) > vdd / 2
        wrong = np.nonzero(seen != expected[:, column].astype(bool))[0]
        if len(wrong):
            raise BenchError(f"{drive.upper()} of the transistor run differs from the model's sequence "
                             f"before clock {edges[wrong[0]]}")


def transistor_swing_pp(folder, header, netlist, vdd):
    """Swing of the transistor run's window, and that of its samples ahead of each decision."""
    stimulus = ROOT / "build" / "stimuli" / "tone.sp"
    cosim = ROOT / "build" / "cosim" / "karvane_cal_cosim.so"
    for path in (stimulus, cosim):
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make all first")

    # The dither cell comes with the leaf cells of the netlist, as every other block does
    if not re.search(r"(?im)^\.subckt\s+dither\s", Path(netlist).read_text()):
        raise BenchError(f"{netlist} does not hold the dither cell")
    print("model bench: transistor run of the tone stimulus (second integrator swing)", flush=True)
    try:
        blocks.run_deck(folder, "swing", transistor_deck(header, netlist, stimulus, cosim))
        record = blocks.record(folder, "swing_int2.txt")
        values = record["int2"]
    except blocks.DeckError as error:
        raise BenchError(f"the transistor run failed: {error}") from None
    if len(values) < 100 or not np.all(np.isfinite(values)):
        raise BenchError("the transistor record is short or non-finite")
    check_dither_sequence(record, vdd)
    moments = decision_moments()
    if moments[-1] > record["time"][-1] or moments[0] < record["time"][0]:
        raise BenchError("the transistor record does not hold every decision of its window")
    return float(np.ptp(values)), float(np.ptp(np.interp(moments, record["time"], values)))


def search_of(figures):
    """The logic's offset search with the trim DAC of the block decks."""
    lsb = _required(figures, "trim_lsb_a")
    return model.Search(c1_share=SEARCH_C1_UNITS / C1_UNITS, full_bits=SEARCH_FULL_BITS,
                        round_share=_required(figures, "trim_round_a") / lsb)


def seed_offsets(figures, seed):
    """The block offsets of one mismatch seed.

    The block decks give an amplifier's offset as the input that would make its own output
    imbalance, which is minus the summing-node voltage that the model holds.
    """
    return model.Offsets(
        ota1=-_required(figures, f"ota1_offset_{seed}"),
        ota2=-_required(figures, f"ota2_offset_{seed}"),
        comparator=_required(figures, f"comparator_offset_{seed}"),
        rfb1_mismatch=_required(figures, f"rfb1_mismatch_{seed}"),
        force_mismatch=_required(figures, f"force_mismatch_{seed}"),
    )


def offset_budget(loop, figures, seeds):
    """The search of each mismatch seed in the model, and its residual by term, in mV."""
    lsb = _required(figures, "trim_lsb_a")
    search = search_of(figures)
    terms = {name: [] for name in ("ota1", "ota2", "comparator", "rfb1_mismatch", "force_mismatch")}
    untrimmed, trimmed = [], []
    for seed in seeds:
        offsets = seed_offsets(figures, seed)
        for name in terms:
            alone = model.Offsets(**{name: getattr(offsets, name)})
            terms[name].append(1000 * model.search_residual(loop, alone, search))
        untrimmed.append(1000 * model.closed_loop_offset(loop, offsets))
        trimmed.append(1000 * model.trimmed_offset(loop, offsets, lsb, search)[1])
    return terms, untrimmed, trimmed


def ring_calibrations(loop, figures, seeds, ring):
    """CAL of the nominal die and of each mismatch seed: the search, then the ring."""
    lsb = _required(figures, "trim_lsb_a")
    search = search_of(figures)
    dies = {"": model.Offsets(), **{f"_seed{seed}": seed_offsets(figures, seed) for seed in seeds}}
    return {name: model.calibrate(loop, offsets, lsb, ring, search) for name, offsets in dies.items()}


def report_calibration(suffix, calibration):
    if calibration.ring_count is None:
        print(f"model bench: no ring count{suffix.replace('_', ' ')} within the give-up", flush=True)
    else:
        report(f"ring_count_clocks{suffix}", calibration.ring_count)
    report(f"tune_code{suffix}", calibration.tune_code)
    report(f"tune_fail{suffix}", int(calibration.tune_fail))


def report(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch-seeds", default="1,2,3,4")
    options = parser.parse_args(arguments)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if options.out is None or not header or not netlist:
        print("model bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    folder = Path(options.out).resolve()
    vdd, vddh = float(os.environ.get("SIGNOFF_VDD", "1.8")), float(os.environ.get("SIGNOFF_VDDH", "3.3"))

    # Start the transistor run beside the block decks and the model, which do not need it
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor = pool.submit(transistor_swing_pp, folder, header, netlist, vdd)
        status = model_figures(options, folder, header, netlist, vdd, vddh, transistor)
    return status


def model_figures(options, folder, header, netlist, vdd, vddh, transistor):
    try:
        # Block figures of this corner
        print(f"model bench: block decks at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", flush=True)
        seeds = [int(seed) for seed in options.mismatch_seeds.split(",") if seed]
        figures = blocks.measure(folder / "blocks", header, netlist, vdd, vddh, seeds=seeds)
        loop = loop_from_blocks(figures, vdd, vddh)
        plain = without_dither(loop)

        # Switching path, stage by stage from the clock at the comparator
        for edge in ("rise", "fall"):
            for stage, _ in blocks.PATH_STAGES:
                report(f"stage_{stage}_{edge}_ns", 1e9 * figures[f"stage_{stage}_{edge}"])
            report(f"dead_p_{edge}_ns", 1e9 * figures[f"dead_p_{edge}"])

        report("dither_cd_p_ff", 1e15 * figures["dither_dp0"])
        report("dither_cd_n_ff", 1e15 * figures["dither_dn0"])
        report("dither_unit_mv", 1e3 * loop.dither_unit)
        report("dither_peak_mv", 3e3 * loop.dither_unit)

        # Dither response of the transistors against the model's own
        grid = loop.dither_response_step * np.arange(len(loop.dither_response[0]))
        _, settled = model.own_dither_response(loop, len(grid), loop.dither_response_step)
        report("dither_model_settled_unit_mv", 1e3 * loop.dither_unit * settled)
        report("dither_settled_unit_mv", 1e3 * figures["dither_settled_unit"])
        report("dither_settled_spread_pct", 100 * figures["dither_settled_spread"])
        for size, table in zip(model.DITHER_CHANGES, loop.dither_response):
            report(f"dither_peak_{size}", figures[f"dither_peak_{size}"])
            report(f"dither_peak_time_{size}_ns", 1e9 * figures[f"dither_peak_time_{size}"])
            report(f"dither_at_decision_{size}", float(np.interp(model.LOGIC_CLOCK_S, grid, table)))
        report("dither_asymmetry_pct", 100 * figures["dither_asymmetry"])
        report("dither_superposition_error_pct", 100 * figures["dither_superposition_error"])

        # Offset budget of the search
        terms, untrimmed, trimmed = offset_budget(loop, figures, seeds)
        for name, values in terms.items():
            report(f"budget_{name}_mv", max(abs(value) for value in values))
        report("budget_rss_mv", float(np.sqrt(sum(max(abs(value) for value in values) ** 2
                                                  for values in terms.values()) + 0.5**2)))
        report("model_offset_untrimmed_mv", max(abs(value) for value in untrimmed))
        report("model_offset_trimmed_mv", max(abs(value) for value in trimmed))

        # RC tuning of the nominal die and of each seed
        print("model bench: ring measurement after the offset search", flush=True)
        ring = model.read_ring_parameters(ROOT / "logic" / "karvane_cal.sv")
        report("ring_model_clocks", 2 * np.pi * np.sqrt(loop.rres * loop.c1 * loop.r2 * loop.c2) / CLOCK_S)
        calibrations = ring_calibrations(loop, figures, seeds, ring)
        for suffix, calibration in calibrations.items():
            report_calibration(suffix, calibration)
        tuned = loop.at_code(calibrations[""].tune_code)
        (folder / "model_loop.json").write_text(json.dumps({**figures, "vdd": vdd, "vddh": vddh,
                                                            "tune_code": tuned.tune_code}, indent=1))

        # Loop figures at the tuned code, with the dither and without it, and at code 3
        # At code 3 the untuned loop is the tuned one, so its figures are not run twice.
        retuned = tuned.tune_code != loop.tune_code
        print(f"model bench: SNDR, 30 kHz tone, tuning code {tuned.tune_code}", flush=True)
        sndr = sndr_db(tuned, options.seed)
        report("sndr_db", sndr)
        report("sndr_db_untuned", sndr_db(loop, options.seed) if retuned else sndr)
        report("ideal_sndr_db", sndr_db(ideal_of(tuned), options.seed))
        report("sndr_no_dither_db", sndr_db(without_dither(tuned), options.seed))
        print("model bench: MTPR, upstream multitone", flush=True)
        mtpr = mtpr_db(tuned, options.seed)
        report("mtpr_db", mtpr)
        report("mtpr_db_untuned", mtpr_db(loop, options.seed) if retuned else mtpr)
        report("mtpr_no_dither_db", mtpr_db(without_dither(tuned), options.seed))
        print(f"model bench: ripple rejection, {RIPPLE_WINDOWS} windows of {RIPPLE_WINDOW_CLOCKS} clocks", flush=True)
        tuned_ripple = ripple_rejection_db(tuned, options.seed)
        variants = (("with dither", "{}_db", tuned_ripple),
                    ("without dither", "{}_no_dither_db", ripple_rejection_db(without_dither(tuned), options.seed)),
                    ("with dither at code 3", "{}_db_untuned",
                     ripple_rejection_db(loop, options.seed) if retuned else tuned_ripple))
        for label, name, (whole, windows) in variants:
            print(f"model bench: ripple windows {label}: {' '.join(f'{value:.2f}' for value in windows)} dB",
                  flush=True)
            report(name.format("ripple_rejection"), whole)
            report(name.format("ripple_window_median"), float(np.median(windows)))
            report(name.format("ripple_window_min"), float(np.min(windows)))

        # Agreement with the transistors, whose run stays at code 3 before CAL
        print("model bench: second integrator swing at code 3", flush=True)
        model_swing, model_sampled = int2_swing_pp(loop, options.seed)
        plain_swing, plain_sampled = int2_swing_pp(plain, options.seed)
        unkicked_swing, _ = int2_swing_pp(replace(loop, dither_response=None), options.seed)
        transistor_swing, transistor_sampled = transistor.result()
        report("int2_swing_no_dither_pp_v", plain_swing)
        report("int2_swing_no_response_pp_v", unkicked_swing)
        report("int2_sampled_pp_v", model_sampled)
        report("int2_sampled_no_dither_pp_v", plain_sampled)
        report("transistor_int2_sampled_pp_v", transistor_sampled)
        report("int2_sampled_error_pct", 100 * abs(model_sampled - transistor_sampled) / transistor_sampled)
        report("int2_swing_pp_v", model_swing)
        report("transistor_int2_swing_pp_v", transistor_swing)
        report("int2_swing_error_pct", 100 * abs(model_swing - transistor_swing) / transistor_swing)
    except (BenchError, measure.MeasurementError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
