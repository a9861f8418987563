# ------------------------------------------------------------------------------
# test_waves.py  wrdata and raw readers against an RC step
# ------------------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from yelbridge.waves import WaveError, read_raw, read_table

RESISTANCE = 1e3
CAPACITANCE = 1e-9
TAU = RESISTANCE * CAPACITANCE
STEP_TIME = 1e-6

RC_DECK = f"""rc step for the reader tests
.subckt rc in out
R1 in out {RESISTANCE}
Vload out cap 0
C1 cap 0 {CAPACITANCE}
.ends
V1 in 0 PWL(0 0 {STEP_TIME} 0 {STEP_TIME + 1e-12} 1)
xdut in out rc
.tran 5n 6u 0 5n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(xdut.cap) i(v.xdut.vload)
set filetype=binary
write rc.raw
set filetype=ascii
write rc_ascii.raw
quit
.endc
.end
"""


def step_voltage(time):
    return np.where(time > STEP_TIME, 1 - np.exp(-(time - STEP_TIME) / TAU), 0.0)


def step_current(time):
    return np.where(time > STEP_TIME, np.exp(-(time - STEP_TIME) / TAU) / RESISTANCE, 0.0)


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "Error" not in log, log
    return folder


def compare(time, voltage, current):
    settled = np.abs(time - STEP_TIME) > 20e-9
    assert np.max(np.abs(voltage - step_voltage(time))[settled]) < 1e-4
    assert np.max(np.abs(current - step_current(time))[settled]) < 1e-7
    assert np.interp(2e-6, time, voltage) == pytest.approx(1 - np.exp(-1), abs=1e-4)
    assert np.interp(2e-6, time, current) == pytest.approx(np.exp(-1) / RESISTANCE, rel=1e-3)


# ------------------------------------------------------------------------------
# Known RC answer
# ------------------------------------------------------------------------------

def test_table_matches_rc_step(rc_run):
    table = read_table(rc_run / "rc.txt")
    assert list(table) == ["time", "v(xdut.cap)", "i(v.xdut.vload)"]
    compare(table["time"], table["v(xdut.cap)"], table["i(v.xdut.vload)"])


@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
def test_raw_matches_rc_step(rc_run, name):
    waves = read_raw(rc_run / name)
    assert {"time", "in", "out", "xdut.cap", "i(v.xdut.vload)"} <= set(waves)
    compare(waves["time"], waves["xdut.cap"], waves["i(v.xdut.vload)"])


def test_binary_and_ascii_agree(rc_run):
    binary = read_raw(rc_run / "rc.raw")
    text = read_raw(rc_run / "rc_ascii.raw")
    assert set(binary) == set(text)
    for name in binary:
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-18)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
def test_truncated_raw_fails(rc_run, tmp_path, name):
    blob = (rc_run / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(WaveError, match="truncated"):
        read_raw(cut)


def test_raw_header_only_fails(rc_run, tmp_path):
    blob = (rc_run / "rc.raw").read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(blob[: blob.index(b"Variables:")])
    with pytest.raises(WaveError):
        read_raw(cut)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "table.raw"
    path.write_text("time v(out)\n0 0\n1 1\n")
    with pytest.raises(WaveError):
        read_raw(path)


def test_garbled_table_number_fails(rc_run, tmp_path):
    lines = (rc_run / "rc.txt").read_text().splitlines()
    fields = lines[40].split()
    fields[1] = "1.0e-0x3"
    lines[40] = "  ".join(fields)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="line 41"):
        read_table(path)


def test_truncated_table_row_fails(rc_run, tmp_path):
    text = (rc_run / "rc.txt").read_text()
    path = tmp_path / "cut.txt"
    path.write_text(text[: len(text) - 20])
    with pytest.raises(WaveError, match="fields"):
        read_table(path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(out)\n", "without data"),
    ("0 1\n2 3\n", "header"),
    ("time v(out)\n0 0\n1 nan\n", "non-finite"),
    ("time v(out) v(out)\n0 0 0\n1 1 1\n", "repeated"),
    ("time v(out)\n0 0\n2 1\n1 1\n", "monotonic"),
])
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        read_table(path)


def test_table_names_are_lower_case(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("TIME I(VLOAD)\n0 1e-6\n1e-6 2e-6\n")
    table = read_table(path)
    assert list(table) == ["time", "i(vload)"]
    assert table["i(vload)"][1] == 2e-6
