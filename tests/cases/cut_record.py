#!/usr/bin/env python3
# ==============================================================================
# cut_record.py -- short test records cut from a bench's wrdata file
# ==============================================================================
"""Keeps the rows of a time window around every change of more than a
threshold in any column, so that linear interpolation between the kept rows
gives the same levels and edges as the full record:

    python3 tests/cases/cut_record.py RUN.dat START END OUT.dat [--threshold 0.02]
"""

import argparse
import sys

import numpy as np


def cut(time, data, start, end, threshold):
    keep = (time >= start) & (time <= end)
    index = np.nonzero(keep)[0]
    if index.size < 2:
        raise ValueError(f"fewer than two rows between {start} and {end} s")
    chosen = {index[0], index[-1]}
    for row in range(index[0] + 1, index[-1] + 1):
        if np.any(np.abs(data[row] - data[row - 1]) > threshold):
            chosen |= {row - 1, row}
    return sorted(chosen)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cut a short test record")
    parser.add_argument("record")
    parser.add_argument("start", type=float)
    parser.add_argument("end", type=float)
    parser.add_argument("out")
    parser.add_argument("--threshold", type=float, default=0.02, help="volts")
    args = parser.parse_args(argv)
    try:
        with open(args.record) as handle:
            names = handle.readline().split()
        table = np.loadtxt(args.record, skiprows=1, ndmin=2)
        rows = cut(table[:, 0], table[:, 1:], args.start, args.end, args.threshold)
    except (OSError, ValueError) as error:
        print(f"cut_record: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(" ".join(f"{name:>12s}" for name in names) + "\n")
        for row in rows:
            handle.write(f"{table[row, 0]:.8e} " + " ".join(f"{value:8.4f}" for value in table[row, 1:]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
