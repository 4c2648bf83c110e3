#!/usr/bin/env python3
"""Datasheet tone runs"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import stimuli  # noqa: E402
from karvane import measure  # noqa: E402
from study import variant_deck  # noqa: E402

FOLDER = ROOT / "build" / "datasheet"
CORNER = "tt"
AMPLITUDES_DBFS = [-20, -12, -6, -3, -1, 0]
FIGURES = ["efficiency_pct", "vdd_power_mw", "vddh_power_mw", "line_amplitude_v", "gain_error_db"]
SOURCE = "transistors, tt, first integrator extracted"


def bench_name(dbfs):
    return f"tone_minus{-dbfs}" if dbfs < 0 else f"tone_{dbfs}"


def level(dbfs):
    """Differential input peak in full scale."""
    return 10 ** (dbfs / 20)


def prepare(folder):
    (folder / "stimuli").mkdir(parents=True, exist_ok=True)
    (folder / "decks").mkdir(parents=True, exist_ok=True)
    config = ["# Datasheet tone benches, written by scripts/datasheet_runs.py", 'include = "signoff/karvane.toml"', ""]
    _, frequency, clocks, _ = stimuli.STIMULI["tone"]
    shared_stimulus = str((ROOT / "build" / "stimuli" / "tone.sp").resolve())

    for dbfs in AMPLITUDES_DBFS:
        name = bench_name(dbfs)

        # Write the stimulus
        values = stimuli.samples(level(dbfs), frequency, clocks)
        stimulus = folder / "stimuli" / f"{name}.sp"
        text = f"* DAC stimulus at {dbfs} dBFS, written by scripts/datasheet_runs.py\n"
        text += stimuli.pwl("Vdacp", "dacp", [stimuli.COMMON_MODE + value / 2 for value in values])
        text += stimuli.pwl("Vdacn", "dacn", [stimuli.COMMON_MODE - value / 2 for value in values])
        stimulus.write_text(text)

        # Point a copy of the tone deck at it
        deck = folder / "decks" / f"{name}.sp"
        text = variant_deck(ROOT / "benches" / "tone.sp", [], None)
        if f".include {shared_stimulus}" not in text:
            raise SystemExit(f"datasheet: benches/tone.sp no longer includes {shared_stimulus}")
        text = text.replace(f".include {shared_stimulus}", f".include {stimulus}")
        deck.write_text(f"* Tone deck at {dbfs} dBFS, written by scripts/datasheet_runs.py\n" + text.split("\n", 1)[1])

        config += ["[[bench]]", f'name = "{name}"', f'deck = "{deck.relative_to(ROOT)}"',
                   'post = "python3 -m karvane.post tone"', "minutes = 90", ""]
        print(f"datasheet: wrote {deck.relative_to(ROOT)}, {level(dbfs):.4f} V peak")

    (folder / "datasheet.toml").write_text("\n".join(config))
    print(f"datasheet: wrote {(folder / 'datasheet.toml').relative_to(ROOT)}")
    print("datasheet: benches " + " ".join(bench_name(dbfs) for dbfs in AMPLITUDES_DBFS))


def rusage_seconds(run, label):
    """A time in seconds that rusage printed, or None."""
    log = run / "run.log"
    if not log.is_file():
        return None
    found = re.findall(rf"(?m)^Total {label} time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def shown(folder):
    folder = folder.resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def read_runs(folders):
    """Figures and times of every tone run under the sign-off folders, and a miss for each amplitude not run."""
    rows = []
    for dbfs in AMPLITUDES_DBFS:
        runs = [folder / "spec" / bench_name(dbfs) / CORNER for folder in folders]
        runs = [run for run in runs if run.is_dir()] or runs[:1]
        for run in runs:
            log = run / "post.log"
            values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text(errors="replace"))) if log.is_file() else {}
            seconds = [rusage_seconds(run, label) for label in ("analysis", "elapsed")]
            rows.append((shown(run.parent.parent.parent), dbfs, values, seconds))
    return rows


def plot(folders, png):
    rows = read_runs(folders)

    # Print the table, misses included
    # The post script takes the gain error against a 0.5 V input, so the last figure takes it against the run's own.
    print("| Run folder | Amplitude (dBFS) | Input peak (V) | " + " | ".join(FIGURES)
          + " | Gain error at this input (dB) | Analysis CPU s | Elapsed s |")
    print("|---|---|---|" + "---|" * len(FIGURES) + "---|---|---|")
    for folder, dbfs, values, seconds in rows:
        cells = [values.get(name, "miss") for name in FIGURES]
        if "line_amplitude_v" in values:
            cells.append(f"{measure.gain_error_db(float(values['line_amplitude_v']), level(dbfs)):.3f}")
        else:
            cells.append("miss")
        cells += [f"{value:.0f}" if value is not None else "none" for value in seconds]
        print(f"| {folder} | {dbfs} | {level(dbfs):.4f} | " + " | ".join(cells) + " |")

    # Keep one complete run per amplitude, the last folder's
    plotted = ["efficiency_pct", "vdd_power_mw", "vddh_power_mw"]
    complete = {dbfs: values for _, dbfs, values, _ in rows if all(name in values for name in plotted)}
    if not complete:
        raise SystemExit(f"datasheet: no run printed {', '.join(plotted)}")
    amplitude = sorted(complete)
    efficiency, vdd_power, vddh_power = ([float(complete[dbfs][name]) for dbfs in amplitude] for name in plotted)
    missing = [dbfs for dbfs in AMPLITUDES_DBFS if dbfs not in complete]
    if missing:
        print("datasheet: no figures at " + ", ".join(f"{dbfs} dBFS" for dbfs in missing))

    # Plot efficiency and supply power
    fig, (left, right) = plt.subplots(1, 2, figsize=(700 / 90, 300 / 90), dpi=90)
    left.plot(amplitude, efficiency, "o-")
    left.set_xlabel("Input amplitude (dBFS)")
    left.set_ylabel("Efficiency (%)")
    left.set_ylim(bottom=0)
    right.plot(amplitude, vddh_power, "o-", label="3.3 V (VDDH)")
    right.plot(amplitude, vdd_power, "s-", label="1.8 V (VDD)")
    right.set_xlabel("Input amplitude (dBFS)")
    right.set_ylabel("Supply power (mW)")
    right.set_ylim(bottom=0)
    right.legend(loc="upper left", fontsize=8)
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    sources = ", ".join(sorted({folder for folder, dbfs, values, _ in rows if complete.get(dbfs) is values}))
    fig.suptitle(f"Efficiency and supply power, 100 kHz tone into 100 ohm\n({SOURCE}; runs {sources})", fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    print(f"datasheet: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("prepare").add_argument("--out", type=Path, default=FOLDER)
    plotting = commands.add_parser("plot")
    plotting.add_argument("--runs", type=Path, nargs="+", default=[FOLDER / "runs"])
    plotting.add_argument("--png", type=Path, default=ROOT / "doc" / "efficiency_amplitude.png")
    arguments = parser.parse_args()
    if arguments.command == "prepare":
        prepare(arguments.out.resolve())
    else:
        plot(arguments.runs, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
