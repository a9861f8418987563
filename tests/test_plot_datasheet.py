# ------------------------------------------------------------------------------
# test_plot_datasheet.py  supply current of each state
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_datasheet)

STATES = (("REST", 0.0, 4.0), ("PH_A", 4.0, 10.0))


def supplies(time):
    # sources report current into the positive pin, so a drawn current is negative
    vdd = np.where(time < 4e-6, -20e-6, -30e-6)
    vstim = np.where(time < 4e-6, -5e-6, -265e-6)
    load = np.where(time < 4e-6, 0.0, -250e-6)
    return vdd, vstim, load


def test_each_state_has_its_own_mean():
    time = np.linspace(0, 10e-6, 1001)
    rows = plot_datasheet.state_currents(time, *supplies(time), states=STATES)
    assert rows[0] == ("REST", pytest.approx(20e-6), pytest.approx(5e-6))
    # the load current leaves the VSTIM figure in PH_A only
    assert rows[1] == ("PH_A", pytest.approx(30e-6), pytest.approx(15e-6))


def test_first_microsecond_of_a_state_is_left_out():
    time = np.linspace(0, 10e-6, 1001)
    vdd, vstim, load = supplies(time)
    vdd = np.where((time >= 4e-6) & (time < 5e-6), -1e-3, vdd)
    rows = plot_datasheet.state_currents(time, vdd, vstim, load, states=STATES)
    assert rows[1][1] == pytest.approx(30e-6)


def test_state_without_samples_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(ValueError, match="no samples in state PH_A"):
        plot_datasheet.state_currents(time, *supplies(time), states=STATES)
