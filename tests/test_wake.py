import math

import numpy as np
import pytest

import wake
from measure import MeasureError

SUPPLY = 1.8
SETTLED_END = 1690e-9
TONE_EVERYWHERE = [(0.0, 1.0)]


def wake_record(ready_delay, gain_at_ready, gain_final, settle_tau=20e-9, en_at=100e-9, stop=1700e-9):
    """A wake whose gain moves from gain_at_ready toward gain_final after ready."""
    time = np.arange(0, stop, 25e-12)
    en = np.where(time > en_at, SUPPLY, 0.0)
    t_ready = en_at + ready_delay
    ready = np.where(time > t_ready, SUPPLY, 0.0)
    pin = 0.005 * np.sin(2 * math.pi * 500e6 * time)
    after = np.clip(time - t_ready, 0, None)
    gain_db = gain_final + (gain_at_ready - gain_final) * np.exp(-after / settle_tau)
    differential = pin * 10 ** (gain_db / 20)
    return {
        "time": time,
        "v(en)": en,
        "v(ready)": ready,
        "v(rf_in)": 0.95 + pin,
        "v(out_p)": 0.7 + differential / 2,
        "v(out_n)": 0.7 - differential / 2,
    }


def measure(waves, tone_on=TONE_EVERYWHERE):
    settled = wake.measure_settled(waves, SETTLED_END, tone_on)
    return settled, wake.measure_wake(waves, 0.0, SUPPLY, settled, tone_on)


def test_known_wake():
    waves = wake_record(900e-9, 14.0, 15.0, settle_tau=1e-12)
    settled, result = measure(waves)
    assert result["ready_ns"] == pytest.approx(900.0, abs=0.1)
    assert settled["gain_db"] == pytest.approx(15.0, abs=0.05)
    assert result["gain_error_db"] < 0.05
    assert settled["drift_db"] < 0.01
    assert result["cm_offset_mv"] < 0.1
    assert result["dm_offset_mv"] < 0.1


@pytest.mark.parametrize("out_p_step, out_n_step, common, differential", [
    (0.040, 0.020, 30.0, 20.0),
    (0.020, 0.040, 30.0, 20.0),
    (-0.050, -0.050, 50.0, 0.0),
    (0.010, -0.010, 0.0, 20.0),
])
def test_output_levels_at_ready(out_p_step, out_n_step, common, differential):
    waves = wake_record(900e-9, 15.0, 15.0)
    # Each output keeps its step from before ready until well after it, then sits at its settled level.
    held = waves["time"] < 1300e-9
    waves["v(out_p)"] = waves["v(out_p)"] + np.where(held, out_p_step, 0.0)
    waves["v(out_n)"] = waves["v(out_n)"] + np.where(held, out_n_step, 0.0)
    _, result = measure(waves)
    assert result["cm_offset_mv"] == pytest.approx(common, abs=0.5)
    assert result["dm_offset_mv"] == pytest.approx(differential, abs=0.5)


def test_gain_step_at_ready_is_seen():
    waves = wake_record(900e-9, 13.0, 15.0, settle_tau=8e-9)
    _, result = measure(waves)

    # The window after ready reads the mean of the tone's envelope over its ten periods.
    after = np.linspace(0, wake.WINDOW_S, 20001)
    envelope = 10 ** ((15.0 - 2.0 * np.exp(-after / 8e-9)) / 20)
    expected = 15.0 - 20 * math.log10(np.mean(envelope))
    assert expected == pytest.approx(0.720, abs=0.001)
    assert result["gain_error_db"] == pytest.approx(expected, abs=0.01)


def test_slow_wake_is_not_settled():
    waves = wake_record(900e-9, 13.0, 15.0, settle_tau=600e-9)
    settled, result = measure(waves)
    summary, unsettled = wake.summarise({"slow": result}, settled)
    assert unsettled
    assert "gain_error_db" not in summary


def test_ready_before_the_tone_has_no_gain():
    waves = wake_record(900e-9, 15.0, 15.0)
    gate = waves["time"] > 1100e-9
    for name in ("v(rf_in)", "v(out_p)", "v(out_n)"):
        dc = 0.95 if name == "v(rf_in)" else 0.7
        waves[name] = dc + (waves[name] - dc) * np.where(gate, 1.0, 0.01)
    with pytest.raises(MeasureError):
        measure(waves)


def test_ready_outside_the_tone_windows_is_refused():
    waves = wake_record(900e-9, 15.0, 15.0)
    windows = [(1010e-9, 1015e-9), (1440e-9, 1500e-9), (1640e-9, 1700e-9)]
    with pytest.raises(MeasureError, match="not inside a tone window"):
        measure(waves, windows)


def test_settled_window_outside_the_tone_is_refused():
    waves = wake_record(900e-9, 15.0, 15.0)
    with pytest.raises(MeasureError, match="settled window"):
        measure(waves, [(900e-9, 1100e-9), (1640e-9, 1700e-9)])


@pytest.mark.parametrize("ready_delay", [300e-9, 850e-9, 960e-9])
def test_ready_off_the_sequencer_count_is_refused(ready_delay):
    waves = wake_record(ready_delay, 15.0, 15.0)
    with pytest.raises(MeasureError, match="clock cycles"):
        measure(waves)


def test_ready_before_en_is_not_taken():
    waves = wake_record(900e-9, 15.0, 15.0)
    waves["v(ready)"] = np.full_like(waves["time"], SUPPLY)
    with pytest.raises(MeasureError):
        measure(waves)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_summary_takes_the_worst_wake_in_either_order(order):
    results = {
        "a": {"ready_ns": 890.0, "gain_error_db": 0.2, "cm_offset_mv": 12.0, "dm_offset_mv": 3.0},
        "b": {"ready_ns": 910.0, "gain_error_db": 0.6, "cm_offset_mv": 5.0, "dm_offset_mv": 8.0},
    }
    settled = {"gain_db": 14.0, "drift_db": 0.0}
    ordered = {name: results[name] for name in order}
    summary, unsettled = wake.summarise(ordered, settled)
    assert not unsettled
    assert summary == {
        "ready_ns": 910.0, "gain_db": 14.0, "gain_error_db": 0.6, "cm_offset_mv": 12.0, "dm_offset_mv": 8.0
    }


def deck_windows():
    """Tone windows of benches/wake.sp for each record: the .param values, then the second run's alterparams."""
    import os
    import re
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "wake.sp")
    text = open(path).read()
    scale = {"n": 1e-9, "u": 1e-6}

    def value(word):
        return float(word[:-1]) * scale[word[-1]]

    first = {k: value(v) for k, v in re.findall(r"\b(w[1-4][ab])=([0-9.]+[nu])", text.split(".control")[0])}
    second = dict(first)
    second.update({k: value(v) for k, v in re.findall(r"alterparam (w[1-4][ab])=([0-9.]+[nu])", text)})
    return first, second


def fully_on(params, stop):
    spans = [(params[f"w{i}a"] + 10e-9, params[f"w{i}b"] - 10e-9) for i in range(1, 5)]
    return [span for span in spans if span[0] < stop]


def test_post_windows_are_the_deck_windows():
    first, second = deck_windows()
    for record, params, stop in (("wake_x0.txt", first, 3070e-9), ("wake_xvdd.txt", second, 2070e-9)):
        expected = fully_on(params, stop)
        assert len(wake.TONE_ON[record]) == len(expected)
        for (low, high), (deck_low, deck_high) in zip(wake.TONE_ON[record], expected):
            assert low == pytest.approx(deck_low, abs=1e-12)
            assert high == pytest.approx(deck_high, abs=1e-12)
