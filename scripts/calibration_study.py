#!/usr/bin/env python3
"""Calibration search against the loop model, sample by sample"""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from karvane import model, model_bench, post  # noqa: E402

CLOCK_S = model.CLOCK_S

# The logic releases the integrators on a falling clock edge and the comparator decides on a
# rising edge, so each step integrates 31.5 clocks from its release to its decision.
SEARCH = model.Search(integrate_clocks=31.5, c1_share=model_bench.SEARCH_C1_UNITS / model_bench.C1_UNITS,
                      full_bits=model_bench.SEARCH_FULL_BITS)
RELEASE_CLOCKS = post.SETTLE_CLOCKS + 2
CODES = 31

# Terms fitted to each sample's integrator outputs over the six steps, in V, A, a share and V, A
TERMS = ("int1 release", "int1 current", "trim scale", "int2 release", "int2 current")
PROBE = 1e-4

# Closed-loop refinement
# Its count of COMP over 2x128 clocks resolves about 0.4 mV at the line, 0.2 mV at the input.
REFINE_CLOCKS = 600
REFINE_RESOLUTION_V = 0.2e-3


def load_loop(model_folder, extra):
    """The loop and the block figures of one model bench run, with missing figures from extra."""
    found = sorted(Path(model_folder).rglob("model_loop.json"))
    if len(found) != 1:
        raise SystemExit(f"study: {model_folder} holds {len(found)} model_loop.json files, not one")
    figures = json.loads(found[0].read_text())
    if extra:
        figures = {**json.loads(Path(extra).read_text()), **figures}
    for key in ("trim_lsb_a", "trim_round_a"):
        if key not in figures:
            raise SystemExit(f"study: no {key} in {found[0]}; give a block decks' blocks.json with --blocks")
    print(f"study: model loop from {found[0]}", flush=True)
    return model_bench.loop_from_blocks(figures, float(figures["vdd"]), float(figures["vddh"])), figures


def bench_scale(loop):
    """Volts of the bench's input-referred offset (bridge mean over 2) per volt of the model's."""
    return loop.rfb1 / (2 * (loop.rin + model.DAC_SOURCE_OHMS))


class Sample:
    """One calibration run: its figures, its search steps and its integrator outputs."""

    def __init__(self, folder, vdd):
        self.name = folder.name
        record = post.read_record(folder / "calibration_nodes.txt")
        self.figures = post.calibration_figures(record, vdd)
        time = post.column(record, "time")
        short = post.rising_edge(time, post.column(record, "short"), vdd / 2)
        int1 = post.column(record, "out1p") - post.column(record, "out1n")
        int2 = post.column(record, "out2p") - post.column(record, "out2n")

        # Read the DAC that each step applied, in the middle of its integration
        self.steps = []
        for step in range(len(post.SEARCH_STEPS)):
            release = short + (RELEASE_CLOCKS + post.STEP_CLOCKS * step) * CLOCK_S
            middle = release + 16 * CLOCK_S
            pins = {name: np.interp(middle, time, post.column(record, name)) > vdd / 2
                    for name in ("trim4", "trim3", "trim2", "trim1", "trim0", "sign")}
            code = sum(int(pins[f"trim{bit}"]) << bit for bit in range(5))
            moments = release + (np.arange(1, 33) - 0.5) * CLOCK_S - post.DECISION_LEAD_S
            self.steps.append({
                "polarity": -1.0 if pins["sign"] else 1.0, "code": code, "round": step > 0,
                "int1": np.interp(moments, time, int1), "int2": np.interp(moments, time, int2),
            })

        # Read each decision from the working register after its step
        self.decisions = []
        for step in range(len(post.SEARCH_STEPS)):
            after = short + (RELEASE_CLOCKS + post.STEP_CLOCKS * step + 33) * CLOCK_S
            if step == 0:
                self.decisions.append(bool(np.interp(after, time, post.column(record, "sign")) > vdd / 2))
            else:
                bit = 5 - step
                kept = np.interp(after, time, post.column(record, f"trim{bit}")) > vdd / 2
                self.decisions.append(bool(kept) == self.decisions[0])

    def value(self, name):
        return self.figures[name]


def comparator_threshold(sample):
    """The comparator threshold that the six decisions allow, nearest to the middle of their range.

    COMP is high when v2 lies above the threshold, so the threshold lies above every v2 that
    gave COMP low and below every v2 that gave COMP high. A range open on one side gives its
    one bound, or zero when zero lies inside it.
    """
    low, high = comparator_bracket(sample)
    if low >= high:
        raise SystemExit(f"study: {sample.name}: no comparator threshold agrees with the decisions")
    if np.isfinite(low) and np.isfinite(high):
        return 1e-3 * (low + high) / 2
    if low < 0 < high:
        return 0.0
    return 1e-3 * (low if np.isfinite(low) else high)


def sample_offsets(sample, loop):
    """The model's offsets of a sample: its follower outputs, FORCE error, comparator and untrimmed offset.

    Every term of the closed loop that the sample does not measure on its own (Rfb1 and Rin
    mismatch, the DAC at code zero) acts as a current into the first summing node, the same in
    the search and in closed loop, so it is put in as the Rfb1 mismatch that gives the
    sample's untrimmed offset.
    """
    offsets = model.Offsets(ota1=-1e-3 * sample.value("ota1_reset_offset_mv"),
                            ota2=-1e-3 * sample.value("ota2_reset_offset_mv"),
                            comparator=-comparator_threshold(sample),
                            force_mismatch=2e-3 * sample.value("force_error_mv") * CLOCK_S / loop.vddh)
    scale = bench_scale(loop)
    known = model.closed_loop_offset(loop, offsets) * scale
    per_unit = model.closed_loop_offset(loop, model.Offsets(rfb1_mismatch=1.0)) * scale
    return replace(offsets, rfb1_mismatch=(1e-3 * sample.value("offset_untrimmed_signed_mv") - known) / per_unit)


def step_current(step, lsb, round_share):
    return step["polarity"] * (step["code"] - (round_share if step["round"] else 0.0)) * lsb


def with_terms(search, terms, lsb):
    """The search and its DAC's LSB with fitted terms added."""
    release1, current1, scale, release2, current2 = terms
    moved = replace(search, release=(search.release[0] + release1, search.release[1] + release2),
                    currents=(search.currents[0] + current1, search.currents[1] + current2))
    return moved, lsb * (1 + scale)


def fit_terms(sample, loop, offsets, lsb, round_share):
    """Release steps, extra currents and DAC scale that bring the model's steps onto the record."""
    rows, target = [], []
    clocks = np.arange(2, 33)
    for step in sample.steps:
        current = step_current(step, lsb, round_share)
        base = model.search_trajectory(loop, offsets, current, SEARCH)
        responses = []
        for index, probe in enumerate(probes(lsb)):
            terms = [0.0] * len(TERMS)
            terms[index] = probe
            moved_search, moved_lsb = with_terms(SEARCH, terms, lsb)
            moved = model.search_trajectory(loop, offsets, current * moved_lsb / lsb, moved_search)
            responses.append((moved - base)[2 * clocks - 1] / probe)

        # Weigh v2 down by ten, its spread in volts against v1's
        for column, weight in ((0, 1.0), (1, 0.1)):
            rows.append(weight * np.column_stack([response[:, column] for response in responses]))
            target.append(weight * (step[f"int{column + 1}"][clocks - 1] - base[2 * clocks - 1, column]))
    matrix, wanted = np.vstack(rows), np.concatenate(target)
    terms, *_ = np.linalg.lstsq(matrix, wanted, rcond=None)
    before = np.sqrt(np.mean(wanted**2))
    after = np.sqrt(np.mean((wanted - matrix @ terms) ** 2))
    return terms, before, after


def probes(lsb):
    return (PROBE, PROBE * lsb, PROBE, PROBE, PROBE * lsb)


def sensed(loop, offsets, current, search):
    return model.search_trajectory(loop, offsets, current, search)[-1, 1] + offsets.comparator


def code_error_share(loop, offsets, terms, lsb, untrimmed_lsb):
    """Each fitted term's share of the code error, in LSB.

    A term that moves v2 at the sign decision shares that move over v2's step per LSB. A DAC
    scale k in the search lets it null the untrimmed offset with a code short by k of it.
    """
    slope = (sensed(loop, offsets, lsb, SEARCH) - sensed(loop, offsets, 0.0, SEARCH))
    shares = []
    for index in range(len(TERMS)):
        alone = [0.0] * len(TERMS)
        alone[index] = terms[index]
        if TERMS[index] == "trim scale":
            shares.append(terms[index] * untrimmed_lsb)
            continue
        moved_search, _ = with_terms(SEARCH, alone, lsb)
        shares.append(-(sensed(loop, offsets, 0.0, moved_search) - sensed(loop, offsets, 0.0, SEARCH)) / slope)
    return shares


def comparator_bracket(sample):
    """Range of the comparator's threshold that the six decisions allow, in mV of v2."""
    values = [sample.value(f"int2_at_{step}_mv") for step in post.SEARCH_STEPS]
    high = [value for value, decision in zip(values, sample.decisions) if decision]
    low = [value for value, decision in zip(values, sample.decisions) if not decision]
    return (max(low) if low else -np.inf), (min(high) if high else np.inf)


def predicted(loop, offsets, lsb, round_share, search=SEARCH, terms=None, refine=False):
    """Searched code and closed-loop offset in the bench's mV, with fitted terms if given."""
    search = replace(search, round_share=round_share)
    search_lsb = lsb
    if terms is not None:
        search, search_lsb = with_terms(search, terms, lsb)
    code = model.calibration_search(loop, offsets, search_lsb, search)
    offset = model.closed_loop_offset(loop, offsets, code * lsb)
    if refine:
        neighbour = code - int(np.sign(offset))
        other = model.closed_loop_offset(loop, offsets, neighbour * lsb)
        if abs(neighbour) <= CODES and abs(other) + REFINE_RESOLUTION_V / bench_scale(loop) < abs(offset):
            code, offset = neighbour, other
    return code, 1000 * offset * bench_scale(loop)


def remedies(loop, samples, lsb, round_share):
    """Worst trimmed offset over the samples for each remedy of the search, in mV."""
    cases = [
        ("present search", 0, {}),
        ("C1 at 0.27 of typical during the search", 0, {"search": replace(SEARCH, c1_share=0.27)}),
        ("second integrator released 8 clocks after the first", 0,
         {"search": replace(SEARCH, int2_hold_clocks=8)}),
        ("second integrator released 16 clocks after the first", 0,
         {"search": replace(SEARCH, int2_hold_clocks=16)}),
        ("ota2 offset at 0.63 of its own (L 3 um top sources)", 0, {"ota2": 0.63}),
        ("both amplifier offsets halved", 0, {"ota1": 0.5, "ota2": 0.5}),
        ("closed-loop refinement against one neighbour", REFINE_CLOCKS, {"refine": True}),
        ("C1 at 0.27 and the refinement", REFINE_CLOCKS,
         {"search": replace(SEARCH, c1_share=0.27), "refine": True}),
    ]
    table = []
    for name, clocks, change in cases:
        results = []
        for sample, offsets, terms in samples:
            moved = replace(offsets, ota1=offsets.ota1 * change.get("ota1", 1.0),
                            ota2=offsets.ota2 * change.get("ota2", 1.0))
            results.append(predicted(loop, moved, lsb, round_share, change.get("search", SEARCH), terms,
                                     change.get("refine", False))[1])
        table.append((name, clocks, results))
        print(f"study: remedy {name}: worst {max(abs(value) for value in results):.2f} mV", flush=True)
    return table


def study(calibration_folder, model_folder, blocks, vdd, dac_folder):
    loop, figures = load_loop(model_folder, blocks)
    lsb = float(figures["trim_lsb_a"])
    round_share = float(figures["trim_round_a"]) / lsb
    scale = bench_scale(loop)
    lsb_mv = 1000 * lsb * (loop.rin + model.DAC_SOURCE_OHMS) * scale
    print(f"study: LSB {1e9 * lsb:.2f} nA, {lsb_mv:.3f} mV at the input; round unit {round_share:.3f} LSB", flush=True)

    folders = sorted(path.parent for path in Path(calibration_folder).rglob("calibration_nodes.txt"))
    if not folders:
        raise SystemExit(f"study: no calibration record under {calibration_folder}")

    # Compare each sample with the model's search on its own offsets
    rows, terms_rows, samples = [], [], []
    for folder in folders:
        print(f"study: {folder.name}", flush=True)
        sample = Sample(folder, vdd)
        offsets = sample_offsets(sample, loop)
        untrimmed = sample.value("offset_untrimmed_signed_mv")
        code = int(sample.value("trim_code"))
        model_code, model_trimmed = predicted(loop, offsets, lsb, round_share)
        terms, before, after = fit_terms(sample, loop, offsets, lsb, round_share)
        fitted_code, _ = predicted(loop, offsets, lsb, round_share, terms=terms)
        residuals = [1000 * scale * model.search_residual(loop, model.Offsets(**{name: getattr(offsets, name)}),
                                                          replace(SEARCH, round_share=round_share))
                     for name in ("ota1", "ota2", "comparator", "force_mismatch")]
        measured_v2 = np.array([sample.value(f"int2_at_{step}_mv") for step in post.SEARCH_STEPS])
        model_v2 = np.array([1000 * sensed(loop, offsets, step_current(step, lsb, round_share), SEARCH)
                             for step in sample.steps])
        rows.append({
            "sample": sample.name, "untrimmed": untrimmed, "force": sample.value("force_error_mv"),
            "ota1": sample.value("ota1_reset_offset_mv"), "ota2": sample.value("ota2_reset_offset_mv"),
            "code": code, "model_code": model_code, "fitted_code": fitted_code,
            "error": code + untrimmed / lsb_mv, "model_error": model_code + untrimmed / lsb_mv,
            "trimmed": sample.value("offset_signed_mv"), "model_trimmed": model_trimmed,
            "line_dc": sample.value("line_dc_mv"), "residuals": residuals,
            "v2_gap": float(np.mean(measured_v2 - model_v2)), "bracket": comparator_bracket(sample),
        })
        shares = code_error_share(loop, offsets, terms, lsb, untrimmed / lsb_mv)
        terms_rows.append((sample.name, terms, shares, before, after))
        samples.append((sample, offsets, terms))

    print("\n| Sample | Untrimmed (mV) | FORCE error (mV) | ota1, ota2 in reset (mV) | Code | Model code | "
          "Code error (LSB) | Model code error (LSB) | Trimmed (mV) | Model trimmed (mV) | Line DC (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['sample']} | {row['untrimmed']:.2f} | {row['force']:.2f} | {row['ota1']:.2f}, {row['ota2']:.2f} | "
              f"{row['code']} | {row['model_code']} | {row['error']:.2f} | {row['model_error']:.2f} | "
              f"{row['trimmed']:.2f} | {row['model_trimmed']:.2f} | {row['line_dc']:.2f} |")

    print("\n| Sample | ota1 residual (mV) | ota2 residual (mV) | Comparator residual (mV) | FORCE residual (mV) | "
          "Sum (LSB) | v2 at the decisions, measured less model (mV) | Comparator threshold within (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        low, high = row["bracket"]
        print(f"| {row['sample']} | " + " | ".join(f"{value:.2f}" for value in row["residuals"]) +
              f" | {sum(row['residuals']) / lsb_mv:.2f} | {row['v2_gap']:.1f} | {low:.1f} to {high:.1f} |")

    print("\n| Sample | " + " | ".join(TERMS) + " | Code with the terms | Fit, rms before and after (mV) |")
    print("|---|" + "---|" * (len(TERMS) + 2))
    units = {"int1 release": (1000, "mV"), "int2 release": (1000, "mV"), "trim scale": (100, "%"),
             "int1 current": (1 / lsb, "LSB"), "int2 current": (1 / lsb, "LSB")}
    for (name, terms, shares, before, after), row in zip(terms_rows, rows):
        cells = [f"{terms[index] * units[term][0]:+.2f} {units[term][1]} ({shares[index]:+.2f} LSB)"
                 for index, term in enumerate(TERMS)]
        print(f"| {name} | " + " | ".join(cells) + f" | {row['fitted_code']} | {1000 * before:.2f}, {1000 * after:.2f} |")

    # Print the means over the samples
    print()
    print(f"mean code error, measured: {np.mean([row['error'] for row in rows]):+.2f} LSB")
    print(f"mean code error, model on each sample's offsets: {np.mean([row['model_error'] for row in rows]):+.2f} LSB")
    print(f"mean code, measured less model: {np.mean([row['code'] - row['model_code'] for row in rows]):+.2f} LSB")
    print(f"mean v2 at the decisions, measured less model: {np.mean([row['v2_gap'] for row in rows]):+.1f} mV")
    for index, term in enumerate(TERMS):
        values = [terms[index] for _, terms, _, _, _ in terms_rows]
        shares = [shares[index] for _, _, shares, _, _ in terms_rows]
        print(f"mean {term}: {np.mean(values) * units[term][0]:+.3f} {units[term][1]}, "
              f"share of the code error {np.mean(shares):+.2f} LSB")

    # Try the remedies on the samples' own offsets and fitted terms
    if dac_folder:
        _, dac = load_loop(dac_folder, None)
        lsb, round_share = float(dac["trim_lsb_a"]), float(dac["trim_round_a"]) / float(dac["trim_lsb_a"])
        print(f"study: remedies with an LSB of {1e9 * lsb:.2f} nA and a round unit of {round_share:.3f} LSB", flush=True)
    table = remedies(loop, samples, lsb, round_share)
    print("\n| Remedy | Added clocks | " + " | ".join(row["sample"] for row in rows) + " | Worst (mV) |")
    print("|---|---|" + "---|" * (len(rows) + 1))
    for name, clocks, results in table:
        print(f"| {name} | {clocks} | " + " | ".join(f"{value:.2f}" for value in results) +
              f" | {max(abs(value) for value in results):.2f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("calibration", type=Path, help="calibration run folder (signoff sim --out)")
    parser.add_argument("model", type=Path, help="model bench run folder of the same corner")
    parser.add_argument("--blocks", type=Path, help="blocks.json of the same netlists, for figures the model run lacks")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--dac", type=Path, help="model bench run whose trim LSB and round unit the remedies take")
    arguments = parser.parse_args()
    study(arguments.calibration, arguments.model, arguments.blocks, arguments.vdd, arguments.dac)
    return 0


if __name__ == "__main__":
    sys.exit(main())
