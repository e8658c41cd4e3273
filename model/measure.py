# Waveform measurements

import math
import pathlib
import re

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not a finite number")
        rows.append(values)
    table = np.array(rows)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    for name in names or ():
        if name.lower() not in columns:
            raise WaveformError(f"{path}: no column {name}")
    return columns


def crossings(time, values, level=0.0, direction="falling"):
    """Times at which values cross level, linearly interpolated."""
    above = values > level
    if direction == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif direction == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        raise ValueError(f"direction must be rising or falling, not {direction}")
    before = values[index] - level
    after = values[index + 1] - level
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start):
    later = [value for value in times if value > start]
    if not later:
        raise WaveformError(f"no crossing after {start:.4g} s")
    return later[0]


def interval(time, first, first_level, first_direction, second, second_level,
             second_direction, start=0.0):
    """Time from the first crossing of one waveform after start to the next of another."""
    begin = first_after(crossings(time, first, first_level, first_direction), start)
    end = first_after(crossings(time, second, second_level, second_direction), begin)
    return end - begin, begin, end


def average(time, values, start, end):
    """Mean over start to end, trapezoidal, with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {end:.4g} s outside the waveform")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (end - start))


def integral(time, values, start, end):
    return average(time, values, start, end) * (end - start)


def ring(time, values, start=0.0):
    """Frequency, decay rate and Q of a damped ring from its peaks and crossings.

    The peaks of each half-cycle are refined by a parabola through three samples, and the
    decay rate is the slope of their logarithm. Q is taken as the undamped angular
    frequency over twice the decay rate, as for a series RLC.
    """
    keep = time >= start
    time, values = time[keep], values[keep]
    rising = crossings(time, values, 0.0, "rising")
    if len(rising) < 3:
        raise WaveformError("fewer than three cycles in the ring")
    frequency = (len(rising) - 1) / (rising[-1] - rising[0])

    peak_times = []
    peak_values = []
    edges = np.concatenate((rising, crossings(time, values, 0.0, "falling")))
    edges.sort()
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((time >= begin) & (time <= end))[0]
        if len(inside) < 3:
            continue
        index = inside[np.argmax(np.abs(values[inside]))]
        if index == 0 or index == len(values) - 1:
            continue
        left, middle, right = np.abs(values[index - 1:index + 2])
        curvature = left - 2 * middle + right
        shift = 0.5 * (left - right) / curvature if curvature != 0 else 0.0
        step = time[index + 1] - time[index]
        peak_times.append(time[index] + shift * step)
        peak_values.append(middle - 0.25 * (left - right) * shift)
    if len(peak_values) < 3:
        raise WaveformError("fewer than three peaks in the ring")
    slope, _ = np.polyfit(peak_times, np.log(peak_values), 1)
    decay = -slope
    if decay <= 0:
        raise WaveformError("the ring does not decay")
    omega_damped = 2 * math.pi * frequency
    omega = math.sqrt(omega_damped ** 2 + decay ** 2)
    return frequency, decay, omega / (2 * decay)


def figures(text):
    """Figures printed as 'name = number' lines; a lone word after '=' must be a number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise WaveformError(f"figure {name} is not a number: '{value}'") from None
    return found
