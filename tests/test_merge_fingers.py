# ------------------------------------------------------------------------------
# test_merge_fingers.py  joining the parallel fingers of an extraction
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NFET = "sky130_fd_pr__nfet_01v8"
NETLIST = f"""* extracted
.subckt cell a b g vss
X0 a g b vss {NFET} ad=1 pd=4 as=2 ps=6 w=10 l=0.15
X1 b g a vss {NFET} ad=3 pd=8 as=5 ps=9
+ w=10 l=0.15
X2 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=10 l=0.5
X3 a b b vss {NFET} ad=1 pd=4 as=1 ps=4 w=10 l=0.15
X4 g a sky130_fd_pr__cap_mim_m3_1 l=7.9 w=7.9
X5 g a sky130_fd_pr__cap_mim_m3_1 l=7.9 w=7.9
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.9 w=7.9
X7 b g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 a vss 1.5f
C1 vss vss 0.2f
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("X")}


def test_parallel_fingers_join():
    merged = devices(merge_fingers.merge(NETLIST))
    words = merged["X0"]
    values = dict(word.split("=") for word in words[6:])
    assert words[1:5] == ["a", "g", "b", "vss"]
    assert float(values["w"]) == pytest.approx(20)
    # X1 runs the other way, so its source area joins X0's drain
    assert float(values["ad"]) == pytest.approx(1 + 5)
    assert float(values["as"]) == pytest.approx(2 + 3)
    assert float(values["pd"]) == pytest.approx(4 + 9)
    assert float(values["ps"]) == pytest.approx(6 + 8)
    assert "X1" not in merged


def test_other_length_or_gate_stays_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    assert {"X2", "X3"} <= set(merged)
    assert merged["X2"][-1] == "l=0.5"


def test_other_elements_are_kept():
    text = merge_fingers.merge(NETLIST)
    merged = devices(text)
    assert {"X4", "X5"} <= set(merged)
    assert "C0 a vss 1.5f" in text
    assert text.splitlines()[1] == ".subckt cell a b g vss"


def test_shorted_capacitors_are_dropped():
    text = merge_fingers.merge(NETLIST)
    merged = devices(text)
    assert "X6" not in merged
    assert "C1 vss vss" not in text
    # a MOSFET with drain on source is a device, not a dummy capacitor
    assert merged["X7"][1:5] == ["b", "g", "b", "vss"]
    assert text.count("cap_mim_m3_1") == 2


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.MergeError, match="X0"):
        merge_fingers.merge(NETLIST.replace("w=10 l=0.15\nX1", "l=0.15\nX1", 1))
    with pytest.raises(merge_fingers.MergeError, match="plain number"):
        merge_fingers.merge(NETLIST.replace("ad=1 pd=4 as=2", "ad={x} pd=4 as=2", 1))


def test_command_line(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    assert merge_fingers.main([str(source), str(tmp_path / "merged.spice")]) == 0
    assert (tmp_path / "merged.spice").read_text().count(NFET) == 4
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "x.spice")]) == 1
