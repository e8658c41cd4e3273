"""Tests of the model bench's reading of decks and block runs."""

import math
import pathlib

import numpy as np
import pytest

from model import bench


def test_spice_numbers():
    assert bench.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert bench.spice_number("395p") == pytest.approx(395e-12)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("10k") == pytest.approx(1e4)
    assert bench.spice_number("300fF") == pytest.approx(300e-15)
    with pytest.raises(bench.BenchError):
        bench.spice_number("1.5.u")


def test_tank_and_wire_loads_from_the_project():
    print("tank.inc and the top level")
    tank = bench.tank_values()
    assert tank["inductance"] == pytest.approx(1.5e-6)
    assert tank["emf"] == pytest.approx(0.118)
    assert tank["frequency"] == pytest.approx(6.78e6)
    assert bench.wire_loads()["lx"] == pytest.approx(300e-15)


def test_charge_deck_points_at_the_corner(tmp_path):
    corner = bench.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.6)
    text = bench.charge_text(corner)
    assert "../cells/straycoilcharger.spice" not in text
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {bench.TOP}" in text
    assert "echo \"net_power_uw = $&net_power\"" in text


def test_charge_deck_without_its_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "charge.sp"
    deck.write_text("title\n.include tank.inc\n.include pins.inc\n.end\n")
    monkeypatch.setattr(bench, "CHARGE_DECK", deck)
    corner = bench.Corner(tmp_path, tmp_path / "h", tmp_path / "n", "tt", 1.6)
    with pytest.raises(bench.BenchError):
        bench.charge_text(corner)


def clamp_wave(conductance, knee, amplitude=0.8, frequency=6.78e6):
    time = np.linspace(0, 2e-6, 200001)
    source = amplitude * np.sin(2 * math.pi * frequency * time)
    # the pin current below the knee, solved with the 50 ohm source resistance
    vc = np.where(source < knee, (source + 50 * conductance * knee) / (1 + 50 * conductance), source)
    return {"time": time, "v(source)": source, "v(vc)": vc}


def test_input_clamp_read_back():
    print("clamp of 0.2 mS from -40 mV behind 50 ohm")
    found = bench.input_figures(clamp_wave(0.2e-3, -0.04), 0.0, 0.0)
    assert found["input_conductance"] == pytest.approx(0.2e-3, rel=1e-3)
    assert found["input_knee"] == pytest.approx(-0.04, abs=1e-4)
    assert found["input_power"] > 0


def test_input_clamp_knees_kept_apart():
    shallow = bench.input_figures(clamp_wave(0.2e-3, -0.03), 0.0, 0.0)
    deep = bench.input_figures(clamp_wave(0.2e-3, -0.1), 0.0, 0.0)
    assert shallow["input_knee"] > deep["input_knee"]
    assert shallow["input_power"] > deep["input_power"]


def test_no_clamp_current_fails():
    wave = clamp_wave(0.2e-3, -0.04)
    wave["v(vc)"] = wave["v(source)"] + (wave["v(source)"] - wave["v(vc)"])
    with pytest.raises(bench.BenchError):
        bench.input_figures(wave, 0.0, 0.0)


def test_small_ring_fails():
    with pytest.raises(bench.BenchError):
        bench.input_figures(clamp_wave(0.2e-3, -0.04, amplitude=0.1), 0.0, 0.0)


def test_trip_point_and_on_time_read_back():
    print("ramp through zero, trip at -2 mV, 27 ns pulse")
    time = np.linspace(0, 3e-6, 30001)
    vc = np.where(time < 1e-6, 0.3, 0.04 - 30e3 * (time - 1e-6) * 1.0)
    trip = 1e-6 + 0.042 / 30e3
    cmp = np.where(time > trip, 1.6, 0.0)
    on = np.where((time > trip + 5e-9) & (time < trip + 32e-9), 1.6, 0.0)
    wave = {"time": time, "v(vc)": vc, "v(cmp)": cmp, "v(on)": on, "i(vmeter)": -np.full_like(time, 1e-6)}
    found = bench.offset_figures(wave, 1.6)
    assert found["offset"] == pytest.approx(-0.002, abs=0.2e-3)
    assert found["on_time"] == pytest.approx(27e-9, abs=0.3e-9)
    assert found["bias"] == pytest.approx(1e-6)


def test_no_pulse_fails():
    time = np.linspace(0, 3e-6, 3001)
    wave = {"time": time, "v(vc)": -time, "v(cmp)": np.where(time > 2e-6, 1.6, 0.0),
            "v(on)": np.zeros_like(time), "i(vmeter)": np.zeros_like(time)}
    with pytest.raises(bench.measure.WaveformError):
        bench.offset_figures(wave, 1.6)


def test_on_edge_in_the_trip_step_is_read():
    print("ON and CMP rising within the same 1 ns step")
    time = np.arange(0, 3e-6, 1e-9)
    vc = np.where(time < 1e-6, 0.3, 0.04 - 30e3 * (time - 1e-6))
    trip = 2.4425e-6
    cmp = np.interp(time, [0, trip - 0.5e-9, trip + 0.5e-9, 3e-6], [0, 0, 1.6, 1.6])
    on = np.interp(time, [0, trip - 0.6e-9, trip + 0.4e-9, trip + 20e-9, trip + 21e-9, 3e-6],
                   [0, 0, 1.6, 1.6, 0, 0])
    wave = {"time": time, "v(vc)": vc, "v(cmp)": cmp, "v(on)": on, "i(vmeter)": np.zeros_like(time)}
    assert bench.offset_figures(wave, 1.6)["on_time"] == pytest.approx(20e-9, abs=1e-9)
