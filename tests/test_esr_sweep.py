"""Tests of the ESR sweep's reading of signoff output."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import esr_sweep  # noqa: E402

OUTPUT = (
    "esrsweep tt esr=4.8: net_power_uw=187, lx_max_v=1.713, vc_min_v=-0.89293\n"
    "esrsweep ff_hot esr=6.7: net_power_uw=92.284, lx_max_v=1.8745, vc_min_v=-0.71845\n"
    "Not a sign-off. Schematic of sequencer, halfbridge; runs in build/esr_sweep/run/spec\n"
)


def test_known_figures():
    points = esr_sweep.parse_points(OUTPUT)
    assert points[("tt", 4.8)]["net_power_uw"] == 187
    assert points[("ff_hot", 6.7)]["vc_min_v"] == -0.71845


def test_points_kept_apart():
    points = esr_sweep.parse_points(OUTPUT)
    assert set(points) == {("tt", 4.8), ("ff_hot", 6.7)}
    assert points[("tt", 4.8)]["lx_max_v"] < points[("ff_hot", 6.7)]["lx_max_v"]


def test_other_bench_is_not_read():
    assert esr_sweep.parse_points("charge tt esr=4.8: net_power_uw=187\n") == {}


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        esr_sweep.parse_points("esrsweep tt esr=4.8: net_power_uw=18..7\n")


def test_item_without_value_fails():
    with pytest.raises(ValueError):
        esr_sweep.parse_points("esrsweep tt esr=4.8: net_power_uw\n")
