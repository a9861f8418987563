# ------------------------------------------------------------------------------
# logic.py  Icarus runs of the logic testbench and reset test
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from yelbridge.post import Parser, emit, run_command

RTL = ("rtl/yb_logic.sv", "rtl/yb_ctrl.sv", "rtl/yb_trim.sv")
COMPILE_SECONDS = 60
RUN_SECONDS     = 120


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    top: str
    bench: str
    figure: str
    counted: str


RUNS = {"bench": Run("logic_tb", "tests/logic_tb.sv", "failures", "checks"),
        "reset": Run("logic_reset_tb", "tests/logic_reset_tb.sv", "unknown_outputs", "samples")}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def count_of(output, name):
    """The one line 'name = N' of the run; a repeated, garbled or missing line fails."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"run printed no {name} line")
    if len(lines) > 1:
        raise LogicError(f"run printed {name} {len(lines)} times")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise LogicError(f"garbled line: {lines[0].strip()}")
    return int(match.group(1))


def figures_of(run, output):
    counted = count_of(output, run.counted)
    if counted == 0:
        raise LogicError(f"run made no {run.counted}")
    return {run.figure: count_of(output, run.figure)}, counted


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def first_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[0].strip() if lines else "no output"


def execute(command, seconds, name):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name} did not finish within {seconds} s") from None


def simulate(run, folder):
    sources = [Path(run.bench), *map(Path, RTL)]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise LogicError(f"missing source {missing[0]}")

    image = folder / f"{run.top}.vvp"
    compiled = execute(["iverilog", "-g2012", "-Wno-timescale", "-s", run.top,
                        "-o", str(image), *map(str, sources)], COMPILE_SECONDS, "iverilog")
    (folder / f"{run.top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed: {first_line(compiled.stderr + compiled.stdout)}")

    result = execute(["vvp", "-n", str(image)], RUN_SECONDS, "vvp")
    (folder / f"{run.top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with status {result.returncode}")
    return result.stdout


def logic(arguments):
    run = RUNS[arguments.run]
    folder_name = os.environ.get("SIGNOFF_DIR")
    if folder_name:
        folder = Path(folder_name)
        folder.mkdir(parents=True, exist_ok=True)
        output = simulate(run, folder)
    else:
        with tempfile.TemporaryDirectory(prefix="yb_logic_") as temporary:
            output = simulate(run, Path(temporary))

    figures, counted = figures_of(run, output)
    emit(figures, [f"note: {run.top} made {counted} {run.counted}"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    command = Parser(prog="yelbridge.logic", description="Icarus runs of the channel logic")
    command.add_argument("run", choices=sorted(RUNS))
    return run_command(logic, command.parse_args(argv), "yelbridge.logic")


if __name__ == "__main__":
    sys.exit(main())
