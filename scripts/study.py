#!/usr/bin/env python3
"""Window and convergence studies"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from karvane.model import CLOCK_S  # noqa: E402

# name: (bench deck, lines added before run, maximum step or None)
VARIANTS = {
    "sqndr_reltol": ("sqndr", ["option reltol=1e-4"], None),
    "sqndr_gear": ("sqndr", ["option method=gear"], None),
    "sqndr_step": ("sqndr", [], "0.25n"),
    "sqndr_bypass": ("sqndr", ["option bypass=1"], None),
    "sqndr_bypass_tight": ("sqndr", ["option bypass=1 vntol=1e-9 abstol=1e-15"], None),
}

# Crossings of the specification's ranges beyond the three sign-off corners
CROSSINGS = {
    "fast_hot_low_vdd": {"process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low", "vddh": 3.6},
    "typical_high_passives": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high", "vddh": 3.3},
    "typical_low_passives": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "low", "vddh": 3.3},
}


def variant_deck(source, options, maximum_step):
    """A copy of a bench deck with absolute includes and other simulator settings."""
    lines = []
    for line in source.read_text().splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            line = f".include {(source.parent / include.group(1)).resolve()}"
        elif line.startswith(".tran") and maximum_step:
            fields = line.split()
            if len(fields) != 5:
                raise SystemExit(f"study: {source.name} has no largest step in its .tran line")
            line = " ".join(fields[:4] + [maximum_step])
        elif line.strip() == "run":
            lines += options
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    config = ['# Study benches, written by scripts/study.py', 'include = "signoff/karvane.toml"', ""]

    # Write one deck per simulator setting
    for name, (bench, options, maximum_step) in VARIANTS.items():
        deck = folder / f"{name}.sp"
        text = variant_deck(ROOT / "benches" / f"{bench}.sp", options, maximum_step)
        deck.write_text(f"* {name} study deck, written by scripts/study.py\n" + text.split("\n", 1)[1])
        config += ["[[bench]]", f'name = "{name}"', f'deck = "{deck.relative_to(ROOT)}"',
                   f'post = "python3 -m karvane.post {bench}"', "minutes = 240", ""]
        print(f"study: wrote {deck.relative_to(ROOT)}")

    # Add the crossings as corners
    for name, corner in CROSSINGS.items():
        config += ["[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"', f'vdd = {corner["vdd"]}',
                   f'temp = {corner["temp"]}', f'res = "{corner["res"]}"', f'cap = "{corner["cap"]}"',
                   f'params = {{vddh = {corner["vddh"]}}}', ""]

    (folder / "study.toml").write_text("\n".join(config))
    print(f"study: wrote {(folder / 'study.toml').relative_to(ROOT)}")


def figures(folder):
    """Every figure that a post script printed under a run folder, by run."""
    found = []
    for log in sorted(folder.rglob("post.log")):
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text(errors="replace")))
        if not values:
            raise SystemExit(f"study: {log} holds no figure")
        found.append((str(log.parent.relative_to(folder)), values))
    return found


def seconds_of(value):
    """A .tran stop time as written in a deck, in seconds."""
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def transients(folder):
    """Bench, run, clocks, CPU seconds and accepted points of every loop transient under a folder."""
    found = []
    for log in sorted(Path(folder).rglob("*.log")):
        deck = log.with_suffix(".sp") if log.name != "run.log" else log.parent / "run.sp"
        if not deck.is_file() or log.parent.name == "blocks":
            continue
        stop = re.findall(r"(?m)^\.tran\s+\S+\s+(\S+)", deck.read_text(errors="replace"))
        if not stop:
            continue
        text = log.read_text(errors="replace")
        seconds = re.findall(r"(?m)^Transient analysis time = ([0-9.eE+-]+)", text)
        points = re.findall(r"(?m)^Accepted timepoints = ([0-9]+)", text)
        if not seconds or not points:
            raise SystemExit(f"study: {log} has a transient but no CPU time")
        clocks = seconds_of(stop[0]) / CLOCK_S
        run = log.parent.relative_to(folder)
        found.append((run.parent.name, str(run), clocks, float(seconds[-1]), int(points[-1])))
    return found


def cost(folder):
    """CPU seconds and clocks of every transient run under a sign-off folder."""
    print("| Bench | Run | Clocks | CPU s | CPU s per clock | Accepted points per clock |")
    print("|---|---|---|---|---|---|")
    for bench, run, clocks, seconds, points in transients(folder):
        print(f"| {bench} | {run} | {clocks:.0f} | {seconds:.0f} | {seconds / clocks:.2f} | {points / clocks:.0f} |")


def ledger(folder):
    """Clocks and CPU seconds of each bench summed over its corners, samples and faults."""
    runs = transients(folder)
    if not runs:
        raise SystemExit(f"study: no transient run under {folder}")
    benches = {}
    for bench, run, clocks, seconds, _ in runs:
        benches.setdefault((bench, "faults" in Path(run).parts), []).append((run, clocks, seconds))
    print("| Bench | Runs | Clocks per run | Clocks | CPU s | CPU s per clock | Longest run, CPU s |")
    print("|---|---|---|---|---|---|---|")
    total_clocks = total_seconds = 0.0
    for (bench, fault), entries in sorted(benches.items(), key=lambda item: -sum(e[2] for e in item[1])):
        clocks = sum(entry[1] for entry in entries)
        seconds = sum(entry[2] for entry in entries)
        total_clocks += clocks
        total_seconds += seconds
        name = f"{bench} (faults)" if fault else bench
        print(f"| {name} | {len(entries)} | {entries[0][1]:.0f} | {clocks:.0f} | {seconds:.0f} | "
              f"{seconds / clocks:.2f} | {max(entry[2] for entry in entries):.0f} |")
    longest = max(runs, key=lambda entry: entry[3])
    print(f"| all transients | {len(runs)} | | {total_clocks:.0f} | {total_seconds:.0f} | "
          f"{total_seconds / total_clocks:.2f} | {longest[3]:.0f} ({longest[1]}) |")

    # Add the model bench's block decks, which print their CPU time as a whole
    decks = [float(cpu) for log in sorted(Path(folder).rglob("command.log"))
             for cpu in re.findall(r"(?m)^blocks: \d+ decks, ([0-9.]+) CPU s", log.read_text(errors="replace"))]
    if decks:
        print(f"| model block decks | {len(decks)} | | | {sum(decks):.0f} | | {max(decks):.0f} |")


def table(folders, names):
    print("| Run | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for folder in folders:
        for run, values in figures(Path(folder)):
            cells = [values.get(name, "missing") for name in names]
            print(f"| {Path(folder).name}/{run} | " + " | ".join(cells) + " |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("prepare").add_argument("--out", type=Path, default=ROOT / "build" / "study")
    listing = commands.add_parser("table")
    listing.add_argument("folders", nargs="+")
    listing.add_argument("--figures", required=True)
    commands.add_parser("cost").add_argument("folder", type=Path)
    commands.add_parser("ledger").add_argument("folder", type=Path)
    arguments = parser.parse_args()
    if arguments.command == "prepare":
        prepare(arguments.out.resolve())
    elif arguments.command == "cost":
        cost(arguments.folder)
    elif arguments.command == "ledger":
        ledger(arguments.folder)
    else:
        table(arguments.folders, arguments.figures.split(","))
    return 0


if __name__ == "__main__":
    sys.exit(main())
