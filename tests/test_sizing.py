# ------------------------------------------------------------------------------
# test_sizing.py  sizing table lookup, sweep parsing and delay measurement
# ------------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizing import delay, gmid, kit, lookup
from sizing.kit import SizingError

CASES = Path(__file__).parent / "cases" / "sizing"
GMID_CASE = CASES / "gmid_nfet_01v8_tt.csv"


def query(length, **keys):
    return lookup.gmid_query(CASES, "nfet_01v8", "tt", length, **keys)


# ------------------------------------------------------------------------------
# gm/ID interpolation
# ------------------------------------------------------------------------------
def test_gmid_exact_at_row():
    result = query(1, gm_id=12, current=8e-6)
    values = result["values"]
    assert values["vgs"] == pytest.approx(0.5)
    assert values["id_per_um"] == pytest.approx(4e-7)
    assert values["vdsat"] == pytest.approx(0.10)
    assert values["ft"] == pytest.approx(4e8)
    assert result["width"] == pytest.approx(20.0)
    assert result["entry"] == "gmid nfet_01v8 tt L=1 gm/ID=12"


def test_gmid_midway_between_rows():
    result = query(1, gm_id=10, current=6e-6)
    values = result["values"]
    assert values["vgs"] == pytest.approx(0.55)
    assert values["id_per_um"] == pytest.approx(6e-7)
    assert values["vdsat"] == pytest.approx(0.12)
    assert values["ft"] == pytest.approx(6e8)
    assert result["width"] == pytest.approx(10.0)


def test_gmid_nearest_row_on_either_side():
    assert "vgs=0.5 gm/ID=12 " in query(1, gm_id=11)["row"]
    assert "vgs=0.6 gm/ID=8 " in query(1, gm_id=9)["row"]


def test_gmid_length_selects_its_own_rows():
    assert query(2, gm_id=10)["values"]["id_per_um"] == pytest.approx(4e-7)
    assert query(1, gm_id=10)["values"]["id_per_um"] == pytest.approx(6e-7)


def test_gmid_hump_takes_the_highest_vgs():
    # rows of L=2 are stored in falling vgs, with gm/ID 14 then 16 in between
    result = query(2, gm_id=15)
    assert result["values"]["vgs"] == pytest.approx(0.5 + 0.1 / 6)
    assert result["values"]["id_per_um"] == pytest.approx(2e-7 * (1 + 1 / 6))
    assert result["others"] == pytest.approx([0.45, 0.3 + 0.5 / 6])


def test_gmid_by_vgs_and_by_current_density():
    assert query(1, vgs=0.45)["values"]["gm_id"] == pytest.approx(14)
    result = query(1, width=10, current=3e-6)
    assert result["values"]["vgs"] == pytest.approx(0.45)
    assert result["width"] == 10


@pytest.mark.parametrize("gm_id", [21.0, 3.0])
def test_gmid_outside_range_fails(gm_id):
    with pytest.raises(SizingError, match="outside the table's range"):
        query(1, gm_id=gm_id)


def test_gmid_unknown_length_fails():
    with pytest.raises(SizingError, match="L=4 is not in the table"):
        query(4, gm_id=10)


def test_gmid_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read table"):
        lookup.gmid_query(tmp_path, "nfet_01v8", "tt", 1, gm_id=10)
    with pytest.raises(SizingError, match="cannot read table"):
        lookup.gmid_query(CASES, "pfet_01v8", "tt", 1, gm_id=10)


def test_gmid_unknown_corner_and_device_fail():
    with pytest.raises(SizingError, match="unknown corner"):
        lookup.gmid_query(CASES, "nfet_01v8", "nokit", 1, gm_id=10)
    with pytest.raises(SizingError, match="unknown device"):
        lookup.gmid_query(CASES, "nfet_nokit", "tt", 1, gm_id=10)


def garble(text, kind):
    lines = text.splitlines()
    if kind == "word":
        lines[3] = lines[3].replace("12", "twelve")
    elif kind == "short_row":
        lines[3] = lines[3].rsplit(",", 1)[0]
    elif kind == "missing_column":
        lines = [",".join(field for index, field in enumerate(line.split(",")) if index != 3)
                 for line in lines]
    elif kind == "not_finite":
        lines[3] = lines[3].replace("12", "nan")
    elif kind == "empty":
        lines = []
    elif kind == "header_only":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["word", "short_row", "missing_column", "not_finite", "empty",
                                  "header_only"])
def test_gmid_garbled_table_fails(tmp_path, kind):
    (tmp_path / GMID_CASE.name).write_text(garble(GMID_CASE.read_text(), kind))
    with pytest.raises(SizingError):
        lookup.gmid_query(tmp_path, "nfet_01v8", "tt", 1, gm_id=10)


# ------------------------------------------------------------------------------
# Delay interpolation
# ------------------------------------------------------------------------------
def test_delay_exact_and_midway():
    exact = lookup.delay_query(CASES, "tt", 1, 0.42, 20e-15)["values"]
    assert exact["tp_rise"] == pytest.approx(250e-12)
    assert exact["tp_fall"] == pytest.approx(120e-12)

    midway = lookup.delay_query(CASES, "tt", 1, 0.42, 35e-15)
    assert midway["values"]["tp_rise"] == pytest.approx(400e-12)
    assert midway["values"]["tp_fall"] == pytest.approx(180e-12)
    assert midway["entry"] == "delay tt L=1 Wn=0.42 C=35f"

    assert lookup.delay_query(CASES, "tt", 1, 1, 35e-15)["values"]["tp_rise"] == pytest.approx(200e-12)


def test_delay_bad_queries_fail(tmp_path):
    with pytest.raises(SizingError, match="outside the table's range"):
        lookup.delay_query(CASES, "tt", 1, 0.42, 200e-15)
    with pytest.raises(SizingError, match="Wn=2 is not in the table"):
        lookup.delay_query(CASES, "tt", 1, 2, 20e-15)
    with pytest.raises(SizingError, match="cannot read table"):
        lookup.delay_query(CASES, "ss_cold", 1, 0.42, 20e-15)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_cli_prints_entry_and_width(capsys):
    code = lookup.main(["nfet_01v8", "tt", "--l", "1", "--gmid", "10", "--id", "6u",
                        "--tables", str(CASES)])
    text = capsys.readouterr().out
    assert code == 0
    assert "gmid nfet_01v8 tt L=1 gm/ID=10" in text
    assert str(GMID_CASE) in text
    assert re.search(r"^w\s+10\s+um", text, re.M)


def test_cli_delay(capsys):
    code = lookup.main(["delay", "tt", "--l", "1", "--wn", "0.42", "--load", "20f",
                        "--tables", str(CASES)])
    text = capsys.readouterr().out
    assert code == 0
    assert re.search(r"^tp_rise\s+250\s+ps", text, re.M)
    assert re.search(r"^tp_fall\s+120\s+ps", text, re.M)


@pytest.mark.parametrize("arguments", [
    ["nfet_01v8", "tt", "--l", "1", "--gmid", "30"],
    ["pfet_01v8", "tt", "--l", "1", "--gmid", "10"],
    ["nfet_01v8", "tt", "--l", "1"],
    ["delay", "tt", "--l", "1", "--wn", "0.42"],
])
def test_cli_failures_exit_nonzero(capsys, arguments):
    assert lookup.main(arguments + ["--tables", str(CASES)]) == 1
    assert capsys.readouterr().err.startswith("lookup: ")


@pytest.mark.parametrize("text, value", [("8u", 8e-6), ("20f", 20e-15), ("1e-6", 1e-6), ("2.3", 2.3),
                                         ("504U", 504e-6)])
def test_quantity_suffixes(text, value):
    assert lookup.quantity(text) == pytest.approx(value)


def test_quantity_rejects_garbage():
    with pytest.raises(Exception, match="not a number"):
        lookup.quantity("8x")


# ------------------------------------------------------------------------------
# Sweep post-processing
# ------------------------------------------------------------------------------
def test_derive_scales_and_signs():
    raw = {"id": np.array([-1e-5]), "gm": np.array([1e-4]), "gds": np.array([1e-6]),
           "vth": np.array([-0.5]), "vdsat": np.array([-0.2]), "cgg": np.array([1e-14])}
    table = gmid.derive(np.array([0.8]), raw, 5.0)
    assert table["id_per_um"][0] == pytest.approx(2e-6)
    assert table["gm_id"][0] == pytest.approx(10)
    assert table["gds_id"][0] == pytest.approx(0.1)
    assert table["gm_gds"][0] == pytest.approx(100)
    assert table["vth"][0] == pytest.approx(0.5)
    assert table["vdsat"][0] == pytest.approx(0.2)
    assert table["cgg_per_um"][0] == pytest.approx(2e-15)
    assert table["ft"][0] == pytest.approx(1e-4 / (2 * math.pi * 1e-14))


def test_derive_zero_current_fails():
    raw = {name: np.array([1.0, 1.0]) for name in gmid.PARAMETERS}
    raw["id"] = np.array([1e-9, 0.0])
    with pytest.raises(SizingError, match="drain current is zero"):
        gmid.derive(np.array([0.0, 0.01]), raw, 5.0)


def test_sweep_grid_checks_points():
    assert len(gmid.sweep_grid(np.arange(181) * 0.01, 1.8)) == 181
    with pytest.raises(SizingError, match="expected 181"):
        gmid.sweep_grid(np.arange(180) * 0.01, 1.8)


def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" v-sweep id_0 gm_0\n 0.0 1e-9 2e-8\n 0.01 2e-9 4e-8\n")
    columns = kit.read_columns(path, ["id_0", "gm_0"])
    assert columns["scale"] == pytest.approx([0.0, 0.01])
    assert columns["gm_0"] == pytest.approx([2e-8, 4e-8])

    with pytest.raises(SizingError, match="expected"):
        kit.read_columns(path, ["gm_0", "id_0"])
    path.write_text(" v-sweep id_0 gm_0\n 0.0 1e-9 2e-8\n 0.01 2e-9\n")
    with pytest.raises(SizingError, match="fields"):
        kit.read_columns(path, ["id_0", "gm_0"])
    path.write_text(" v-sweep id_0 gm_0\n 0.0 1e-9 oops\n")
    with pytest.raises(SizingError, match="not numeric"):
        kit.read_columns(path, ["id_0", "gm_0"])
    with pytest.raises(SizingError, match="cannot read"):
        kit.read_columns(tmp_path / "missing.txt", ["id_0"])


def test_section_lines(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "models.spice").write_text("* models\n")
    (tmp_path / "inner" / "nested.lib").write_text(".lib deep\n.include models.spice\n.endl deep\n")
    library = tmp_path / "top.lib"
    library.write_text(".lib other\n.include gone.spice\n.endl other\n"
                       ".lib tt\n* comment\n.param corner_factor=1\n"
                       ".include inner/models.spice\n.lib inner/nested.lib deep\n.endl tt\n")
    lines = kit.section_lines(library, "tt")
    assert lines == [".param corner_factor=1",
                     f".include {tmp_path / 'inner' / 'models.spice'}",
                     f".include {tmp_path / 'inner' / 'models.spice'}"]

    with pytest.raises(SizingError, match="includes missing"):
        kit.section_lines(library, "other")
    with pytest.raises(SizingError, match="not found"):
        kit.section_lines(library, "ss")


def test_model_library_of_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SizingError, match="model library"):
        kit.model_library()


def test_jobs_are_bounded():
    with pytest.raises(SizingError, match="jobs"):
        kit.run_all([], 3)


# ------------------------------------------------------------------------------
# Delay measurement
# ------------------------------------------------------------------------------
VDD = 1.8
IN_RISE = 1e-9
IN_FALL = 5e-9
EDGE = 100e-12


def waves(out_fall_delay, out_rise_delay, out_edge=40e-12):
    time = np.linspace(0, 10e-9, 20001)
    vin = np.interp(time, [0, IN_RISE - EDGE / 2, IN_RISE + EDGE / 2, IN_FALL - EDGE / 2,
                           IN_FALL + EDGE / 2, 1], [0, 0, VDD, VDD, 0, 0])
    fall = IN_RISE + out_fall_delay
    rise = IN_FALL + out_rise_delay
    vout = np.interp(time, [0, fall - out_edge / 2, fall + out_edge / 2, rise - out_edge / 2,
                            rise + out_edge / 2, 1], [VDD, VDD, 0, 0, VDD, VDD])
    return time, vin, vout


@pytest.mark.parametrize("fall, rise", [(70e-12, 30e-12), (30e-12, 70e-12)])
def test_propagation_names_each_edge(fall, rise):
    tp_rise, tp_fall = delay.propagation(*waves(fall, rise), VDD)
    assert tp_rise == pytest.approx(rise, abs=0.1e-12)
    assert tp_fall == pytest.approx(fall, abs=0.1e-12)


def test_propagation_unsettled_output_fails():
    time, vin, vout = waves(70e-12, 30e-12)
    with pytest.raises(SizingError, match="not low before the input falls"):
        delay.propagation(time, vin, np.maximum(vout, 0.5 * VDD - 0.1), VDD)
    with pytest.raises(SizingError, match="not high at the end"):
        delay.propagation(time, vin, np.where(time > 8e-9, 0.2 * VDD, vout), VDD)


def test_propagation_missing_edge_fails():
    time, vin, vout = waves(70e-12, 30e-12)
    with pytest.raises(SizingError, match="no rising crossing"):
        delay.propagation(time, np.zeros_like(vin), vout, VDD)
    with pytest.raises(SizingError, match="no rising crossing"):
        delay.propagation(time, vin, np.where(time > IN_RISE + 1e-9, 0.0, vout), VDD)


# ------------------------------------------------------------------------------
# One real sweep point against an independent operating point
# ------------------------------------------------------------------------------
def operating_point(folder, vgs, length):
    model = gmid.DEVICES["nfet_01v8"].model
    probe = f"@m.xm1.m{model}"
    deck = kit.deck_header("nfet_01v8 operating point", kit.CORNERS["tt"]) + [
        f"vg g 0 dc {vgs}",
        "vd d 0 dc 0.6",
        f"xm1 d g 0 0 {model} w=5 l={length} ad=1.45 as=1.45 pd=10.58 ps=10.58",
        ".control", "op",
        *[f"print {probe}[{name}]" for name in ("id", "gm", "gds", "vdsat", "cgg")],
        ".endc", ".end"]
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "op.sp").write_text("\n".join(deck) + "\n")
    output = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120).stdout
    found = dict(re.findall(rf"^{re.escape(probe)}\[(\w+)\] = (\S+)", output, re.M))
    assert len(found) == 5, output
    return {name: float(value) for name, value in found.items()}


def test_sweep_matches_operating_point(tmp_path):
    path = gmid.sweep("nfet_01v8", "tt", tmp_path / "tables", lengths=(1.0,))
    rows = lookup.read_table(path, gmid.COLUMNS)
    assert len(rows["vgs"]) == 181
    row = int(np.flatnonzero(np.isclose(rows["vgs"], 0.7))[0])

    point = operating_point(tmp_path / "op", 0.7, 1.0)
    assert rows["id_per_um"][row] == pytest.approx(point["id"] / 5, rel=1e-4)
    assert rows["gm_id"][row] == pytest.approx(point["gm"] / point["id"], rel=1e-4)
    assert rows["gm_gds"][row] == pytest.approx(point["gm"] / point["gds"], rel=1e-4)
    assert rows["vdsat"][row] == pytest.approx(point["vdsat"], rel=1e-4)
    assert rows["ft"][row] == pytest.approx(point["gm"] / (2 * math.pi * point["cgg"]), rel=1e-4)
