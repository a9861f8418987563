# ------------------------------------------------------------------------------
# test_logic.py  logic testbench, reset test and their runner
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yelbridge import logic

ROOT = Path(__file__).resolve().parents[1]
TRIM = "rtl/yb_trim.sv"
SOURCES = ("tests/logic_tb.sv", "tests/logic_reset_tb.sv", "rtl/yb_logic.sv",
           "rtl/yb_ctrl.sv", TRIM)
FAULT = "tests/faults/logic_trim_decision_inverted.patch"


# ------------------------------------------------------------------------------
# Project copies
# ------------------------------------------------------------------------------

def project_copy(folder, leave_out=()):
    for name in SOURCES:
        if name not in leave_out:
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, folder / name)
    return folder


def mutate(folder, name, edits):
    path = folder / name
    text = path.read_text()
    for original, replacement in edits:
        assert text.count(original) == 1, f"mutation site not found: {original}"
        text = text.replace(original, replacement)
    path.write_text(text)


def run_logic(folder, which, signoff_dir=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, "-m", "yelbridge.logic", which], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return result, {name: int(value) for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Runs on the RTL
# ------------------------------------------------------------------------------

def test_bench_passes_on_rtl(tmp_path):
    result, figures = run_logic(ROOT, "bench", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0}, result.stdout
    checks = int(re.search(r"made (\d+) checks", result.stdout).group(1))
    assert checks > 2000
    assert (tmp_path / "run" / "logic_tb.log").is_file()


def test_reset_test_passes_on_rtl(tmp_path):
    result, figures = run_logic(ROOT, "reset", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures == {"unknown_outputs": 0}, result.stdout


def test_runner_without_signoff_folder(tmp_path):
    result, figures = run_logic(project_copy(tmp_path), "reset")
    assert result.returncode == 0, result.stderr
    assert figures == {"unknown_outputs": 0}


# ------------------------------------------------------------------------------
# Runner failures
# ------------------------------------------------------------------------------

def test_runner_fails_on_missing_source(tmp_path):
    result, figures = run_logic(project_copy(tmp_path, leave_out=(TRIM,)), "bench")
    assert result.returncode != 0
    assert "missing source rtl/yb_trim.sv" in result.stderr
    assert figures == {}


def test_runner_fails_on_compile_error(tmp_path):
    folder = project_copy(tmp_path)
    mutate(folder, TRIM, [("endmodule", "")])
    result, figures = run_logic(folder, "bench")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert figures == {}


FAKE_BENCH = """\
module logic_tb;
  initial begin
{lines}
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("lines, message", [
    (('$display("checks = 12");', '$display("failures = none");'), "garbled line"),
    (('$display("checks = 12");', '$display("failures = 0 of 12");'), "garbled line"),
    (('$display("checks = 12");',), "no failures line"),
    (('$display("failures = 0");',), "no checks line"),
    (('$display("checks = 0");', '$display("failures = 0");'), "made no checks"),
    (('$display("checks = 12");', '$display("failures = 0");', '$display("failures = 0");'),
     "failures 2 times"),
    (('$display("checks = 12");', '$fatal(1, "stopped");', '$display("failures = 0");'),
     "vvp exited"),
])
def test_runner_fails_on_bad_output(tmp_path, lines, message):
    folder = project_copy(tmp_path)
    body = "\n".join(f"    {line}" for line in lines)
    (folder / "tests" / "logic_tb.sv").write_text(FAKE_BENCH.format(lines=body))
    result, figures = run_logic(folder, "bench")
    assert result.returncode != 0
    assert message in result.stderr
    assert "failures" not in figures


def test_runner_times_out(tmp_path, monkeypatch):
    folder = project_copy(tmp_path)
    (folder / "tests" / "logic_tb.sv").write_text(
        "module logic_tb;\n  initial forever #1 ;\nendmodule\n")
    monkeypatch.chdir(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic, "RUN_SECONDS", 2)
    assert logic.main(["bench"]) != 0


def test_count_of():
    assert logic.count_of("x\nfailures = 3\n", "failures") == 3
    with pytest.raises(logic.LogicError):
        logic.count_of("failures = -1\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.count_of("failures = 3.5\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.count_of("FAIL 1 ns label\n", "failures")


# ------------------------------------------------------------------------------
# Other dies
# ------------------------------------------------------------------------------

def model_answer(ideal, resistor, error):
    """Largest trim code whose TEST stays at or above VTRIM."""
    passing = [code for code in range(32)
               if 1.5 - ideal * (1 + error) * (1 + 0.0097 * (code - 16)) * resistor >= 0.6]
    return max(passing, default=0)


def test_model_answers_of_the_bench():
    assert model_answer(63e-6, 14.3e3, -0.077) == 24
    assert model_answer(504e-6, 1.79e3, 0.065) == 9


@pytest.mark.parametrize("error_lo, error_hi", [(0.0, 0.0), (0.2, -0.2), (-0.12, 0.11)])
def test_bench_searches_other_dies(tmp_path, error_lo, error_hi):
    answers = {"ERROR_LO": error_lo, "ERROR_HI": error_hi,
               "ANSWER_LO": model_answer(63e-6, 14.3e3, error_lo),
               "ANSWER_HI": model_answer(504e-6, 1.79e3, error_hi)}
    image = tmp_path / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "logic_tb", "-o", str(image),
                    *[f"-Plogic_tb.{name}={value}" for name, value in answers.items()],
                    *[str(ROOT / name) for name in SOURCES if name != "tests/logic_reset_tb.sv"]],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0
    assert re.search(r"^failures = 0$", result.stdout, re.M), result.stdout


# ------------------------------------------------------------------------------
# Faults of the trim search
# ------------------------------------------------------------------------------

MUTATIONS = {
    "decision every 63 clocks": [("DECISION_CLOCKS = 64", "DECISION_CLOCKS = 63")],
    "decision every 65 clocks": [("DECISION_CLOCKS = 64", "DECISION_CLOCKS = 65")],
    "LSB first": [("trial_bit <= 5'b10000;", "trial_bit <= 5'b00001;"),
                  ("code_lo <= 5'b10000;", "code_lo <= 5'b00001;"),
                  ("code_hi <= 5'b10000;", "code_hi <= 5'b00001;"),
                  ("next_bit  = trial_bit >> 1", "next_bit  = trial_bit << 1"),
                  ("last      = trial_bit[0]", "last      = trial_bit[4]")],
    "low pins not restored": [("TRIM_LO_DAC = SEARCH_LO ? code_lo : TRIM_LO",
                               "TRIM_LO_DAC = done_lo || SEARCH_LO ? code_lo : TRIM_LO")],
    "high pins not restored": [("TRIM_HI_DAC = SEARCH_HI ? code_hi : TRIM_HI",
                                "TRIM_HI_DAC = done_hi || SEARCH_HI ? code_hi : TRIM_HI")],
    "wrong reset code": [("NOMINAL = 5'd16", "NOMINAL = 5'd15")],
    "done set by an interrupted search": [("          done_hi <= 1'b0;\n", "")],
    "results swapped on TRIM_Q": [("TRIM_Q      = RANGE ? code_hi : code_lo",
                                   "TRIM_Q      = RANGE ? code_lo : code_hi")],
    "done one decision early": [("last      = trial_bit[0]", "last      = trial_bit[1]")],
}


@pytest.mark.parametrize("mutation", MUTATIONS)
def test_bench_catches_trim_fault(tmp_path, mutation):
    folder = project_copy(tmp_path)
    mutate(folder, TRIM, MUTATIONS[mutation])
    result, figures = run_logic(folder, "bench")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_bench_catches_planted_fault(tmp_path):
    folder = project_copy(tmp_path)
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / FAULT)], cwd=folder, check=True)
    result, figures = run_logic(folder, "bench")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_reset_test_catches_missing_reset(tmp_path):
    folder = project_copy(tmp_path)
    mutate(folder, TRIM, [("      code_hi        <= NOMINAL;\n", "")])
    result, figures = run_logic(folder, "reset")
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0


def test_reset_test_catches_ready_without_reset(tmp_path):
    folder = project_copy(tmp_path)
    mutate(folder, "rtl/yb_ctrl.sv", [("      ready     <= 1'b0;\n", "")])
    result, figures = run_logic(folder, "reset")
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0
