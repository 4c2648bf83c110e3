"""Figures of the Karvane benches, from the records that their decks write."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from karvane import measure

CLOCK_S = 1 / measure.LOOP_CLOCK_HZ
LINE_OHMS = 100.0
RESISTOR_GAIN = 2.0


class RecordError(RuntimeError):
    """A record that is missing or cannot be read."""


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(place)


def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise RecordError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(record, name):
    if name not in record:
        raise RecordError(f"record has no column {name}")
    return record[name]


def window(time, start, length):
    """Indices of a whole number of samples starting at start and lasting length seconds."""
    step = time[1] - time[0]
    first = int(np.searchsorted(time, start - step / 2))
    count = int(round(length / step))
    if first + count > len(time):
        raise RecordError(f"record ends before {start + length:.4g} s")
    return slice(first, first + count)


def report(name, value):
    if not np.isfinite(value):
        raise RecordError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def sqndr():
    record = read_record(folder() / "sqndr_line.txt")
    time, line = column(record, "time"), column(record, "line")
    frequency = 4 / (2048 * CLOCK_S)
    span = window(time, time[0], 2048 * CLOCK_S)
    report("sqndr_db", measure.sqndr_db(time[span], line[span], frequency))
