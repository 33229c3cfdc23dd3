import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run(main, name):
    """Run a post script's main; a measure that cannot be made exits non-zero, so the run fails."""
    try:
        status = main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)


# WAVEFORM FILES

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with time")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} header columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(header)}


# EDGES

def crossing(time, value, level, rising=True, after=0.0):
    """First time after `after` where value crosses level in the given direction."""
    above = value > level
    start = int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        return None
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


# TONE AMPLITUDE

def tone_window(time, value, frequency, start, periods, points_per_period=64):
    """Samples of a waveform on an even grid over whole periods of a tone from `start`, and the grid."""
    if periods < 1:
        raise MeasureError("a window needs at least one period")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    count = int(periods * points_per_period)
    grid = start + np.arange(count) / (points_per_period * frequency)
    return grid, np.interp(grid, time, value)


def tone_amplitude(time, value, frequency, start, periods, points_per_period=64):
    """Amplitude of one tone over whole periods from `start`, with a straight-line trend removed."""
    grid, samples = tone_window(time, value, frequency, start, periods, points_per_period)
    trend = np.polyfit(grid - start, samples, 1)
    samples = samples - np.polyval(trend, grid - start)
    phase = 2 * math.pi * frequency * (grid - start)
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return float(math.hypot(in_phase, quadrature))


def mean_level(time, value, frequency, start, periods, points_per_period=64):
    """Mean of a waveform over whole periods of a tone from `start`, so the tone itself averages out."""
    _, samples = tone_window(time, value, frequency, start, periods, points_per_period)
    return float(np.mean(samples))


def gain_db(waves, frequency, start, periods, min_source=0.0):
    """Gain over the window; a window whose pin tone is under min_source has no tone to measure."""
    differential = waves["v(out_p)"] - waves["v(out_n)"]
    output = tone_amplitude(waves["time"], differential, frequency, start, periods)
    source = tone_amplitude(waves["time"], waves["v(rf_in)"], frequency, start, periods)
    if source <= min_source or output <= 0:
        raise MeasureError("no tone in the window")
    return 20 * math.log10(output / source)


# WORST CASES

def worst(values, pick):
    """Largest or smallest of named values, with the name that gave it."""
    if pick not in ("max", "min"):
        raise MeasureError(f"unknown worst-case pick {pick!r}")
    if not values:
        raise MeasureError("no values to pick a worst from")
    chooser = max if pick == "max" else min
    name = chooser(values, key=values.get)
    return name, values[name]


# SETTLING

def settle_time(time, value, reference, band, trigger):
    """Time from trigger to the last entry of value into reference +/- band (relative).

    Fails if the value ends outside the band, so a stuck or drifting value never reads as settled.
    """
    if np.any(reference <= 0):
        raise MeasureError("the reference current is not positive")
    error = np.abs(value / reference - 1)
    if error[-1] > band:
        raise MeasureError(f"ends {error[-1]:.3g} away from the reference, outside the {band:g} band")
    outside = np.nonzero((error > band) & (time >= trigger))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - trigger)
