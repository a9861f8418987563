# ------------------------------------------------------------------------------
# test_stress.py  netlist walk, stress scan and the stress command
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yelbridge import stress
from yelbridge.stress import StressError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TWO_LEVEL = (CASES / "stress_two_level.spice").read_text() + "\nxdut in bias vdd 0 chan\n"
TIME = np.linspace(0, 10e-6, 101)


def nodes_of(text):
    devices, cells = stress.flatten(stress.parse_deck(text))
    return {net for part in devices + cells for net in part.nets.values()} - {"0"}


def waves_for(text, **levels):
    """Every node at 0 V unless given a level or a waveform (a__b names node a.b)."""
    waves = {"time": TIME}
    for node in nodes_of(text):
        waves[node] = np.zeros_like(TIME)
    for node, level in levels.items():
        waves[node.replace("__", ".")] = np.broadcast_to(level, TIME.shape).astype(float)
    return waves


def peak(value, at, width=0.5e-6):
    return np.interp(TIME, [at - width, at, at + width], [0, value, 0])


# ------------------------------------------------------------------------------
# Netlist walk
# ------------------------------------------------------------------------------

def test_devices_and_port_nets():
    devices, cells = stress.flatten(stress.parse_deck(TWO_LEVEL))
    by_path = {device.path: device for device in devices}
    assert set(by_path) == {
        "xdut.xhva0.xm1", "xdut.xhva0.xm2", "xdut.xhva0.mhv1",
        "xdut.xhva1.xm1", "xdut.xhva1.xm2", "xdut.xhva1.mhv1", "xdut.xhv2",
    }
    assert by_path["xdut.xhva0.xm1"].nets == {
        "d": "xdut.o1", "g": "bias", "s": "xdut.xhva0.src", "b": "0"}
    assert by_path["xdut.xhva1.xm1"].nets["b"] == "xdut.vmid"
    assert by_path["xdut.xhva0.xm2"].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert by_path["xdut.xhva0.mhv1"].nets == {
        "d": "xdut.xhva0.hvd", "g": "in", "s": "xdut.xhva0.src", "b": "0"}
    assert by_path["xdut.xhv2"].voltage_class == "hv"
    assert [cell.path for cell in cells] == ["xdut.xhva0.xinv", "xdut.xhva1.xinv"]
    assert cells[0].nets == {"a": "in", "vgnd": "0", "vnb": "0", "vpb": "vdd",
                             "vpwr": "vdd", "y": "xdut.xhva0.inv_out"}


def test_comments_and_continuations():
    lines = stress.logical_lines("* title\nM1 d g s b\n* inside\n+ nfet w = 1 $ note\n"
                                 "R1 a b 1k ; tail\n")
    assert lines == ["M1 d g s b nfet w = 1", "R1 a b 1k"]
    assert stress.tokens("XM1 D G S B Model W = {2 * w} L=1") == \
        ["xm1", "d", "g", "s", "b", "model", "w={2 * w}", "l=1"]


def test_global_nets_keep_their_name():
    text = (".global vpwr\n.subckt top a\nXM1 a a vpwr vpwr sky130_fd_pr__nfet_01v8\n.ends\n"
            "x1 n top\n")
    devices, _ = stress.flatten(stress.parse_deck(text))
    assert devices[0].nets == {"d": "n", "g": "n", "s": "vpwr", "b": "vpwr"}


@pytest.mark.parametrize("line, message", [
    ("xbad in bias nosuch", "unknown subcircuit nosuch"),
    ("xbad in bias vdd 0 sky130_fd_pr__nfet_05v0_nvt", "no stress class"),
    ("mbad in bias vdd 0 nmos_generic", "not a kit MOSFET"),
    ("xbad in bias vdd chan", "ports"),
])
def test_bad_instance_fails(line, message):
    with pytest.raises(StressError, match=message):
        stress.flatten(stress.parse_deck(TWO_LEVEL + line + "\n"))


def test_unknown_subcircuit_deep_in_hierarchy_fails():
    text = TWO_LEVEL.replace("Xcap out vlo sky130_fd_pr__cap_mim_m3_1", "Xcap out vlo capx")
    with pytest.raises(StressError, match="xdut.xhva0.xcap uses unknown subcircuit capx"):
        stress.scan(text, waves_for(TWO_LEVEL))


def test_missing_ends_fails():
    with pytest.raises(StressError, match="no .ends"):
        stress.parse_deck(".subckt open a b\nR1 a b 1k\n")


def test_first_definition_wins():
    text = TWO_LEVEL + ".subckt chan in bias vdd vss\nxhva0 in bias o1 vss vdd leaf\n.ends\n"
    deck = stress.parse_deck(text)
    assert deck.redefined == {"chan"}
    assert len(deck.subcircuits["chan"].elements) == 3
    assert stress.parse_deck(TWO_LEVEL + TWO_LEVEL).redefined == set()


def test_body_includes_become_absolute(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("stress bench\n.include spice/top.spice\n.lib 'models/corner.lib' tt\n"
                    ".include /opt/elsewhere/cells.spice\nV1 a 0 1\n.end\nV2 b 0 1\n")
    assert stress.body_lines(body, tmp_path) == [
        f'.include "{tmp_path / "spice" / "top.spice"}"',
        f'.lib "{tmp_path / "models" / "corner.lib"}" tt',
        '.include "/opt/elsewhere/cells.spice"',
        "V1 a 0 1",
    ]


def test_body_includes_prefer_the_body_folder(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.inc").write_text("* fixture\n")
    (tmp_path / "fixture.inc").write_text("* decoy at the root\n")
    (tmp_path / "other.inc").write_text("* only at the root\n")
    body = tmp_path / "benches" / "body.sp"
    body.write_text("stress bench\n.include fixture.inc\n.include other.inc\n.end\n")
    assert stress.body_lines(body, tmp_path) == [
        f'.include "{tmp_path / "benches" / "fixture.inc"}"',
        f'.include "{tmp_path / "other.inc"}"',
    ]


def test_project_includes_are_expanded(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.spice").write_text(
        "* top\n.include leaf.spice\n.subckt top a\nx1 a leaf\n.ends\n")
    (tmp_path / "spice" / "leaf.spice").write_text(
        ".subckt leaf a\nXM1 a a 0 0 sky130_fd_pr__nfet_01v8\n.ends\n.end\nx9 q nothing\n")
    text = stress.expand('.include "spice/top.spice"\n.include "/opt/elsewhere/cells.spice"\n'
                         "xdut n top\n", tmp_path, tmp_path)
    assert '.include "/opt/elsewhere/cells.spice"' in text
    assert "nothing" not in text
    devices, _ = stress.flatten(stress.parse_deck(text))
    assert [(device.path, device.nets["d"]) for device in devices] == [("xdut.x1.xm1", "n")]


# ------------------------------------------------------------------------------
# Scan
# ------------------------------------------------------------------------------

def test_worst_pair_is_deep_gate_bulk():
    waves = waves_for(TWO_LEVEL, vdd=1.8, bias=peak(1.95, 3e-6), xdut__vmid=0.5,
                      xdut__xhva0__src=0.3, xdut__xhva1__src=0.3, xdut__o1=0.9, xdut__o2=0.9)
    worst = stress.scan(TWO_LEVEL, waves)["lv_vmax_v"]
    assert (worst.device, worst.pair) == ("xdut.xhva0.xm1", ("g", "b"))
    assert worst.value == pytest.approx(1.95)
    assert worst.time == pytest.approx(3e-6)


@pytest.mark.parametrize("first, second, device", [
    (1.5, 1.2, "xdut.xhva0.xm1"),
    (1.2, 1.5, "xdut.xhva1.xm1"),
])
def test_worst_of_two_devices(first, second, device):
    waves = waves_for(TWO_LEVEL, xdut__xhva0__src=peak(first, 2e-6),
                      xdut__xhva1__src=peak(second, 6e-6), xdut__vmid=0)
    worst = stress.scan(TWO_LEVEL, waves)["lv_vmax_v"]
    assert worst.device == device
    assert worst.value == pytest.approx(1.5)
    assert worst.time == pytest.approx(2e-6 if first > second else 6e-6)


def test_high_voltage_terminals():
    levels = {"in": 5.0, "vdd": 4.0, "xdut__o1": 4.0, "xdut__xhva1__src": 1.0,
              "xdut__xhva0__src": 0.5, "xdut__xhva0__hvd": 6.0}
    worst = stress.scan(TWO_LEVEL, waves_for(TWO_LEVEL, **levels))
    assert (worst["hv_vgs_max_v"].device, worst["hv_vgs_max_v"].pair) == \
        ("xdut.xhva0.mhv1", ("g", "s"))
    assert worst["hv_vgs_max_v"].value == pytest.approx(4.5)
    assert (worst["hv_vds_max_v"].device, worst["hv_vds_max_v"].pair) == \
        ("xdut.xhva0.mhv1", ("d", "s"))
    assert worst["hv_vds_max_v"].value == pytest.approx(5.5)

    levels["xdut__xhva0__src"], levels["xdut__xhva0__hvd"] = 6.0, 0.5
    worst = stress.scan(TWO_LEVEL, waves_for(TWO_LEVEL, **levels))
    assert worst["hv_vds_max_v"].device == "xdut.xhva0.mhv1"
    assert worst["hv_vds_max_v"].value == pytest.approx(5.5)
    assert worst["hv_vgs_max_v"].device == "xdut.xhva1.mhv1"
    assert worst["hv_vgs_max_v"].value == pytest.approx(4.0)


def test_high_voltage_pfet_terminals():
    worst = stress.scan(TWO_LEVEL, waves_for(TWO_LEVEL, vdd=6.0, xdut__o1=1.0, **{"in": 1.5}))
    assert worst["hv_vgs_max_v"].device == "xdut.xhv2"
    assert worst["hv_vgs_max_v"].value == pytest.approx(4.5)
    assert worst["hv_vds_max_v"].device == "xdut.xhv2"
    assert worst["hv_vds_max_v"].value == pytest.approx(5.0)


def test_standard_cell_span():
    waves = waves_for(TWO_LEVEL, vdd=2.1, xdut__o1=1.0, xdut__o2=1.0, xdut__vmid=0.5,
                      xdut__xhva0__src=0.6, xdut__xhva1__src=0.6,
                      xdut__xhva1__inv_out=0.5, **{"in": 1.0})
    worst = stress.scan(TWO_LEVEL, waves)["lv_vmax_v"]
    assert worst.device == "xdut.xhva0.xinv"
    assert worst.value == pytest.approx(2.1)
    assert worst.pair == ("vgnd", "vpb")


@pytest.mark.parametrize("first, second", [(2.4, 2.1), (2.1, 2.4)])
def test_ranking_orders_devices_and_times_the_excess(first, second):
    waves = waves_for(TWO_LEVEL, xdut__xhva0__src=peak(first, 2e-6, 2e-6),
                      xdut__xhva1__src=peak(second, 6e-6, 2e-6), xdut__vmid=0)
    entries = stress.rankings(TWO_LEVEL, waves)["lv_vmax_v"]
    (top, top_seconds), (runner, runner_seconds) = entries[:2]
    assert top.device == ("xdut.xhva0.xm1" if first > second else "xdut.xhva1.xm1")
    assert runner.device == ("xdut.xhva1.xm1" if first > second else "xdut.xhva0.xm1")
    assert (top.value, runner.value) == (pytest.approx(2.4), pytest.approx(2.1))
    # a triangle of 2 us half width spends 2 * 2 us * (1 - 1.98 / peak) above the limit
    assert top_seconds == pytest.approx(4e-6 * (1 - 1.98 / 2.4), abs=0.2e-6)
    assert runner_seconds == pytest.approx(4e-6 * (1 - 1.98 / 2.1), abs=0.2e-6)
    assert all(seconds == 0 for _, seconds in entries[2:])


def test_ranking_notes_name_the_limit():
    waves = waves_for(TWO_LEVEL, xdut__xhva0__src=peak(2.4, 2e-6, 2e-6))
    notes = stress.ranking_notes("lv_vmax_v", stress.rankings(TWO_LEVEL, waves)["lv_vmax_v"])
    assert notes[0].startswith("note: lv_vmax_v rank 1: 2.4 V on xdut.xhva0.xm1")
    assert "above 1.98 V" in notes[0]
    assert all(" = " not in note for note in notes)


def test_gate_steps_at_the_highest_electrode():
    electrode = np.interp(TIME, [0, 4e-6, 8e-6, 10e-6], [0, 7.5, 6.0, 6.0])
    waves = {"time": TIME, "e": electrode, "g4": 0.8 * electrode + 1.0,
             "g3": 0.5 * electrode + 1.0, "g2": 0.2 * electrode + 1.0, "von": np.full_like(TIME, 1.0)}
    steps, level, moment = stress.gate_steps(waves, "e", ["g4", "g3", "g2", "von"], 0.0)
    assert steps == pytest.approx([2.25, 2.25, 1.5])
    assert level == pytest.approx(7.5)
    assert moment == pytest.approx(4e-6)


def test_gate_steps_need_every_node():
    waves = {"time": TIME, "e": np.zeros_like(TIME), "g4": np.zeros_like(TIME)}
    with pytest.raises(StressError, match="g3"):
        stress.gate_steps(waves, "e", ["g4", "g3"], 0.0)


def test_cosim_file_is_linked(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "Logic.vvp").write_text("image")
    run = tmp_path / "run"
    run.mkdir()
    text = '.model rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/Logic.vvp"])'
    linked = stress.link_cosim(text, tmp_path, run)
    assert 'sim_args=["./cosim0"]' in linked
    assert (run / "cosim0").resolve() == (tmp_path / "build" / "Logic.vvp").resolve()


def test_corner_parameters_leave_the_body():
    header = "* corner\n.temp 70\n.param vdd=1.89\n.param vstim=7.0\n"
    names = stress.header_parameters(header)
    assert names == {"vdd", "vstim"}
    body = ".param vdd=1.8 vstim=6.0\n.param code=31 trstn={2*tck} vdd2=1\nr1 a b 1k"
    kept = stress.without_parameters(body, names)
    assert kept.splitlines() == [".param code=31 trstn={2*tck} vdd2=1", "r1 a b 1k"]


def test_missing_cosim_file_fails(tmp_path):
    text = '.model rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/none.vvp"])'
    with pytest.raises(StressError, match="not built"):
        stress.link_cosim(text, tmp_path, tmp_path)


def test_cell_internals_are_not_saved_or_judged():
    assert not any("xinv." in node for node in nodes_of(TWO_LEVEL))
    assert "xdut.xhva0.inv_out" in nodes_of(TWO_LEVEL)


def test_missing_node_fails():
    waves = waves_for(TWO_LEVEL)
    del waves["xdut.xhva1.src"]
    with pytest.raises(StressError, match="xdut.xhva1.src is not in the saved data"):
        stress.scan(TWO_LEVEL, waves)


def test_port_net_under_child_name_fails():
    waves = waves_for(TWO_LEVEL)
    waves["xdut.xhva0.out"] = waves.pop("xdut.o1")
    with pytest.raises(StressError, match="xdut.o1"):
        stress.scan(TWO_LEVEL, waves)


def test_garbled_node_fails():
    waves = waves_for(TWO_LEVEL)
    waves["bias"] = np.full_like(TIME, np.nan)
    with pytest.raises(StressError, match="bias"):
        stress.scan(TWO_LEVEL, waves)


@pytest.mark.parametrize("first, second, node", [(0.3, 0.2, "xdut.o1"), (0.2, 0.3, "xdut.o2")])
def test_deviation_after_reference(first, second, node):
    waves = waves_for(TWO_LEVEL, xdut__o1=1.0 + peak(first, 8e-6) + peak(2.0, 1e-6),
                      xdut__o2=2.0 - peak(second, 7e-6))
    value, worst_node, time = stress.deviation(waves, ["v(xdut.o1)", "xdut.o2"], 4e-6)
    assert worst_node == node
    assert value == pytest.approx(0.3)
    assert time == pytest.approx(8e-6 if node == "xdut.o1" else 7e-6)


def test_highest_after_reference():
    waves = waves_for(TWO_LEVEL, xdut__o1=peak(3.0, 2e-6), xdut__o2=peak(0.7, 6e-6))
    value, node, time = stress.highest(waves, ["xdut.o1", "xdut.o2"], 4e-6)
    assert (node, value, time) == ("xdut.o2", pytest.approx(0.7), pytest.approx(6e-6))
    value, node, _ = stress.highest(waves, ["xdut.o1", "xdut.o2"], 1e-6)
    assert (node, value) == ("xdut.o1", pytest.approx(3.0))


def test_reference_outside_run_fails():
    with pytest.raises(StressError, match="outside"):
        stress.deviation(waves_for(TWO_LEVEL), ["xdut.o1"], 20e-6)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def kit_library():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for folder in (kit, kit / "sky130A"):
        library = folder / "libs.tech" / "combined" / "sky130.lib.spice"
        if library.is_file():
            return library
    raise FileNotFoundError(f"no sky130.lib.spice under {kit}")


def project(folder, body=None, header=None):
    """A project tree around the tiny bench, with the variables the command needs."""
    (folder / "spice").mkdir(parents=True)
    (folder / "benches").mkdir()
    shutil.copy(CASES / "stress_tiny_top.spice", folder / "spice")
    (folder / "benches" / "stress_tiny.sp").write_text(
        body or (CASES / "stress_tiny_body.sp").read_text())
    (folder / "header.spice").write_text(
        header if header is not None else
        f".lib {kit_library()} tt\n.temp 27\n.param vstim=7\n")
    return dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder / "run"),
                SIGNOFF_HEADER="header.spice",
                SIGNOFF_NETLIST=str(CASES / "stress_tiny_netlist.spice"))


def run_command(folder, environment, *arguments):
    return subprocess.run([sys.executable, "-m", "yelbridge.stress",
                           "--body", "benches/stress_tiny.sp", *arguments],
                          cwd=folder, env=environment, capture_output=True, text=True)


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def tiny_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    result = run_command(folder, project(folder), "--von", "xdut.dint", "--von", "bot",
                         "--bot", "bot", "--ref-time", "2u")
    return folder, result


def test_command_figures_match_hand_calculation(tiny_run):
    folder, result = tiny_run
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {
        "lv_vmax_v": pytest.approx(1.95, abs=1e-6),
        "hv_vgs_max_v": pytest.approx(4.8, abs=1e-6),
        "hv_vds_max_v": pytest.approx(6.5, abs=1e-6),
        "von_dev_max_v": pytest.approx(0.95, abs=1e-6),
        "bot_max_v": pytest.approx(0.4 - 0.3 / 5, abs=1e-6),
    }


def test_command_notes(tiny_run):
    folder, result = tiny_run
    notes = [line for line in result.stdout.splitlines() if " = " not in line]
    assert any("xdut.xleaf.xm1" in note and "d-s" in note and "2.5 us" in note for note in notes)
    assert any("xdut.xleaf.xm2" in note and "g-s" in note and "3 us" in note for note in notes)
    assert any("standard cell" in note for note in notes)


def test_command_run_deck(tiny_run):
    folder, _ = tiny_run
    deck = (folder / "run" / "stress_run.sp").read_text()
    assert ".subckt tiny_top g hg hv vdd" in deck.lower()
    assert "v(xdut.dint)" in deck and "v(xdut.y)" in deck and "v(bot)" in deck
    assert "xinv." not in deck
    assert (folder / "run" / "stress.raw").is_file()
    assert (folder / "run" / "stress.log").is_file()


def test_command_without_variables_fails(tmp_path):
    environment = project(tmp_path, header="")
    del environment["SIGNOFF_NETLIST"]
    result = run_command(tmp_path, environment, "--ref-time", "0")
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr and len(result.stderr.splitlines()) == 1
    assert " = " not in result.stdout


def test_command_with_unknown_subcircuit_fails(tmp_path):
    body = (CASES / "stress_tiny_body.sp").read_text().replace(
        "xdut g hg hv vdd tiny_top", "xdut g hg hv vdd tiny_nothing")
    result = run_command(tmp_path, project(tmp_path, body=body, header=""), "--ref-time", "0")
    assert result.returncode != 0
    assert "tiny_nothing" in result.stderr
    assert not (tmp_path / "run" / "stress.raw").exists()


def test_command_fails_on_simulator_error(tmp_path):
    result = run_command(tmp_path, project(tmp_path, header="* no models\n"), "--ref-time", "0")
    assert result.returncode != 0
    assert "unknown subckt" in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert " = " not in result.stdout


def test_command_with_foreign_control_block_fails(tmp_path):
    body = (CASES / "stress_tiny_body.sp").read_text().replace(
        ".end\n", ".control\nrun\nwrite other.raw\n.endc\n.end\n")
    result = run_command(tmp_path, project(tmp_path, body=body, header=""), "--ref-time", "0")
    assert result.returncode != 0
    assert "stress.raw" in result.stderr


def ascii_raw(nodes, points=3):
    lines = ["Title: fake", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(nodes) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({node})\tvoltage" for index, node in enumerate(nodes, start=1)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * 1e-6:.6e}")
        lines += [f"\t{0.1 * point:.6e}" for _ in nodes]
    return "\n".join(lines) + "\n"


def fake_simulator(folder, environment, log, nodes):
    """An ngspice stand-in that prints a log and leaves a small raw file."""
    (folder / "bin").mkdir()
    (folder / "fake.raw").write_text(ascii_raw(nodes))
    script = folder / "bin" / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}\nLOG\ncp {folder / 'fake.raw'} stress.raw\n")
    script.chmod(0o755)
    environment["PATH"] = f"{folder / 'bin'}{os.pathsep}{environment['PATH']}"
    return environment


TINY_NODES = ["bot", "g", "hg", "hv", "vdd", "xdut.dint", "xdut.y"]


def test_fake_simulator_runs_clean(tmp_path):
    environment = fake_simulator(tmp_path, project(tmp_path, header=""), "Note: fine", TINY_NODES)
    result = run_command(tmp_path, environment, "--ref-time", "1u")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["lv_vmax_v"] == pytest.approx(0.2)


@pytest.mark.parametrize("log, pattern", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06", "Timestep too small"),
    ("tran simulation(s) aborted", "simulation(s) aborted"),
    ("Error: no such vector xdut.q", "no such vector"),
    ("stress_run.sp: error: bad card", "bad card"),
])
def test_simulator_log_failure_fails(tmp_path, log, pattern):
    environment = fake_simulator(tmp_path, project(tmp_path, header=""), log, TINY_NODES)
    result = run_command(tmp_path, environment, "--ref-time", "1u")
    assert result.returncode != 0
    assert pattern in result.stderr
    assert " = " not in result.stdout


def test_node_missing_from_raw_fails(tmp_path):
    nodes = [node for node in TINY_NODES if node != "xdut.dint"]
    environment = fake_simulator(tmp_path, project(tmp_path, header=""), "Note: fine", nodes)
    result = run_command(tmp_path, environment, "--ref-time", "1u")
    assert result.returncode != 0
    assert "xdut.dint is not in the saved data" in result.stderr
    assert " = " not in result.stdout


def test_watched_node_missing_from_raw_fails(tmp_path):
    environment = fake_simulator(tmp_path, project(tmp_path, header=""), "Note: fine", TINY_NODES)
    result = run_command(tmp_path, environment, "--ref-time", "1u", "--bot", "xdut.nothing")
    assert result.returncode != 0
    assert "xdut.nothing" in result.stderr
    assert " = " not in result.stdout
