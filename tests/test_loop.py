"""Gate split and figures of the loop bench"""

import subprocess
import sys
from pathlib import Path

import pytest

from gougetiming import loop
from gougetiming.loop import NetlistError

CASES = Path(__file__).parent / "cases"


def flat(case):
    return loop.flatten(loop.parse_subckts((CASES / case).read_text()), "frontend")


def by_name(elements):
    return {name: (nodes, model) for name, nodes, model, _ in elements}


def test_flatten_names_inner_nets_by_their_path():
    print("flattening a three-level front end")
    elements = by_name(flat("loop_schematic.spice"))
    assert elements["xxcore_xamp_xmn1"] == (["xcore_xamp_d1", "in", "vss", "vss"], "sky130_fd_pr__nfet_01v8_lvt")
    assert elements["xxcore_xamp_xmnc"][0] == ["out", "vbnc", "xcore_xamp_d1", "vss"]
    assert elements["xxcore_xfb_xmlim"] == (["vdda", "out", "in", "in"], "sky130_fd_pr__nfet_01v8_lvt")
    assert elements["cxcore_cw_in"] == (["in", "vss"], "20f")
    assert elements["cw_out"] == (["out", "vss"], "10f")
    assert len(elements) == 7


def test_split_moves_only_the_input_device_of_a_schematic():
    print("splitting Mn1's gate in the hierarchical case")
    elements = flat("loop_schematic.spice")
    moved = loop.split_mn1_gate(elements)
    assert moved == ["xxcore_xamp_xmn1"]
    nets = by_name(elements)
    assert nets["xxcore_xamp_xmn1"][0] == ["xcore_xamp_d1", loop.SPLIT_GATE, "vss", "vss"]
    assert nets["xxcore_xfb_xr0"][0] == ["out", "in", "vss"]
    assert nets["xxcore_xfb_xmlim"][0] == ["vdda", "out", "in", "in"]


def test_split_moves_every_finger_of_an_extracted_core():
    print("splitting Mn1's gate in the flat extracted case, two fingers")
    elements = flat("loop_extracted.spice")
    moved = loop.split_mn1_gate(elements)
    assert sorted(moved) == ["xxcore_x0", "xxcore_x1"]
    nets = by_name(elements)
    assert nets["xxcore_x0"][0][1] == loop.SPLIT_GATE
    assert nets["xxcore_x4"][0] == ["xcore_xtia_xfb_n0", "in", "out", "vss"]
    assert nets["xxcore_x3"][0] == ["vdda", "out", "in", "in"]
    assert nets["cxcore_c0"][0] == ["in", "vss"]


def test_split_takes_fingers_and_the_pull_up_either_way_round():
    print("an extracted core with Mn1's fingers and the pull-up in both diffusion orders")
    elements = flat("loop_extracted_swapped.spice")
    moved = loop.split_mn1_gate(elements)
    assert sorted(moved) == ["xxcore_x0", "xxcore_x1", "xxcore_x4"]
    nets = by_name(elements)
    assert nets["xxcore_x1"][0] == ["vss", loop.SPLIT_GATE, "xcore_xtia_xamp_d1", "vss"]
    assert nets["xxcore_x4"][0] == ["xcore_xtia_xamp_pu", loop.SPLIT_GATE]
    assert nets["xxcore_x6"][0] == ["in", "vdda"]
    assert nets["xxcore_x7"][0] == ["out", "in", "vss"]


def test_split_fails_without_an_input_device():
    print("a core whose input device has its source off VSS")
    with pytest.raises(NetlistError, match="no sky130_fd_pr__nfet_01v8"):
        loop.split_mn1_gate(flat("loop_no_input_device.spice"))


def test_split_fails_on_two_input_devices_with_different_drains():
    with pytest.raises(NetlistError, match="2 drains"):
        loop.split_mn1_gate(flat("loop_two_drains.spice"))


def test_netlist_without_ends_fails():
    text = (CASES / "loop_schematic.spice").read_text().replace(".ends frontend", "")
    with pytest.raises(NetlistError, match="no .ends"):
        loop.parse_subckts(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        loop.core_netlists(tmp_path / "cells.spice")


def test_core_comes_from_the_supplied_netlist_once_it_holds_one(tmp_path):
    print("a supplied netlist that holds an extracted core")
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "loop_extracted.spice").read_text())
    subckts = loop.core_netlists(cells)
    assert [line[0] for line in subckts["core"].lines][:2] == ["x0", "x1"]


def full_log(skip=None, extra=""):
    lines = []
    for rf in loop.RF_CODES:
        for ib in loop.IB_CODES:
            name = f"pm_rf{rf}_ib{ib}_deg"
            if name != skip:
                lines.append(f"{name} = {60 + rf + ib / 10}")
    lines += ["idd_ma = 1.14", "pm_4k4_deg = 63", "ugf_4k4_ghz = 0.145",
              "pm_worst_deg = 60", "pm_worst_code = 0"]
    return "\n".join(lines) + "\n" + extra


def test_figures_are_read_from_the_log():
    figures = loop.figures_from_log(full_log())
    assert figures["pm_rf3_ib2_deg"] == pytest.approx(63.2)
    assert figures["pm_worst_deg"] == 60
    assert figures["idd_ma"] == pytest.approx(1.14)


def test_a_missing_code_fails():
    print("a log that lacks one code")
    with pytest.raises(NetlistError, match="pm_rf2_ib3_deg"):
        loop.figures_from_log(full_log(skip="pm_rf2_ib3_deg"))


def test_an_ngspice_error_fails():
    with pytest.raises(NetlistError, match="ngspice reported"):
        loop.figures_from_log(full_log(extra="Error: no such vector v(xvolt.j)\n"))


def test_command_fails_without_signoff_environment(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gougetiming.loop"],
                            env={"PYTHONPATH": str(Path(__file__).parents[1]), "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
