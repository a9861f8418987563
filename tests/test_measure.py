# ------------------------------------------------------------------------------
# test_measure.py  pulse, charge and DNL figures on synthetic waves
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yelbridge import measure, post
from yelbridge.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

AMPLITUDE = 248e-6
LSB = 4e-6
CODE = 62
TAU = 0.4e-6
T1 = 10e-6
T2 = 40e-6
HOLD_END = 70e-6
STOP = 90e-6
PHASE = 20e-6


def grid(seed=7):
    """Uneven time steps, with points on both sides of every edge."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-9, 40e-9, size=int(STOP / 20e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    edges = np.array([T1, T1 + PHASE, T2, T2 + PHASE])
    time = np.concatenate((time[time < STOP], edges - 1e-12, edges, [STOP]))
    return np.unique(time)


def phase(time, start, amplitude, tau):
    age = time - start
    inside = (age >= 0) & (age < PHASE)
    return np.where(inside, amplitude * (1 - np.exp(-np.clip(age, 0, None) / tau)), 0.0)


def pulse(time, amplitude_a=AMPLITUDE, amplitude_b=-AMPLITUDE, tau_a=TAU, tau_b=TAU):
    return phase(time, T1, amplitude_a, tau_a) + phase(time, T2, amplitude_b, tau_b)


def expected_final(amplitude, tau):
    start, stop = 2e-6, 19.5e-6
    return amplitude * (1 - tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start))


def expected_settle(amplitude, tau):
    final = expected_final(amplitude, tau)
    return -tau * np.log((amplitude - (1 - 0.02) * final) / amplitude)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def test_mean_is_time_weighted():
    time = np.concatenate((np.linspace(0, 1, 1001), [1 + 1e-12, 2.0]))
    values = np.where(time <= 1, 1.0, 0.0)
    assert measure.mean(time, values, 0, 2) == pytest.approx(0.5, rel=1e-9)
    assert measure.mean(time, values, 0.5, 1.0) == pytest.approx(1.0)


def test_integral_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 2.0])
    assert measure.integral(time, values, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.integral(time, values, 0.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("start, stop", [(-1e-6, 1e-6), (80e-6, 95e-6), (5e-6, 5e-6)])
def test_window_outside_data_fails(start, stop):
    time = grid()
    with pytest.raises(MeasureError):
        measure.integral(time, pulse(time), start, stop)


def test_nan_fails():
    time = grid()
    current = pulse(time)
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.final_current(time, current, T1)


def test_time_going_back_fails():
    time = grid()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="monotonic"):
        measure.final_current(time, pulse(time), T1)


# ------------------------------------------------------------------------------
# Final current and settling
# ------------------------------------------------------------------------------

def test_final_current_of_both_phases():
    time = grid()
    current = pulse(time)
    assert measure.final_current(time, current, T1) == pytest.approx(
        expected_final(AMPLITUDE, TAU), rel=1e-5)
    assert measure.final_current(time, current, T2) == pytest.approx(
        expected_final(-AMPLITUDE, TAU), rel=1e-5)


def test_settle_of_exponential_start():
    time = grid()
    current = pulse(time)
    settle = measure.settle_time(time, current, T1)
    assert settle == pytest.approx(expected_settle(AMPLITUDE, TAU), abs=2e-9)
    assert 1.5e-6 < settle < 1.6e-6
    assert measure.settle_time(time, current, T2) == pytest.approx(settle, abs=2e-9)


def test_settle_interpolates_between_samples():
    time = T1 + np.array([-1, 0, 0.25, 0.5, 0.75, 1.0, 5, 10, 15, 19.5, 21]) * 1e-6
    current = np.interp(time, [T1, T1 + 1e-6], [0, AMPLITUDE], left=0, right=AMPLITUDE)
    assert measure.settle_time(time, current, T1) == pytest.approx(0.98e-6, rel=1e-9)


def test_settle_is_zero_when_never_outside():
    time = np.linspace(0, 40e-6, 401)
    current = np.full_like(time, AMPLITUDE)
    assert measure.settle_time(time, current, T1) == 0.0


def test_settle_reaches_window_end_when_never_settled():
    time = np.linspace(0, 40e-6, 4001)
    current = AMPLITUDE * (1 + 0.05 * np.sin(2 * np.pi * time / 3e-6))
    assert measure.settle_time(time, current, T1) == pytest.approx(19.5e-6)


def test_glitch_moves_settle_to_glitch():
    time = np.unique(np.concatenate((grid(), T1 + np.linspace(13.9e-6, 14.2e-6, 31))))
    glitch = np.where(np.abs(time - T1 - 14e-6) < 50e-9, 0.1 * AMPLITUDE, 0.0)
    current = pulse(time) - glitch
    settle = measure.settle_time(time, current, T1)
    assert 14.0e-6 < settle < 14.1e-6
    assert measure.settle_time(time, pulse(time), T1) < 2e-6


@pytest.mark.parametrize("tau_a, tau_b", [(TAU, TAU / 2), (TAU / 2, TAU)])
def test_settle_takes_worst_phase(tau_a, tau_b):
    time = grid()
    load = pulse(time, tau_a=tau_a, tau_b=tau_b)
    figures = post.pulse_figures(time, load, -load, -load, T1, T2, HOLD_END, LSB, CODE)
    assert figures["settle_us"] == pytest.approx(1e6 * expected_settle(AMPLITUDE, TAU), abs=2e-3)


# ------------------------------------------------------------------------------
# Amplitude, charge and overhead
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude_a, amplitude_b", [(AMPLITUDE, -240e-6), (240e-6, -AMPLITUDE)])
def test_amplitude_error_takes_worst_phase(amplitude_a, amplitude_b):
    finals = (amplitude_a, amplitude_b)
    assert measure.amplitude_error_pct(finals, CODE, LSB) == pytest.approx(
        100 * 8e-6 / 248e-6)


def test_amplitude_error_shows_factor_of_two():
    assert measure.amplitude_error_pct((2 * AMPLITUDE, -AMPLITUDE), CODE, LSB) == \
        pytest.approx(100)
    assert measure.amplitude_error_pct((AMPLITUDE, -AMPLITUDE), CODE, 2 * LSB) == \
        pytest.approx(50)


def test_amplitude_error_needs_target():
    with pytest.raises(MeasureError):
        measure.amplitude_error_pct((AMPLITUDE, -AMPLITUDE), 0, LSB)


def test_charge_imbalance_of_three_percent():
    time = grid()
    current = pulse(time, amplitude_b=-0.97 * AMPLITUDE)
    assert measure.charge_mismatch_pct(time, current, T1, HOLD_END) == pytest.approx(3.0, rel=1e-4)
    current = pulse(time, amplitude_b=-1.03 * AMPLITUDE)
    assert measure.charge_mismatch_pct(time, current, T1, HOLD_END) == pytest.approx(3.0, rel=1e-4)


def test_charge_balance_of_equal_phases():
    time = grid()
    assert measure.charge_mismatch_pct(time, pulse(time), T1, HOLD_END) < 1e-3


def test_residue_drained_after_hold_end_still_counts():
    time = np.unique(np.concatenate((grid(), np.linspace(75e-6, 76e-6, 101))))
    current = pulse(time, amplitude_b=-0.97 * AMPLITUDE)
    residue = 0.03 * AMPLITUDE * (PHASE - TAU)
    drain = np.where((time >= 75e-6) & (time <= 76e-6), -residue / 1e-6, 0.0)
    current = current + drain
    assert measure.charge_mismatch_pct(time, current, T1, HOLD_END) == pytest.approx(3.0, rel=1e-4)
    assert measure.charge_mismatch_pct(time, current, T1, STOP) < 0.05


def test_swapped_second_phase_shows():
    time = grid()
    current = pulse(time, amplitude_b=AMPLITUDE)
    figures = post.pulse_figures(time, current, -current, -current, T1, T2, HOLD_END, LSB, CODE)
    assert figures["i_final_b_ua"] > 240
    assert figures["charge_mismatch_pct"] == pytest.approx(200, rel=1e-4)


def test_swapped_first_phase_fails():
    time = grid()
    current = -pulse(time)
    with pytest.raises(MeasureError, match="not positive"):
        measure.charge_mismatch_pct(time, current, T1, HOLD_END)


def test_overhead_of_known_supplies():
    time = grid()
    load = pulse(time)
    vdd = np.full_like(time, -50e-6)
    vstim = -np.abs(load) - 30e-6
    assert measure.overhead_ua(time, load, vdd, vstim, T1) == pytest.approx(80, rel=1e-6)
    assert measure.overhead_ua(time, load, 2 * vdd, vstim, T1) == pytest.approx(130, rel=1e-6)
    assert measure.overhead_ua(time, load, -vdd, vstim, T1) == pytest.approx(-20, rel=1e-6)


# ------------------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, expected", [(1.5, 1.5 * 63 / 63.5 - 1), (0.5, 0.5 * 63 / 62.5 - 1)])
def test_dnl_of_one_odd_step(width, expected):
    steps = np.ones(63)
    steps[30] = width
    currents = 1e-6 + LSB * np.concatenate(([0], np.cumsum(steps)))
    assert measure.dnl_lsb(currents) == pytest.approx(abs(expected), rel=1e-9)


def test_dnl_of_ideal_staircase_is_zero():
    assert measure.dnl_lsb(LSB * np.arange(64)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("count", [63, 65])
def test_dnl_needs_64_codes(count):
    with pytest.raises(MeasureError, match="64 codes"):
        measure.dnl_lsb(LSB * np.arange(count))


def test_dnl_of_flat_dac_fails():
    with pytest.raises(MeasureError):
        measure.dnl_lsb(np.full(64, LSB))


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pulse_table(path, order=("time", "i(vload)", "i(vvdd)", "i(vvstim)"), **changes):
    time = grid()
    load = pulse(time, amplitude_b=-0.97 * AMPLITUDE)
    columns = {"time": time, "i(vload)": load,
               "i(vvdd)": np.full_like(time, -50e-6), "i(vvstim)": -np.abs(load) - 30e-6}
    columns.update(changes)
    write_table(path, {name: columns[name] for name in order})


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return figures


PULSE_ARGUMENTS = ["--t1", "10u", "--t2", "40e-6", "--hold-end", "70u",
                   "--lsb", "4u", "--code", "62"]


def test_pulse_command(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    pulse_table(tmp_path / "pulse.txt", order=("time", "i(vvstim)", "i(vload)", "i(vvdd)"))
    assert post.main(["pulse", "--data", str(tmp_path / "pulse.txt"), *PULSE_ARGUMENTS]) == 0
    figures = figures_of(capsys.readouterr().out)
    final = 1e6 * expected_final(AMPLITUDE, TAU)
    assert list(figures) == ["i_final_a_ua", "i_final_b_ua", "settle_us", "amp_error_pct",
                             "charge_mismatch_pct", "overhead_ua"]
    assert figures["i_final_a_ua"] == pytest.approx(final, rel=1e-5)
    assert figures["i_final_b_ua"] == pytest.approx(-0.97 * final, rel=1e-5)
    assert figures["settle_us"] == pytest.approx(1e6 * expected_settle(AMPLITUDE, TAU), abs=2e-3)
    assert figures["amp_error_pct"] == pytest.approx(100 * abs(0.97 * final - 248) / 248, rel=1e-4)
    assert figures["charge_mismatch_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["overhead_ua"] == pytest.approx(80, rel=1e-5)


def test_pulse_data_relative_to_signoff_dir(tmp_path, capsys, monkeypatch):
    pulse_table(tmp_path / "pulse.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert post.main(["pulse", "--data", "pulse.txt", *PULSE_ARGUMENTS]) == 0
    assert figures_of(capsys.readouterr().out)["charge_mismatch_pct"] == pytest.approx(3.0, rel=1e-4)


def test_pulse_missing_column_fails(tmp_path, capsys):
    pulse_table(tmp_path / "pulse.txt", order=("time", "i(vload)", "i(vvdd)"))
    assert post.main(["pulse", "--data", str(tmp_path / "pulse.txt"), *PULSE_ARGUMENTS]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "i(vvstim)" in captured.err and len(captured.err.splitlines()) == 1


@pytest.mark.parametrize("arguments", [
    ["--t1", "10u", "--t2", "40u", "--hold-end", "95u", "--lsb", "4u", "--code", "62"],
    ["--t1", "10u", "--t2", "20u", "--hold-end", "70u", "--lsb", "4u", "--code", "62"],
    ["--t1", "10u", "--t2", "40u", "--hold-end", "70u", "--lsb", "4u", "--code", "0"],
])
def test_pulse_bad_window_or_target_fails(tmp_path, capsys, arguments):
    pulse_table(tmp_path / "pulse.txt")
    assert post.main(["pulse", "--data", str(tmp_path / "pulse.txt"), *arguments]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert len(captured.err.splitlines()) == 1


def test_pulse_garbled_argument_fails(tmp_path, capsys):
    arguments = ["pulse", "--data", str(tmp_path / "pulse.txt"), *PULSE_ARGUMENTS]
    arguments[arguments.index("4u")] = "four"
    with pytest.raises(SystemExit) as exit_status:
        post.main(arguments)
    assert exit_status.value.code != 0
    assert len(capsys.readouterr().err.splitlines()) == 1


PHASE_ARGUMENTS = ["--t1", "10u", "--lsb", "4u", "--code", "62"]


def phase_table(path, order=("time", "i(vload)"), tau=0.7e-6):
    time = grid()
    columns = {"time": time, "i(vload)": phase(time, T1, 0.98 * AMPLITUDE, tau)}
    write_table(path, {name: columns[name] for name in order})


def test_phase_command(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    phase_table(tmp_path / "pulse.txt")
    assert post.main(["phase", "--data", str(tmp_path / "pulse.txt"), *PHASE_ARGUMENTS]) == 0
    figures = figures_of(capsys.readouterr().out)
    final = 1e6 * expected_final(0.98 * AMPLITUDE, 0.7e-6)
    assert list(figures) == ["i_final_ua", "settle_us", "amp_error_pct"]
    assert figures["i_final_ua"] == pytest.approx(final, rel=1e-5)
    assert figures["settle_us"] == pytest.approx(1e6 * expected_settle(0.98 * AMPLITUDE, 0.7e-6),
                                                 abs=2e-3)
    assert figures["amp_error_pct"] == pytest.approx(100 * abs(final - 248) / 248, rel=1e-4)


@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_phase_settle_scales_with_tau(tmp_path, capsys, monkeypatch, tau):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    phase_table(tmp_path / "pulse.txt", tau=tau)
    assert post.main(["phase", "--data", str(tmp_path / "pulse.txt"), *PHASE_ARGUMENTS]) == 0
    settle = figures_of(capsys.readouterr().out)["settle_us"]
    assert settle == pytest.approx(1e6 * expected_settle(0.98 * AMPLITUDE, tau), rel=2e-3)


def test_phase_missing_column_fails(tmp_path, capsys):
    phase_table(tmp_path / "pulse.txt", order=("time",))
    assert post.main(["phase", "--data", str(tmp_path / "pulse.txt"), *PHASE_ARGUMENTS]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "i(vload)" in captured.err and len(captured.err.splitlines()) == 1


@pytest.mark.parametrize("arguments", [
    ["--t1", "80u", "--lsb", "4u", "--code", "62"],
    ["--t1", "10u", "--lsb", "4u", "--code", "0"],
])
def test_phase_bad_window_or_target_fails(tmp_path, capsys, arguments):
    phase_table(tmp_path / "pulse.txt")
    assert post.main(["phase", "--data", str(tmp_path / "pulse.txt"), *arguments]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert len(captured.err.splitlines()) == 1


def test_phase_garbled_table_fails(tmp_path, capsys):
    phase_table(tmp_path / "pulse.txt")
    text = (tmp_path / "pulse.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "pulse.txt").write_text("\n".join(text) + "\n")
    assert post.main(["phase", "--data", str(tmp_path / "pulse.txt"), *PHASE_ARGUMENTS]) != 0
    assert " = " not in capsys.readouterr().out


def test_spice_suffixes():
    assert post.spice_number("20u") == pytest.approx(20e-6)
    assert post.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert post.spice_number("3m") == pytest.approx(3e-3)
    assert post.spice_number("-2e-6") == pytest.approx(-2e-6)


def test_pulse_nan_fails(tmp_path, capsys):
    time = grid()
    load = pulse(time)
    load[500] = np.nan
    pulse_table(tmp_path / "pulse.txt", **{"i(vload)": load})
    assert post.main(["pulse", "--data", str(tmp_path / "pulse.txt"), *PULSE_ARGUMENTS]) != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("content", ["", "time i(vload) i(vvdd) i(vvstim)\n0 0 0\n"])
def test_pulse_empty_or_truncated_fails(tmp_path, capsys, content):
    (tmp_path / "pulse.txt").write_text(content)
    assert post.main(["pulse", "--data", str(tmp_path / "pulse.txt"), *PULSE_ARGUMENTS]) != 0
    assert " = " not in capsys.readouterr().out


def test_pulse_missing_file_fails(tmp_path, capsys):
    assert post.main(["pulse", "--data", str(tmp_path / "none.txt"), *PULSE_ARGUMENTS]) != 0
    assert len(capsys.readouterr().err.splitlines()) == 1


def dnl_table(path, codes=tuple(range(64)), wide=1.5):
    steps = np.ones(63)
    steps[30] = wide
    low = 1e-6 * np.concatenate(([0], np.cumsum(steps)))
    high = 4 * low
    high[40:] += 2e-6
    rows = [f"{code} {low[index]:.9e} {high[index]:.9e}" for index, code in
            enumerate(codes)]
    path.write_text("code i_lo i_hi\n" + "\n".join(rows) + "\n")
    return low, high


def test_dnl_command(tmp_path, capsys):
    low, high = dnl_table(tmp_path / "dnl.txt")
    assert post.main(["dnl", "--data", str(tmp_path / "dnl.txt")]) == 0
    figures = figures_of(capsys.readouterr().out)
    high_lsb = (high[-1] - high[0]) / 63
    assert figures["dnl_lo_lsb"] == pytest.approx(1.5 * 63 / 63.5 - 1, rel=1e-5)
    assert figures["dnl_hi_lsb"] == pytest.approx(
        max(abs(np.diff(high) / high_lsb - 1)), rel=1e-5)
    assert figures["dnl_hi_lsb"] != pytest.approx(figures["dnl_lo_lsb"], rel=1e-2)
    assert figures["i_fs_lo_ua"] == pytest.approx(63.5, rel=1e-5)
    assert figures["i_fs_hi_ua"] == pytest.approx(4 * 63.5 + 2, rel=1e-5)


@pytest.mark.parametrize("codes, message", [
    (tuple(range(63)), "code 63 is missing"),
    (tuple(range(31)) + tuple(range(32, 65)), "code 31 is missing"),
    (tuple(range(31)) + (30,) + tuple(range(32, 64)), "code 30 is repeated"),
    (tuple(range(30)) + (31, 30) + tuple(range(32, 64)), "not monotonic"),
])
def test_dnl_bad_codes_fail(tmp_path, capsys, codes, message):
    path = tmp_path / "dnl.txt"
    steps = np.ones(len(codes) - 1)
    low = 1e-6 * np.concatenate(([0], np.cumsum(steps)))
    rows = [f"{code} {value:.9e} {value:.9e}" for code, value in zip(codes, low)]
    path.write_text("code i_lo i_hi\n" + "\n".join(rows) + "\n")
    assert post.main(["dnl", "--data", str(path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert message in captured.err


def test_post_runs_as_module(tmp_path):
    pulse_table(tmp_path / "pulse.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "yelbridge.post", "pulse", "--data",
                             "pulse.txt", *PULSE_ARGUMENTS], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator and float(value) == float(value)
    assert figures_of(result.stdout)["overhead_ua"] == pytest.approx(80, rel=1e-5)
