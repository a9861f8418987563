# ------------------------------------------------------------------------------
# model.py  charge and noise model of the DAC and bridge
# ------------------------------------------------------------------------------
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from yelbridge import measure

DAC_BITS     = 6
TRIM_CODES   = 32
NOMINAL_TRIM = 16


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    """Everything the model needs at one corner, in SI units."""
    corner:                str
    vstim:                 float
    units_lo:              list
    units_hi:              list
    offset_lo:             float
    offset_hi:             float
    reference_v:           float
    conductance:           float
    summing_per_volt:      float
    summing_per_code:      float
    full_scale_lo:         float
    full_scale_hi:         float
    trim_slope_lo:         float
    trim_slope_hi:         float
    ibus_leading_v:        float
    ibus_balancing_v:      float
    start_leading:         float
    start_balancing:       float
    cathode_capacitance:   float
    anode_capacitance:     float
    fixed_capacitance:     float
    leakage:               float
    noise_density_ref:     float
    noise_charge:          float

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ModelError("parameter corner is not a name")
            elif item.name in ("units_lo", "units_hi"):
                if (not isinstance(value, list) or len(value) != DAC_BITS
                        or not all(_finite(unit) and unit > 0 for unit in value)):
                    raise ModelError(f"parameter {item.name} must hold {DAC_BITS} positive currents")
            elif not _finite(value):
                raise ModelError(f"parameter {item.name} is not a finite number")
        for name in ("vstim", "full_scale_lo", "full_scale_hi", "cathode_capacitance",
                     "anode_capacitance", "fixed_capacitance"):
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive")
        return self


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters.check()), indent=1) + "\n")


def load_parameters(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read the parameters ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise ModelError(f"{path}: the parameter file is not JSON") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: the parameter file is not a table")
    names = {item.name for item in fields(Parameters)}
    missing = sorted(names - set(data))
    if missing:
        raise ModelError(f"{path}: parameter {missing[0]} is missing")
    unknown = sorted(set(data) - names)
    if unknown:
        raise ModelError(f"{path}: unknown parameter {unknown[0]}")
    return Parameters(**data).check()


# ------------------------------------------------------------------------------
# DAC currents
# ------------------------------------------------------------------------------

def unit_currents(bit_currents, zero_current):
    """Current of one unit of each bit, from each bit alone less code 0."""
    bit_currents = np.asarray(bit_currents, dtype=float)
    if bit_currents.shape != (DAC_BITS,):
        raise ModelError(f"expected {DAC_BITS} bit currents")
    units = (bit_currents - zero_current) / 2.0 ** np.arange(DAC_BITS)
    if not np.all(units > 0):
        raise ModelError("a bit gives no current")
    return units


def unit_sigma(currents):
    """Relative spread of separate unit currents, sigma over mean."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < 3 or not np.all(np.isfinite(currents)):
        raise ModelError("unit spread needs three or more finite currents")
    if not np.mean(currents) > 0:
        raise ModelError("unit currents do not flow into the DAC")
    return float(np.std(currents, ddof=1) / np.mean(currents))


def code_bits(code):
    if not 0 <= code < 2 ** DAC_BITS or int(code) != code:
        raise ModelError(f"code {code} is outside 0 to {2 ** DAC_BITS - 1}")
    return np.array([(int(code) >> bit) & 1 for bit in range(DAC_BITS)], dtype=float)


def code_current(units, code, offset=0.0):
    """DAC current of a code at the reference IBUS."""
    return float(offset + np.sum(code_bits(code) * np.asarray(units) * 2.0 ** np.arange(DAC_BITS)))


def output_conductance(voltages, currents, voltage, reference):
    """Chord slope of the current against IBUS between reference and voltage."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.shape != currents.shape or len(voltages) < 2:
        raise ModelError("the IBUS sweep needs two or more points")
    if np.any(np.diff(voltages) <= 0):
        raise ModelError("the IBUS sweep is not in rising order")
    for point in (voltage, reference):
        if not voltages[0] <= point <= voltages[-1]:
            raise ModelError(f"IBUS {point:.4g} V lies outside the sweep")
    if abs(voltage - reference) < 1e-3:
        index = int(np.clip(np.searchsorted(voltages, reference), 1, len(voltages) - 1))
        return float((currents[index] - currents[index - 1]) /
                     (voltages[index] - voltages[index - 1]))
    return float((np.interp(voltage, voltages, currents) - np.interp(reference, voltages, currents))
                 / (voltage - reference))


def current_at_ibus(current, conductance, voltage, reference):
    return current + conductance * (voltage - reference)


def summing_shift(values, steps):
    """Slope of the booster's summing node against IBUS or code (finite loop gain)."""
    values = np.asarray(values, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if values.shape != steps.shape or len(values) < 2 or np.ptp(steps) == 0:
        raise ModelError("the summing-node slope needs two distinct points")
    return float(np.polyfit(steps, values, 1)[0])


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def full_scale(trim, full_scale_nominal, slope):
    """I_FS(trim) = I_FS(16) (1 + s (trim - 16))."""
    return full_scale_nominal * (1 + slope * (trim - NOMINAL_TRIM))


def trim_slope(trims, currents):
    """Least-squares s of the full-scale law, through the nominal code."""
    trims = np.asarray(trims, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if trims.shape != (TRIM_CODES,) or currents.shape != (TRIM_CODES,):
        raise ModelError(f"the trim sweep needs {TRIM_CODES} codes")
    if not np.array_equal(trims, np.arange(TRIM_CODES)):
        raise ModelError("the trim codes are out of order")
    if not np.all(currents > 0):
        raise ModelError("a trim code gives no current")
    steps = trims - NOMINAL_TRIM
    relative = currents / currents[NOMINAL_TRIM] - 1
    return float(np.sum(steps * relative) / np.sum(steps * steps))


# ------------------------------------------------------------------------------
# Charges of a phase
# ------------------------------------------------------------------------------

def edge_charge(window_charge, current, duration, capacitance, electrode_step):
    """Charge of a phase's edges beyond the steady current and the node's own charge."""
    return window_charge - current * duration - capacitance * electrode_step


def node_capacitance(charge, step):
    if step == 0:
        raise ModelError("no electrode step to measure a capacitance")
    capacitance = charge / step
    if not capacitance > 0:
        raise ModelError(f"node capacitance {capacitance:.4g} F is not positive")
    return capacitance


def node_charge(capacitance, step):
    """Charge that passes through the load while a node moves by step."""
    return capacitance * step


def leakage_charge(current, duration):
    return current * duration


def load_voltage(charge, load_capacitance):
    return charge / load_capacitance


def noise_charge(frequency, density, duration):
    """Spread of the charge of one phase of the given duration.

    The phase gates the current noise with a window, whose power response is
    (sin(pi f T) / (pi f))^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("the noise spectrum needs two or more points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("the noise frequencies are not positive and rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise density is negative or not finite")
    grid = np.geomspace(frequency[0], frequency[-1], 20000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    window = (np.sin(np.pi * grid * duration) / (np.pi * grid)) ** 2
    return float(math.sqrt(np.trapezoid(power * window, grid)))


def noise_current(frequency, density, low, high):
    """RMS current noise between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise ModelError("the noise band holds fewer than two points")
    return float(math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


# ------------------------------------------------------------------------------
# Pulse with a passive balancing phase
# ------------------------------------------------------------------------------

@dataclass
class Pulse:
    code:             int
    duration:         float
    load_capacitance: float


def phase_currents(parameters, code):
    """DAC current of the leading and the balancing phase at their IBUS."""
    current = code_current(parameters.units_hi, code, parameters.offset_hi)
    return tuple(current_at_ibus(current, parameters.conductance, voltage, parameters.reference_v)
                 for voltage in (parameters.ibus_leading_v, parameters.ibus_balancing_v))


def phase_charges(parameters, pulse):
    """Charge of the leading phase and of the passive balancing phase.

    The cathode node rises by VSTIM at the leading phase start and falls by the
    load voltage during it, with its charge through the load. In the balancing
    phase the cathode ends where it started, less the load voltage left, and
    HOLD returns the floating anode's node charge through the load.
    """
    leading_current, balancing_current = phase_currents(parameters, pulse.code)
    cathode = parameters.cathode_capacitance + parameters.fixed_capacitance
    anode = parameters.anode_capacitance + parameters.fixed_capacitance
    load = pulse.load_capacitance
    leak = leakage_charge(parameters.leakage, pulse.duration)

    # leading phase
    leading = (leading_current * pulse.duration + parameters.start_leading
               + node_charge(cathode, parameters.vstim) + leak)
    leading /= 1 + cathode / load

    # balancing phase
    balancing = balancing_current * pulse.duration + parameters.start_balancing + leak
    left = (leading - balancing) / (load + cathode)
    balancing += node_charge(cathode, left) + node_charge(anode, parameters.vstim + left)
    return leading, balancing


def transistor_charges(time, current, first_start, hold_end):
    """Charge of each phase from I_load: the reference window, then the rest to the hold end."""
    split = first_start + measure.CHARGE_REFERENCE_S
    leading = measure.integral(time, current, first_start - measure.CHARGE_LEAD_S, split)
    balancing = -measure.integral(time, current, split, hold_end)
    if not leading > 0 or not balancing > 0:
        raise ModelError("a phase charge of the transistor run is not positive, "
                         "check the sign of the load current")
    return leading, balancing


def charge_error_pct(model, transistor):
    """Worse phase of abs(Q_model - Q_transistor) / Q_transistor."""
    if len(model) != len(transistor) or not model:
        raise ModelError("model and transistor charges differ in number")
    errors = []
    for predicted, simulated in zip(model, transistor):
        if not simulated > 0:
            raise ModelError(f"transistor charge {simulated:.4g} C is not positive")
        errors.append(100 * abs(predicted - simulated) / simulated)
    return max(errors)


# ------------------------------------------------------------------------------
# Mismatch records
# ------------------------------------------------------------------------------

def sample_units(generator, mean_units, sigma, samples):
    """Each die's unit currents, one row a die and one column a unit, LSB first."""
    counts = 2 ** np.arange(DAC_BITS)
    means = np.repeat(np.asarray(mean_units, dtype=float), counts)
    return means * (1 + sigma * generator.standard_normal((samples, len(means))))


def transfer(unit_rows):
    """Code currents 0 to 63 of each die from its unit currents."""
    unit_rows = np.atleast_2d(unit_rows)
    counts = 2 ** np.arange(DAC_BITS)
    edges = np.concatenate(([0], np.cumsum(counts)))
    bits = np.stack([unit_rows[:, edges[bit]:edges[bit + 1]].sum(axis=1)
                     for bit in range(DAC_BITS)], axis=1)
    codes = np.array([code_bits(code) for code in range(2 ** DAC_BITS)])
    return bits @ codes.T


def dnl_inl(currents):
    """DNL and end-point INL of each die in LSB, per code."""
    currents = np.atleast_2d(currents)
    lsb = (currents[:, -1] - currents[:, 0]) / (currents.shape[1] - 1)
    if not np.all(lsb > 0):
        raise ModelError("a transfer does not rise")
    dnl = np.diff(currents, axis=1) / lsb[:, None] - 1
    ideal = currents[:, :1] + lsb[:, None] * np.arange(currents.shape[1])
    inl = (currents - ideal) / lsb[:, None]
    return dnl, inl


def trim_search(full_scale_16, slope, target, offset_current):
    """Code found by the MSB-first search of each die.

    A decision keeps a bit when the full scale, less the comparator offset
    turned into current, stays at or below the target.
    """
    full_scale_16 = np.asarray(full_scale_16, dtype=float)
    codes = np.zeros(full_scale_16.shape, dtype=int)
    for bit in reversed(range(5)):
        trial = codes | (1 << bit)
        keep = full_scale(trial, full_scale_16, slope) - offset_current <= target
        codes = np.where(keep, trial, codes)
    return codes
