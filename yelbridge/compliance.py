# ------------------------------------------------------------------------------
# compliance.py  trimmed full scale into a 5 V load
# ------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from yelbridge.post import Parser, emit, run_command
from yelbridge.stress import (body_lines, environment, expand, header_parameters, link_cosim,
                              read_text, resolve, without_parameters)

TARGET_A      = 504e-6
SWING_V       = 5.0
LOW_LOAD_OHM  = 100.0
CURRENT_LIMIT = 2.0
TRIM_CODES    = 32
TRIM_DECK     = "compliance_trim_run.sp"
CHANNEL_DECK  = "compliance_run.sp"
SWEEP_FILE    = "trim_sweep.txt"
LOG_FAILURES  = ("Error", "error:", "Timestep too small", "simulation(s) aborted")
MEASURES      = ("i_low_load", "i_high_load", "swing_low", "swing_high", "drop_low",
                 "drop_high")
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ComplianceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Trim and load
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Full-scale current of every trim code from the sweep table."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ComplianceError(f"{path}: cannot read the trim sweep ({error})") from None
    if not rows or rows[0] != ["trim", "i_fs"]:
        raise ComplianceError(f"{path}: expected the columns trim and i_fs")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ComplianceError(f"{path}: a row is not numeric") from None
    if table.shape != (TRIM_CODES, 2) or not np.all(np.isfinite(table)):
        raise ComplianceError(f"{path}: expected {TRIM_CODES} rows of two numbers")
    if not np.array_equal(table[:, 0], np.arange(TRIM_CODES)):
        raise ComplianceError(f"{path}: trim codes out of order")
    return table[:, 1]


def nearest_code(currents, target=TARGET_A):
    """The trim code whose full scale lies nearest the target."""
    currents = np.asarray(currents, dtype=float)
    if np.any(currents <= 0):
        raise ComplianceError("a trim code gives no current")
    return int(np.argmin(np.abs(currents - target)))


def load_resistor(current):
    """The resistor in series with the 100 ohm part, for a 5 V swing."""
    if not current > SWING_V / 1e6:
        raise ComplianceError(f"current {current:.4g} A is too small for the load")
    return SWING_V / current - LOW_LOAD_OHM


# ------------------------------------------------------------------------------
# Channel run
# ------------------------------------------------------------------------------

def set_parameter(text, name, value):
    """The deck with one .param assignment changed in place."""
    pattern = re.compile(rf"(?im)^(\.param\b.*?\s){re.escape(name)}=\S+")
    if len(pattern.findall(text)) != 1:
        raise ComplianceError(f"the deck does not set {name} exactly once")
    return pattern.sub(lambda match: f"{match.group(1)}{name}={value}", text)


def measures(text):
    values = {}
    for name in MEASURES:
        found = re.findall(rf"(?im)^{name}\s*=\s*({NUMBER})", text)
        if len(found) != 1:
            raise ComplianceError(f"measure {name} is missing from the run")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise ComplianceError(f"measure {name} is not finite")
    return values


def figures_of(values, vdd):
    low, high = abs(values["i_low_load"]), abs(values["i_high_load"])
    if low == 0:
        raise ComplianceError("no current into the low load")
    error = abs(high - low) / low * 100
    flags = {"drop_low": values["drop_low"] > vdd / 2, "drop_high": values["drop_high"] > vdd / 2}

    # DROPOUT in a phase that delivers its current is a false flag
    if flags["drop_low"]:
        raise ComplianceError("DROPOUT set in the phase into 100 ohm, which meets its current")
    if flags["drop_high"] and error <= CURRENT_LIMIT:
        raise ComplianceError(f"DROPOUT set in the phase into the full load, which is within "
                              f"{error:.3g}% of its low-load current")
    return {
        "current_error_pct": error,
        "i_low_ua": low * 1e6,
        "i_high_ua": high * 1e6,
        "swing_v": abs(values["swing_high"]),
        "dropout_high": float(flags["drop_high"]),
    }


# ------------------------------------------------------------------------------
# Decks and files
# ------------------------------------------------------------------------------

def deck(title, header, netlist, body):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, ".end", ""])


def simulate(folder, name):
    log_path = folder / (Path(name).stem + ".log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = log_path.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines()
                if any(failure in line for failure in LOG_FAILURES)]
    if status != 0 or failures:
        raise ComplianceError(f"{name}: ngspice failed: "
                              f"{failures[0] if failures else 'status ' + str(status)}")
    return text


def compliance(arguments):
    root = Path.cwd().resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = resolve(environment("SIGNOFF_HEADER"), root)
    netlist = resolve(environment("SIGNOFF_NETLIST"), root)
    vdd = float(environment("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    # trim sweep on the DAC alone
    corner = header_parameters(read_text(header))
    sweep = without_parameters("\n".join(body_lines(resolve(arguments.sweep, root), root)), corner)
    (folder / TRIM_DECK).write_text(deck("compliance trim sweep", header, netlist, sweep))
    simulate(folder, TRIM_DECK)
    currents = read_sweep(folder / SWEEP_FILE)
    code = nearest_code(currents)
    resistor = load_resistor(currents[code])

    # whole channel at that code and load
    body = expand("\n".join(body_lines(resolve(arguments.body, root), root)), root, root)
    body = without_parameters(body, corner)
    body = set_parameter(body, "trim_hi", code)
    body = set_parameter(body, "rhigh", f"{resistor:.6g}")
    body = link_cosim(body, root, folder)
    (folder / CHANNEL_DECK).write_text(deck("compliance channel run", header, netlist, body))
    figures = figures_of(measures(simulate(folder, CHANNEL_DECK)), vdd)
    figures = {"trim_code": code, "i_trimmed_ua": currents[code] * 1e6,
               "load_ohm": resistor + LOW_LOAD_OHM, **figures}
    emit(figures)


def main(argv=None):
    command = Parser(prog="yelbridge.compliance", description="Compliance at 5 V of swing")
    command.add_argument("--sweep", required=True)
    command.add_argument("--body", required=True)
    return run_command(compliance, command.parse_args(argv), "yelbridge.compliance")


if __name__ == "__main__":
    sys.exit(main())
