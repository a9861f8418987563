# ------------------------------------------------------------------------------
# measure.py  phase current, settling, charge and DNL figures
# ------------------------------------------------------------------------------
import numpy as np

FINAL_START_S      = 2e-6
FINAL_END_S        = 19.5e-6
SETTLE_BAND        = 0.02
CHARGE_LEAD_S      = 0.5e-6
CHARGE_REFERENCE_S = 25e-6
DNL_CODES          = 64


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def _check_wave(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if len(time) < 2:
        raise MeasureError("fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, values


def window(time, values, start, stop):
    """Samples inside [start, stop] with interpolated end points."""
    time, values = _check_wave(time, values)
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} s to {stop:.6g} s")

    # A stop time written by the simulator can sit a rounding step past the last point.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)],
                                    values[inside],
                                    [np.interp(stop, time, values)]))
    return window_time, window_values


def integral(time, values, start, stop):
    window_time, window_values = window(time, values, start, stop)
    return float(np.sum(np.diff(window_time) * (window_values[1:] + window_values[:-1]) / 2))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


# ------------------------------------------------------------------------------
# Phase figures
# ------------------------------------------------------------------------------

def final_current(time, current, phase_start):
    return mean(time, current, phase_start + FINAL_START_S, phase_start + FINAL_END_S)


def settle_time(time, current, phase_start, final=None):
    """Seconds from phase_start to the last exit from the 2% band around the final current."""
    if final is None:
        final = final_current(time, current, phase_start)
    band = SETTLE_BAND * abs(final)
    if band == 0:
        raise MeasureError("final current is zero, no settling band")

    window_time, window_values = window(time, current, phase_start, phase_start + FINAL_END_S)
    error = window_values - final
    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        return 0.0

    last = outside[-1]
    if last == len(window_time) - 1:
        return float(window_time[last] - phase_start)

    threshold = band if error[last] > 0 else -band
    fraction = (error[last] - threshold) / (error[last] - error[last + 1])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(crossing - phase_start)


def amplitude_error_pct(finals, code, lsb):
    target = code * lsb
    if not target > 0:
        raise MeasureError(f"target current {target:.6g} A is not positive")
    return max(100 * abs(abs(final) - target) / target for final in finals)


def charge_mismatch_pct(time, current, first_start, hold_end):
    start = first_start - CHARGE_LEAD_S
    if not hold_end > first_start + CHARGE_REFERENCE_S:
        raise MeasureError("hold end lies inside the first phase")
    reference = integral(time, current, start, first_start + CHARGE_REFERENCE_S)
    if not reference > 0:
        raise MeasureError(f"first-phase charge {reference:.6g} C is not positive, "
                           "check the sign of the load current")
    residue = integral(time, current, start, hold_end)
    return 100 * abs(residue) / reference


def overhead_ua(time, load, vdd, vstim, first_start):
    load, vdd, vstim = (np.asarray(values, dtype=float) for values in (load, vdd, vstim))
    if not load.shape == vdd.shape == vstim.shape:
        raise MeasureError("load and supply currents differ in length")
    excess = -vdd - vstim - np.abs(load)
    return 1e6 * mean(time, excess, first_start + FINAL_START_S, first_start + FINAL_END_S)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def dnl_lsb(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (DNL_CODES,):
        raise MeasureError(f"DNL needs {DNL_CODES} codes, got {currents.size}")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("DNL input holds a non-finite current")
    lsb = (currents[-1] - currents[0]) / (DNL_CODES - 1)
    if lsb == 0:
        raise MeasureError("full-scale and zero-code currents are equal")
    return float(np.max(np.abs(np.diff(currents) / lsb - 1)))
