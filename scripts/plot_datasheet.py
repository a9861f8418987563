#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from run data
# ------------------------------------------------------------------------------
"""Draw the datasheet's curves from the data files that the runs write."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from yelbridge import waves  # noqa: E402

# State windows of pulse_hi in us, from its state sequence. The passive phase
# is taken before its handover, while VSTIM supplies none of the load current.
STATES = (("REST", 0.0, 7.41), ("RESET", 7.41, 11.25), ("ARM", 11.25, 13.24),
          ("PH_A", 13.24, 33.22), ("GAP", 33.22, 43.25), ("PH_B_PASSIVE", 43.25, 56.0),
          ("HOLD_E1", 63.24, 66.26))
SETTLE_US = 1.0


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def pulses(arguments):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for axis, path, title in zip(axes, (arguments.high, arguments.low),
                                 ("pulse_hi, 248 uA into 2.5 nF", "pulse_lo, 63 uA into 40 kohm + 2.5 nF")):
        table = waves.read_table(path)
        axis.plot(table["time"] * 1e6, table["i(vload)"] * 1e6, linewidth=0.8)
        axis.set_ylabel("I_load (uA)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    save(figure, arguments.output)


def linearity(arguments):
    table = np.loadtxt(arguments.spread, skiprows=1)
    codes = table[:, 0]
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100, sharey=True)
    for axis, (dnl, inl, title) in zip(axes, ((1, 2, "low range"), (3, 4, "high range"))):
        axis.plot(codes, 3 * table[:, dnl], label="DNL, 3 sigma", linewidth=0.9)
        axis.plot(codes, 3 * table[:, inl], label="INL, 3 sigma", linewidth=0.9)
        axis.set_xlabel("code")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("spread (LSB)")
    axes[0].legend(fontsize=8)
    save(figure, arguments.output)


def headroom(arguments):
    figure, axis = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    for path in arguments.runs:
        table = waves.read_table(path)
        corner = Path(path).parent.name
        axis.plot(table["v-sweep"], table["ibus_ua"], label=corner, linewidth=0.9)
    axis.set_xlabel("IBUS (V)")
    axis.set_ylabel("full-scale current (uA)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, arguments.output)


def state_currents(time, vdd, vstim, load, states=STATES):
    """Mean current drawn from each supply in each state, from 1 us after its
    entry. In PH_A the anode passes I_load from VSTIM, which is taken off."""
    rows = []
    for name, start, stop in states:
        window = (time >= (start + SETTLE_US) * 1e-6) & (time < stop * 1e-6)
        if not window.any():
            raise ValueError(f"no samples in state {name}")
        supply_vdd = -np.mean(vdd[window])
        supply_vstim = -np.mean(vstim[window])
        if name == "PH_A":
            supply_vstim -= np.mean(np.abs(load[window]))
        rows.append((name, supply_vdd, supply_vstim))
    return rows


def supply(arguments):
    table = waves.read_table(arguments.pulse)
    rows = state_currents(table["time"], table["i(vvdd)"], table["i(vvstim)"], table["i(vload)"])
    names = [row[0] for row in rows]
    position = np.arange(len(rows))
    figure, axis = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axis.bar(position - 0.2, [1e6 * row[1] for row in rows], 0.4, label="VDD")
    axis.bar(position + 0.2, [1e6 * row[2] for row in rows], 0.4, label="VSTIM, less I_load in PH_A")
    axis.set_xticks(position, names, fontsize=8)
    axis.set_ylabel("current (uA)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, arguments.output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("pulses", help="I_load of pulse_hi and pulse_lo")
    command.add_argument("high")
    command.add_argument("low")
    command.add_argument("output")
    command.set_defaults(handler=pulses)

    command = commands.add_parser("linearity", help="DNL and INL spread of the model's records")
    command.add_argument("spread")
    command.add_argument("output")
    command.set_defaults(handler=linearity)

    command = commands.add_parser("headroom", help="full-scale current against IBUS")
    command.add_argument("output")
    command.add_argument("runs", nargs="+")
    command.set_defaults(handler=headroom)

    command = commands.add_parser("supply", help="supply current in each state of a pulse")
    command.add_argument("pulse")
    command.add_argument("output")
    command.set_defaults(handler=supply)

    arguments = parser.parse_args(argv)
    arguments.handler(arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main())
