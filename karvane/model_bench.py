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

# Ripple bench conditions over 16 of its windows
RIPPLE_VOLTS = 0.05
RIPPLE_HZ = 138e3
RIPPLE_RECORD_CLOCKS = 16 * 2048

# Tone bench conditions for the swing comparison
SWING_HZ = 100e3
SWING_SETTLE_CLOCKS = 120
SWING_RECORD_CLOCKS = 354
SWING_DRAWS = 8
SWING_STEPS_PER_CLOCK = 64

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


def loop_from_blocks(blocks, vddh):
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
    )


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
    """Half-scale DC input with 50 mV at 138 kHz on VDDH, over 16 windows of the ripple bench."""
    ripple = lambda time: RIPPLE_VOLTS * np.sin(2 * np.pi * RIPPLE_HZ * time)
    times, line, *_ = model.simulate(loop, SETTLE_CLOCKS + RIPPLE_RECORD_CLOCKS, held(lambda time: 0.5 * FULL_SCALE),
                                     ripple=ripple, seed=seed)
    return 20 * np.log10(RIPPLE_VOLTS / measure.fundamental(*_tail(times, line, RIPPLE_RECORD_CLOCKS), RIPPLE_HZ))


def int2_swing_pp(loop, seed=1, draws=SWING_DRAWS):
    """Peak-to-peak second integrator output in the tone bench's window, median of draws.

    The peak of so short a window is a wide statistic, so the model gives the median over
    noise seeds seed, seed + 1, ... It samples often enough to catch the step that each
    bridge edge puts on the output through the amplifier's output resistance.
    """
    swings = []
    for draw in range(draws):
        _, _, _, v2, _ = model.simulate(loop, SWING_SETTLE_CLOCKS + SWING_RECORD_CLOCKS,
                                        tone(0.5 * FULL_SCALE, SWING_HZ), seed=seed + draw,
                                        steps_per_clock=SWING_STEPS_PER_CLOCK)
        swings.append(np.ptp(v2[-SWING_RECORD_CLOCKS * SWING_STEPS_PER_CLOCK:]))
    return float(np.median(swings))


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
        ".save v(xdut.out2p) v(xdut.out2n)\n",
        f".tran 7.07654n {(SWING_SETTLE_CLOCKS + SWING_RECORD_CLOCKS) * CLOCK_S:.6e} {SWING_SETTLE_CLOCKS * CLOCK_S:.6e}"
        f" {TRANSISTOR_MAX_STEP}\n",
        ".control\nset num_threads=1\nset xtrtol=7\nrun\nrusage all\n",
        "let int2 = v(xdut.out2p) - v(xdut.out2n)\nset wr_singlescale\nset wr_vecnames\n",
        "wrdata swing_int2.txt int2\n.endc\n.end\n",
    ]
    return "".join(parts)


def transistor_swing_pp(folder, header, netlist):
    stimulus = ROOT / "build" / "stimuli" / "tone.sp"
    cosim = ROOT / "build" / "cosim" / "karvane_cal_cosim.so"
    for path in (stimulus, cosim):
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make all first")
    print("model bench: transistor run of the tone stimulus (second integrator swing)", flush=True)
    try:
        blocks.run_deck(folder, "swing", transistor_deck(header, netlist, stimulus, cosim))
        values = blocks.record(folder, "swing_int2.txt")["int2"]
    except blocks.DeckError as error:
        raise BenchError(f"the transistor run failed: {error}") from None
    if len(values) < 100 or not np.all(np.isfinite(values)):
        raise BenchError("the transistor record is short or non-finite")
    return float(np.ptp(values))


def offset_budget(loop, figures, seeds):
    """The search of each mismatch seed in the model, and its residual by term, in mV."""
    lsb = _required(figures, "trim_lsb_a")
    search = model.Search(c1_share=SEARCH_C1_UNITS / C1_UNITS, full_bits=SEARCH_FULL_BITS,
                          round_share=_required(figures, "trim_round_a") / lsb)
    terms = {name: [] for name in ("ota1", "ota2", "comparator", "rfb1_mismatch", "force_mismatch")}
    untrimmed, trimmed = [], []
    for seed in seeds:
        # The block decks give an amplifier's offset as the input that would make its own
        # output imbalance, which is minus the summing-node voltage that the model holds.
        offsets = model.Offsets(
            ota1=-_required(figures, f"ota1_offset_{seed}"),
            ota2=-_required(figures, f"ota2_offset_{seed}"),
            comparator=_required(figures, f"comparator_offset_{seed}"),
            rfb1_mismatch=_required(figures, f"rfb1_mismatch_{seed}"),
            force_mismatch=_required(figures, f"force_mismatch_{seed}"),
        )
        for name in terms:
            alone = model.Offsets(**{name: getattr(offsets, name)})
            terms[name].append(1000 * model.search_residual(loop, alone, search))
        untrimmed.append(1000 * model.closed_loop_offset(loop, offsets))
        trimmed.append(1000 * model.trimmed_offset(loop, offsets, lsb, search)[1])
    return terms, untrimmed, trimmed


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
        transistor = pool.submit(transistor_swing_pp, folder, header, netlist)
        status = model_figures(options, folder, header, netlist, vdd, vddh, transistor)
    return status


def model_figures(options, folder, header, netlist, vdd, vddh, transistor):
    try:
        # Block figures of this corner
        print(f"model bench: block decks at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", flush=True)
        seeds = [int(seed) for seed in options.mismatch_seeds.split(",") if seed]
        figures = blocks.measure(folder / "blocks", header, netlist, vdd, vddh, seeds=seeds)
        (folder / "model_loop.json").write_text(json.dumps({**figures, "vddh": vddh}, indent=1))
        loop = loop_from_blocks(figures, vddh)

        # Offset budget of the search
        terms, untrimmed, trimmed = offset_budget(loop, figures, seeds)
        for name, values in terms.items():
            report(f"budget_{name}_mv", max(abs(value) for value in values))
        report("budget_rss_mv", float(np.sqrt(sum(max(abs(value) for value in values) ** 2
                                                  for values in terms.values()) + 0.5**2)))
        report("model_offset_untrimmed_mv", max(abs(value) for value in untrimmed))
        report("model_offset_trimmed_mv", max(abs(value) for value in trimmed))

        # Loop figures
        print("model bench: SNDR, 30 kHz tone", flush=True)
        report("sndr_db", sndr_db(loop, options.seed))
        report("ideal_sndr_db", sndr_db(ideal_of(loop), options.seed))
        print("model bench: MTPR, upstream multitone", flush=True)
        report("mtpr_db", mtpr_db(loop, options.seed))
        print("model bench: ripple rejection, 16 windows", flush=True)
        report("ripple_rejection_db", ripple_rejection_db(loop, options.seed))

        # Agreement with the transistors
        model_swing = int2_swing_pp(loop, options.seed)
        transistor_swing = transistor.result()
        report("int2_swing_pp_v", model_swing)
        report("transistor_int2_swing_pp_v", transistor_swing)
        report("int2_swing_error_pct", 100 * abs(model_swing - transistor_swing) / transistor_swing)
    except (BenchError, measure.MeasurementError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
