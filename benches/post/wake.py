import os
import sys

from measure import MeasureError, crossing, gain_db, mean_level, read_waveforms, run, tone_amplitude, worst

TONE_HZ = 500e6
WINDOW_PERIODS = 10
WINDOW_S = WINDOW_PERIODS / TONE_HZ
DRIFT_LIMIT_DB = 0.05

# Each wake: its record, the time after which en rises, and the end of its settled window.
# The settled gain is taken twice, 200 ns apart; a gain still moving by more than DRIFT_LIMIT_DB is not settled.
WAKES = [
    ("x0_first", "wake_x0.txt", 0.0, 1690e-9),
    ("x0_second", "wake_x0.txt", 1900e-9, 3690e-9),
    ("xvdd_first", "wake_xvdd.txt", 0.0, 1690e-9),
    ("xvdd_gap", "wake_xvdd.txt", 2102e-9, 3690e-9),
]
DRIFT_SPACING_S = 200e-9


def measure_wake(waves, en_after, settled_end, supply):
    half = supply / 2
    t_en = crossing(waves["time"], waves["v(en)"], half, rising=True, after=en_after)
    if t_en is None:
        raise MeasureError("en never rises")
    t_ready = crossing(waves["time"], waves["v(ready)"], half, rising=True, after=t_en)
    if t_ready is None:
        raise MeasureError("ready never rises after en")
    if t_ready + WINDOW_S > settled_end - DRIFT_SPACING_S - WINDOW_S:
        raise MeasureError("ready rises too late to leave settled windows")
    # The tone is on only around the expected ready, so a ready outside it has no gain to read.
    settled_start = settled_end - WINDOW_S
    pin_tone = tone_amplitude(waves["time"], waves["v(rf_in)"], TONE_HZ, settled_start, WINDOW_PERIODS)
    at_ready = gain_db(waves, TONE_HZ, t_ready, WINDOW_PERIODS, min_source=pin_tone / 2)
    earlier = gain_db(waves, TONE_HZ, settled_start - DRIFT_SPACING_S, WINDOW_PERIODS, min_source=pin_tone / 2)
    settled = gain_db(waves, TONE_HZ, settled_start, WINDOW_PERIODS)
    drift = abs(settled - earlier)

    # OUTPUT LEVELS AT READY
    # A DC-coupled mixer sees any step that is still left in the output levels at ready.
    levels = {}
    for start in (t_ready, settled_start):
        out_p = mean_level(waves["time"], waves["v(out_p)"], TONE_HZ, start, WINDOW_PERIODS)
        out_n = mean_level(waves["time"], waves["v(out_n)"], TONE_HZ, start, WINDOW_PERIODS)
        levels[start] = ((out_p + out_n) / 2, out_p - out_n)
    common_offset = abs(levels[t_ready][0] - levels[settled_start][0])
    differential_offset = abs(levels[t_ready][1] - levels[settled_start][1])
    return {
        "ready_ns": (t_ready - t_en) * 1e9,
        "gain_db": settled,
        "gain_at_ready_db": at_ready,
        "gain_error_db": abs(at_ready - settled),
        "drift_db": drift,
        "cm_offset_mv": common_offset * 1e3,
        "dm_offset_mv": differential_offset * 1e3,
    }


def summarise(results):
    """Worst of the wakes; refuses a gain that is still moving at the end of its window."""
    unsettled = [name for name, r in results.items() if r["drift_db"] > DRIFT_LIMIT_DB]
    _, ready_ns = worst({name: r["ready_ns"] for name, r in results.items()}, "max")
    _, gain = worst({name: r["gain_db"] for name, r in results.items()}, "min")
    _, common = worst({name: r["cm_offset_mv"] for name, r in results.items()}, "max")
    _, differential = worst({name: r["dm_offset_mv"] for name, r in results.items()}, "max")
    summary = {"ready_ns": ready_ns, "gain_db": gain, "cm_offset_mv": common, "dm_offset_mv": differential}
    if not unsettled:
        _, summary["gain_error_db"] = worst({name: r["gain_error_db"] for name, r in results.items()}, "max")
    return summary, unsettled


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VCCD") or os.environ["SIGNOFF_VDD"])
    records = {}
    results = {}
    for name, record, en_after, settled_end in WAKES:
        if record not in records:
            records[record] = read_waveforms(os.path.join(folder, record))
        results[name] = measure_wake(records[record], en_after, settled_end, supply)

    for name, figures in results.items():
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.4f}")

    summary, unsettled = summarise(results)
    for figure, value in summary.items():
        print(f"{figure} = {value:.3f}")
    if unsettled:
        print(f"wake: gain still moving at the end of {', '.join(unsettled)}; no settled value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run(main, "wake")
