"""Tests of the model's waveform measurements."""

import math

import numpy as np
import pytest

from model import measure

FREQUENCY = 6.5e6
QUALITY = 8.0


def damped_sine(quality=QUALITY, frequency=FREQUENCY, cycles=12, step=0.05e-9, phase=0.3):
    omega = 2 * math.pi * frequency
    decay = omega / (2 * quality)
    damped = math.sqrt(omega ** 2 - decay ** 2)
    time = np.arange(0, cycles / frequency, step)
    return time, 0.01 * np.exp(-decay * time) * np.sin(damped * time + phase), damped


def write(path, text):
    path.write_text(text)
    return path


def test_ring_known_q_and_frequency():
    print("ring of Q 8 at 6.5 MHz")
    time, values, damped = damped_sine()
    frequency, decay, quality = measure.ring(time, values)
    assert frequency == pytest.approx(damped / (2 * math.pi), rel=1e-3)
    assert quality == pytest.approx(QUALITY, rel=5e-3)
    assert decay == pytest.approx(2 * math.pi * FREQUENCY / (2 * QUALITY), rel=5e-3)


def test_ring_tells_q_apart():
    print("rings of Q 4 and 16")
    low = measure.ring(*damped_sine(quality=4.0)[:2])[2]
    high = measure.ring(*damped_sine(quality=16.0)[:2])[2]
    assert low == pytest.approx(4.0, rel=1e-2)
    assert high == pytest.approx(16.0, rel=1e-2)


def test_ring_sign_does_not_matter():
    time, values, _ = damped_sine()
    assert measure.ring(time, -values)[2] == pytest.approx(measure.ring(time, values)[2], rel=1e-6)


def test_growing_ring_fails():
    time, values, _ = damped_sine()
    with pytest.raises(measure.WaveformError):
        measure.ring(time, values[::-1].copy())


def test_short_ring_fails():
    time, values, _ = damped_sine(cycles=1)
    with pytest.raises(measure.WaveformError):
        measure.ring(time, values)


def test_crossings_interpolate_and_keep_direction():
    print("crossings of a sine of known phase")
    frequency = 1e6
    time = np.linspace(0, 2e-6, 2001)
    values = np.sin(2 * math.pi * frequency * time + 0.1)
    falling = measure.crossings(time, values, 0.0, "falling")
    rising = measure.crossings(time, values, 0.0, "rising")
    expected_falling = (math.pi - 0.1) / (2 * math.pi * frequency)
    expected_rising = (2 * math.pi - 0.1) / (2 * math.pi * frequency)
    assert falling[0] == pytest.approx(expected_falling, abs=1e-12)
    assert rising[0] == pytest.approx(expected_rising, abs=1e-12)
    assert len(falling) == len(rising) == 2


def test_crossings_at_a_level():
    time = np.linspace(0, 1, 11)
    values = time * 2
    assert measure.crossings(time, values, 0.5, "rising")[0] == pytest.approx(0.25)
    assert len(measure.crossings(time, values, 0.5, "falling")) == 0


def test_crossings_wrong_direction_fails():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 0.0, "up")


def test_interval_between_edges_in_order():
    print("dead time between a falling and a rising edge")
    time = np.linspace(0, 10e-9, 10001)
    first = np.where(time < 2e-9, 1.0, 0.0)
    second = np.where(time < 2.7e-9, 0.0, 1.0)
    duration, begin, end = measure.interval(time, first, 0.5, "falling", second, 0.5, "rising")
    assert duration == pytest.approx(0.7e-9, abs=2e-12)
    assert begin < end

    # the second edge must follow the first, so the swapped pair reads the later edge
    with pytest.raises(measure.WaveformError):
        measure.interval(time, second, 0.5, "rising", first, 0.5, "falling")


def test_average_over_a_whole_cycle():
    print("average of a sine over whole cycles")
    time = np.linspace(0, 3e-6, 30001)
    values = 0.5 + np.sin(2 * math.pi * 1e6 * time)
    assert measure.average(time, values, 0.25e-6, 2.25e-6) == pytest.approx(0.5, abs=1e-6)
    assert measure.integral(time, values, 0.25e-6, 2.25e-6) == pytest.approx(1e-6, rel=1e-5)


def test_average_outside_the_waveform_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.WaveformError):
        measure.average(time, time, 0.5, 1.5)


def test_read_wrdata(tmp_path):
    print("a wrdata file with names")
    path = write(tmp_path / "wave.txt", " time v(lx) i(lcoil)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n 2e-9 0.3 -3e-3\n")
    columns = measure.read_wrdata(path, ["time", "V(LX)", "i(lcoil)"])
    assert list(columns["v(lx)"]) == [0.1, 0.2, 0.3]
    assert columns["i(lcoil)"][2] == -3e-3


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_empty_file_fails(tmp_path):
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(write(tmp_path / "wave.txt", ""))


def test_header_only_fails(tmp_path):
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(write(tmp_path / "wave.txt", " time v(lx)\n"))


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(lx)\n 0 0.1\n 1e-9 0.2.1\n 2e-9 0.3\n")
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(lx)\n 0 0.1\n 1e-9\n 2e-9 0.3\n")
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(path)


def test_nan_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(lx)\n 0 0.1\n 1e-9 nan\n 2e-9 0.3\n")
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(lx)\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(path, ["time", "v(vc)"])


def test_time_backwards_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(lx)\n 0 0.1\n 2e-9 0.2\n 1e-9 0.3\n")
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(path)


def test_figures_read_and_garbled():
    found = measure.figures("Note: run\nnet_power_uw = 111.7\nsome = text here? no\n")
    assert found["net_power_uw"] == 111.7
    with pytest.raises(measure.WaveformError):
        measure.figures("net_power_uw = 11..7\n")
