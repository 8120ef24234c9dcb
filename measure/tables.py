"""Markdown tables of bench figures from the run folders that `signoff sim` leaves."""

import argparse
import re
from pathlib import Path

from .data import MeasureError, main

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")


def read_figures(folder):
    """{figure: value} from one run's ngspice log and post-script log."""
    figures = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no run.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_runs(spec, bench):
    """{corner: [figures of the nominal run, then of each mismatch sample]} of one bench."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no runs of {bench}")
    runs = {}
    for run in sorted(folder.iterdir(), key=lambda path: path.name):
        if not run.is_dir():
            continue
        sample = SAMPLE.match(run.name)
        corner, index = (sample.group(1), int(sample.group(2))) if sample else (run.name, 0)
        runs.setdefault(corner, []).append((index, read_figures(run)))
    return {corner: [figures for _, figures in sorted(found)] for corner, found in runs.items()}


def cell(values):
    text = [f"{value:.4g}" for value in values]
    if len(values) == 1:
        return text[0]
    return f"{min(values):.4g} to {max(values):.4g}"


def table(runs, bench, names, corners):
    rows = [f"| corner | runs | {' | '.join(names)} |", "|---" * (len(names) + 2) + "|"]
    for corner in corners:
        found = runs.get(corner)
        if not found:
            raise MeasureError(f"no runs of {bench} at {corner}")
        values = []
        for name in names:
            printed = [figures[name] for figures in found if name in figures]
            if len(printed) != len(found):
                raise MeasureError(f"{bench} at {corner}: {len(found) - len(printed)} runs printed no {name}")
            values.append(cell(printed))
        rows.append(f"| {corner} | {len(found)} | {' | '.join(values)} |")
    return "\n".join(rows)


def run():
    parser = argparse.ArgumentParser(prog="measure.tables")
    parser.add_argument("spec", help="the spec folder of a signoff sim run")
    parser.add_argument("--bench", action="append", required=True,
                        help="BENCH=FIGURE,FIGURE: one table of these figures")
    parser.add_argument("--corners", required=True, help="corners in table order, with commas")
    args = parser.parse_args()

    corners = args.corners.split(",")
    for item in args.bench:
        bench, _, names = item.partition("=")
        print(f"### {bench}\n")
        print(table(read_runs(args.spec, bench), bench, names.split(","), corners) + "\n")


if __name__ == "__main__":
    main(run)
