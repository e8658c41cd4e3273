"""Tests of the gate-level netlist converter."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist2spice"
sys.path.insert(0, str(ROOT / "scripts"))

import netlist2spice  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_known_answer():
    text = netlist2spice.convert(read("toggle.v"), read("cells.spice"))
    assert text == read("toggle.spice")


def test_port_order_comes_from_the_library():
    text = netlist2spice.convert(read("toggle.v"), read("cells.spice"))
    flop = next(line for line in text.splitlines() if line.startswith("X_2_"))
    # CLK_N D RESET_B VGND VNB VPB VPWR Q, whatever order the Verilog names them in
    assert flop.split()[1:9] == ["clk", "_0_", "VCTL", "VSS", "VSS", "VCTL", "VCTL", "q"]


def test_bus_bits_from_zero_upward():
    header = netlist2spice.convert(read("toggle.v"), read("cells.spice")).splitlines()[1]
    assert header.split().index("sel_0") < header.split().index("sel_1")


def test_garbled_netlist_fails():
    garbled = read("toggle.v").replace(".B(sel[1]),", ".B(sel[1] +),")
    with pytest.raises(netlist2spice.NetlistError):
        netlist2spice.convert(garbled, read("cells.spice"))


def test_truncated_netlist_fails():
    truncated = read("toggle.v").split("assign")[0]
    with pytest.raises(netlist2spice.NetlistError):
        netlist2spice.convert(truncated, read("cells.spice"))


def test_unknown_cell_fails():
    renamed = read("toggle.v").replace("lib__nand2_1", "lib__nand2_4")
    with pytest.raises(netlist2spice.NetlistError, match="not in the library"):
        netlist2spice.convert(renamed, read("cells.spice"))


def test_unconnected_input_fails():
    cut = read("toggle.v").replace(".D(_0_),", "")
    with pytest.raises(netlist2spice.NetlistError, match="pin D"):
        netlist2spice.convert(cut, read("cells.spice"))


def test_empty_library_fails():
    with pytest.raises(netlist2spice.NetlistError):
        netlist2spice.convert(read("toggle.v"), "* nothing here\n")


def test_missing_input_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "netlist2spice.py"),
         str(tmp_path / "absent.v"), str(CASES / "cells.spice"), str(tmp_path / "out.spice")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
