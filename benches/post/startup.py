import os

import numpy as np

from measure import MeasureError, crossing, read_waveforms, run, settle_time, worst

BAND = 0.05
GAP_START_S = 400e-9
BEFORE_GAP_S = 2e-9

# Each case: its current, the waveform whose rise starts the clock, the level as a share of the supply,
# the time after which the rise counts, and for a gap case the time at which it must already run.
# A gap case is timed from en returning at the control input, on vccd, because the control buffers
# may swallow a 2 ns gap before it reaches the enable lines.
CASES = [
    ("ramp", "i_ramp", "v_ramp", 0.95, 0.0, None),
    ("wake", "i_wake", "v_wake", 0.5, 0.0, None),
    ("toggle", "i_toggle", "v_toggle", 0.5, 500e-9, None),
    ("gap2", "i_gap2", "v_gap2", 0.5, GAP_START_S, GAP_START_S - BEFORE_GAP_S),
    ("gap5", "i_gap5", "v_gap5", 0.5, GAP_START_S, GAP_START_S - BEFORE_GAP_S),
    ("gap40", "i_gap40", "v_gap40", 0.5, GAP_START_S, GAP_START_S - BEFORE_GAP_S),
    ("gap2_start", "i_gap2_start", "v_gap2_start", 0.5, GAP_START_S, GAP_START_S - BEFORE_GAP_S),
    ("gap5_start", "i_gap5_start", "v_gap5_start", 0.5, GAP_START_S, GAP_START_S - BEFORE_GAP_S),
    ("gap40_start", "i_gap40_start", "v_gap40_start", 0.5, GAP_START_S, GAP_START_S - BEFORE_GAP_S),
]

# Each start pulse must reach the start-up, or its case runs without one.
PULSES = ["s_gap2_start", "s_gap5_start", "s_gap40_start"]


def measure(waves, supply, logic_supply=None):
    logic_supply = supply if logic_supply is None else logic_supply
    settle, final = {}, {}
    time = waves["time"]
    for name, current, trigger_wave, share, after, running_at in CASES:
        if running_at is not None:
            before = np.interp(running_at, time, waves[current]) / np.interp(running_at, time, waves["i_ref"])
            if abs(before - 1) > BAND:
                raise MeasureError(f"{name} is not running before its gap ({before:.3g} of the reference)")
        level = share * (logic_supply if running_at is not None else supply)
        trigger = crossing(time, waves[trigger_wave], level, rising=True, after=after)
        if trigger is None:
            raise MeasureError(f"{trigger_wave} never rises past {share:g} of the supply")
        try:
            settle[name] = settle_time(time, waves[current], waves["i_ref"], BAND, trigger)
        except MeasureError as error:
            raise MeasureError(f"{name} {error}") from error
        final[name] = waves[current][-1]
    for pulse in PULSES:
        if crossing(time, waves[pulse], 0.5 * supply, rising=True, after=GAP_START_S) is None:
            raise MeasureError(f"{pulse} never rises past half the supply")
    return settle, final


def summary(settle, final):
    """Slowest settling and lowest reference current over the cases."""
    return {"settle_ns": worst(settle, "max")[1] * 1e9, "ref_ua": worst(final, "min")[1] * 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    logic_supply = float(os.environ.get("SIGNOFF_VCCD") or supply)
    waves = read_waveforms(os.path.join(folder, "startup.txt"))
    settle, final = measure(waves, supply, logic_supply)
    for name in settle:
        print(f"settle_{name}_ns = {settle[name] * 1e9:.2f}")
        print(f"ref_{name}_ua = {final[name] * 1e6:.3f}")
    print(f"ref_alone_ua = {waves['i_ref'][-1] * 1e6:.3f}")
    figures = summary(settle, final)
    print(f"settle_ns = {figures['settle_ns']:.2f}")
    print(f"ref_ua = {figures['ref_ua']:.3f}")
    return 0


if __name__ == "__main__":
    run(main, "startup")
