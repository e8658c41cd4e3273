"""Tests of the charge sweep's arguments and its reading of each run's log."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import charge_sweep  # noqa: E402
import runlogs  # noqa: E402


def write_point(out, corner, settings, text):
    folder = runlogs.run_folder(out, charge_sweep.BENCH, corner, settings)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


FULL = "".join(f"{figure} = {index + 0.5}\n" for index, figure in enumerate(charge_sweep.FIGURES))


def test_point_read_from_its_own_run(tmp_path):
    write_point(tmp_path, "tt", [("esr", 4.8)], FULL.replace("net_power_uw = 0.5", "net_power_uw = 187"))
    write_point(tmp_path, "ff_hot", [("esr", 6.7)], FULL.replace("net_power_uw = 0.5", "net_power_uw = 92.3"))
    figures, status = charge_sweep.read_point(tmp_path, "tt", [("esr", 4.8)])
    assert status == "ran" and figures["net_power_uw"] == 187
    figures, status = charge_sweep.read_point(tmp_path, "ff_hot", [("esr", 6.7)])
    assert status == "ran" and figures["net_power_uw"] == 92.3


def test_point_without_a_run_fails(tmp_path):
    write_point(tmp_path, "tt", [("code", 4), ("vdd", 1.4)], FULL)
    _, status = charge_sweep.read_point(tmp_path, "tt", [("code", 4), ("vdd", 1.6)])
    assert status.startswith("failed: no run.log")


def test_point_missing_a_figure_fails(tmp_path):
    write_point(tmp_path, "tt", [("esr", 4.8)], FULL.replace("lx_max_v", "lx_peak_v"))
    _, status = charge_sweep.read_point(tmp_path, "tt", [("esr", 4.8)])
    assert status == "failed: no lx_max_v"


def test_point_with_a_garbled_figure_fails(tmp_path):
    write_point(tmp_path, "tt", [("esr", 4.8)], FULL.replace("= 0.5", "= 0..5"))
    _, status = charge_sweep.read_point(tmp_path, "tt", [("esr", 4.8)])
    assert status.startswith("failed: figure net_power_uw is not a number")


def test_sweeps_read_in_order():
    sweeps = charge_sweep.parse_sweeps(["code=6,10", "vdd=1.4,1.8"])
    assert list(sweeps) == ["code", "vdd"]
    assert sweeps["vdd"] == [1.4, 1.8]


@pytest.mark.parametrize("text", ["code", "code=", "code=6,x", "Code=6", "code=6;vdd=1.4"])
def test_garbled_sweep_fails(text):
    with pytest.raises(ValueError):
        charge_sweep.parse_sweeps([text])


def test_repeated_sweep_fails():
    with pytest.raises(ValueError):
        charge_sweep.parse_sweeps(["code=6", "code=10"])
