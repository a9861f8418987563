#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py  DNL, INL and trim yield over mismatch samples
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from yelbridge import model                                   # noqa: E402
from yelbridge.post import columns_of                         # noqa: E402
from yelbridge.waves import read_table                        # noqa: E402

UNITS_DECK  = "benches/model_units.sp"
UNIT_COUNT  = 64
UNIT_DRAIN  = 0.3
TRIM_LIMIT  = 4.0
DNL_LIMIT   = 0.8

# Low and high range of the trim testbench: ideal full scale, R_T and the
# comparator's offset sigma, which is the yb_cmp budget and not a measured value.
RANGES = {
    "lo": {"ideal": 63e-6,  "resistor": 14.3e3, "unit_device": "w=0.5 l=4", "area": "0.145", "perimeter": "1.58"},
    "hi": {"ideal": 504e-6, "resistor": 1.79e3, "unit_device": "w=2 l=2",   "area": "0.58",  "perimeter": "4.58"},
}
OFFSET_SIGMA_V = 3e-3


# ------------------------------------------------------------------------------
# Unit mismatch deck
# ------------------------------------------------------------------------------

def units_deck():
    lines = ["model_units: separate DAC unit devices of both ranges for their mismatch",
             "* " + "-" * 78,
             "* model_units.sp  unit devices for the mismatch spread",
             "* " + "-" * 78,
             "* Written by scripts/model_records.py --write-deck.",
             ".param vdd=1.8",
             "",
             "* Bias at trim code 16, both ranges on",
             "vvdd   vdd  0 {vdd}",
             "iiref  0 iref 5u",
             "vdrain drain 0 " + f"{UNIT_DRAIN}",
             "venl   enl  0 {vdd}",
             "venh   enh  0 {vdd}",
             "vtrim1 t1   0 {vdd}",
             "vtrim0 t0   0 0",
             "xbias  vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh",
             "+ t1 t0 t0 t0 t0 t1 t0 t0 t0 t0 vbn yb_bias",
             "",
             "* Units",
             "* One instance a unit, so each draws its own mismatch. Each drain has its",
             "* own 0 V source, and every drain sits at the summing-node level."]
    for name, gate in (("lo", "vb_lo"), ("hi", "vb_hi")):
        shape = RANGES[name]
        for index in range(UNIT_COUNT):
            lines.append(f"v{name}{index:02d} drain d{name}{index:02d} 0")
            lines.append(f"x{name}{index:02d} d{name}{index:02d} {gate} 0 0 sky130_fd_pr__nfet_01v8 "
                         f"{shape['unit_device']} ad={shape['area']} as={shape['area']} "
                         f"pd={shape['perimeter']} ps={shape['perimeter']}")
    lines += ["", ".control", "set num_threads=1", "op"]
    for name in ("lo", "hi"):
        lines.append(f"let unit_{name} = vector({UNIT_COUNT})")
        for index in range(UNIT_COUNT):
            lines.append(f"let unit_{name}[{index}] = i(v{name}{index:02d})")
    for name in ("lo", "hi"):
        lines += [f"let spread_{name} = unit_{name} / mean(unit_{name}) - 1",
                  f"let unit_sigma_{name}_pct = 100 * sqrt(mean(spread_{name} * spread_{name}))",
                  f"print unit_sigma_{name}_pct"]
    lines += ["setplot new", f"let unit = vector({UNIT_COUNT})",
              "let i_lo = op1.unit_lo", "let i_hi = op1.unit_hi", "setscale unit",
              "set wr_singlescale", "set wr_vecnames", "wrdata model_units.txt i_lo i_hi",
              ".endc", ".end", ""]
    return "\n".join(lines)


def unit_spread(paths):
    """Spread of the units within a sample, and of the sample means, per range.

    Each sample is one die. The spread of its units is the DAC's own mismatch,
    and the spread of the means comes from the bias mirrors in yb_bias.
    """
    if len(paths) < 3:
        raise model.ModelError("three or more unit tables are needed")
    currents = {"lo": [], "hi": []}
    means = {"lo": [], "hi": []}
    for path in paths:
        unit, low, high = columns_of(read_table(path), ("unit", "i_lo", "i_hi"), path)
        if len(unit) != UNIT_COUNT:
            raise model.ModelError(f"{path}: expected {UNIT_COUNT} units")
        for name, values in (("lo", low), ("hi", high)):
            currents[name].append(values / np.mean(values))
            means[name].append(np.mean(values))
    units = {name: model.unit_sigma(np.concatenate(rows)) for name, rows in currents.items()}
    dies = {name: model.unit_sigma(values) for name, values in means.items()}
    return units, dies


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def dnl_record(parameters, sigma, samples, generator):
    units = getattr(parameters, f"units_{sigma[0]}")
    rows = model.sample_units(generator, units, sigma[1], samples)
    dnl, inl = model.dnl_inl(model.transfer(rows))
    return dnl, inl, rows


def trim_record(parameters, name, rows, die_sigma, generator):
    """Error after the search of each die, in percent of the ideal full scale."""
    shape = RANGES[name]
    nominal = getattr(parameters, f"full_scale_{name}")
    slope = getattr(parameters, f"trim_slope_{name}")
    units = np.repeat(getattr(parameters, f"units_{name}"), 2 ** np.arange(model.DAC_BITS))
    die = nominal * rows.sum(axis=1) / units.sum()
    die *= 1 + die_sigma * generator.standard_normal(len(die))
    untrimmed = 100 * np.abs(die - shape["ideal"]) / shape["ideal"]
    offset = generator.standard_normal(len(die)) * OFFSET_SIGMA_V / shape["resistor"]
    codes = model.trim_search(die, slope, shape["ideal"], offset)
    trimmed = model.full_scale(codes, die, slope)
    return 100 * np.abs(trimmed - shape["ideal"]) / shape["ideal"], codes, untrimmed


def records(arguments):
    parameters = model.load_parameters(arguments.parameters)
    sigma, die_sigma = unit_spread(arguments.units)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(arguments.seed)

    summary = [("corner", parameters.corner), ("samples", arguments.samples),
               ("unit_tables", len(arguments.units))]
    spread_columns = {}
    for name in ("lo", "hi"):
        dnl, inl, rows = dnl_record(parameters, (name, sigma[name]), arguments.samples, generator)
        worst_dnl = np.max(np.abs(dnl), axis=1)
        worst_inl = np.max(np.abs(inl), axis=1)
        errors, codes, untrimmed = trim_record(parameters, name, rows, die_sigma[name], generator)
        summary += [
            (f"unit_sigma_{name}_pct", 100 * sigma[name]),
            (f"die_sigma_{name}_pct", 100 * die_sigma[name]),
            (f"untrimmed_{name}_p99_pct", np.percentile(untrimmed, 99)),
            (f"dnl_{name}_median_lsb", np.median(worst_dnl)),
            (f"dnl_{name}_p99_lsb", np.percentile(worst_dnl, 99)),
            (f"dnl_{name}_max_lsb", np.max(worst_dnl)),
            (f"dnl_{name}_yield_pct", 100 * np.mean(worst_dnl <= DNL_LIMIT)),
            (f"inl_{name}_median_lsb", np.median(worst_inl)),
            (f"inl_{name}_p99_lsb", np.percentile(worst_inl, 99)),
            (f"trim_{name}_error_p99_pct", np.percentile(errors, 99)),
            (f"trim_{name}_error_max_pct", np.max(errors)),
            (f"trim_{name}_yield_pct", 100 * np.mean(errors <= TRIM_LIMIT)),
            (f"trim_{name}_code_min", int(np.min(codes))),
            (f"trim_{name}_code_max", int(np.max(codes))),
        ]
        spread_columns[f"dnl_{name}_sigma"] = np.concatenate((np.std(dnl, axis=0), [np.nan]))
        spread_columns[f"inl_{name}_sigma"] = np.std(inl, axis=0)

    # tables
    with open(out / "records.txt", "w") as table:
        for name, value in summary:
            table.write(f"{name:<26} {value:.4g}\n" if isinstance(value, float)
                        else f"{name:<26} {value}\n")
    names = list(spread_columns)
    with open(out / "dnl_inl_spread.txt", "w") as table:
        table.write(" ".join(["code"] + names) + "\n")
        for code in range(2 ** model.DAC_BITS):
            table.write(" ".join([str(code)] + [f"{spread_columns[name][code]:.5g}"
                                                for name in names]) + "\n")
    for name, value in summary:
        print(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}")


def main(argv=None):
    command = argparse.ArgumentParser(description="Mismatch records of the DAC model")
    command.add_argument("--write-deck", action="store_true", help=f"write {UNITS_DECK} and stop")
    command.add_argument("--parameters", help="model_parameters.json of a model bench run")
    command.add_argument("--units", nargs="*", default=[], help="model_units.txt of each sample")
    command.add_argument("--samples", type=int, default=1000)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--out", default="build/model")
    arguments = command.parse_args(argv)
    if arguments.write_deck:
        Path(UNITS_DECK).write_text(units_deck())
        return 0
    if not arguments.parameters:
        command.error("--parameters is needed")
    try:
        records(arguments)
    except (OSError, ValueError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
