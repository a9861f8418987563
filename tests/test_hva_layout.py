# ------------------------------------------------------------------------------
# test_hva_layout.py  divider and ports of the drawn adapter
# ------------------------------------------------------------------------------
import importlib.util
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice" / "yb_hva.spice"


def load_layout():
    spec = importlib.util.spec_from_file_location("hva_layout", ROOT / "layout" / "hva.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_units():
    units = Counter()
    sizes = set()
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"x(ca|c43|c32|c21)_\d+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            units[match.group(1).upper()] += 1
            sizes.add((float(match.group(2)), float(match.group(3))))
    return units, sizes


def test_divider_units_match_schematic(tmp_path):
    layout = load_layout()
    path = tmp_path / "yb_hva.gds"
    layout.build(str(path))
    cell = gdstk.read_gds(str(path)).top_level()[0]

    units, sizes = schematic_units()
    assert sizes == {(layout.UNIT, layout.UNIT)}

    # every capm is one unit of the schematic's size, dummies included
    capm = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    for polygon in capm:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (layout.UNIT, layout.UNIT)

    # active units per capacitor, counted from the rows as drawn
    drawn = Counter(group for row in layout.divider_rows() for group in row if group)
    assert drawn == units
    assert len(capm) > sum(units.values())


def test_every_port_is_labelled(tmp_path):
    layout = load_layout()
    path = tmp_path / "yb_hva.gds"
    layout.build(str(path))
    cell = gdstk.read_gds(str(path)).top_level()[0]
    ports = re.search(r"^\.subckt\s+yb_hva\s+(.*)$", SCHEMATIC.read_text(), re.M).group(1).split()
    labels = {label.text for label in cell.labels}
    assert set(ports) <= labels

