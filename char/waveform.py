# Waveform measurements

import numpy as np

TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    pass


# Read a file that ngspice's wrdata wrote, one time column before each vector
def read_waveforms(path, names):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"not {2 * len(names)} columns for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# Find the first time after start at which a waveform crosses a level in the given direction
def crossing(time, values, level, rising, start=0.0):
    sign = 1.0 if rising else -1.0
    above = sign * (values - level) >= 0
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if above[index] and not above[index - 1]:
            before, after = values[index - 1], values[index]
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:.4g} after {start:.4g} s")


# Measure one edge: delay from input to output at half swing, and the output's 20 to 80 % transition
def edge(time, source, output, vdd, input_rising, output_rising, start=0.0):
    launch = crossing(time, source, 0.5 * vdd, input_rising, start)
    arrive = crossing(time, output, 0.5 * vdd, output_rising, start)
    low = crossing(time, output, (0.2 if output_rising else 0.8) * vdd, output_rising, start)
    high = crossing(time, output, (0.8 if output_rising else 0.2) * vdd, output_rising, start)
    return arrive - launch, high - low


# Integrate a current over a window by the trapezoid rule, with the window's ends interpolated
def charge(time, current, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window from {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window from {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(TRAPEZOID(values, points))
