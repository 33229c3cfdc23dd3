import os

from measure import MeasureError, crossing, read_waveforms, run, settle_time, worst

BAND = 0.05

# Each case: its current, the waveform whose rise starts the clock, the level as a share of the supply, and the time after which it counts.
CASES = [
    ("ramp", "i_ramp", "v_ramp", 0.95, 0.0),
    ("wake", "i_wake", "v_wake", 0.5, 0.0),
    ("toggle", "i_toggle", "v_toggle", 0.5, 500e-9),
]


def measure(waves, supply):
    settle, final = {}, {}
    for name, current, trigger_wave, share, after in CASES:
        trigger = crossing(waves["time"], waves[trigger_wave], share * supply, rising=True, after=after)
        if trigger is None:
            raise MeasureError(f"{trigger_wave} never rises past {share:g} of the supply")
        settle[name] = settle_time(waves["time"], waves[current], waves["i_ref"], BAND, trigger)
        final[name] = waves[current][-1]
    return settle, final


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    waves = read_waveforms(os.path.join(folder, "startup.txt"))
    settle, final = measure(waves, supply)
    for name in settle:
        print(f"settle_{name}_ns = {settle[name] * 1e9:.2f}")
        print(f"ref_{name}_ua = {final[name] * 1e6:.3f}")
    print(f"ref_alone_ua = {waves['i_ref'][-1] * 1e6:.3f}")
    print(f"settle_ns = {worst(settle, 'max')[1] * 1e9:.2f}")
    print(f"ref_ua = {worst(final, 'min')[1] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    run(main, "startup")
