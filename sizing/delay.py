# ------------------------------------------------------------------------------
# delay.py  inverter propagation delays against length, width and load
# ------------------------------------------------------------------------------
import itertools
from pathlib import Path

import numpy as np

from sizing import kit
from sizing.kit import SizingError

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"

LENGTHS = (0.15, 0.5, 1.0, 2.0)
WIDTHS = (0.42, 1.0, 2.0)
LOADS = (5e-15, 20e-15, 50e-15, 100e-15)
P_TO_N = 2.0

# The input edge takes RAMP from rail to rail, not from 10% to 90%.
RAMP = 100e-12
FIRST_EDGE = 1e-9
HOLD = 40e-9
MAX_STEP = 5e-12
SETTLED = 0.1

COLUMNS = ("l", "wn", "wp", "load", "tp_rise", "tp_fall")


def table_name(corner_name):
    return f"delay_{corner_name}.csv"


def stages():
    return list(itertools.product(LENGTHS, WIDTHS, LOADS))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(corner, stage_list):
    lines = kit.deck_header(f"inverter delays {corner.name}", corner)
    stop = FIRST_EDGE + 2 * (RAMP + HOLD)
    lines += [f"vdd vdd 0 dc {corner.vdd:g}",
              f"vin in 0 pulse(0 {corner.vdd:g} {FIRST_EDGE:g} {RAMP:g} {RAMP:g} {HOLD:g} {2 * stop:g})"]

    for index, (length, width, load) in enumerate(stage_list):
        wp = P_TO_N * width
        lines += [
            f"xn{index} out{index} in 0 0 {NMOS} w={width:g} l={length:g} {kit.junctions(width)}",
            f"xp{index} out{index} in vdd vdd {PMOS} w={wp:g} l={length:g} {kit.junctions(wp)}",
            f"cl{index} out{index} 0 {load:g}",
        ]

    outputs = " ".join(f"v(out{index})" for index in range(len(stage_list)))
    lines += [".control", f"save v(in) {outputs}", f"tran 1p {stop:g} 0 {MAX_STEP:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt v(in) {outputs}",
              ".endc", ".end"]
    return lines


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def crossing(time, voltage, level, rising, after=-np.inf):
    """Time of the first crossing of level in one direction at or after `after`."""
    above = voltage >= level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])

    for index in edges:
        v0, v1 = voltage[index], voltage[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment >= after:
            return moment
    direction = "rising" if rising else "falling"
    raise SizingError(f"no {direction} crossing of {level:g} V after {after:g} s")


def propagation(time, vin, vout, vdd):
    """Return (tp_rise, tp_fall) of an inverting stage, output edges named.

    The output must have settled within 10% of the rail before each input edge
    starts, which catches a hold time too short for the slowest stage.
    """
    half = vdd / 2
    high = (1 - SETTLED) * vdd
    low = SETTLED * vdd

    in_rise = crossing(time, vin, half, rising=True)
    in_fall = crossing(time, vin, half, rising=False, after=in_rise)
    out_fall = crossing(time, vout, half, rising=False, after=in_rise)
    out_rise = crossing(time, vout, half, rising=True, after=in_fall)

    rise_start = crossing(time, vin, low, rising=True)
    fall_start = crossing(time, vin, high, rising=False, after=in_rise)
    if not np.all(vout[time < rise_start] >= high):
        raise SizingError("output is not high before the input rises")
    if out_fall >= in_fall or vout[time < fall_start][-1] > low:
        raise SizingError("output is not low before the input falls")
    if vout[-1] < high:
        raise SizingError("output is not high at the end")
    return out_rise - in_fall, out_fall - in_rise


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as stream:
        stream.write(",".join(COLUMNS) + "\n")
        for row in rows:
            stream.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return path


def sweep(corner_name, out):
    corner = kit.corner(corner_name)
    out = Path(out)
    stage_list = stages()

    data = kit.run_ngspice(out / "runs" / f"delay_{corner.name}", deck(corner, stage_list), "wave.txt")
    names = ["v(in)"] + [f"v(out{index})" for index in range(len(stage_list))]
    waves = kit.read_columns(data, names)

    rows = []
    for index, (length, width, load) in enumerate(stage_list):
        try:
            rise, fall = propagation(waves["scale"], waves["v(in)"], waves[f"v(out{index})"], corner.vdd)
        except SizingError as error:
            raise SizingError(f"{corner.name} L={length:g} Wn={width:g} C={load:g}: {error}") from None
        rows.append((length, width, P_TO_N * width, load, rise, fall))
    return write_table(out / table_name(corner.name), rows)
