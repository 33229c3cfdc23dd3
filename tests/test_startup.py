import numpy as np
import pytest

import startup
from measure import MeasureError, settle_time

TIME = np.linspace(0, 1500e-9, 15001)
REFERENCE = np.full_like(TIME, 50e-6)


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


def waves(ramp_tau, wake_tau, toggle_tau):
    supply = np.where(TIME > 100e-9, np.minimum((TIME - 100e-9) / 200e-9, 1.0), 0.0) * 1.8
    wake = np.where(TIME > 100e-9, 1.8, 0.0)
    toggle = np.where((TIME < 400e-9) | (TIME > 700e-9), 1.8, 0.0)
    toggle_current = np.where(TIME < 400e-9, 50e-6, rising(700e-9, toggle_tau))
    return {
        "time": TIME,
        "i_ref": REFERENCE,
        "i_ramp": rising(290e-9, ramp_tau),
        "i_wake": rising(100e-9, wake_tau),
        "i_toggle": toggle_current,
        "v_ramp": supply,
        "v_wake": wake,
        "v_toggle": toggle,
    }


@pytest.mark.parametrize("taus, slowest", [((10e-9, 30e-9, 20e-9), "wake"), ((30e-9, 10e-9, 20e-9), "ramp")])
def test_worst_case_in_either_order(taus, slowest):
    settle, final = startup.measure(waves(*taus), 1.8)
    assert max(settle, key=settle.get) == slowest
    assert settle[slowest] == pytest.approx(30e-9 * np.log(20), rel=0.02)
    assert min(final.values()) == pytest.approx(50e-6, rel=0.01)
