# ------------------------------------------------------------------------------
# model_bench.py  model parameters from block runs, against pulse_hi
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from yelbridge import measure, model
from yelbridge.compliance import deck, set_parameter, simulate
from yelbridge.post import Parser, columns_of, emit, run_command, spice_number
from yelbridge.stress import (body_lines, environment, expand, header_parameters, link_cosim,
                              read_text, resolve, without_parameters)
from yelbridge.waves import read_table

DAC_DECK     = "benches/model_dac.sp"
PHASE_DECK   = "benches/model_phase.sp"
NOISE_DECK   = "benches/model_noise.sp"
PULSE_BODY   = "benches/pulse_hi.sp"
CHANNEL_TEXT = "benches/channel.inc"
TOP_CELL     = "spice/yb_channel.spice"

# pulse_hi timing, state-bus edges
FIRST_START  = 13.23741e-6
GAP_START    = 33.22257e-6
SECOND_START = 43.25203e-6
HOLD_START   = 63.23720e-6
HOLD_END     = 66.26078e-6
CODE         = 31

# model_dac.sp and model_phase.sp set-up
REFERENCE_IBUS_V = 0.7
LEADING_EDGE     = 5e-6
LEADING_END      = 25e-6
BALANCING_EDGE   = 35e-6
RAMP_START       = 45e-6
BALANCING_END    = 55e-6
ANODE_OFF        = 42e-6
ANODE_FALL       = 51e-6
RUN_END          = 56e-6
RAMP_RATE        = 2e6
MARGIN           = 0.5e-6
EDGE_MARGIN      = 0.05e-6


class BenchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def block_deck(path, title, header, netlist, corner, root, settings=()):
    body = without_parameters("\n".join(body_lines(resolve(path, root), root)), corner)
    for name, value in settings:
        body = set_parameter(body, name, value)
    return deck(title, header, netlist, body)


def header_without_klu(text):
    """The corner's header with KLU dropped from its options, because KLU breaks .noise."""
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.options?\b", line):
            line = re.sub(r"(?i)\bklu\b", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    (folder / name).write_text(text)
    simulate(folder, name)


def table(folder, name, columns):
    path = folder / name
    if not path.is_file():
        raise BenchError(f"{name} was not written, see {Path(name).stem}.log")
    return columns_of(read_table(path), columns, path)


# ------------------------------------------------------------------------------
# Capacitors of the set-up
# ------------------------------------------------------------------------------

def capacitors(text, node, others):
    """Sum of the capacitors between node and any of others in a netlist text."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        pins = {words[1].lower(), words[2].lower()}
        if node in pins and pins - {node} <= others:
            try:
                total += spice_number(words[3])
            except (ValueError, argparse.ArgumentTypeError):
                raise BenchError(f"capacitor {words[0]} has no plain value") from None
    return total


def set_up_capacitances(root):
    channel = read_text(root / CHANNEL_TEXT)
    top = read_text(root / TOP_CELL)
    body = read_text(root / PULSE_BODY)
    pad = capacitors(channel, "e0", {"0"})
    wire = capacitors(top, "e0", {"vss"})
    load = capacitors(body, "e0", {"nload"})
    if not (pad > 0 and wire > 0 and load > 0):
        raise BenchError("the pad, wire or load capacitor of E0 was not found")
    return pad + wire, load


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------

def dac_parameters(folder):
    rows, low, high, sum_low, sum_high = table(
        folder, "model_bits.txt", ("row", "i_lo", "i_hi", "sum_lo_v", "sum_hi_v"))
    if not np.array_equal(rows, np.arange(8)):
        raise BenchError("model_bits.txt: expected rows 0 to 7")
    voltages, sweep, summing = table(folder, "model_sweep.txt", ("ibus_v", "i_code31", "v_sum"))
    trims, trim_low, trim_high = table(folder, "model_trim.txt", ("trim", "fs_lo", "fs_hi"))
    return {
        "units_lo": model.unit_currents(low[:6], low[6]).tolist(),
        "units_hi": model.unit_currents(high[:6], high[6]).tolist(),
        "offset_lo": float(low[6]),
        "offset_hi": float(high[6]),
        "full_scale_lo": float(trim_low[model.NOMINAL_TRIM]),
        "full_scale_hi": float(trim_high[model.NOMINAL_TRIM]),
        "trim_slope_lo": model.trim_slope(trims, trim_low),
        "trim_slope_hi": model.trim_slope(trims, trim_high),
        "summing_per_volt": model.summing_shift(summing, voltages),
        "summing_per_code": model.summing_shift(sum_high[[6, 7]], [0, 63]),
        "sweep": (voltages, sweep),
    }


def phase_parameters(folder, vstim, vload):
    time, cathode, anode, leak, ibus = table(
        folder, "model_phase.txt", ("time", "i_cathode", "i_anode", "i_leak", "v(ibus)"))
    duration = LEADING_END - LEADING_EDGE
    ramp = (vstim - vload) / RAMP_RATE

    # steady currents
    leading = measure.mean(time, cathode, LEADING_EDGE + 5e-6, LEADING_END - MARGIN)
    before = measure.mean(time, cathode, BALANCING_EDGE + 3e-6, RAMP_START - MARGIN)
    after = measure.mean(time, cathode, RAMP_START + ramp + 1e-6, BALANCING_END - MARGIN)

    # cathode node from the handover ramp
    ramp_window = (RAMP_START - MARGIN, RAMP_START + ramp + MARGIN)
    steady = before * MARGIN + (before + after) / 2 * ramp + after * MARGIN
    ramp_charge = measure.integral(time, cathode, *ramp_window) - steady
    cathode_capacitance = model.node_capacitance(ramp_charge, vstim - vload)

    # edges of each phase
    leading_charge = measure.integral(time, cathode, LEADING_EDGE - MARGIN, LEADING_END + MARGIN)
    start_leading = model.edge_charge(leading_charge, leading, duration, cathode_capacitance, vstim)
    balancing_charge = measure.integral(time, cathode, BALANCING_EDGE - EDGE_MARGIN, RUN_END)
    steady = (before * (RAMP_START - BALANCING_EDGE) + (before + after) / 2 * ramp
              + after * (BALANCING_END - RAMP_START - ramp))
    start_balancing = model.edge_charge(balancing_charge, steady / duration, duration,
                                        cathode_capacitance, 0.0)

    # anode node, released and pulled down
    hold_windows = ((ANODE_OFF - MARGIN, ANODE_OFF + 2e-6), (ANODE_FALL - MARGIN, ANODE_FALL + 2e-6))
    standing = measure.mean(time, anode, ANODE_FALL - 3e-6, ANODE_FALL - MARGIN)
    hold_charge = -sum(measure.integral(time, anode, *window) - standing * (window[1] - window[0])
                       for window in hold_windows)
    anode_capacitance = model.node_capacitance(hold_charge, vstim)

    return {
        "ibus_leading_v": measure.mean(time, ibus, LEADING_EDGE + 5e-6, LEADING_END - MARGIN),
        "ibus_balancing_v": measure.mean(time, ibus, BALANCING_EDGE + 3e-6, RAMP_START - MARGIN),
        "start_leading": start_leading,
        "start_balancing": start_balancing,
        "cathode_capacitance": cathode_capacitance,
        "anode_capacitance": anode_capacitance,
        "leakage": measure.mean(time, leak, ANODE_FALL - 3e-6, ANODE_FALL - MARGIN),
        "standing_anode": standing,
        "leading_block": leading,
    }


def noise_parameters(folder, duration):
    frequency, density = table(folder, "model_noise.txt", ("frequency", "onoise_spectrum"))
    return {
        "noise_density_ref": float(np.interp(1 / duration, frequency, density)),
        "noise_charge": model.noise_charge(frequency, density, duration),
        "noise_current": model.noise_current(frequency, density, 1 / duration, frequency[-1]),
    }


# ------------------------------------------------------------------------------
# Transistor pulse
# ------------------------------------------------------------------------------

def pulse_deck(root, folder, header, netlist, corner):
    body = expand("\n".join(body_lines(resolve(PULSE_BODY, root), root)), root, root)
    body = link_cosim(without_parameters(body, corner), root, folder)
    return deck("model bench transistor pulse_hi", header, netlist, body)


def transistor_charges(path):
    time, load = columns_of(read_table(path), ("time", "i(vload)"), path)
    return model.transistor_charges(time, load, FIRST_START, HOLD_END)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def bench(arguments):
    root = Path.cwd().resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = resolve(environment("SIGNOFF_HEADER"), root)
    netlist = resolve(environment("SIGNOFF_NETLIST"), root)
    vstim = float(environment("SIGNOFF_VSTIM"))
    corner_name = environment("SIGNOFF_CORNER")
    folder.mkdir(parents=True, exist_ok=True)
    corner = header_parameters(read_text(header))
    fixed, load = set_up_capacitances(root)
    duration = GAP_START - FIRST_START
    if abs((HOLD_START - SECOND_START) - duration) > 1e-9:
        raise BenchError("the two phases of pulse_hi differ in length")

    # DAC operating points
    run(folder, "model_dac.sp", block_deck(DAC_DECK, "model DAC points", header, netlist, corner, root))
    dac = dac_parameters(folder)
    voltages, sweep = dac.pop("sweep")
    current = model.code_current(dac["units_hi"], CODE, dac["offset_hi"])
    vload = model.load_voltage(current * duration, load)

    # phase starts, handover, hold and leakage
    settings = (("vload", f"{vload:.6g}"), ("code", CODE), ("cfixed", f"{fixed:.6g}"))
    run(folder, "model_phase.sp",
        block_deck(PHASE_DECK, "model phase edges", header, netlist, corner, root, settings))
    phase = phase_parameters(folder, vstim, vload)

    # noise, without KLU
    quiet = folder / "model_noise_header.spice"
    quiet.write_text(header_without_klu(read_text(header)))
    run(folder, "model_noise.sp", block_deck(NOISE_DECK, "model DAC noise", quiet, netlist, corner, root))
    noise = noise_parameters(folder, duration)

    # parameters
    middle = (phase["ibus_leading_v"] + phase["ibus_balancing_v"]) / 2
    conductance = model.output_conductance(voltages, sweep, middle, REFERENCE_IBUS_V)
    parameters = model.Parameters(
        corner=corner_name, vstim=vstim, reference_v=REFERENCE_IBUS_V, conductance=conductance,
        fixed_capacitance=fixed,
        **{name: value for name, value in {**dac, **phase, **noise}.items()
           if name in model.Parameters.__dataclass_fields__})
    model.save_parameters(parameters, folder / "model_parameters.json")
    pulse = model.Pulse(code=CODE, duration=duration, load_capacitance=load)
    predicted = model.phase_charges(parameters, pulse)

    leading_current, balancing_current = model.phase_currents(parameters, CODE)
    figures = {
        "q_model_leading_nc": predicted[0] * 1e9,
        "q_model_balancing_nc": predicted[1] * 1e9,
        "i_leading_ua": leading_current * 1e6,
        "i_balancing_ua": balancing_current * 1e6,
        "unit_lo_ua": float(np.mean(parameters.units_lo)) * 1e6,
        "unit_hi_ua": float(np.mean(parameters.units_hi)) * 1e6,
        "conductance_ns": conductance * 1e9,
        "summing_mv_per_v": parameters.summing_per_volt * 1e3,
        "summing_uv_per_code": parameters.summing_per_code * 1e6,
        "trim_step_lo_pct": parameters.trim_slope_lo * 100,
        "trim_step_hi_pct": parameters.trim_slope_hi * 100,
        "start_leading_pc": parameters.start_leading * 1e12,
        "start_balancing_pc": parameters.start_balancing * 1e12,
        "cathode_node_pf": (parameters.cathode_capacitance + fixed) * 1e12,
        "anode_node_pf": (parameters.anode_capacitance + fixed) * 1e12,
        "handover_pc": model.node_charge(parameters.cathode_capacitance + fixed, vstim) * 1e12,
        "leakage_na": parameters.leakage * 1e9,
        "noise_charge_pc": parameters.noise_charge * 1e12,
        "noise_current_na": noise["noise_current"] * 1e9,
        "i_leading_block_ua": phase["leading_block"] * 1e6,
    }
    notes = [f"note: model parameters in {folder / 'model_parameters.json'}",
             "note: noise_charge_pc is an estimate from .noise of the DAC alone, because "
             "ngspice has no periodic noise analysis and its devices are silent in a transient",
             f"note: standing current of the released anode node {phase['standing_anode'] * 1e9:.4g} nA"]
    if arguments.blocks_only:
        emit(figures, notes)
        return

    # transistor pulse
    if arguments.transistor:
        waves = resolve(arguments.transistor, root)
        notes.append(f"note: transistor charges from the stored waveform {waves}")
    else:
        run(folder, "model_pulse.sp", pulse_deck(root, folder, header, netlist, corner))
        waves = folder / "pulse.txt"
        notes.append("note: transistor charges from model_pulse.sp")
    simulated = transistor_charges(waves)
    figures = {
        "charge_error_pct": model.charge_error_pct(predicted, simulated),
        "charge_error_leading_pct": model.charge_error_pct(predicted[:1], simulated[:1]),
        "charge_error_balancing_pct": model.charge_error_pct(predicted[1:], simulated[1:]),
        "q_transistor_leading_nc": simulated[0] * 1e9,
        "q_transistor_balancing_nc": simulated[1] * 1e9,
        **figures,
    }
    emit(figures, notes)


def main(argv=None):
    command = Parser(prog="yelbridge.model_bench", description="Model against pulse_hi")
    command.add_argument("--transistor", help="an existing pulse.txt instead of the transistor run")
    command.add_argument("--blocks-only", action="store_true",
                         help="the block runs and the model's charges, without the transistor pulse")
    return run_command(bench, command.parse_args(argv), "yelbridge.model_bench")


if __name__ == "__main__":
    sys.exit(main())
