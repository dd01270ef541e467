"""Tables written by ngspice's wrdata."""

import math
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column is time. Every name asked for must be there, and every row must be numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise MeasureError(f"{path} holds {len(lines)} lines, too few for a waveform")
    header = [word.lower() for word in lines[0]]
    if short := [number for number, line in enumerate(lines[1:], 2) if len(line) != len(header)]:
        raise MeasureError(f"{path}:{short[0]}: {len(lines[short[0] - 1])} numbers under a header of {len(header)} names")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a finite number")
    table = {"time": rows[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name}; it has {' '.join(header)}")
        table[name] = rows[:, header.index(name.lower())]
    return table


def read_figures(path, names):
    """Figures printed as 'name = number' in a log, by name.

    Every name asked for must be printed exactly once, as a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is {value.strip()!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is {value.strip()}")
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path} has no figure {', '.join(missing)}")
    return found


def read_records(path):
    """Lines 'code trim vs vb' of a trim bench, with '-0' kept as its own code."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4:
            raise MeasureError(f"{path}:{number}: expected 'code trim vs vb', got {line!r}")
        try:
            records.append((words[0], int(words[1]), float(words[2]), float(words[3])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line!r} is not numbers") from None
        if not all(map(math.isfinite, records[-1][2:])):
            raise MeasureError(f"{path}:{number}: {line!r} holds a value that is not a finite number")
    if not records:
        raise MeasureError(f"{path} holds no records")
    return records


def run_post(main):
    """Run a bench's post script, which exits 1 with the reason when its input can't give a figure."""
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
