import numpy as np
import pytest

import startup
from measure import MeasureError, read_waveforms, settle_time

TIME = np.linspace(0, 1500e-9, 15001)
REFERENCE = np.full_like(TIME, 50e-6)
SUPPLY = 1.8
GAPS = {"gap2": 2e-9, "gap5": 5e-9, "gap40": 40e-9}
START_DELAYS = {"gap2": 40e-9, "gap5": 60e-9, "gap40": 80e-9}


def rising(start, tau):
    return np.where(TIME > start, 50e-6 * (1 - np.exp(-(TIME - start) / tau)), 0.0)


def test_exponential_settles_at_tau_ln_20():
    value = rising(100e-9, 20e-9)
    assert settle_time(TIME, value, REFERENCE, 0.05, 100e-9) == pytest.approx(20e-9 * np.log(20), rel=0.01)


def test_a_value_twice_the_reference_never_settles():
    with pytest.raises(MeasureError):
        settle_time(TIME, 2 * rising(100e-9, 20e-9), REFERENCE, 0.05, 100e-9)


def test_a_stuck_reference_current_fails():
    with pytest.raises(MeasureError):
        settle_time(TIME, np.zeros_like(TIME), REFERENCE, 0.05, 100e-9)


def test_the_last_entry_counts_after_an_overshoot():
    value = rising(100e-9, 5e-9)
    value = np.where((TIME > 300e-9) & (TIME < 400e-9), 60e-6, value)
    assert settle_time(TIME, value, REFERENCE, 0.05, 100e-9) == pytest.approx(300e-9, abs=1e-9)


# SYNTHETIC RECORDS

def waves(taus=None):
    """A record in the bench's columns; each case recovers with its own time constant (10 ns unless given)."""
    taus = dict(taus or {})
    tau = lambda name: taus.get(name, 10e-9)
    supply = np.where(TIME > 100e-9, np.minimum((TIME - 100e-9) / 200e-9, 1.0), 0.0) * SUPPLY
    record = {
        "time": TIME,
        "i_ref": REFERENCE,
        "i_ramp": rising(290e-9, tau("ramp")),
        "i_wake": rising(100e-9, tau("wake")),
        "i_toggle": np.where(TIME < 400e-9, 50e-6, rising(700e-9, tau("toggle"))),
        "v_ramp": supply,
        "v_wake": np.where(TIME > 100e-9, SUPPLY, 0.0),
        "v_toggle": np.where((TIME < 400e-9) | (TIME > 700e-9), SUPPLY, 0.0),
    }
    for gap_name, gap in GAPS.items():
        back = 400e-9 + gap
        for name in (gap_name, gap_name + "_start"):
            record["i_" + name] = np.where(TIME < 400e-9, 50e-6, rising(back, tau(name)))
            record["v_" + name] = np.where((TIME < 400e-9) | (TIME > back), SUPPLY, 0.0)
        pulse = back + START_DELAYS[gap_name]
        record["s_" + gap_name + "_start"] = np.where((TIME > pulse) & (TIME < pulse + 80e-9), SUPPLY, 0.0)
    return record


def test_known_gap_recovery():
    settle, final = startup.measure(waves({"gap5": 20e-9}), SUPPLY)
    assert settle["gap5"] == pytest.approx(20e-9 * np.log(20), rel=0.02)
    assert settle["gap40_start"] == pytest.approx(10e-9 * np.log(20), rel=0.02)
    assert final["gap5"] == pytest.approx(50e-6, rel=0.01)


@pytest.mark.parametrize(
    "taus, slowest",
    [
        ({"wake": 30e-9, "ramp": 20e-9}, "wake"),
        ({"ramp": 30e-9, "wake": 20e-9}, "ramp"),
        ({"gap40_start": 30e-9, "gap2": 20e-9}, "gap40_start"),
        ({"gap2": 30e-9, "gap40_start": 20e-9}, "gap2"),
    ],
)
def test_worst_case_in_either_order(taus, slowest):
    settle, final = startup.measure(waves(taus), SUPPLY)
    assert max(settle, key=settle.get) == slowest
    assert settle[slowest] == pytest.approx(30e-9 * np.log(20), rel=0.02)
    assert startup.summary(settle, final)["settle_ns"] == pytest.approx(30 * np.log(20), rel=0.02)


# The slowest case and the lowest current come from different cases, so a swapped pick reads the other one.
@pytest.mark.parametrize("order", [("wake", "gap5"), ("gap5", "wake")])
def test_summary_takes_the_slowest_settling_and_the_lowest_current(order):
    settle = {"wake": 60e-9, "gap5": 25e-9}
    final = {"wake": 48e-6, "gap5": 41e-6}
    figures = startup.summary({name: settle[name] for name in order}, {name: final[name] for name in order})
    assert figures["settle_ns"] == pytest.approx(60.0)
    assert figures["ref_ua"] == pytest.approx(41.0)


# REFUSED RECORDS

def test_a_gap_case_stuck_after_its_gap_fails():
    record = waves()
    record["i_gap5"] = np.where(TIME < 400e-9, 50e-6, 0.0)
    with pytest.raises(MeasureError, match="gap5"):
        startup.measure(record, SUPPLY)


def test_a_gap_case_that_was_not_running_fails():
    record = waves()
    record["i_gap40"] = rising(440e-9, 10e-9)
    with pytest.raises(MeasureError, match="not running"):
        startup.measure(record, SUPPLY)


def test_a_start_pulse_that_never_rises_fails():
    record = waves()
    record["s_gap5_start"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError, match="s_gap5_start"):
        startup.measure(record, SUPPLY)


def test_a_missing_column_fails():
    record = waves()
    del record["i_gap2_start"]
    with pytest.raises(KeyError):
        startup.measure(record, SUPPLY)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time i_ref i_ramp\n0 5e-05 0\n1e-9 5e-05 nonsense\n")
    with pytest.raises(MeasureError):
        read_waveforms(str(path))


def test_gap_cases_are_timed_on_the_logic_supply():
    record = waves({"gap5": 20e-9})
    for gap_name in GAPS:
        for name in (gap_name, gap_name + "_start"):
            record["v_" + name] = record["v_" + name] / 2
    with pytest.raises(MeasureError):
        startup.measure(record, SUPPLY)
    settle, _ = startup.measure(record, SUPPLY, SUPPLY / 2)
    assert settle["gap5"] == pytest.approx(20e-9 * np.log(20), rel=0.02)
