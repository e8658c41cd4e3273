"""Tests of the reading of each signoff sim run's own log."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import runlogs  # noqa: E402

# a deck's log as ngspice writes it, with its own lines around the figures
RUN_LOG = """Circuit: * run at tt, 1.6 V, 27 C
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
battery_a           =  -6.9510e-05 from=  1.000000e-06 to=  4.000000e-06
net_power_uw = 111.217
lx_min_v = -0.0100304
"""


def write(folder, log, text):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_folder_of_a_run_names_corner_and_settings_in_order(tmp_path):
    folder = runlogs.run_folder(tmp_path, "chargesweep", "ss_cold", [("code", 4), ("vdd", 1.4)])
    assert folder == tmp_path / "spec" / "chargesweep" / "ss_cold_code_4.0_vdd_1.4"
    other = runlogs.run_folder(tmp_path, "chargesweep", "ss_cold", [("vdd", 1.4), ("code", 4)])
    assert other != folder
    assert runlogs.run_folder(tmp_path, "model", "tt") == tmp_path / "spec" / "model" / "tt"


def test_known_figures_of_a_deck(tmp_path):
    figures = runlogs.read(write(tmp_path / "run", "run.log", RUN_LOG))
    assert figures["net_power_uw"] == 111.217
    assert figures["lx_min_v"] == -0.0100304
    assert "battery_a" not in figures and "TEMP" not in figures


def test_known_figures_of_a_command_bench(tmp_path):
    figures = runlogs.read(write(tmp_path / "run", "command.log", "model_power_uw = 93.6\n"))
    assert figures == {"model_power_uw": 93.6}


def test_missing_log_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(FileNotFoundError):
        runlogs.read(tmp_path / "run")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runlogs.read(tmp_path / "absent")


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(ValueError):
        runlogs.read(write(tmp_path / "run", "run.log", "net_power_uw = 11..2\n"))
