import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["typical", "slow", "fast"]


def read_columns(path, skip_header=False):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"missing {path}")
    rows = path.read_text().splitlines()[1 if skip_header else 0:]
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows if row.strip()])
    except ValueError as error:
        sys.exit(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 2:
        sys.exit(f"{path}: no two-column data")
    return data


def read_figure(path, name):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"missing {path}")
    match = re.search(rf"^{name}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not match:
        sys.exit(f"{path}: no {name}")
    return float(match.group(1))


def hold_step(runs, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        data = read_columns(runs / "hold_step" / corner / "steps.txt")
        axes.plot(data[:, 0], data[:, 1] * 1e3, marker="o", markersize=3, label=corner)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("hold step (mV)")
    axes.grid(alpha=0.3)
    axes.legend(frameon=False)
    figure.tight_layout()
    figure.savefig(out)


def wakeup(runs, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        folder = runs / "wakeup" / corner
        data = read_columns(folder / "out.txt", skip_header=True)
        ready = read_figure(folder / "run.log", "ready_ns")
        line, = axes.plot(data[:, 0] * 1e9, data[:, 1], label=f"{corner}, ready at {ready:.0f} ns")
        axes.axvline(ready, color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("time from start (ns)")
    axes.set_ylabel("differential output (V)")
    axes.grid(alpha=0.3)
    axes.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="spec folder of signoff sim with hold_step and wakeup")
    parser.add_argument("doc", type=Path)
    args = parser.parse_args()
    hold_step(args.runs, args.doc / "hold_step.png")
    wakeup(args.runs, args.doc / "wakeup.png")


if __name__ == "__main__":
    main()
