"""Markdown tables from the figure lines that `signoff sim` prints."""

import argparse
import re

from .data import MeasureError, main

LINE = re.compile(r"^(\w+) (\w+?)( mismatch)?: (.+)$")
FIGURE = re.compile(r"^(\w+)=(\S+?)(?:\(sigma [^)]*\))?$")


def read_log(text):
    """{(bench, corner): {figure: text}} from the lines of one or more sim logs."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) in ("Not", "SIGNOFF"):
            continue
        bench, corner, _, rest = match.groups()
        figures = {}
        for item in rest.split(", "):
            one = FIGURE.match(item.strip())
            if not one:
                raise MeasureError(f"{bench} {corner}: cannot read '{item}'")
            figures[one.group(1)] = one.group(2)
        found[(bench, corner)] = figures
    return found


def worst(text, smaller_is_worse):
    """The worse end of a printed range such as 61.2..63.0."""
    low, _, high = text.partition("..")
    if not high:
        return text
    return low if smaller_is_worse else high


def table(found, bench, names, corners):
    rows = [f"| corner | {' | '.join(names)} |", "|---" * (len(names) + 1) + "|"]
    for corner in corners:
        figures = found.get((bench, corner))
        if figures is None:
            raise MeasureError(f"no figures for {bench} at {corner}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{bench} at {corner} printed no {', '.join(missing)}")
        rows.append(f"| {corner} | {' | '.join(figures[name] for name in names)} |")
    return "\n".join(rows)


def run():
    parser = argparse.ArgumentParser(prog="measure.tables")
    parser.add_argument("logs", nargs="+")
    parser.add_argument("--bench", action="append", required=True,
                        help="BENCH=FIGURE,FIGURE: one table of these figures")
    parser.add_argument("--corners", required=True, help="corners in table order, with commas")
    args = parser.parse_args()

    text = ""
    for path in args.logs:
        try:
            with open(path) as handle:
                text += handle.read() + "\n"
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}")
    found = read_log(text)
    corners = args.corners.split(",")
    for item in args.bench:
        bench, _, names = item.partition("=")
        print(f"### {bench}\n")
        print(table(found, bench, names.split(","), corners) + "\n")


if __name__ == "__main__":
    main(run)
