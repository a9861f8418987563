# ------------------------------------------------------------------------------
# test_ctrl.py  control logic bench, mapping and SPICE netlist
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "yb_ctrl.sv"
BENCH = ROOT / "tests" / "ctrl_tb.sv"
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "netlist_spice.py"
FLOW = ROOT / "scripts" / "yosys_ctrl.tcl"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = CELLS / "spice" / "sky130_fd_sc_hd.spice"
KIT_BLACKBOX = CELLS / "verilog" / "sky130_fd_sc_hd__blackbox.v"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

PORTS = (
    "VDD VSS CLK RST_N STATE3 STATE2 STATE1 STATE0 RANGE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 "
    "DROP G0 G1 S0 S1 A0 A1 F0 F1 RDIV ENL ENH BEN OI OT BL5 BL4 BL3 BL2 BL1 BL0 "
    "BH5 BH4 BH3 BH2 BH1 BH0 CEN CSEL DROPOUT"
).split()


# ------------------------------------------------------------------------------
# Bench runner
# ------------------------------------------------------------------------------

def run_bench(work, sources, defines=()):
    binary = work / "ctrl_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary)]
    compile_command += [f"-D{define}" for define in defines]
    compile_command += [str(source) for source in sources]
    subprocess.run(compile_command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return result, {name: int(value) for name, value in figures.items()}


def test_bench_passes_on_rtl(tmp_path):
    result, figures = run_bench(tmp_path, [BENCH, RTL])
    assert result.returncode == 0, result.stdout
    assert figures["failures"] == 0, result.stdout
    assert figures["unknown_outputs"] == 0, result.stdout
    assert figures["checks"] > 400


# Each fault must be caught by the bench
FAULTS = {
    "dwell one clock short": ("REST_DWELL = 28", "REST_DWELL = 27"),
    "dwell one clock long": ("REST_DWELL = 28", "REST_DWELL = 29"),
    "blanking one clock short": ("DROP_BLANK = 7", "DROP_BLANK = 6"),
    "blanking one clock long": ("DROP_BLANK = 7", "DROP_BLANK = 8"),
    "fast slew one clock short": ("FAST_SLEW  = 14", "FAST_SLEW  = 13"),
    "handover one clock short": ("HANDOVER   = 4", "HANDOVER   = 3"),
    "handover one clock long": ("HANDOVER   = 4", "HANDOVER   = 5"),
    "single sample accepted": ("(state_in == sample) && ", ""),
    "single decision latches": ("DROP && drop_last && ", "DROP && "),
    "latch kept across states": ("phase && !change && (dropout", "phase && (dropout"),
    "armed kept after GAP": ("rest_like && (armed ||", "(armed ||"),
    "anode after ground release": ("(state == PH_A_PASSIVE && dropout)",
                                   "(state == PH_A_PASSIVE && released)"),
    "ranges swapped": ("(phase && !RANGE) ? code_in", "(phase && RANGE) ? code_in"),
    "code bits reversed": ("{CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}",
                           "{CODE0, CODE1, CODE2, CODE3, CODE4, CODE5}"),
    "trim dropout not registered": ("(trim && drop_last)", "(trim && DROP)"),
    "range ignored by the bias": ("(bias && !RANGE)", "(bias)"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bench_catches_fault(tmp_path, fault):
    original, replacement = FAULTS[fault]
    text = RTL.read_text()
    assert text.count(original) == 1, f"fault site not found: {original}"
    faulty = tmp_path / "yb_ctrl.sv"
    faulty.write_text(text.replace(original, replacement))
    result, figures = run_bench(tmp_path, [BENCH, faulty])
    assert result.returncode != 0
    assert figures["failures"] > 0


def test_bench_catches_unknown_after_reset(tmp_path):
    text = RTL.read_text()
    original = "      state     <= REST;\n"
    assert text.count(original) == 1
    faulty = tmp_path / "yb_ctrl.sv"
    faulty.write_text(text.replace(original, ""))
    result, figures = run_bench(tmp_path, [BENCH, faulty])
    assert result.returncode != 0
    assert figures["unknown_outputs"] > 0


# ------------------------------------------------------------------------------
# SPICE netlist writer
# ------------------------------------------------------------------------------

def load_writer():
    spec = importlib.util.spec_from_file_location("netlist_spice", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


writer = load_writer()


def convert_text(tmp_path, text):
    source = tmp_path / "case.v"
    source.write_text(text)
    target = tmp_path / "case.spice"
    writer.convert(source, target, KIT_SPICE, KIT_BLACKBOX)
    return target.read_text()


def test_writer_known_answer(tmp_path):
    target = tmp_path / "ctrl_cells.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "ctrl_cells.v"), str(target),
                             "--kit-spice", str(KIT_SPICE), "--kit-verilog", str(KIT_BLACKBOX)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == (CASES / "ctrl_cells.spice").read_text()


def test_writer_rejects_garbled_netlist(tmp_path):
    target = tmp_path / "garbled.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "ctrl_cells_garbled.v"),
                             str(target), "--kit-spice", str(KIT_SPICE),
                             "--kit-verilog", str(KIT_BLACKBOX)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 16" in result.stderr
    assert not target.exists()


def test_writer_rejects_missing_kit(tmp_path):
    missing = tmp_path / "nokit" / "sky130_fd_sc_hd.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "ctrl_cells.v"),
                             str(tmp_path / "out.spice"), "--kit-spice", str(missing),
                             "--kit-verilog", str(KIT_BLACKBOX)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr


# Each edit of the known-answer netlist must be rejected with its message
EDITS = {
    "unknown cell": ([("sky130_fd_sc_hd__inv_1 _4_", "sky130_fd_sc_hd__inv_9 _4_")],
                     "not found in the kit"),
    "missing pin": ([("    .Q(state[1]),\n", "")], "pin Q of _5_"),
    "empty pin": ([(".B(B),", ".B(),")], "pin B of _2_"),
    "unknown pin": ([(".B(B),", ".C(B),")], "has no pin C"),
    "undeclared net": ([(".A(state[1]),\n    .X(_1_)", ".A(_9_),\n    .X(_1_)")], "not declared"),
    "undriven net": ([("  wire _1_;\n", "  wire _1_;\n  wire spare;\n"),
                      (".A(state[1]),\n    .X(_1_)", ".A(spare),\n    .X(_1_)")],
                     "net spare is undriven"),
    "unused input port": ([(".B(B),", ".B(A),")], "input port B is unconnected"),
    "undriven output port": ([("  assign Q = _1_;\n", "")], "output port Q is undriven"),
    "two drivers": ([(".Y(Y)", ".Y(_0_)")], "several drivers"),
    "constant": ([(".A(A),\n    .Y(\\state_1 )", ".A(1'h0),\n    .Y(\\state_1 )")], "constant"),
    "shorted ports": ([("assign Q = _1_;", "assign Q = Y;")], "shorted"),
    "supply pin wired": ([(".A(A),\n    .B(B),", ".A(A),\n    .VPWR(B),\n    .B(B),")],
                         "supply pin"),
    "no module": ([("module tiny", "modul tiny")], "expected 'module'"),
}


@pytest.mark.parametrize("edit", EDITS)
def test_writer_rejects_faulty_netlist(tmp_path, edit):
    replacements, message = EDITS[edit]
    text = (CASES / "ctrl_cells.v").read_text()
    for original, replacement in replacements:
        assert text.count(original) == 1, f"edit site not found: {original}"
        text = text.replace(original, replacement)
    with pytest.raises(writer.NetlistError, match=re.escape(message)):
        convert_text(tmp_path, text)


# ------------------------------------------------------------------------------
# Mapping flow
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    work = tmp_path_factory.mktemp("logic")
    netlist = work / "yb_ctrl.v"
    environment = dict(os.environ, TMPDIR="/tmp", LIBERTY=str(LIBERTY), RTL=str(RTL),
                       NETLIST=str(netlist))
    subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"),
                    "-c", str(FLOW)], check=True, env=environment, cwd=work,
                   capture_output=True, text=True)
    spice = work / "yb_ctrl.spice"
    subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(spice),
                    "--kit-spice", str(KIT_SPICE), "--kit-verilog", str(KIT_BLACKBOX)],
                   check=True, capture_output=True, text=True)
    return work, netlist, spice


def test_mapped_subcircuit(mapped):
    work, netlist, spice = mapped
    text = spice.read_text().replace("\n+ ", " ")
    header = re.search(r"^\.subckt (.*)$", text, re.M)[1].split()
    assert header == ["yb_ctrl", *PORTS]

    cells = re.findall(r"^X\S+ .* (sky130_fd_sc_hd__\w+)$", text, re.M)
    assert 20 < len(cells) < 200
    forbidden = re.compile(r"sky130_fd_sc_hd__(dl|sdf|sdl|edf|sed|clk|lpflow)")
    assert not [cell for cell in cells if forbidden.match(cell)]
    flops = [cell for cell in cells if cell.startswith("sky130_fd_sc_hd__df")]
    assert len(flops) == 16


def test_bench_passes_on_cells(mapped, tmp_path):
    work, netlist, spice = mapped
    models = CELLS / "verilog"
    result, figures = run_bench(
        tmp_path,
        [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, BENCH],
        defines=("FUNCTIONAL", "UNIT_DELAY=#1"),
    )
    assert result.returncode == 0, result.stdout
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
