# ------------------------------------------------------------------------------
# test_ctrl.py  control logic bench and mapping
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "yb_ctrl.sv"
TOP = [ROOT / "rtl" / "yb_logic.sv", ROOT / "rtl" / "yb_trim.sv"]
BENCH = ROOT / "tests" / "logic_tb.sv"
FLOW = ROOT / "scripts" / "yosys_ctrl.tcl"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

# ------------------------------------------------------------------------------
# Bench runner
# ------------------------------------------------------------------------------

def run_bench(work, sources, defines=()):
    binary = work / "logic_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary)]
    compile_command += [f"-D{define}" for define in defines]
    compile_command += [str(source) for source in sources]
    subprocess.run(compile_command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return result, {name: int(value) for name, value in figures.items()}


def test_bench_passes_on_rtl(tmp_path):
    result, figures = run_bench(tmp_path, [BENCH, RTL, *TOP])
    assert result.returncode == 0, result.stdout
    assert figures["failures"] == 0, result.stdout
    assert figures["unknown_outputs"] == 0, result.stdout
    assert figures["checks"] > 2000


# Each fault must be caught by the bench
FAULTS = {
    "dwell one clock short": ("REST_DWELL    = 136", "REST_DWELL    = 135"),
    "dwell one clock long": ("REST_DWELL    = 136", "REST_DWELL    = 137"),
    "active blanking one clock short": ("BLANK_ACTIVE  = 20", "BLANK_ACTIVE  = 19"),
    "active blanking one clock long": ("BLANK_ACTIVE  = 20", "BLANK_ACTIVE  = 21"),
    "passive blanking one clock short": ("BLANK_PASSIVE = 7", "BLANK_PASSIVE = 6"),
    "passive blanking one clock long": ("BLANK_PASSIVE = 7", "BLANK_PASSIVE = 8"),
    "fast slew one clock short": ("FAST_SLEW     = 14", "FAST_SLEW     = 13"),
    "handover one clock short": ("HANDOVER      = 10", "HANDOVER      = 9"),
    "handover one clock long": ("HANDOVER      = 10", "HANDOVER      = 11"),
    "fast slew in a passive phase": ("F0 = state == PH_B && fast", "F0 = (state == PH_B || state == PH_B_PASSIVE) && fast"),
    "single sample accepted": ("(state_in == sample) && ", ""),
    "single decision latches": ("drop_sample && drop_last && ", "drop_sample && "),
    "DROP taken on the rising edge": ("always_ff @(negedge CLK or", "always_ff @(posedge CLK or"),
    "latch kept across states": ("phase && !change && (dropout", "phase && (dropout"),
    "dwell kept after GAP": ("!rest_next ? 8'd0 :", ""),
    "anode after ground release": ("(state == PH_A_PASSIVE && dropout)",
                                   "(state == PH_A_PASSIVE && released)"),
    "ranges swapped": ("(phase && !RANGE) ? code_in", "(phase && RANGE) ? code_in"),
    "code bits reversed": ("{CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}",
                           "{CODE0, CODE1, CODE2, CODE3, CODE4, CODE5}"),
    "trim dropout not registered": ("(trim && drop_last)", "(trim && drop_sample)"),
    "range ignored by the bias": ("(bias && !RANGE)", "(bias)"),
    "phases accepted before READY": ("(needs_divider && !ready)", "1'b0"),
    "ARM accepted before READY": ("state_in == RESET || state_in == REST ||",
                                  "state_in == RESET || state_in == REST || state_in == ARM ||"),
    "HOLD accepted before READY": ("state_in == RESET || state_in == REST ||",
                                   "state_in == RESET || state_in == REST || state_in == HOLD_E1 ||"),
    "trim states held until READY": ("state_in == TRIM_LO || state_in == TRIM_HI", "1'b0"),
    "READY without a restore": ("ready   <= ready || rdiv_q;", "ready   <= 1'b1;"),
    "READY falls with RDIV": ("ready   <= ready || rdiv_q;", "ready   <= rdiv_q;"),
    "READY set by RST_N": ("ready     <= 1'b0;", "ready     <= 1'b1;"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bench_catches_fault(tmp_path, fault):
    original, replacement = FAULTS[fault]
    text = RTL.read_text()
    assert text.count(original) == 1, f"fault site not found: {original}"
    faulty = tmp_path / "yb_ctrl.sv"
    faulty.write_text(text.replace(original, replacement))
    result, figures = run_bench(tmp_path, [BENCH, faulty, *TOP])
    assert figures["failures"] > 0


def test_bench_catches_unknown_after_reset(tmp_path):
    text = RTL.read_text()
    original = "      state     <= REST;\n"
    assert text.count(original) == 1
    faulty = tmp_path / "yb_ctrl.sv"
    faulty.write_text(text.replace(original, ""))
    result, figures = run_bench(tmp_path, [BENCH, faulty, *TOP])
    assert figures["unknown_outputs"] > 0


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
    return netlist


def test_mapped_cells(mapped):
    text = mapped.read_text()
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+) ", text, re.M)
    assert 20 < len(cells) < 300
    forbidden = re.compile(r"sky130_fd_sc_hd__(dl|sdf|sdl|edf|sed|clk|lpflow)")
    assert not [cell for cell in cells if forbidden.match(cell)]
    flops = [cell for cell in cells if cell.startswith("sky130_fd_sc_hd__df")]
    assert len(flops) == 29


def test_bench_passes_on_cells(mapped, tmp_path):
    models = CELLS / "verilog"
    result, figures = run_bench(
        tmp_path,
        [models / "primitives.v", models / "sky130_fd_sc_hd.v", mapped, *TOP, BENCH],
        defines=("FUNCTIONAL", "UNIT_DELAY=#1"),
    )
    assert result.returncode == 0, result.stdout
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
