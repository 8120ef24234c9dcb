import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def columns(path, count=2):
    """Whitespace columns of numbers, as ngspice's wrdata writes them. One header line of names may lead."""
    file = Path(path)
    if not file.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(file.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if rows or number > 1:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
            continue
        if len(values) < count or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {count} finite numbers: {line.strip()[:60]}")
        rows.append(values[:count])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    return np.array(rows).T


def waveform(path):
    """(time, value) with time strictly rising."""
    time, value = columns(path, 2)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not rise")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], value[keep]


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(run):
    try:
        run()
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(2)
