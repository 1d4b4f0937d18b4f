"""Figures that a deck's own run leaves in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from newkel import measure

LINEARITY_TEMPS = list(range(0, 71))


def read_points(path, columns):
    if not path.exists():
        raise measure.MeasureError(f"{path.name} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "point" or len(fields) != columns + 1:
            raise measure.MeasureError(f"{path.name} line {number} is not a point: {line!r}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise measure.MeasureError(f"{path.name} line {number}: {line!r}") from error
    if not rows:
        raise measure.MeasureError(f"{path.name} holds no point")
    return np.array(rows)


def linearity(workdir):
    data = read_points(workdir / "linearity.txt", 3)
    if [int(t) for t in data[:, 0]] != LINEARITY_TEMPS:
        raise measure.MeasureError("the sweep does not cover 0 to 70 C in 1 C steps")
    print(f"xhigh_tc at 0 C {data[0, 1]:.6f}, at 70 C {data[-1, 1]:.6f}")
    print(f"nonlinearity_c = {measure.nonlinearity(data[:, 0], data[:, 2]):.6g}")
    print(f"fit_slope_mv_per_c = {measure.best_fit_slope(data[:, 0], data[:, 2]) * 1e3:.6g}")


POSTS = {"linearity": linearity}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(POSTS))
    args = parser.parse_args(argv)
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        POSTS[args.bench](Path(workdir))
    except measure.MeasureError as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
