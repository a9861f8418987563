# ------------------------------------------------------------------------------
# post.py  pulse and DNL figures from bench tables
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from yelbridge import measure
from yelbridge.waves import read_table

PULSE_COLUMNS  = ("time", "i(vload)", "i(vvdd)", "i(vvstim)")
PHASE_COLUMNS  = ("time", "i(vload)")
DNL_COLUMNS    = ("code", "i_lo", "i_hi")
SCALE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                  "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FigureError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    """Argument errors as one line on stderr, like every other failure."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


# ------------------------------------------------------------------------------
# Shared helpers
# ------------------------------------------------------------------------------

def spice_number(text):
    """A float that can carry a SPICE scale suffix (20u, 1.5meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?",
                         text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALE_SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def data_path(name):
    path = Path(name)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not path.is_absolute():
        path = Path(run_folder) / path
    return path


def columns_of(table, names, path):
    missing = [name for name in names if name not in table]
    if missing:
        raise FigureError(f"{path}: missing column {', '.join(missing)}")
    return [table[name] for name in names]


def emit(figures, notes=()):
    """Print notes and figures only once every figure is a finite number."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise FigureError(f"figure {name} could not be computed")
    for note in notes:
        if " = " in note:
            raise FigureError(f"note line would read as a figure: {note}")
        print(note)
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


def run_command(handler, arguments, program):
    try:
        handler(arguments)
    except (OSError, ValueError, KeyError, IndexError) as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"{program}: error: {message}", file=sys.stderr)
        return 1
    return 0


# ------------------------------------------------------------------------------
# Pulse bench
# ------------------------------------------------------------------------------

def pulse_figures(time, load, vdd, vstim, t1, t2, hold_end, lsb, code):
    if t2 - t1 < measure.FINAL_END_S:
        raise FigureError("second phase starts before the first phase ends")
    if hold_end - t2 < measure.FINAL_END_S:
        raise FigureError("hold end lies inside the second phase")

    final_a = measure.final_current(time, load, t1)
    final_b = measure.final_current(time, load, t2)
    settle = max(measure.settle_time(time, load, t1, final_a),
                 measure.settle_time(time, load, t2, final_b))
    return {
        "i_final_a_ua":        1e6 * final_a,
        "i_final_b_ua":        1e6 * final_b,
        "settle_us":           1e6 * settle,
        "amp_error_pct":       measure.amplitude_error_pct((final_a, final_b), code, lsb),
        "charge_mismatch_pct": measure.charge_mismatch_pct(time, load, t1, hold_end),
        "overhead_ua":         measure.overhead_ua(time, load, vdd, vstim, t1),
    }


def pulse(arguments):
    path = data_path(arguments.data)
    time, load, vdd, vstim = columns_of(read_table(path), PULSE_COLUMNS, path)
    emit(pulse_figures(time, load, vdd, vstim, arguments.t1, arguments.t2,
                       arguments.hold_end, arguments.lsb, arguments.code))


def phase_figures(time, load, t1, lsb, code):
    """Settling and amplitude of one phase that starts at t1."""
    final = measure.final_current(time, load, t1)
    return {
        "i_final_ua":    1e6 * final,
        "settle_us":     1e6 * measure.settle_time(time, load, t1, final),
        "amp_error_pct": measure.amplitude_error_pct((final,), code, lsb),
    }


def phase(arguments):
    path = data_path(arguments.data)
    time, load = columns_of(read_table(path), PHASE_COLUMNS, path)
    emit(phase_figures(time, load, arguments.t1, arguments.lsb, arguments.code))


# ------------------------------------------------------------------------------
# DNL bench
# ------------------------------------------------------------------------------

def check_codes(codes):
    if not np.all(codes == np.round(codes)):
        raise FigureError("code column holds a value that is not an integer")
    steps = np.diff(codes)
    if np.any(steps == 0):
        repeated = codes[1:][steps == 0][0]
        raise FigureError(f"code {repeated:.0f} is repeated")
    if np.any(steps < 0):
        row = int(np.flatnonzero(steps < 0)[0]) + 2
        raise FigureError(f"code column is not monotonic at data row {row}")
    expected = np.arange(measure.DNL_CODES)
    missing = sorted(set(expected) - set(codes.astype(int)))
    if missing:
        raise FigureError(f"code {missing[0]} is missing")
    if not np.array_equal(codes, expected):
        raise FigureError(f"codes must run from 0 to {measure.DNL_CODES - 1}")


def dnl_figures(codes, low, high):
    check_codes(np.asarray(codes, dtype=float))
    return {
        "dnl_lo_lsb": measure.dnl_lsb(low),
        "dnl_hi_lsb": measure.dnl_lsb(high),
        "i_fs_lo_ua": 1e6 * low[-1],
        "i_fs_hi_ua": 1e6 * high[-1],
    }


def dnl(arguments):
    path = data_path(arguments.data)
    codes, low, high = columns_of(read_table(path), DNL_COLUMNS, path)
    emit(dnl_figures(codes, low, high))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    top = Parser(prog="yelbridge.post", description="Figures from bench tables")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    pulse_command = commands.add_parser("pulse", help="biphasic pulse figures")
    pulse_command.add_argument("--data", required=True)
    pulse_command.add_argument("--t1", type=spice_number, required=True)
    pulse_command.add_argument("--t2", type=spice_number, required=True)
    pulse_command.add_argument("--hold-end", type=spice_number, required=True)
    pulse_command.add_argument("--lsb", type=spice_number, required=True)
    pulse_command.add_argument("--code", type=int, required=True)
    pulse_command.set_defaults(handler=pulse)

    phase_command = commands.add_parser("phase", help="settling of one phase")
    phase_command.add_argument("--data", required=True)
    phase_command.add_argument("--t1", type=spice_number, required=True)
    phase_command.add_argument("--lsb", type=spice_number, required=True)
    phase_command.add_argument("--code", type=int, required=True)
    phase_command.set_defaults(handler=phase)

    dnl_command = commands.add_parser("dnl", help="DNL and full-scale figures")
    dnl_command.add_argument("--data", required=True)
    dnl_command.set_defaults(handler=dnl)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    return run_command(arguments.handler, arguments, "yelbridge.post")


if __name__ == "__main__":
    sys.exit(main())
