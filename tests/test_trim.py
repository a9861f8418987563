# ------------------------------------------------------------------------------
# test_trim.py  trim command and the DAC path benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yelbridge import measure, post, trim
from yelbridge.trim import TrimError
from yelbridge.waves import read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOW, HIGH = trim.RANGES


class Comparator:
    """Too high once the code passes a threshold, with the codes it was asked."""

    def __init__(self, highest_good):
        self.highest_good = highest_good
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return code > self.highest_good


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("highest_good", range(32))
def test_search_finds_every_code(highest_good):
    code, trials = trim.search(Comparator(highest_good))
    assert code == highest_good
    assert len(trials) == trim.TRIM_BITS


def test_search_is_msb_first_for_current_too_high():
    comparator = Comparator(5)
    code, trials = trim.search(comparator)
    assert comparator.asked == [16, 8, 4, 6, 5]
    assert trials == [(16, True), (8, True), (4, False), (6, True), (5, False)]
    assert code == 5


def test_search_is_msb_first_for_current_too_low():
    comparator = Comparator(26)
    code, trials = trim.search(comparator)
    assert comparator.asked == [16, 24, 28, 26, 27]
    assert trials == [(16, False), (24, False), (28, True), (26, False), (27, True)]
    assert code == 26


def test_search_ends():
    low = Comparator(-1)
    assert trim.search(low)[0] == 0
    assert low.asked == [16, 8, 4, 2, 1]
    high = Comparator(99)
    assert trim.search(high)[0] == 31
    assert high.asked == [16, 24, 28, 30, 31]


def test_error_pct():
    assert trim.error_pct(66.15e-6, 63e-6) == pytest.approx(5.0)
    assert trim.error_pct(59.85e-6, 63e-6) == pytest.approx(5.0)
    assert trim.error_pct(252e-6, 504e-6) == pytest.approx(50.0)
    with pytest.raises(TrimError):
        trim.error_pct(float("nan"), 63e-6)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

GOOD_LOG = """Circuit: trim trial
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1203
supply_v            =  1.800000e+00
drop_previous_v     =  1.799996e+00
drop_last_v         =  4.100000e-06
"""
NAMES = ("supply_v", "drop_previous_v", "drop_last_v")


def test_values_of_reads_meas_and_print_lines():
    values = trim.values_of(GOOD_LOG, NAMES)
    assert values == {"supply_v": 1.8, "drop_previous_v": 1.799996, "drop_last_v": 4.1e-6}
    assert trim.values_of("full_scale_a = 6.2034700000e-05\n", ("full_scale_a",)) == {
        "full_scale_a": pytest.approx(6.20347e-5)}


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("drop_last_v         =  4.100000e-06\n", ""), "no value for drop_last_v"),
    (GOOD_LOG + "drop_last_v = 1.8\n", "2 times"),
    (GOOD_LOG.replace("4.100000e-06", "4.1e-06 at= 1e-6"), "garbled"),
    (GOOD_LOG.replace("4.100000e-06", "4.1x-06"), "garbled"),
    (GOOD_LOG.replace("4.100000e-06", ""), "garbled"),
    (GOOD_LOG.replace("4.100000e-06", "nan"), "garbled"),
    (GOOD_LOG.replace("4.100000e-06", "1e999"), "not a finite"),
    ("", "no value for supply_v"),
])
def test_missing_or_garbled_value_fails(log, message):
    with pytest.raises(TrimError, match=message):
        trim.values_of(log, NAMES)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xcmp vdd 0 clk yb_cmp",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
    "tran simulation(s) aborted",
    " meas tran drop_last_v find v(drop) at=1.17e-06 failed!",
    "DC solution failed -",
    "Note: Transient op started",
])
def test_log_failures(line):
    assert trim.log_failures(GOOD_LOG + line + "\n") == [line.strip()]


def test_clean_log_has_no_failure():
    assert trim.log_failures(GOOD_LOG + "Note: Dynamic gmin stepping completed\n") == []


def test_logic_level():
    assert trim.logic_level(1.79, 1.8, "DROP") is True
    assert trim.logic_level(0.01, 1.8, "DROP") is False
    assert trim.logic_level(1.56, 1.71, "DROP") is True
    for middle in (0.5, 0.9, 1.3):
        with pytest.raises(TrimError, match="no logic level"):
            trim.logic_level(middle, 1.8, "DROP")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_bits_msb_first():
    assert trim.bits_of(16, 5) == [1, 0, 0, 0, 0]
    assert trim.bits_of(1, 5) == [0, 0, 0, 0, 1]
    assert trim.bits_of(63, 6) == [1] * 6
    with pytest.raises(TrimError):
        trim.bits_of(32, 5)


def test_decisions_follow_the_state_change():
    times = trim.decision_times()
    assert len(times) == 5
    # STATE changes after falling edge 4, the search starts at rising edge 7 and
    # decides at rising edges 71, 135, 199, 263 and 327
    edges = [71, 135, 199, 263, 327]
    for time, edge in zip(times, edges):
        assert time == pytest.approx(edge * trim.CLOCK_PERIOD_S + 1e-9 - 10e-9)
    assert trim.edge_time(4, False) == pytest.approx(4 * 73.746e-9 + 37.873e-9)


def test_search_deck_of_low_range():
    text = trim.search_deck(LOW, 16, Path("/h.spice"), Path("/n.spice"), "./logic.vvp")
    lines = text.splitlines()
    assert lines[0] == "trim search: low range, stored code 16"
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert "rtrim source test 14300" in lines and "vibus ibus 0 0.7" in lines
    assert any('sim_args=["./logic.vvp"]' in line for line in lines)
    assert "vrange range_drive 0 {vdd*0}" in lines

    # REST (0001) to TRIM_LO (1000) at falling edge 4, RST_N released at edge 2
    change = 4 * 73.746e-9 + 37.873e-9
    assert f"vst3 st3_drive 0 pwl(0 {{vdd*0}} {change - 1e-9:.6g} {{vdd*0}} " \
           f"{change + 1e-9:.6g} {{vdd*1}})" in lines
    assert f"vst0 st0_drive 0 pwl(0 {{vdd*1}} {change - 1e-9:.6g} {{vdd*1}} " \
           f"{change + 1e-9:.6g} {{vdd*0}})" in lines
    assert "vst2 st2_drive 0 {vdd*0}" in lines and "vst1 st1_drive 0 {vdd*0}" in lines

    # the stored code 16 sits on both ranges' pins
    assert "vsl4 sl4_drive 0 {vdd*1}" in lines and "vsl0 sl0_drive 0 {vdd*0}" in lines
    assert "vsh4 sh4_drive 0 {vdd*1}" in lines

    # the result is read from TRIM_Q, the trials from the low range's trim pins
    # before each decision
    stop = trim.decision_times()[-1] + 2 * trim.CLOCK_PERIOD_S
    assert f"meas tran result4_v find v(q4) at={stop:.6g}" in lines
    assert f"meas tran result0_v find v(q0) at={stop:.6g}" in lines
    first = trim.decision_times()[0]
    assert f"meas tran decision0_v find v(dropout) at={first:.6g}" in lines
    assert f"meas tran trial0_4_v find v(tl4) at={first:.6g}" in lines
    assert "option trtol=1" in lines and "optran 1 1 1 0 0 0" in lines


def test_search_deck_of_high_range_reads_its_own_pins():
    text = trim.search_deck(HIGH, 16, Path("/h.spice"), Path("/n.spice"), "./logic.vvp")
    lines = text.splitlines()
    assert "rtrim source test 1790" in lines and "vrange range_drive 0 {vdd*1}" in lines
    # TRIM_HI is 1001
    assert any(line.startswith("vst0 st0_drive 0 {vdd*1}") for line in lines)
    assert any(line.startswith("meas tran trial0_4_v find v(th4)") for line in lines)
    assert any(line.startswith("meas tran result4_v find v(q4)") for line in lines)
    assert not any("v(tl" in line for line in lines if line.startswith("meas"))


def search_values(trials, result, done=1.8, supply=1.8):
    """Measure values of a search whose decisions are (trial, high) pairs."""
    values = {"supply_v": supply, "done_v": done}
    for bit in range(5):
        values[f"result{bit}_v"] = 1.8 * ((result >> bit) & 1)
    for index, (trial, high) in enumerate(trials):
        values[f"decision{index}_v"] = 1.8 * high
        for bit in range(5):
            values[f"trial{index}_{bit}_v"] = 1.8 * ((trial >> bit) & 1)
    return values


def test_code_of_reads_msb_first():
    values = search_values([], 22)
    assert trim.code_of(values, "result", 1.8) == 22
    values["result2_v"] = 0.9
    with pytest.raises(TrimError, match="no logic level"):
        trim.code_of(values, "result", 1.8)


def test_current_deck_of_high_range():
    lines = trim.current_deck(HIGH, 11, Path("/h.spice"), Path("/n.spice")).splitlines()
    assert "voi oi_drive 0 {vdd*1}" in lines and "vot ot_drive 0 {vdd*0}" in lines
    assert "venh enh_drive 0 {vdd*1}" in lines and "vbl5 bl5_drive 0 {vdd*0}" in lines
    assert [line for line in lines if line.startswith("vth")] == [
        "vth4 th4_drive 0 {vdd*0}", "vth3 th3_drive 0 {vdd*1}", "vth2 th2_drive 0 {vdd*0}",
        "vth1 th1_drive 0 {vdd*1}", "vth0 th0_drive 0 {vdd*1}"]
    assert "vibus ibus 0 0.7" in lines and "let full_scale_a = -i(vibus)" in lines


# ------------------------------------------------------------------------------
# Command on behavioural cells
# ------------------------------------------------------------------------------

def project(folder, gain_lo, gain_hi, netlist=None):
    """Behavioural DAC path and kit cells under the real logic, whose Icarus
    image the Makefile builds ahead of pytest."""
    header = folder / "header.spice"
    header.write_text(f".param vdd=1.8 gain_lo={gain_lo} gain_hi={gain_hi}\n")
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(path.read_text() for path in (
            CASES / "trim_cells.spice", CASES / "trim_kit_cells.spice",
            ROOT / "spice" / "yb_logic.spice")))
    environment = dict(os.environ)
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder / "run"))
    return environment


def run_command(environment, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "yelbridge.trim"], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def expected_error(gain, code):
    return 100 * abs(gain * (84 + code) / 100 - 1)


def test_command_trims_both_ranges(tmp_path):
    # Low range trips above gain x (84 + code) = 99.90, high range above 99.76.
    result = run_command(project(tmp_path, 0.93, 1.06))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {
        "fs_error_lo_pct":     pytest.approx(expected_error(0.93, 23), abs=1e-4),
        "fs_error_hi_pct":     pytest.approx(expected_error(1.06, 10), abs=1e-4),
        "fs_untrimmed_lo_pct": pytest.approx(7.0, abs=1e-4),
        "fs_untrimmed_hi_pct": pytest.approx(6.0, abs=1e-4),
        "trim_code_lo":        23,
        "trim_code_hi":        10,
    }
    decks = sorted(path.name for path in (tmp_path / "run").glob("*.sp"))
    assert decks == ["full_scale_hi_10.sp", "full_scale_hi_16.sp", "full_scale_lo_16.sp",
                     "full_scale_lo_23.sp", "search_hi.sp", "search_lo.sp"]
    assert "low range trials 16 low, 24 high, 20 low, 22 low, 23 low" in result.stdout
    assert "high range trials 16 high, 8 low, 12 high, 10 low, 11 high" in result.stdout


def test_command_reaches_both_ends(tmp_path):
    result = run_command(project(tmp_path, 1.25, 0.8))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["trim_code_lo"] == 0 and figures["trim_code_hi"] == 31
    assert figures["fs_error_lo_pct"] == pytest.approx(expected_error(1.25, 0), abs=1e-4)
    assert figures["fs_error_hi_pct"] == pytest.approx(expected_error(0.8, 31), abs=1e-4)


def test_command_without_netlist_variable_fails(tmp_path):
    environment = project(tmp_path, 1.0, 1.0)
    del environment["SIGNOFF_NETLIST"]
    result = run_command(environment)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
    assert " = " not in result.stdout


def test_command_without_logic_image_fails(tmp_path):
    (tmp_path / "root").mkdir()
    environment = project(tmp_path, 1.0, 1.0)
    environment["PYTHONPATH"] = str(ROOT)
    result = run_command(environment, cwd=tmp_path / "root")
    assert result.returncode != 0
    assert "not built" in result.stderr
    assert " = " not in result.stdout


def test_command_fails_on_simulator_error(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text((CASES / "trim_cells.spice").read_text().replace("yb_cmp", "yb_other"))
    result = run_command(project(tmp_path, 1.0, 1.0, netlist))
    assert result.returncode != 0
    assert "search_lo.sp" in result.stderr
    assert " = " not in result.stdout


def test_search_must_be_a_successive_approximation():
    trials = [(16, False), (24, True), (20, False), (22, False), (23, False)]
    bench = trim.Bench(Path("."), Path("h"), Path("n"), "./logic.vvp")
    assert bench_result(bench, search_values(trials, 23)) == (23, trials)

    # a result that the decisions do not give, and a trial out of order
    with pytest.raises(TrimError, match="not a successive approximation"):
        bench_result(bench, search_values(trials, 22))
    swapped = [(16, False), (20, True), (24, False), (22, False), (23, False)]
    with pytest.raises(TrimError, match="not a successive approximation"):
        bench_result(bench, search_values(swapped, 23))
    with pytest.raises(TrimError, match="TRIM_DONE is low"):
        bench_result(bench, search_values(trials, 23, done=0.0))


def bench_result(bench, values):
    original = trim.simulate
    trim.simulate = lambda folder, name, text, names: {name: values[name] for name in names}
    try:
        return bench.run_search(LOW)
    finally:
        trim.simulate = original


def fake_simulator(folder, environment, log, status=0):
    """An ngspice stand-in that prints the given log."""
    (folder / "bin").mkdir()
    script = folder / "bin" / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}\nLOG\nexit {status}\n")
    script.chmod(0o755)
    environment["PATH"] = f"{folder / 'bin'}{os.pathsep}{environment['PATH']}"
    return environment


def search_log(values):
    return "Circuit: trim search\n" + "".join(f"{name:<20}=  {value:.6e}\n"
                                               for name, value in values.items())


SEARCH_LOG = search_log(search_values([(16, False), (24, True), (20, False), (22, False),
                                       (23, False)], 23))


@pytest.mark.parametrize("log, status, message", [
    (SEARCH_LOG.replace("done_v              =  1.800000e+00", "done_v = ?"), 0, "garbled"),
    (SEARCH_LOG.replace("done_v              =  1.800000e+00\n", ""), 0, "no value for done_v"),
    (SEARCH_LOG.replace("done_v              =  1.800000e+00", "done_v = 0.9"), 0,
     "no logic level"),
    ("", 0, "no value for supply_v"),
    (SEARCH_LOG, 1, "status 1"),
])
def test_command_fails_on_bad_simulator_output(tmp_path, log, status, message):
    environment = fake_simulator(tmp_path, project(tmp_path, 1.0, 1.0), log, status)
    result = run_command(environment)
    assert result.returncode != 0
    assert message in result.stderr and len(result.stderr.splitlines()) == 1
    assert " = " not in result.stdout


# ------------------------------------------------------------------------------
# DAC path benches on behavioural cells
# ------------------------------------------------------------------------------

def run_bench(folder, bench, cells, parameters):
    """The bench deck as the sign-off tool runs it: header and cells ahead of the body."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f".param vdd=1.8 {parameters}\n")
    body = (ROOT / "benches" / bench).read_text().splitlines()
    lines = [body[0], '.include "header.spice"', f'.include "{CASES / cells}"', *body[1:]]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result.stdout + result.stderr


def printed_values(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def expected_codes(error=0.0):
    codes = np.arange(64)
    return codes, 1e-6 * (codes + error * ((codes >> 3) & 1)), 8e-6 * codes


def test_dnl_bench_table(tmp_path):
    log = run_bench(tmp_path, "dnl.sp", "dnl_cells.spice", "lo_bit3_error=0.5")
    assert "Error" not in log and "no operating point" not in log, log
    table = read_table(tmp_path / "dnl.txt")
    codes, low, high = expected_codes(0.5)
    assert list(table) == ["code", "i_lo", "i_hi"]
    assert np.array_equal(table["code"], codes)
    assert np.allclose(table["i_lo"], low, rtol=1e-6, atol=1e-12)
    assert np.allclose(table["i_hi"], high, rtol=1e-6, atol=1e-12)

    figures = post.dnl_figures(table["code"], table["i_lo"], table["i_hi"])
    assert figures["dnl_lo_lsb"] == pytest.approx(measure.dnl_lsb(low), rel=1e-4)
    assert figures["dnl_lo_lsb"] == pytest.approx(1 - 0.5 * 63 / 63.5, rel=1e-4)
    assert figures["dnl_hi_lsb"] == pytest.approx(0, abs=1e-4)


def test_dnl_bench_without_operating_point_writes_no_table(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "dnl_cells.spice").read_text().replace(
        "rsum  SUM VSS 1meg", "rsum  SUM VSS 1meg\nibad  VSS NBAD 1u\ncbad  NBAD VSS 1p"))
    log = run_bench(tmp_path / "run", "dnl.sp", cells, "lo_bit3_error=0")
    assert "dnl: no operating point for the logic level" in log
    assert "no table is written" in log
    assert not (tmp_path / "run" / "dnl.txt").exists()


BOOSTER_CASES = {"lo1": (1, 0), "lo63": (63, 0), "hi1": (1, 1), "hi63": (63, 1)}


def booster_margin(g0, g1, g2, code, high, gm=1e-3):
    """Unity-gain frequency and phase margin of the behavioural loop."""
    first = 1 / (2 * np.pi * 100e3 * 159.15e-12)
    second = 1 / (2 * np.pi * 1e3 * 79.577e-12)
    gain = g0 + g1 * code / 63 + g2 * high

    def loop(frequency):
        return gm * 100e3 * gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))

    low, top = 10.0, 1e9
    for _ in range(200):
        middle = np.sqrt(low * top)
        low, top = (middle, top) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + np.degrees(np.angle(loop(low)))


@pytest.mark.parametrize("gains, worst", [
    ((0.5, 1.0, 0.5), "hi63"),
    ((2.0, -1.5, 0.3), "hi1"),
    ((2.0, -1.5, -0.3), "lo1"),
])
def test_booster_bench_margins(tmp_path, gains, worst):
    g0, g1, g2 = gains
    log = run_bench(tmp_path, "booster.sp", "booster_cells.spice",
                    f"gm=1m g0={g0} g1={g1} g2={g2}")
    assert "Error" not in log and "failed" not in log, log
    figures = printed_values(log)
    margins = {}
    for case, (code, high) in BOOSTER_CASES.items():
        frequency, margin = booster_margin(g0, g1, g2, code, high)
        assert figures[f"ugf_{case}_hz"] == pytest.approx(frequency, rel=0.01)
        assert figures[f"pm_{case}_deg"] == pytest.approx(margin, abs=0.3)
        margins[case] = margin
    assert min(margins, key=margins.get) == worst
    assert figures["phase_margin_deg"] == pytest.approx(margins[worst], abs=0.3)


@pytest.mark.parametrize("parameters, message", [
    ("gm=1u g0=0.5 g1=1 g2=0.5", "failed"),
    ("gm=1m g0=-1 g1=0 g2=0", "starts with positive feedback"),
])
def test_booster_bench_without_margin(tmp_path, parameters, message):
    log = run_bench(tmp_path, "booster.sp", "booster_cells.spice", parameters)
    assert message in log
    assert "phase_margin_deg" not in printed_values(log)
