#!/usr/bin/env python3
"""Per-cell gain and offset from two read-back captures at known input levels."""
import argparse
import sys

import numpy as np

from figures import read_figures


def cell_gains_offsets(read_a, read_b, input_a, input_b):
    read_a, read_b = np.asarray(read_a, float), np.asarray(read_b, float)
    input_a, input_b = np.asarray(input_a, float), np.asarray(input_b, float)
    if not (read_a.shape == read_b.shape == input_a.shape == input_b.shape) or read_a.ndim != 1:
        raise ValueError("captures and levels differ in length")
    step = input_a - input_b
    if np.any(np.abs(step) < 1e-3):
        raise ValueError("a cell sees the same level in both captures")
    gain = (read_a - read_b) / step
    offset = read_a - gain * input_a
    return gain, offset


def figures(gain, offset):
    """The four read-back figures: worst gain error, worst offset, and their spreads across cells."""
    return {
        "gain_error_pct": float(np.max(np.abs(gain - 1.0)) * 100),
        "offset_mv": float(np.max(np.abs(offset)) * 1e3),
        "gain_spread_pct": float(np.std(gain) / np.mean(gain) * 100),
        "offset_spread_mv": float(np.std(offset) * 1e3),
    }


def row_shape(gain):
    """Gain change from cell 1 to the last cell on a fitted line, and the last two cells against the
    rest, both in percent of the mean gain."""
    gain = np.asarray(gain, float)
    if gain.ndim != 1 or len(gain) < 4:
        raise ValueError("a row needs at least four cells")
    index = np.arange(len(gain))
    slope = np.polyfit(index, gain, 1)[0]
    mean = np.mean(gain)
    return {
        "gain_ramp_pct": float(slope * (len(gain) - 1) / mean * 100),
        "gain_end_pct": float((np.mean(gain[-2:]) - np.mean(gain[:-2])) / mean * 100),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="simulator log with read_a, read_b, input_a and input_b lines, one per cell")
    parser.add_argument("--cells", type=int, default=32)
    args = parser.parse_args(argv)
    try:
        data = {name: read_figures(args.log, name) for name in ("read_a", "read_b", "input_a", "input_b")}
        for name, values in data.items():
            if len(values) != args.cells:
                raise ValueError("%d values of %s, expected %d" % (len(values), name, args.cells))
        gain, offset = cell_gains_offsets(data["read_a"], data["read_b"], data["input_a"], data["input_b"])
        shape = row_shape(gain)
    except (OSError, ValueError) as error:
        sys.exit("readback: %s" % error)
    for name, value in figures(gain, offset).items():
        print("%s = %.4f" % (name, value))
    worst = int(np.argmax(np.abs(gain - 1.0)))
    print("worst_gain_cell = %d" % (worst + 1))
    for name, value in shape.items():
        print("%s = %.4f" % (name, value))
    for cell, value in enumerate(gain, 1):
        print("gain_cell_%d = %.5f" % (cell, value))


if __name__ == "__main__":
    main()
