# ------------------------------------------------------------------------------
# lookup.py  interpolated sizing figures from the gm/ID and delay tables
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from sizing import delay, gmid, kit
from sizing.kit import SizingError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
MAX_OTHERS = 3


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def read_table(path, columns):
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise SizingError(f"cannot read table {path}: {error.strerror}") from None
    if not rows:
        raise SizingError(f"{path} is empty")

    header = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SizingError(f"{path} lacks columns {', '.join(missing)}")
    if len(rows) < 3:
        raise SizingError(f"{path} holds fewer than two rows")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise SizingError(f"{path} line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise SizingError(f"{path} line {number} is not numeric") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in columns}


def select(table, column, value, label):
    """Rows of `table` whose `column` equals value, or an error naming the values it has."""
    match = np.isclose(table[column], value, rtol=1e-6, atol=0)
    if not np.any(match):
        known = ", ".join(f"{item:g}" for item in np.unique(table[column]))
        raise SizingError(f"{label}={value:g} is not in the table (it has {known})")
    return {name: values[match] for name, values in table.items()}


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def brackets(key, target):
    """Every (index, fraction) with target between key[index] and key[index + 1], last first."""
    found = []
    for index in range(len(key) - 2, -1, -1):
        low, high = sorted((key[index], key[index + 1]))
        if low <= target <= high:
            span = key[index + 1] - key[index]
            fraction = 0.0 if span == 0 else (target - key[index]) / span
            found.append((index, fraction))
    return found


def interpolate(rows, key, target, order="vgs", label=None):
    """Interpolate every column of `rows` linearly where column `key` equals target.

    Rows are ordered by `order`. Where the key is not monotonic (the gm/ID hump of some
    SKY130 devices in moderate inversion) the solution at the highest `order` value is
    used and the others are returned, so the caller can report them.
    Returns (values, nearest row, `order` values of the other solutions).
    """
    sequence = np.argsort(rows[order], kind="stable")
    rows = {name: values[sequence] for name, values in rows.items()}
    low, high = rows[key].min(), rows[key].max()
    if not low <= target <= high:
        raise SizingError(f"{label or key}={target:g} is outside the table's range {low:.4g} to {high:.4g}")

    solutions = brackets(rows[key], target)
    index, fraction = solutions[0]
    values = {name: column[index] + fraction * (column[index + 1] - column[index])
              for name, column in rows.items()}
    nearest = index if fraction <= 0.5 else index + 1
    others = []
    for other, part in solutions[1:]:
        value = rows[order][other] + part * (rows[order][other + 1] - rows[order][other])
        if not np.isclose(value, values[order]):
            others.append(value)
    return values, {name: column[nearest] for name, column in rows.items()}, others


# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------
def quantity(text):
    """Parse a number with an optional SPICE scale suffix (8u, 20f, 1e-6)."""
    text = text.strip()
    scale = 1.0
    if text and text[-1].lower() in SUFFIXES:
        scale = SUFFIXES[text[-1].lower()]
        text = text[:-1]
    try:
        value = float(text) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def gmid_query(tables, device_name, corner_name, length, gm_id=None, vgs=None, width=None, current=None):
    short, _ = gmid.device(device_name)
    corner = kit.corner(corner_name)

    if sum(item is not None for item in (gm_id, vgs, width)) != 1:
        raise SizingError("give exactly one of gm/ID, vgs or width")
    if width is not None:
        if current is None:
            raise SizingError("a width needs a current")
        key, name, target = "id_per_um", "id/W", current / width
    elif vgs is not None:
        key, name, target = "vgs", "vgs", vgs
    else:
        key, name, target = "gm_id", "gm/ID", gm_id
    if current is not None and current <= 0:
        raise SizingError("the current must be positive")

    path = Path(tables) / gmid.table_name(short, corner.name)
    rows = select(read_table(path, gmid.COLUMNS), "l", length, "L")
    values, nearest, others = interpolate(rows, key, target, label=name)
    result = {
        "entry":  f"gmid {short} {corner.name} L={length:g} {name}={target:g}",
        "table":  str(path),
        "row":    f"L={nearest['l']:g} vgs={nearest['vgs']:g} gm/ID={nearest['gm_id']:.4g} (nearest)",
        "values": values,
        "others": others,
    }
    if current is not None:
        result["width"] = width if width is not None else current / values["id_per_um"]
        result["current"] = current
    return result


def delay_query(tables, corner_name, length, wn, load):
    corner = kit.corner(corner_name)
    path = Path(tables) / delay.table_name(corner.name)
    rows = select(read_table(path, delay.COLUMNS), "l", length, "L")
    rows = select(rows, "wn", wn, "Wn")
    values, nearest, _ = interpolate(rows, "load", load, order="load", label="C")
    return {
        "entry":  f"delay {corner.name} L={length:g} Wn={wn:g} C={load * 1e15:g}f",
        "table":  str(path),
        "row":    f"L={nearest['l']:g} Wn={nearest['wn']:g} C={nearest['load'] * 1e15:g}f (nearest)",
        "values": values,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
GMID_UNITS = (
    ("vgs",        "V",    1.0),
    ("id_per_um",  "A/um", 1.0),
    ("gm_id",      "1/V",  1.0),
    ("gm_gds",     "",     1.0),
    ("vth",        "V",    1.0),
    ("vdsat",      "V",    1.0),
    ("cgg_per_um", "F/um", 1.0),
    ("ft",         "Hz",   1.0),
)
DELAY_UNITS = (
    ("wp",      "um", 1.0),
    ("tp_rise", "ps", 1e12),
    ("tp_fall", "ps", 1e12),
)


def report(result, units):
    lines = [f"{'entry':<11} {result['entry']}",
             f"{'table':<11} {result['table']}",
             f"{'row':<11} {result['row']}"]
    for name, unit, scale in units:
        lines.append(f"{name:<11} {result['values'][name] * scale:<12.5g} {unit}".rstrip())
    if "width" in result:
        lines.append(f"{'w':<11} {result['width']:<12.5g} um for {result['current']:g} A")
    others = result.get("others", [])
    if others:
        listed = ", ".join(f"{value:.3g}" for value in others[:MAX_OTHERS])
        more = f" and {len(others) - MAX_OTHERS} more" if len(others) > MAX_OTHERS else ""
        lines.append(f"{'note':<11} also met at vgs={listed}{more}")
    return "\n".join(lines)


def parser():
    arguments = argparse.ArgumentParser(
        prog="python3 -m sizing.lookup",
        description="Interpolate a gm/ID or delay table. Values take SPICE suffixes (8u, 20f).")
    arguments.add_argument("device", help="device (nfet_01v8, ...) or 'delay'")
    arguments.add_argument("corner", help=", ".join(kit.CORNERS))
    arguments.add_argument("--l", type=quantity, required=True, help="channel length in um")
    arguments.add_argument("--gmid", type=quantity, help="gm/ID in 1/V")
    arguments.add_argument("--vgs", type=quantity, help="|Vgs| in V")
    arguments.add_argument("--w", type=quantity, help="width in um, with --id")
    arguments.add_argument("--id", type=quantity, help="drain current in A")
    arguments.add_argument("--wn", type=quantity, help="delay: nfet width in um")
    arguments.add_argument("--load", type=quantity, help="delay: load in F")
    arguments.add_argument("--tables", type=Path, default=Path("build/sizing"), help="table folder")
    return arguments


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.device == "delay":
            if args.wn is None or args.load is None:
                raise SizingError("a delay lookup needs --wn and --load")
            print(report(delay_query(args.tables, args.corner, args.l, args.wn, args.load), DELAY_UNITS))
        else:
            result = gmid_query(args.tables, args.device, args.corner, args.l,
                                gm_id=args.gmid, vgs=args.vgs, width=args.w, current=args.id)
            print(report(result, GMID_UNITS))
    except SizingError as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
