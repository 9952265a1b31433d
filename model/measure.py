"""Waveform and log measurements for the model bench"""

import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames; return {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if header[0] not in ("time", "frequency", "v-sweep", "i-sweep") and not header[0].endswith("-sweep"):
        raise MeasureError(f"{path}: first line is not a header of vector names")

    # name each column as written, with v(...) unwrapped
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in header]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header of {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the sweep does not increase")
    waves = {"x": data[:, 0]}
    waves.update({name: data[:, index] for index, name in enumerate(names) if index > 0})
    return waves


def cpu_seconds(log):
    """CPU time that rusage reported in an ngspice log."""
    found = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", Path(log).read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log}: no analysis time")
    return sum(float(value) for value in found)


def crossing(time, values, level, rising, after=None, before=None):
    """First time after `after` where values cross level in the given direction, linearly interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times < before]
    return float(times[0]) if len(times) else None


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, values))


def slope(time, values, start, stop):
    """Slope of a straight line fitted to values between start and stop."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than 3 points between {start:.4g} and {stop:.4g} s")
    return float(np.polyfit(time[window], values[window], 1)[0])


def peak(time, values, start, stop):
    """Largest value between start and stop, the value at stop included."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError(f"no point between {start:.4g} and {stop:.4g} s")
    return max(float(np.max(values[window])), value_at(time, values, stop))


def integrate_noise(frequency, density):
    """Rms voltage of a noise density in V/sqrt(Hz), integrated over the frequencies given."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise spectrum must rise in frequency and hold finite, non-negative densities")

    # trapezoids on log-spaced points, the power taken as a power law between them
    power = density**2
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p0 > 0 and p1 > 0 and not np.isclose(p0, p1, rtol=1e-9, atol=0.0):
            exponent = np.log(p1 / p0) / np.log(f1 / f0)
            if np.isclose(exponent, -1.0):
                total += p0 * f0 * np.log(f1 / f0)
            else:
                total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
        else:
            total += 0.5 * (p0 + p1) * (f1 - f0)
    return float(np.sqrt(total))
