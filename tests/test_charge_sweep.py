"""Tests of the charge sweep's reading of signoff output."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import charge_sweep  # noqa: E402

OUTPUT = (
    "chargesweep tt esr=4.8: net_power_uw=187, lx_max_v=1.713, vc_min_v=-0.89293\n"
    "chargesweep ff_hot esr=6.7: net_power_uw=92.284, lx_max_v=1.8745, vc_min_v=-0.71845\n"
    "chargesweep tt code=6 vdd=1.4: net_power_uw=80.5\n"
    "chargesweep tt code=10 vdd=1.4: net_power_uw=101.5\n"
    "Not a sign-off. Schematic of sequencer, halfbridge; runs in build/charge_sweep/run/spec\n"
)


def test_known_figures():
    points = charge_sweep.parse_points(OUTPUT)
    assert points[("tt", ("esr", 4.8))]["net_power_uw"] == 187
    assert points[("ff_hot", ("esr", 6.7))]["vc_min_v"] == -0.71845


def test_points_kept_apart():
    points = charge_sweep.parse_points(OUTPUT)
    assert len(points) == 4
    assert points[("tt", ("esr", 4.8))]["lx_max_v"] < points[("ff_hot", ("esr", 6.7))]["lx_max_v"]
    assert points[("tt", ("code", 6.0), ("vdd", 1.4))]["net_power_uw"] == 80.5
    assert points[("tt", ("code", 10.0), ("vdd", 1.4))]["net_power_uw"] == 101.5


def test_other_bench_is_not_read():
    assert charge_sweep.parse_points("charge tt esr=4.8: net_power_uw=187\n") == {}


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        charge_sweep.parse_points("chargesweep tt esr=4.8: net_power_uw=18..7\n")


def test_item_without_value_fails():
    with pytest.raises(ValueError):
        charge_sweep.parse_points("chargesweep tt esr=4.8: net_power_uw\n")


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


def test_other_bench_read_by_name():
    text = "oneshot tt vdd=1.4: rise=5.2e-07..2.7e-06, ton_code0_ns=7.2, ton_code1_ns=9.4\n"
    points = charge_sweep.parse_points(text, "oneshot", lambda name: name.startswith("ton_code"))
    assert points == {("tt", ("vdd", 1.4)): {"ton_code0_ns": 7.2, "ton_code1_ns": 9.4}}


def test_unwanted_range_still_fails_when_read():
    with pytest.raises(ValueError):
        charge_sweep.parse_points("oneshot tt: rise=5.2e-07..2.7e-06\n", "oneshot")
