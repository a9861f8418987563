# ------------------------------------------------------------------------------
# test_model.py  equations of the DAC and bridge model
# ------------------------------------------------------------------------------
import json
import math
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from yelbridge import model, model_bench
from yelbridge.model import ModelError

CASES = Path(__file__).parent / "cases"


def parameters(**changes):
    base = model.Parameters(
        corner="tt", vstim=6.0,
        units_lo=[1e-6] * 6, units_hi=[8e-6] * 6, offset_lo=0.0, offset_hi=0.0,
        reference_v=0.7, conductance=0.0, summing_per_volt=0.0, summing_per_code=0.0,
        full_scale_lo=63e-6, full_scale_hi=504e-6, trim_slope_lo=0.01, trim_slope_hi=0.01,
        ibus_leading_v=0.7, ibus_balancing_v=0.7, start_leading=0.0, start_balancing=0.0,
        cathode_capacitance=1e-15, anode_capacitance=1e-15, fixed_capacitance=1e-15,
        leakage=0.0, noise_density_ref=0.0, noise_charge=0.0)
    return replace(base, **changes)


PULSE = model.Pulse(code=31, duration=20e-6, load_capacitance=2.5e-9)


# ------------------------------------------------------------------------------
# DAC currents
# ------------------------------------------------------------------------------

def test_unit_currents_divide_each_bit_by_its_weight():
    bits = 8e-6 * 2.0 ** np.arange(6) + 1e-9
    assert model.unit_currents(bits, 1e-9) == pytest.approx([8e-6] * 6)


def test_unit_currents_fail_on_a_dead_bit_or_a_short_table():
    with pytest.raises(ModelError, match="no current"):
        model.unit_currents([1e-6, 0, 4e-6, 8e-6, 16e-6, 32e-6], 0)
    with pytest.raises(ModelError, match="6 bit currents"):
        model.unit_currents([1e-6] * 5, 0)


def test_unit_sigma_is_sample_spread_over_mean():
    assert model.unit_sigma([0.9, 1.0, 1.1]) == pytest.approx(0.1)
    with pytest.raises(ModelError):
        model.unit_sigma([1.0, 1.0])
    with pytest.raises(ModelError):
        model.unit_sigma([-1.0, -1.1, -0.9])


def test_code_current_sums_the_set_bits():
    units = [8e-6] * 6
    assert model.code_current(units, 31) == pytest.approx(248e-6)
    assert model.code_current(units, 32) == pytest.approx(256e-6)
    assert model.code_current([1e-6, 2e-6, 0, 0, 0, 0], 3, offset=5e-9) == pytest.approx(5.005e-6)
    with pytest.raises(ModelError):
        model.code_current(units, 64)


def test_output_conductance_is_the_chord_slope():
    voltages = np.linspace(0.4, 1.2, 9)
    currents = 248e-6 + 20e-9 * (voltages - 0.7)
    assert model.output_conductance(voltages, currents, 0.9, 0.7) == pytest.approx(20e-9)
    assert model.output_conductance(voltages, currents, 0.5, 0.7) == pytest.approx(20e-9)
    assert model.output_conductance(voltages, currents, 0.7, 0.7) == pytest.approx(20e-9)
    assert model.output_conductance(voltages, -currents, 0.9, 0.7) == pytest.approx(-20e-9)


def test_output_conductance_fails_outside_or_out_of_order():
    voltages = np.linspace(0.4, 1.2, 9)
    with pytest.raises(ModelError, match="outside"):
        model.output_conductance(voltages, voltages, 1.3, 0.7)
    with pytest.raises(ModelError, match="rising"):
        model.output_conductance(voltages[::-1], voltages, 0.9, 0.7)


def test_current_at_ibus_follows_the_conductance_sign():
    assert model.current_at_ibus(248e-6, 20e-9, 0.8, 0.7) == pytest.approx(248.002e-6)
    assert model.current_at_ibus(248e-6, 20e-9, 0.6, 0.7) == pytest.approx(247.998e-6)


def test_summing_shift_is_a_slope():
    assert model.summing_shift([0.30, 0.31], [0.4, 1.4]) == pytest.approx(0.01)
    assert model.summing_shift([0.31, 0.30], [0, 63]) == pytest.approx(-0.01 / 63)
    with pytest.raises(ModelError):
        model.summing_shift([0.3, 0.3], [1, 1])


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_full_scale_law_around_code_16():
    assert model.full_scale(16, 504e-6, 0.01) == pytest.approx(504e-6)
    assert model.full_scale(17, 504e-6, 0.01) == pytest.approx(509.04e-6)
    assert model.full_scale(14, 504e-6, 0.01) == pytest.approx(493.92e-6)


def test_trim_slope_recovers_the_law():
    trims = np.arange(32)
    assert model.trim_slope(trims, model.full_scale(trims, 480e-6, 0.0115)) == pytest.approx(0.0115)
    assert model.trim_slope(trims, model.full_scale(trims, 480e-6, -0.01)) == pytest.approx(-0.01)


def test_trim_slope_fails_on_a_short_or_dead_sweep():
    with pytest.raises(ModelError, match="32 codes"):
        model.trim_slope(np.arange(31), np.ones(31))
    currents = np.ones(32)
    currents[3] = 0
    with pytest.raises(ModelError, match="no current"):
        model.trim_slope(np.arange(32), currents)


def test_trim_search_lands_one_step_under_the_target():
    # 1% a code from 100 at code 16; 104.5 lies between codes 20 and 21
    codes = model.trim_search(np.array([100.0, 90.0]), 0.01, 104.5, 0.0)
    assert codes.tolist() == [20, 31]
    assert model.trim_search(np.array([100.0]), 0.01, 104.5, 2.0).tolist() == [22]


# ------------------------------------------------------------------------------
# Charges
# ------------------------------------------------------------------------------

def test_edge_charge_removes_the_steady_part_and_the_node():
    assert model.edge_charge(5.01e-9, 250e-6, 20e-6, 1e-12, 6.0) == pytest.approx(4e-12)
    assert model.edge_charge(4.99e-9, 250e-6, 20e-6, 0.0, 0.0) == pytest.approx(-10e-12)


def test_node_capacitance_and_charge():
    assert model.node_capacitance(12e-12, 6.0) == pytest.approx(2e-12)
    assert model.node_charge(2e-12, -3.0) == pytest.approx(-6e-12)
    with pytest.raises(ModelError):
        model.node_capacitance(-12e-12, 6.0)
    with pytest.raises(ModelError):
        model.node_capacitance(12e-12, 0.0)


def test_leakage_and_load_voltage():
    assert model.leakage_charge(1e-9, 20e-6) == pytest.approx(20e-15)
    assert model.load_voltage(4.96e-9, 2.5e-9) == pytest.approx(1.984)


def test_noise_charge_of_white_noise_is_density_times_root_half_duration():
    frequency = np.geomspace(1, 1e10, 400)
    density = np.full_like(frequency, 1e-12)
    expected = 1e-12 * math.sqrt(20e-6 / 2)
    assert model.noise_charge(frequency, density, 20e-6) == pytest.approx(expected, rel=0.03)
    assert model.noise_charge(frequency, 2 * density, 20e-6) == pytest.approx(2 * expected, rel=0.03)


def test_noise_current_over_a_band():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 1e-12)
    assert model.noise_current(frequency, density, 0, 1e6) == pytest.approx(1e-9)


def test_noise_fails_on_a_garbled_spectrum():
    with pytest.raises(ModelError):
        model.noise_charge([10, 5], [1e-12, 1e-12], 20e-6)
    with pytest.raises(ModelError):
        model.noise_charge([10, 20], [1e-12, float("nan")], 20e-6)


def test_phase_charges_of_a_bare_dac_are_current_times_duration():
    leading, balancing = model.phase_charges(parameters(), PULSE)
    assert leading == pytest.approx(4.96e-9, rel=1e-5)
    assert balancing == pytest.approx(4.96e-9, rel=1e-5)


def test_phase_charges_carry_each_term_with_its_sign():
    bare = model.phase_charges(parameters(), PULSE)

    # the edges add where they are measured
    moved = model.phase_charges(parameters(start_leading=10e-12, start_balancing=-20e-12), PULSE)
    assert moved[0] - bare[0] == pytest.approx(10e-12, rel=1e-3)
    assert moved[1] - bare[1] == pytest.approx(-20e-12, rel=0.01)

    # the cathode node rises by VSTIM and falls by the load voltage in the leading phase
    cathode = model.phase_charges(parameters(cathode_capacitance=2e-12), PULSE)
    assert cathode[0] - bare[0] == pytest.approx(2e-12 * (6.0 - 1.984), rel=0.01)

    # HOLD returns the anode node's charge at VSTIM
    anode = model.phase_charges(parameters(anode_capacitance=3e-12), PULSE)
    assert anode[1] - bare[1] == pytest.approx(3e-12 * 6.0, rel=0.01)
    assert anode[0] == pytest.approx(bare[0])

    # current lost to leakage is drawn through the load
    leak = model.phase_charges(parameters(leakage=1e-9), PULSE)
    assert leak[0] - bare[0] == pytest.approx(20e-15, rel=0.01)


def test_phase_currents_use_each_phase_ibus():
    leading, balancing = model.phase_currents(
        parameters(conductance=1e-8, ibus_leading_v=0.8, ibus_balancing_v=0.6), 31)
    assert leading == pytest.approx(248.001e-6)
    assert balancing == pytest.approx(247.999e-6)


def test_transistor_charges_split_at_the_reference_window():
    time = np.linspace(0, 70e-6, 70001)
    first, hold_end = 13e-6, 66e-6
    current = np.where((time >= first) & (time < first + 20e-6), 250e-6, 0.0)
    current = np.where((time >= first + 30e-6) & (time < first + 49e-6), -240e-6, current)
    leading, balancing = model.transistor_charges(time, current, first, hold_end)
    assert leading == pytest.approx(5.0e-9, rel=1e-3)
    assert balancing == pytest.approx(4.56e-9, rel=1e-3)
    with pytest.raises(ModelError, match="sign"):
        model.transistor_charges(time, -current, first, hold_end)


def test_charge_error_takes_the_worse_phase_in_either_order():
    assert model.charge_error_pct((101, 100), (100, 100)) == pytest.approx(1.0)
    assert model.charge_error_pct((100, 97), (100, 100)) == pytest.approx(3.0)
    assert model.charge_error_pct((97, 101), (100, 100)) == pytest.approx(3.0)
    with pytest.raises(ModelError):
        model.charge_error_pct((1, 1), (1, 0))
    with pytest.raises(ModelError):
        model.charge_error_pct((1,), (1, 1))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(parameters(), path)
    assert model.load_parameters(path) == parameters()


def test_missing_or_garbled_parameter_files_fail(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "absent.json")
    with pytest.raises(ModelError, match="not JSON"):
        model.load_parameters(CASES / "model_parameters_garbled.json")

    data = asdict(parameters())
    del data["conductance"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="conductance is missing"):
        model.load_parameters(path)

    data = asdict(parameters())
    data["units_hi"] = [8e-6] * 5
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="units_hi"):
        model.load_parameters(path)

    data = asdict(parameters())
    data["vstim"] = None
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="vstim"):
        model.load_parameters(path)


# ------------------------------------------------------------------------------
# Mismatch records
# ------------------------------------------------------------------------------

def test_transfer_of_equal_units_is_the_code():
    currents = model.transfer(np.ones((1, 63)))
    assert currents[0].tolist() == list(range(64))


def test_dnl_and_inl_of_a_wide_major_carry():
    units = np.ones((1, 63))
    units[0, 31:] = 1.01            # bit 5 is 1% strong
    dnl, inl = model.dnl_inl(model.transfer(units))
    lsb = (63 + 0.32) / 63
    assert dnl[0, 31] == pytest.approx((32 * 1.01 - 31) / lsb - 1)
    assert dnl[0, 0] == pytest.approx(1 / lsb - 1)
    assert inl[0, 0] == 0 and inl[0, 63] == pytest.approx(0, abs=1e-12)
    assert inl[0, 31] == pytest.approx((31 - 31 * lsb) / lsb, rel=1e-9)


def test_sampled_units_carry_the_requested_spread():
    rows = model.sample_units(np.random.default_rng(1), [1e-6] * 6, 0.02, 400)
    assert rows.shape == (400, 63)
    assert np.std(rows / 1e-6 - 1) == pytest.approx(0.02, rel=0.03)


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def test_header_without_klu_keeps_every_other_option():
    text = ".param vdd=1.8\n.option seed=1 klu reltol=2e-3\n.OPTIONS KLU\n"
    assert model_bench.header_without_klu(text) == ".param vdd=1.8\n.option seed=1  reltol=2e-3\n.OPTIONS \n"


def test_capacitors_between_nodes():
    text = "cpad0 e0 0 1p\ncwe0 E0 VSS 100f\ncload nload e0 2.5n\nc9 e1 0 1p\n"
    assert model_bench.capacitors(text, "e0", {"0"}) == pytest.approx(1e-12)
    assert model_bench.capacitors(text, "e0", {"0", "vss"}) == pytest.approx(1.1e-12)
    assert model_bench.capacitors(text, "e0", {"nload"}) == pytest.approx(2.5e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitors("cx e0 0 {c}\n", "e0", {"0"})


def test_dac_tables_must_be_there_and_whole(tmp_path):
    with pytest.raises(model_bench.BenchError, match="not written"):
        model_bench.dac_parameters(tmp_path)
    for name in ("model_bits.txt", "model_sweep.txt", "model_trim.txt"):
        (tmp_path / name).write_text((CASES / f"model_dac_{name}").read_text())
    figures = model_bench.dac_parameters(tmp_path)
    assert figures["units_hi"] == pytest.approx([8e-6] * 6)
    assert figures["trim_slope_hi"] == pytest.approx(0.01)
    (tmp_path / "model_bits.txt").write_text((CASES / "model_bits_garbled.txt").read_text())
    with pytest.raises(ValueError):
        model_bench.dac_parameters(tmp_path)


# ------------------------------------------------------------------------------
# Record script
# ------------------------------------------------------------------------------

def records_script():
    import importlib.util
    path = Path(__file__).parents[1] / "scripts" / "model_records.py"
    spec = importlib.util.spec_from_file_location("model_records", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_units(path, low, high):
    rows = ["unit i_lo i_hi"] + [f"{index} {a:.9e} {b:.9e}" for index, (a, b) in
                                 enumerate(zip(low, high))]
    path.write_text("\n".join(rows) + "\n")


def test_unit_spread_separates_units_from_dies(tmp_path):
    records = records_script()
    pattern = np.tile([0.98, 1.02], 32)
    paths = []
    for index, scale in enumerate((0.9, 1.0, 1.1)):
        path = tmp_path / f"units_{index}.txt"
        write_units(path, 1e-6 * scale * pattern, 8e-6 * pattern)
        paths.append(path)
    units, dies = records.unit_spread(paths)
    assert units["lo"] == pytest.approx(0.02 * math.sqrt(192 / 191), rel=1e-3)
    assert dies["lo"] == pytest.approx(0.1, rel=1e-6)
    assert dies["hi"] == pytest.approx(0.0, abs=1e-9)


def test_unit_spread_fails_on_few_or_short_tables(tmp_path):
    records = records_script()
    path = tmp_path / "units.txt"
    write_units(path, np.ones(64), np.ones(64))
    with pytest.raises(ModelError, match="three"):
        records.unit_spread([path, path])
    write_units(path, np.ones(63), np.ones(63))
    with pytest.raises(ModelError, match="64 units"):
        records.unit_spread([path, path, path])
