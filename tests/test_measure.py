import math

import numpy as np
import pytest

import compression
import measure
from measure import MeasureError


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def tone(time, amplitude, frequency=500e6, offset=0.0, slope=0.0, phase=0.3):
    return offset + slope * time + amplitude * np.sin(2 * math.pi * frequency * time + phase)


# TONE AMPLITUDE

def test_tone_amplitude_known_answer_with_offset_and_drift():
    time = np.sort(np.random.default_rng(7).uniform(0, 100e-9, 20000))
    value = tone(time, 0.25, offset=0.9, slope=2e6)
    amplitude = measure.tone_amplitude(time, value, 500e6, 40e-9, 10)
    assert amplitude == pytest.approx(0.25, rel=0.01)


def test_tone_amplitude_tells_a_factor_of_two():
    time = np.linspace(0, 100e-9, 20001)
    small = measure.tone_amplitude(time, tone(time, 0.1), 500e6, 10e-9, 10)
    large = measure.tone_amplitude(time, tone(time, 0.2), 500e6, 10e-9, 10)
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_tone_amplitude_rejects_a_window_outside_the_record():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, tone(time, 0.1), 500e6, 5e-9, 10)


def test_gain_is_output_over_pin_in_db():
    time = np.linspace(0, 60e-9, 30001)
    waves = {
        "time": time,
        "v(rf_in)": tone(time, 0.01, offset=0.9),
        "v(out_p)": tone(time, 0.03, offset=0.7),
        "v(out_n)": tone(time, -0.03, offset=0.7),
    }
    assert measure.gain_db(waves, 500e6, 20e-9, 10) == pytest.approx(20 * math.log10(6), abs=0.02)


def test_gain_sees_a_swapped_output_sign():
    time = np.linspace(0, 60e-9, 30001)
    waves = {
        "time": time,
        "v(rf_in)": tone(time, 0.01),
        "v(out_p)": tone(time, 0.03),
        "v(out_n)": tone(time, 0.03),
    }
    with pytest.raises(MeasureError):
        measure.gain_db(waves, 500e6, 20e-9, 10)


# EDGES

def test_crossing_finds_the_requested_edge():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where((time > 20e-9) & (time < 60e-9), 1.8, 0.0)
    assert measure.crossing(time, value, 0.9, rising=True) == pytest.approx(20e-9, abs=0.2e-9)
    assert measure.crossing(time, value, 0.9, rising=False) == pytest.approx(60e-9, abs=0.2e-9)
    assert measure.crossing(time, value, 0.9, rising=True, after=30e-9) is None


# WORST CASES

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_in_either_order(order):
    values = {"a": 3.0, "b": 5.0}
    ordered = {name: values[name] for name in order}
    assert measure.worst(ordered, "max") == ("b", 5.0)
    assert measure.worst(ordered, "min") == ("a", 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst({}, "max")


@pytest.mark.parametrize("pick", ["Max", "maximum", "largest", ""])
def test_worst_refuses_an_unknown_pick(pick):
    with pytest.raises(MeasureError, match="pick"):
        measure.worst({"a": 3.0, "b": 5.0}, pick)


# RECORDS

def test_record_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.5, 0.6])})
    waves = measure.read_waveforms(path)
    assert list(waves) == ["time", "v(a)"]
    assert waves["v(a)"][1] == pytest.approx(0.6)


@pytest.mark.parametrize(
    "text",
    ["", "time v(a)\n", "v(a) time\n0 1\n", "time v(a)\n0 1\n1 nan\n", "time v(a)\n0 1\n1 x\n", "time v(a)\n0 1 2\n"],
)
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_waveforms(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_waveforms(tmp_path / "absent.txt")


# COMPRESSION

def test_source_amplitude_of_zero_dbm():
    assert compression.source_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_point_interpolates_in_either_order(reverse):
    levels = [-30.0, -20.0, -10.0, 0.0]
    gains = [15.0, 15.0, 14.5, 13.5]
    if reverse:
        levels, gains = levels[::-1], gains[::-1]
    assert compression.compression_point(levels, gains) == pytest.approx(-5.0)


def test_compression_point_not_reached_fails():
    with pytest.raises(MeasureError):
        compression.compression_point([-30.0, -20.0], [15.0, 14.8])



# LEVELS

def test_mean_level_removes_the_tone():
    time = np.linspace(0, 100e-9, 20001)
    level = measure.mean_level(time, tone(time, 0.3, offset=0.85), 500e6, 10e-9, 10)
    assert level == pytest.approx(0.85, abs=1e-4)


def test_mean_level_tells_a_factor_of_two():
    time = np.linspace(0, 100e-9, 20001)
    low = measure.mean_level(time, tone(time, 0.1, offset=0.2), 500e6, 10e-9, 10)
    high = measure.mean_level(time, tone(time, 0.1, offset=0.4), 500e6, 10e-9, 10)
    assert high / low == pytest.approx(2.0, rel=1e-3)


def test_mean_level_rejects_a_window_outside_the_record():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasureError):
        measure.mean_level(time, tone(time, 0.1), 500e6, 90e-9, 10)
