# ------------------------------------------------------------------------------
# gmid.py  gm/ID tables from DC sweeps of single devices
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import kit
from sizing.kit import SizingError


@dataclass(frozen=True)
class Device:
    model: str
    polarity: int
    vgs_max: float
    vds: float
    lengths: tuple


LV_LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)
HV_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 20.0)

DEVICES = {
    "nfet_01v8":      Device("sky130_fd_pr__nfet_01v8",      +1, 1.8, 0.6, LV_LENGTHS),
    "nfet_01v8_lvt":  Device("sky130_fd_pr__nfet_01v8_lvt",  +1, 1.8, 0.6, LV_LENGTHS),
    "pfet_01v8":      Device("sky130_fd_pr__pfet_01v8",      -1, 1.8, 0.6, LV_LENGTHS),
    "nfet_g5v0d10v5": Device("sky130_fd_pr__nfet_g5v0d10v5", +1, 3.6, 1.5, HV_LENGTHS),
    "pfet_g5v0d10v5": Device("sky130_fd_pr__pfet_g5v0d10v5", -1, 3.6, 1.5, HV_LENGTHS),
}

WIDTH = 5.0
STEP = 0.01
PARAMETERS = ("id", "gm", "gds", "vth", "vdsat", "cgg")
COLUMNS = ("l", "vgs", "id_per_um", "gm_id", "gds_id", "gm_gds", "vth", "vdsat", "cgg_per_um", "ft")


def device(name):
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise SizingError(f"unknown device {name!r} (known: {', '.join(DEVICES)})")
    return short, DEVICES[short]


def table_name(short, corner_name):
    return f"gmid_{short}_{corner_name}.csv"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(short, corner, lengths):
    fet = DEVICES[short]
    lines = kit.deck_header(f"gm/ID sweep {short} {corner.name}", corner)

    # pfet source and bulk sit on a rail at the top of the sweep, so every source
    # below is written as a positive magnitude
    if fet.polarity > 0:
        lines.append("vg g 0 dc 0")
    else:
        lines += [f"vrail rail 0 dc {fet.vgs_max:g}", "vg rail g dc 0"]

    for index, length in enumerate(lengths):
        if fet.polarity > 0:
            lines.append(f"vd{index} d{index} 0 dc {fet.vds:g}")
            terminals = f"d{index} g 0 0"
        else:
            lines.append(f"vd{index} rail d{index} dc {fet.vds:g}")
            terminals = f"d{index} g rail rail"
        lines.append(f"xm{index} {terminals} {fet.model} w={WIDTH:g} l={length:g} {kit.junctions(WIDTH)}")

    probes = {(name, index): f"@m.xm{index}.m{fet.model}[{name}]"
              for index in range(len(lengths)) for name in PARAMETERS}
    lines += [".control", "save " + " ".join(probes.values()),
              f"dc vg 0 {fet.vgs_max:g} {STEP:g}"]
    lines += [f"let {name}_{index} = {probe}" for (name, index), probe in probes.items()]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(raw_names(len(lengths))), ".endc", ".end"]
    return lines


def raw_names(count):
    return [f"{name}_{index}" for index in range(count) for name in PARAMETERS]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def derive(vgs, raw, width):
    """Turn one device's raw sweep into table columns (all but l).

    pfet currents and voltages are stored as magnitudes.
    """
    current = np.abs(raw["id"])
    if np.any(current <= 0):
        raise SizingError("drain current is zero at some sweep point")
    if np.any(raw["cgg"] <= 0):
        raise SizingError("gate capacitance is not positive at some sweep point")
    if np.any(raw["gds"] <= 0):
        raise SizingError("output conductance is not positive at some sweep point")

    return {
        "vgs":        vgs,
        "id_per_um":  current / width,
        "gm_id":      raw["gm"] / current,
        "gds_id":     raw["gds"] / current,
        "gm_gds":     raw["gm"] / raw["gds"],
        "vth":        np.abs(raw["vth"]),
        "vdsat":      np.abs(raw["vdsat"]),
        "cgg_per_um": raw["cgg"] / width,
        "ft":         raw["gm"] / (2 * math.pi * raw["cgg"]),
    }


def sweep_grid(vgs, vgs_max):
    count = round(vgs_max / STEP) + 1
    grid = np.arange(count) * STEP
    if len(vgs) != count or not np.allclose(vgs, grid, atol=STEP * 1e-3):
        raise SizingError(f"sweep has {len(vgs)} points, expected {count} from 0 to {vgs_max:g} V")
    return np.round(grid, 6)


def write_table(path, blocks):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as stream:
        stream.write(",".join(COLUMNS) + "\n")
        for block in blocks:
            for row in zip(*(block[name] for name in COLUMNS)):
                stream.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return path


def sweep(name, corner_name, out, lengths=None):
    short, fet = device(name)
    corner = kit.corner(corner_name)
    lengths = tuple(lengths or fet.lengths)
    out = Path(out)

    data = kit.run_ngspice(out / "runs" / f"gmid_{short}_{corner.name}",
                           deck(short, corner, lengths), "sweep.txt")
    columns = kit.read_columns(data, raw_names(len(lengths)))
    vgs = sweep_grid(columns["scale"], fet.vgs_max)

    blocks = []
    for index, length in enumerate(lengths):
        raw = {name: columns[f"{name}_{index}"] for name in PARAMETERS}
        block = derive(vgs, raw, WIDTH)
        block["l"] = np.full(len(vgs), length)
        blocks.append(block)
    return write_table(out / table_name(short, corner.name), blocks)
