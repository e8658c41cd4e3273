"""Tests of the tuning sweep's charge deck."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sweep_tuning  # noqa: E402


def test_deck_takes_code_and_capacitor(tmp_path):
    deck = sweep_tuning.make_deck(tmp_path, "point", 7, 392)
    assert ".include point_tank.inc" in deck.read_text()
    assert "ctune vc vmid 392p" in (tmp_path / "point_tank.inc").read_text()
    assert ".param code = 7\n" in (tmp_path / "point_pins.inc").read_text()
