import os
import sys

from measure import MeasureError, crossing, gain_db, mean_level, read_waveforms, run, tone_amplitude, worst

TONE_HZ = 500e6
WINDOW_PERIODS = 10
WINDOW_S = WINDOW_PERIODS / TONE_HZ
DRIFT_LIMIT_DB = 0.05
DRIFT_SPACING_S = 200e-9

# The sequencer counts the 25 MHz clock, and ready comes 22 or 23 cycles after en. A wake outside that span is
# a changed sequence or a sequencer that the transient did not resolve, and it gives no figure.
CLOCK_S = 40e-9
READY_CYCLES = (21.5, 23.5)

# The settled gain and output levels, taken once: the first run's first wake, in the window that ends here.
# The second settled window is DRIFT_SPACING_S earlier.
SETTLED = ("wake_x0.txt", 1690e-9)

# Each wake: its record and the time after which en rises.
WAKES = [
    ("x0_first", "wake_x0.txt", 0.0),
    ("x0_second", "wake_x0.txt", 1900e-9),
    ("xvdd_first", "wake_xvdd.txt", 0.0),
    ("xvdd_gap", "wake_xvdd.txt", 1102e-9),
]

# Where the deck's tone is fully on in each record: its windows less their 10 ns ramps.
TONE_ON = {
    "wake_x0.txt": [(1000e-9, 1060e-9), (1450e-9, 1490e-9), (1650e-9, 1690e-9), (3000e-9, 3060e-9)],
    "wake_xvdd.txt": [(1000e-9, 1060e-9), (2000e-9, 2060e-9)],
}


def output_levels(waves, start):
    """Common-mode and differential output level over the tone periods from start."""
    out_p = mean_level(waves["time"], waves["v(out_p)"], TONE_HZ, start, WINDOW_PERIODS)
    out_n = mean_level(waves["time"], waves["v(out_n)"], TONE_HZ, start, WINDOW_PERIODS)
    return (out_p + out_n) / 2, out_p - out_n


def inside(start, stop, spans):
    return any(low <= start and stop <= high for low, high in spans)


def measure_settled(waves, settled_end, tone_on):
    """Settled gain, its drift over DRIFT_SPACING_S, the pin tone and the output levels."""
    settled_start = settled_end - WINDOW_S
    earlier_start = settled_start - DRIFT_SPACING_S
    for start in (earlier_start, settled_start):
        if not inside(start, start + WINDOW_S, tone_on):
            raise MeasureError(f"the settled window at {start * 1e9:.0f} ns is not inside the tone")
    pin_tone = tone_amplitude(waves["time"], waves["v(rf_in)"], TONE_HZ, settled_start, WINDOW_PERIODS)
    settled = gain_db(waves, TONE_HZ, settled_start, WINDOW_PERIODS)
    earlier = gain_db(waves, TONE_HZ, earlier_start, WINDOW_PERIODS, min_source=pin_tone / 2)
    common, differential = output_levels(waves, settled_start)
    earlier_common, earlier_differential = output_levels(waves, earlier_start)
    return {
        "gain_db": settled,
        "drift_db": abs(settled - earlier),
        "cm_drift_mv": abs(common - earlier_common) * 1e3,
        "dm_drift_mv": abs(differential - earlier_differential) * 1e3,
        "pin_tone": pin_tone,
        "common": common,
        "differential": differential,
    }


def measure_wake(waves, en_after, supply, settled, tone_on):
    """Wake time, and the gain and output levels at ready against the settled ones."""
    half = supply / 2
    t_en = crossing(waves["time"], waves["v(en)"], half, rising=True, after=en_after)
    if t_en is None:
        raise MeasureError("en never rises")
    t_ready = crossing(waves["time"], waves["v(ready)"], half, rising=True, after=t_en)
    if t_ready is None:
        raise MeasureError("ready never rises after en")
    cycles = (t_ready - t_en) / CLOCK_S
    if not READY_CYCLES[0] <= cycles <= READY_CYCLES[1]:
        raise MeasureError(f"ready comes {cycles:.1f} clock cycles after en, not 22 or 23")
    if not inside(t_ready, t_ready + WINDOW_S, tone_on):
        raise MeasureError(f"ready at {t_ready * 1e9:.0f} ns is not inside a tone window")
    at_ready = gain_db(waves, TONE_HZ, t_ready, WINDOW_PERIODS, min_source=settled["pin_tone"] / 2)

    # OUTPUT LEVELS AT READY
    # A DC-coupled mixer sees any step that is still left in the output levels at ready.
    common, differential = output_levels(waves, t_ready)
    return {
        "ready_ns": (t_ready - t_en) * 1e9,
        "gain_at_ready_db": at_ready,
        "gain_error_db": abs(at_ready - settled["gain_db"]),
        "cm_offset_mv": abs(common - settled["common"]) * 1e3,
        "dm_offset_mv": abs(differential - settled["differential"]) * 1e3,
    }


def summarise(results, settled):
    """Worst of the wakes; a gain still moving at the end of the settled window gives no gain error."""
    unsettled = settled["drift_db"] > DRIFT_LIMIT_DB
    _, ready_ns = worst({name: r["ready_ns"] for name, r in results.items()}, "max")
    _, common = worst({name: r["cm_offset_mv"] for name, r in results.items()}, "max")
    _, differential = worst({name: r["dm_offset_mv"] for name, r in results.items()}, "max")
    summary = {"ready_ns": ready_ns, "gain_db": settled["gain_db"], "cm_offset_mv": common,
               "dm_offset_mv": differential}
    if not unsettled:
        _, summary["gain_error_db"] = worst({name: r["gain_error_db"] for name, r in results.items()}, "max")
    return summary, unsettled


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VCCD") or os.environ["SIGNOFF_VDD"])
    records = {}
    for record in TONE_ON:
        records[record] = read_waveforms(os.path.join(folder, record))
    settled_record, settled_end = SETTLED
    settled = measure_settled(records[settled_record], settled_end, TONE_ON[settled_record])
    print(f"settled_gain_db = {settled['gain_db']:.4f}")
    print(f"settled_drift_db = {settled['drift_db']:.4f}")
    # The output levels' drift over the same 200 ns is printed, not judged.
    print(f"settled_cm_drift_mv = {settled['cm_drift_mv']:.4f}")
    print(f"settled_dm_drift_mv = {settled['dm_drift_mv']:.4f}")

    results = {}
    for name, record, en_after in WAKES:
        results[name] = measure_wake(records[record], en_after, supply, settled, TONE_ON[record])
    for name, figures in results.items():
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.4f}")

    summary, unsettled = summarise(results, settled)
    for figure, value in summary.items():
        print(f"{figure} = {value:.3f}")
    if unsettled:
        print("wake: gain still moving at the end of the settled window; no gain error", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run(main, "wake")
