"""Tests of the tuning sweep's reading of signoff output."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sweep_tuning  # noqa: E402

OUTPUT = (
    "c4_v1p4_cr385 tt vdd=1.4: power_w=0.00013153, net_power_uw=131.53, controller_ua=11.722\n"
    "Not a sign-off. Schematic of reference; runs in build/signoff/x/spec\n"
)


def test_known_figures():
    figures = sweep_tuning.parse_figures(OUTPUT, "c4_v1p4_cr385")
    assert figures["net_power_uw"] == 131.53
    assert figures["controller_ua"] == 11.722


def test_line_without_supply_override():
    figures = sweep_tuning.parse_figures("c4 tt: net_power_uw=-12.5\n", "c4")
    assert figures["net_power_uw"] == -12.5


def test_other_bench_is_not_read():
    with pytest.raises(ValueError):
        sweep_tuning.parse_figures(OUTPUT, "c4_v1p6_cr385")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        sweep_tuning.parse_figures("c4 tt: net_power_uw=12..5\n", "c4")


def test_item_without_value_fails():
    with pytest.raises(ValueError):
        sweep_tuning.parse_figures("c4 tt: net_power_uw=12.5, controller_ua\n", "c4")


def test_missing_output_fails():
    with pytest.raises(ValueError):
        sweep_tuning.parse_figures("", "c4")


def test_deck_takes_code_and_capacitor(tmp_path):
    deck = sweep_tuning.make_deck(tmp_path, "point", 7, 392)
    assert ".include point_tank.inc" in deck.read_text()
    assert "ctune vc vmid 392p" in (tmp_path / "point_tank.inc").read_text()
    assert ".param code = 7\n" in (tmp_path / "point_pins.inc").read_text()
