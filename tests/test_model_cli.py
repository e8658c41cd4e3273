"""Tests of the model's command line."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

ARGUMENTS = {
    "inductance": "1.5e-6", "capacitance": "395e-12", "esr": "6.7", "emf": "0.118",
    "frequency": "6.78e6", "vbat": "1.6", "r-mg": "0.7", "r-mo": "7.9", "c-lx": "5.3e-12",
    "switched-charge": "5.7e-12", "dead-on": "0.62e-9", "dead-off": "0.44e-9",
    "diode-drop": "0.85", "trip-delay": "7.5e-9", "offset": "-1.7e-3", "noise": "40e-6",
    "on-time": "20e-9", "stop-delay": "1.8e-9", "controller-current": "14e-6",
    "idle-current": "5e-9", "input-conductance": "0.19e-3", "input-knee": "-0.033", "cycles": "3",
}


def run(changes=None, drop=None):
    values = dict(ARGUMENTS)
    values.update(changes or {})
    if drop:
        del values[drop]
    command = [sys.executable, "-m", "model", "predict"]
    for name, value in values.items():
        command.append(f"--{name}={value}")
    print("running", " ".join(command[3:4]), "with", changes or drop or "every parameter")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_prints_net_power_and_breakdown():
    result = run()
    assert result.returncode == 0, result.stderr
    lines = {line[:28].strip(): line[28:].split() for line in result.stdout.splitlines()}
    net = float(lines["net battery power"][0])
    assert 50 < net < 200
    assert float(lines["controller"][0]) == pytest.approx(-1.6 * 14, abs=0.01)
    assert "noise estimate" in result.stdout


@pytest.mark.parametrize("name", ["r-mo", "cycles", "noise", "input-knee"])
def test_missing_parameter_fails(name):
    result = run(drop=name)
    assert result.returncode != 0
    assert f"--{name}" in result.stderr


@pytest.mark.parametrize("name", ["r-mg", "switched-charge", "controller-current"])
def test_negative_parameter_fails(name):
    result = run({name: "-1e-3"})
    assert result.returncode != 0
    assert "negative" in result.stderr


def test_negative_offset_is_allowed():
    assert run({"offset": "-2e-3"}).returncode == 0


@pytest.mark.parametrize("value", ["abc", "1.2.3", "nan", ""])
def test_unparsable_value_fails(value):
    result = run({"esr": value})
    assert result.returncode != 0
    assert "--esr" in result.stderr


def test_fractional_cycles_fails():
    result = run({"cycles": "2.5"})
    assert result.returncode != 0
    assert "whole number" in result.stderr


def test_bench_outside_signoff_fails():
    result = subprocess.run([sys.executable, "-m", "model", "bench"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
