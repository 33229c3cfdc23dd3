import os
import sys

from measure import MeasureError, crossing, gain_db, read_waveforms, worst

TONE_HZ = 500e6
WINDOW_PERIODS = 10
SETTLED_END_NS = {"x0_first": 1290.0, "x0_second": 2890.0, "xvdd_first": 1290.0}

# Each wake: record, en rising after this time, window end for the settled gain.
WAKES = [
    ("x0_first", "wake_x0.txt", 0.0),
    ("x0_second", "wake_x0.txt", 1500e-9),
    ("xvdd_first", "wake_xvdd.txt", 0.0),
]


def measure_wake(waves, en_after, settled_end, supply):
    half = supply / 2
    t_en = crossing(waves["time"], waves["v(en)"], half, rising=True, after=en_after)
    if t_en is None:
        raise MeasureError("en never rises")
    t_ready = crossing(waves["time"], waves["v(ready)"], half, rising=True, after=t_en)
    if t_ready is None:
        raise MeasureError("ready never rises after en")
    window = WINDOW_PERIODS / TONE_HZ
    if t_ready + window > settled_end - window:
        raise MeasureError("ready rises too late to leave a settled window")
    at_ready = gain_db(waves, TONE_HZ, t_ready, WINDOW_PERIODS)
    settled = gain_db(waves, TONE_HZ, settled_end - window, WINDOW_PERIODS)
    return {
        "ready_ns": (t_ready - t_en) * 1e9,
        "gain_db": settled,
        "gain_at_ready_db": at_ready,
        "gain_error_db": abs(at_ready - settled),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VCCD") or os.environ["SIGNOFF_VDD"])
    results = {}
    records = {}
    for name, record, en_after in WAKES:
        if record not in records:
            records[record] = read_waveforms(os.path.join(folder, record))
        results[name] = measure_wake(records[record], en_after, SETTLED_END_NS[name] * 1e-9, supply)

    for name, figures in results.items():
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.4f}")

    _, ready_ns = worst({name: r["ready_ns"] for name, r in results.items()}, "max")
    _, gain = worst({name: r["gain_db"] for name, r in results.items()}, "min")
    _, error = worst({name: r["gain_error_db"] for name, r in results.items()}, "max")
    print(f"ready_ns = {ready_ns:.2f}")
    print(f"gain_db = {gain:.3f}")
    print(f"gain_error_db = {error:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
