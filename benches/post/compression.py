import glob
import math
import os
import re

from measure import MeasureError, read_waveforms, run, tone_amplitude

TONE_HZ = 500e6
WINDOW_PERIODS = 10
SOURCE_OHMS = 50.0


def source_amplitude(level_dbm):
    """Open-circuit amplitude of a 50 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below its value at the lowest level."""
    pairs = sorted(zip(levels_dbm, gains_db))
    if len(pairs) < 2:
        raise MeasureError("a sweep needs two levels or more")
    target = pairs[0][1] - drop_db
    for (level0, gain0), (level1, gain1) in zip(pairs, pairs[1:]):
        if gain0 > target >= gain1:
            return level0 + (target - gain0) * (level1 - level0) / (gain1 - gain0)
    raise MeasureError(f"the gain never falls {drop_db} dB within the sweep")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    files = glob.glob(os.path.join(folder, "compression_*.txt"))
    if not files:
        raise MeasureError("no compression records")
    levels, gains = [], []
    for path in files:
        match = re.search(r"compression_(-?[0-9.]+)\.txt$", path)
        if not match:
            raise MeasureError(f"unexpected record name {path}")
        waves = read_waveforms(path)
        stop = waves["time"][-1]
        start = stop - WINDOW_PERIODS / TONE_HZ
        output = tone_amplitude(waves["time"], waves["output"], TONE_HZ, start, WINDOW_PERIODS)
        level = float(match.group(1))
        levels.append(level)
        gains.append(20 * math.log10(output / source_amplitude(level)))
    point = compression_point(levels, gains)
    lowest = min(range(len(levels)), key=levels.__getitem__)
    print(f"gain_from_source_db = {gains[lowest]:.2f}")
    print(f"ip1db_dbm = {point:.2f}")
    return 0


if __name__ == "__main__":
    run(main, "compression")
