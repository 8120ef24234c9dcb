"""Largest distance of points from their least-squares straight line."""

import argparse

import numpy as np

from .data import MeasureError, columns, main, report


def line_error(x, y):
    if len(x) < 3 or np.ptp(x) == 0:
        raise MeasureError("a straight-line fit needs three or more distinct inputs")
    slope, offset = np.polyfit(x, y, 1)
    return np.max(np.abs(y - (slope * x + offset))), slope, offset


def run():
    parser = argparse.ArgumentParser(prog="measure.linefit")
    parser.add_argument("file")
    parser.add_argument("--name", default="fit_mv")
    args = parser.parse_args()
    error, slope, offset = line_error(*columns(args.file, 2))
    report(args.name, error * 1e3)
    report("slope_mv_per_v", slope * 1e3)
    report("offset_mv", offset * 1e3)


if __name__ == "__main__":
    main(run)
