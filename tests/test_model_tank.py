"""Tests of the receiver model's stepping and power terms."""

import dataclasses
import math

import numpy as np
import pytest

from model import tank
from model.tank import Receiver, predict


def receiver(**changes):
    values = dict(
        inductance=1.5e-6, capacitance=395e-12, esr=6.7, emf=0.118, frequency=6.78e6, vbat=1.6,
        r_mg=0.7, r_mo=7.9, c_lx=5.3e-12, switched_charge=5.7e-12, dead_on=0.62e-9,
        dead_off=0.44e-9, diode_drop=0.85, trip_delay=7.5e-9, offset=0.0, noise=0.0,
        on_time=20e-9, stop_delay=1.8e-9, controller_current=14e-6, idle_current=0.0, cycles=3)
    values.update(changes)
    return Receiver(**values)


@pytest.fixture(scope="module")
def nominal():
    print("nominal receiver")
    return predict(receiver())


def test_expm_of_a_rotation():
    angle = 2.5
    matrix = np.array([[0.0, angle], [-angle, 0.0]])
    expected = np.array([[math.cos(angle), math.sin(angle)], [-math.sin(angle), math.cos(angle)]])
    assert np.allclose(tank.expm(matrix), expected, atol=1e-12)


def test_free_ring_decays_at_r_over_2l():
    print("free ring through MG")
    model = receiver(emf=0.0)
    steps = tank.Tank(model)
    vector = np.zeros(tank.SIZE)
    vector[tank.VC] = 0.5
    vector[tank.COSINE] = 1.0
    vector[tank.ONE] = 1.0
    period = 2 * math.pi * math.sqrt(model.inductance * model.capacitance)
    samples = []
    for _ in range(4000):
        vector = steps.advance(vector, tank.RING, None, period / 400)
        samples.append(vector[tank.CURRENT])
    time = np.arange(1, 4001) * period / 400
    from model import measure
    frequency, decay, quality = measure.ring(time, np.array(samples))
    assert decay == pytest.approx((model.esr + model.r_mg) / (2 * model.inductance), rel=5e-3)
    assert frequency == pytest.approx(1 / period, rel=5e-3)


def test_driven_at_resonance_reaches_emf_over_r():
    print("tank driven at resonance with MG closed")
    model = receiver()
    omega = 1 / math.sqrt(model.inductance * model.capacitance)
    model = receiver(frequency=omega / (2 * math.pi))
    steps = tank.Tank(model)
    vector = np.zeros(tank.SIZE)
    vector[tank.COSINE] = 1.0
    vector[tank.ONE] = 1.0
    period = 1 / model.frequency
    for _ in range(200):
        vector = steps.advance(vector, tank.RING, None, period)
    peak = 0.0
    for _ in range(200):
        vector = steps.advance(vector, tank.RING, None, period / 200)
        peak = max(peak, abs(vector[tank.CURRENT]))
    assert peak == pytest.approx(model.emf / (model.esr + model.r_mg), rel=2e-3)


def test_energy_balance(nominal):
    losses = (nominal.esr_loss + nominal.mg_loss + nominal.mo_loss + nominal.diode_loss
              + nominal.lx_discharge_loss + nominal.input_loss)
    assert nominal.received_power - losses == pytest.approx(nominal.conduction_power, rel=0.03)


def test_drain_period_is_four_drive_cycles(nominal):
    assert nominal.drain_period == pytest.approx(4 / 6.78e6, rel=1e-3)
    assert 50 < nominal.net_power * 1e6 < 200


def test_fixed_costs_subtract_exactly(nominal):
    print("switched charge and controller current doubled")
    doubled = predict(receiver(switched_charge=11.4e-12, controller_current=28e-6))
    rate = 1 / nominal.drain_period
    expected = nominal.net_power - 1.6 * 5.7e-12 * rate - 1.6 * 14e-6
    assert doubled.net_power == pytest.approx(expected, rel=1e-6)


def test_offset_moves_the_trip_earlier():
    print("1 ns of trip delay against the same time in offset")
    delayed = predict(receiver(trip_delay=8.5e-9))
    slope = delayed.trip_slope
    early = predict(receiver(trip_delay=9.5e-9, offset=slope * 1e-9))
    assert early.net_power == pytest.approx(delayed.net_power, rel=2e-3)
    late = predict(receiver(trip_delay=9.5e-9, offset=-slope * 1e-9))
    assert abs(late.net_power - delayed.net_power) > 5 * abs(early.net_power - delayed.net_power)


def test_drain_ends_at_zero_current(nominal):
    assert nominal.drains_ended_by_code == 0
    assert nominal.drain_time < 15e-9


def test_short_code_ends_every_drain():
    print("on-time shorter than the zero-current stop")
    short = predict(receiver(on_time=4e-9))
    assert short.drains_ended_by_code == short.drains


def test_noise_becomes_jitter():
    print("noise of 1 mV rms")
    noisy = predict(receiver(noise=1e-3), points=3)
    assert noisy.jitter == pytest.approx(1e-3 / noisy.trip_slope, rel=1e-9)


def test_negative_value_fails():
    with pytest.raises(ValueError):
        predict(receiver(r_mo=-1.0))
    with pytest.raises(ValueError):
        predict(receiver(cycles=1.5))


def test_result_fields_are_numbers(nominal):
    for name, value in dataclasses.asdict(nominal).items():
        assert math.isfinite(value), name


def test_input_clamp_loads_the_tank(nominal):
    print("input clamp of 0.2 mS from -30 mV")
    clamped = predict(receiver(input_conductance=0.2e-3, input_knee=-0.03))
    assert clamped.input_loss > 5e-6
    assert nominal.input_loss == 0
    assert clamped.net_power < nominal.net_power - 0.3 * clamped.input_loss


def test_clamp_knee_above_the_swing_costs_more():
    print("clamp knees at -30 mV and -300 mV")
    shallow = predict(receiver(input_conductance=0.2e-3, input_knee=-0.03))
    deep = predict(receiver(input_conductance=0.2e-3, input_knee=-0.3))
    assert deep.input_loss < 0.5 * shallow.input_loss
    assert deep.net_power > shallow.net_power
