#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_pulse.py  pulse waveform plot for the README
# ------------------------------------------------------------------------------
"""Plot I_load of a pulse bench run (the pulse.txt that its deck writes)."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from yelbridge import waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="pulse.txt written by a pulse bench")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    table = waves.read_table(arguments.data)
    time_us = table["time"] * 1e6
    current_ua = table["i(vload)"] * 1e6

    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(time_us, current_ua, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("I_load (uA)")
    axis.set_title(arguments.title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
