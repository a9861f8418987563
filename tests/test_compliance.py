# ------------------------------------------------------------------------------
# test_compliance.py  trim pick, load and figures of the compliance command
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from yelbridge import compliance
from yelbridge.compliance import ComplianceError


def sweep_file(tmp_path, currents, header="trim i_fs"):
    lines = [header] + [f"{code} {current:.6e}" for code, current in enumerate(currents)]
    path = tmp_path / "trim_sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp(first=440e-6, step=5.5e-6):
    return first + step * np.arange(32)


# ------------------------------------------------------------------------------
# Trim and load
# ------------------------------------------------------------------------------

def test_sweep_is_read_in_code_order(tmp_path):
    currents = compliance.read_sweep(sweep_file(tmp_path, ramp()))
    assert currents[0] == pytest.approx(440e-6)
    assert currents[31] == pytest.approx(440e-6 + 31 * 5.5e-6)


@pytest.mark.parametrize("header", ["trim i_out", "i_fs trim"])
def test_sweep_with_other_columns_fails(tmp_path, header):
    with pytest.raises(ComplianceError, match="columns"):
        compliance.read_sweep(sweep_file(tmp_path, ramp(), header))


def test_short_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(ComplianceError, match="32 rows"):
        compliance.read_sweep(sweep_file(tmp_path, ramp()[:31]))
    path = sweep_file(tmp_path, ramp())
    path.write_text(path.read_text().replace("1 4.455000e-04", "1 x.455000e-04"))
    with pytest.raises(ComplianceError, match="not numeric"):
        compliance.read_sweep(path)
    path.write_text(path.read_text().replace("1 x.455000e-04", "1 nan"))
    with pytest.raises(ComplianceError, match="32 rows"):
        compliance.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ComplianceError, match="cannot read"):
        compliance.read_sweep(tmp_path / "none.txt")


def test_nearest_code_rising_and_falling():
    rising = ramp()
    assert compliance.nearest_code(rising) == 12      # 506 uA, 2 uA off
    falling = rising[::-1]
    assert compliance.nearest_code(falling) == 19
    assert compliance.nearest_code(rising, target=440e-6) == 0


def test_dead_code_fails():
    currents = ramp()
    currents[3] = 0
    with pytest.raises(ComplianceError, match="no current"):
        compliance.nearest_code(currents)


def test_load_drops_five_volts():
    assert compliance.load_resistor(504e-6) == pytest.approx(5.0 / 504e-6 - 100)
    assert compliance.load_resistor(500e-6) + 100 == pytest.approx(10e3)
    with pytest.raises(ComplianceError):
        compliance.load_resistor(0.0)


# ------------------------------------------------------------------------------
# Channel run
# ------------------------------------------------------------------------------

DECK = ".param vdd=1.8\n.param code=63 trim_hi=16\n.param tclk0=0 rhigh=9.82k\nr1 a b {rhigh}"


def test_parameter_is_set_in_place():
    text = compliance.set_parameter(DECK, "trim_hi", 21)
    text = compliance.set_parameter(text, "rhigh", "9.6e+03")
    assert ".param code=63 trim_hi=21" in text
    assert ".param tclk0=0 rhigh=9.6e+03" in text
    assert text.endswith("r1 a b {rhigh}")


def test_parameter_missing_or_twice_fails():
    with pytest.raises(ComplianceError, match="trim_lo"):
        compliance.set_parameter(DECK, "trim_lo", 3)
    with pytest.raises(ComplianceError, match="rhigh"):
        compliance.set_parameter(DECK + "\n.param rhigh=1k", "rhigh", 3)


LOG = """
i_low_load          =  -5.041000e-04 from=  2.322260e-05 to=  3.322260e-05
i_high_load         =  -5.012000e-04 from=  4.719000e-05 to=  5.719000e-05
swing_low           =  5.040000e-02 from=  2.322260e-05 to=  3.322260e-05
swing_high          =  4.985000e+00 from=  4.719000e-05 to=  5.719000e-05
drop_low            =  1.0e-04 at=  2.0e-05
drop_high           =  2.0e-04 at=  5.0e-05
"""


def test_measures_are_read():
    values = compliance.measures(LOG)
    assert values["i_low_load"] == pytest.approx(-504.1e-6)
    assert values["swing_high"] == pytest.approx(4.985)


def test_missing_measure_fails():
    with pytest.raises(ComplianceError, match="drop_high"):
        compliance.measures(LOG.replace("drop_high", "drop_other"))


def test_figures_of_a_good_run():
    figures = compliance.figures_of(compliance.measures(LOG), 1.8)
    assert figures["current_error_pct"] == pytest.approx(2.9 / 504.1 * 100)
    assert figures["i_low_ua"] == pytest.approx(504.1)
    assert figures["i_high_ua"] == pytest.approx(501.2)
    assert figures["swing_v"] == pytest.approx(4.985)
    assert figures["dropout_high"] == 0


def test_error_is_taken_against_the_low_load():
    values = compliance.measures(LOG)
    values["i_low_load"], values["i_high_load"] = values["i_high_load"], values["i_low_load"]
    assert compliance.figures_of(values, 1.8)["current_error_pct"] == \
        pytest.approx(2.9 / 501.2 * 100)


def test_false_dropout_fails():
    values = compliance.measures(LOG)
    values["drop_high"] = 1.7
    with pytest.raises(ComplianceError, match="full load"):
        compliance.figures_of(values, 1.8)
    values["drop_high"], values["drop_low"] = 0.0, 1.7
    with pytest.raises(ComplianceError, match="100 ohm"):
        compliance.figures_of(values, 1.8)


def test_dropout_with_lost_current_is_reported():
    values = compliance.measures(LOG)
    values["drop_high"], values["i_high_load"] = 1.7, -450e-6
    figures = compliance.figures_of(values, 1.8)
    assert figures["dropout_high"] == 1
    assert figures["current_error_pct"] == pytest.approx(54.1 / 504.1 * 100)
