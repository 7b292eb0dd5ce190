#!/usr/bin/env python3
"""Plot of the pulse and sine captures of make typ against their inputs."""
import argparse
import sys

import numpy as np

from figures import read_figures

CAPTURES = ("pulse", "sine")


def read_inputs(path, name):
    """(time in ns, differential input in V) from the log's 'NAME t v' lines, in order."""
    times, values = [], []
    with open(path) as log:
        for line in log:
            words = line.split()
            if len(words) == 3 and words[0] == name + "_input":
                times.append(float(words[1]))
                values.append(2 * float(words[2]))
    if len(times) < 8:
        raise ValueError("%s: %d '%s_input' lines" % (path, len(times), name))
    return np.array(times), np.array(values)


def read_captures(path, cells=32):
    starts = read_figures(path, "window_start_ns")
    steps = read_figures(path, "window_step_ps")
    if len(starts) != len(CAPTURES) or len(steps) != len(CAPTURES):
        raise ValueError("%s: expected one window start and step for each capture" % path)
    captures = {}
    for index, name in enumerate(CAPTURES):
        samples = read_figures(path, name + "_sample")
        if len(samples) != cells:
            raise ValueError("%s: %d '%s_sample' lines, expected %d" % (path, len(samples), name, cells))
        instants = starts[index] + np.arange(cells) * steps[index] * 1e-3
        times, inputs = read_inputs(path, name)
        captures[name] = (instants - starts[index], np.array(samples), times - starts[index], inputs)
    return captures


def plot(captures, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, name in zip(axes, CAPTURES):
        instants, samples, times, inputs = captures[name]
        axis.plot(times, inputs, color="0.6", label="input")
        axis.plot(instants, samples, "o", markersize=3.5, color="C0", label="read out")
        axis.set_title("%s capture" % name)
        axis.set_xlabel("time from cell 1's sampling edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential voltage (V)")
    axes[0].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="simulator log of the typ bench")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        captures = read_captures(args.log)
    except (OSError, ValueError) as error:
        sys.exit("typ_plot: %s" % error)
    plot(captures, args.output)
    for name in CAPTURES:
        instants, samples, times, inputs = captures[name]
        error = samples - np.interp(instants, times, inputs)
        print("%s_error_max_mv = %.3f" % (name, 1e3 * float(np.max(np.abs(error)))))


if __name__ == "__main__":
    main()
