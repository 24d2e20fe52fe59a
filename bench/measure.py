# Chain bench measurements

import math

import numpy


class BenchError(Exception):
    pass


# Read a wrdata table written with wr_singlescale and wr_vecnames
def read_table(path, names):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error

    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} rows")

    try:
        data = numpy.array([[float(cell) for cell in row] for row in rows])
    except ValueError as error:
        raise BenchError(f"{path} has a value that is not a number: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path} has rows of unequal length")
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path} holds nan or inf")

    table = {name: data[:, header.index(name)] for name in names}
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise BenchError(f"{path} has time running backwards")
    table["time"] = time
    return table


# Interpolate a waveform at one time inside its span
def value_at(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise BenchError(f"sample at {at:.4g} s lies outside {time[0]:.4g} to {time[-1]:.4g} s")
    return float(numpy.interp(at, time, wave))


# Judge one rail pair against the bit it should carry
def pair_wrong(high, low, threshold):
    return not (high > threshold and low < threshold)


# Count wrong pairs and keep each stage's worst levels
def judge(samples, threshold):
    errors = 0
    levels = {}
    for sample in samples:
        stage = sample["stage"]
        high = sample["high"]
        low = sample["low"]
        if pair_wrong(high, low, threshold):
            errors += 1
        worst = levels.setdefault(stage, {"highest_low": -math.inf, "lowest_high": math.inf, "judged": 0})
        worst["highest_low"] = max(worst["highest_low"], low)
        worst["lowest_high"] = min(worst["lowest_high"], high)
        worst["judged"] += 1
    return errors, levels


# Judge held rails at every sample of one standby window and at its edges
def held_window(time, lows, highs, start, stop, threshold):
    if not start < stop:
        raise BenchError(f"standby window {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"standby window {start:.4g} to {stop:.4g} s lies outside the run")
    if not lows and not highs:
        raise BenchError("a standby window holds no rail")
    if any(len(wave) != len(time) for wave in lows + highs):
        raise BenchError("a held rail and the time axis differ in length")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    low = [numpy.interp(grid, time, wave) for wave in lows]
    high = [numpy.interp(grid, time, wave) for wave in highs]
    if not all(numpy.all(numpy.isfinite(wave)) for wave in low + high):
        raise BenchError(f"a held rail holds nan or inf between {start:.4g} and {stop:.4g} s")

    # Keep the worst margin of any rail at each sample
    margin = numpy.min([threshold - wave for wave in low] + [wave - threshold for wave in high], axis=0)

    # Add up the time on the wrong side, crossings interpolated between samples
    wrong = 0.0
    for before, after, step in zip(margin[:-1], margin[1:], numpy.diff(grid)):
        if before <= 0 and after <= 0:
            wrong += step
        elif before <= 0 or after <= 0:
            wrong += step * -min(before, after) / abs(after - before)
    return {
        "highest_low": float(max(wave.max() for wave in low)) if low else None,
        "lowest_high": float(min(wave.min() for wave in high)) if high else None,
        "lost": bool(numpy.any(margin <= 0)),
        "wrong_s": float(wrong),
    }


# Count lost windows and keep each stage's worst held levels
def judge_held(windows):
    lost = 0
    levels = {}
    for window in windows:
        lost += window["lost"]
        worst = levels.setdefault(window["stage"], {"highest_low": None, "lowest_high": None, "windows": 0,
                                                    "lost": 0, "longest_wrong_s": 0.0})
        for key, pick in (("highest_low", max), ("lowest_high", min)):
            if window[key] is not None:
                worst[key] = window[key] if worst[key] is None else pick(worst[key], window[key])
        worst["windows"] += 1
        worst["lost"] += window["lost"]
        worst["longest_wrong_s"] = max(worst["longest_wrong_s"], window["wrong_s"])
    return lost, levels


# Integrate the energy that a source delivers between two times, as -v*i
def energy(time, volts, amps, start, stop):
    if not start < stop:
        raise BenchError(f"energy window {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"energy window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    power = -numpy.interp(grid, time, volts) * numpy.interp(grid, time, amps)
    delivered = float(numpy.sum((power[1:] + power[:-1]) * numpy.diff(grid)) / 2)
    if not math.isfinite(delivered):
        raise BenchError(f"energy between {start:.4g} and {stop:.4g} s is not a number")
    return delivered
