import cmath
import math
import re

import pytest

import model_bench
from model_bench import BenchError


# READING

def test_values_and_complex_values_are_read():
    text = "noise\nmodel_value gain_500m_db 16.998\nmodel_complex y_x 0.0163 -2.5e-3\n"
    values = model_bench.read_values(text, ["gain_500m_db", "y_x"])
    assert values["gain_500m_db"] == 16.998
    assert values["y_x"] == complex(0.0163, -2.5e-3)


def test_missing_value_fails():
    with pytest.raises(BenchError, match="nf_500m_db"):
        model_bench.read_values("model_value nf_100m_db 3.2\n", ["nf_100m_db", "nf_500m_db"])


def test_empty_echo_is_missing_not_zero():
    # ngspice echoes an undefined vector as nothing after the name.
    with pytest.raises(BenchError, match="gain_500m_db"):
        model_bench.read_values("model_value gain_500m_db \n", ["gain_500m_db"])


@pytest.mark.parametrize("text", ["model_value ready_ns 7x0\n", "model_value ready_ns nan\n",
                                  "model_complex y_x 1.0 inf\n"])
def test_garbled_or_infinite_value_fails(text):
    with pytest.raises(BenchError):
        model_bench.read_values(text, [])


def test_value_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        model_bench.read_values("model_value a 1\nmodel_value a 2\n", ["a"])


def test_failed_run_fails():
    with pytest.raises(BenchError, match="exited"):
        model_bench.checked_values("ngspice core", 1, "model_value a 1\n", ["a"])


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "FATAL: ditan_model: bad file",
                                  "VVP ERROR: operand width mismatch"])
def test_error_line_fails_a_clean_exit(line):
    with pytest.raises(BenchError):
        model_bench.checked_values("run", 0, f"model_value a 1\n{line}\n", ["a"])


def test_ready_count_is_read_from_the_rtl():
    text = "module m #(\n  parameter int FAST_CYCLES  = 12,\n  parameter int READY_CYCLES = 21\n) ();"
    assert model_bench.sequencer_counts(text) == 21


@pytest.mark.parametrize("text", ["module m; endmodule",
                                  "parameter int READY_CYCLES = 18;\nparameter int READY_CYCLES = 19;"])
def test_ready_count_missing_or_twice_fails(text):
    with pytest.raises(BenchError):
        model_bench.sequencer_counts(text)


# FITS

def side(f, gain, corner, zero, pole, delay):
    value = gain * model_bench.high_pass(f, corner) * cmath.exp(-2j * math.pi * f * delay)
    if zero:
        value *= 1 + 1j * f / zero
    if pole:
        value /= 1 + 1j * f / pole
    return value


@pytest.mark.parametrize("gain, zero, pole, delay", [(8.6, 0.0, 1.2e9, 30e-12), (-7.7, 2.8e9, 0.0, 150e-12)])
def test_side_fit_recovers_a_known_transfer(gain, zero, pole, delay):
    corner = 0.6e6
    fitted = model_bench.side_fit(side(20e6, gain, corner, zero, pole, delay),
                                  side(1e6, gain, corner, zero, pole, delay),
                                  side(500e6, gain, corner, zero, pole, delay))
    fitted_gain, fitted_corner, fitted_zero, fitted_pole, fitted_delay = fitted
    # The midband gain is read at 20 MHz, so the zero or pole moves it by a few tenths of a percent.
    assert fitted_gain == pytest.approx(gain, rel=0.01)
    assert fitted_corner == pytest.approx(corner, rel=0.02)
    assert fitted_zero == pytest.approx(zero, rel=0.05)
    assert fitted_pole == pytest.approx(pole, rel=0.05)
    assert fitted_delay == pytest.approx(delay, rel=0.05)
    # Exact at 500 MHz, whatever the small errors elsewhere.
    assert side(500e6, *fitted) == pytest.approx(side(500e6, gain, corner, zero, pole, delay), rel=1e-9)


def test_side_without_coupling_has_no_low_corner():
    transfer = side(20e6, 6.7, 0.0, 0.0, 0.8e9, 20e-12)
    assert model_bench.high_pass_corner(side(1e6, 6.7, 0.0, 0.0, 0.8e9, 20e-12), transfer) == 0.0


def test_buffer_fit_recovers_gain_corner_and_pole():
    def buffer(f):
        return 0.45 * model_bench.high_pass(f, 1.4e6) / (1 + 1j * f / 4e9)
    gain, corner, pole = model_bench.buffer_fit(buffer(20e6), buffer(1e6), buffer(500e6))
    # The corner is read against 20 MHz, not the true band, which leaves a few ppm on the gain and pole.
    assert gain == pytest.approx(0.45, rel=1e-4)
    assert corner == pytest.approx(1.4e6, rel=0.02)
    assert pole == pytest.approx(4e9, rel=1e-3)


def test_buffer_with_a_leading_phase_fails():
    with pytest.raises(BenchError):
        model_bench.buffer_fit(0.45 + 0j, 0.2 + 0.2j, 0.45 + 0.05j)


@pytest.mark.parametrize("delays", [{"p": 10e-12, "n": 140e-12}, {"p": 140e-12, "n": 10e-12}])
def test_shorter_delay_goes_to_the_floor_in_either_order(delays):
    shifted = model_bench.shifted_delays(delays, shortest=20e-12)
    assert min(shifted.values()) == pytest.approx(20e-12)
    assert shifted["n"] - shifted["p"] == pytest.approx(delays["n"] - delays["p"])


def test_noise_terms_recovered_through_three_points():
    def terms(f):
        return 0.86 + 0.007 * 500e6 / f + 0.06 * (f / 500e6) ** 2
    fitted = model_bench.three_terms([terms(f) for f in model_bench.NOISE_HZ])
    assert fitted == pytest.approx([0.86, 0.007, 0.06], rel=1e-9)


def test_admittance_elements_of_a_capacitor_and_conductance():
    conductance, capacitance = model_bench.admittance_elements(complex(0.02, 2 * math.pi * 500e6 * 1.5e-12))
    assert conductance == pytest.approx(0.02)
    assert capacitance == pytest.approx(1.5e-12)


def test_buffer_load_pi_from_the_admittance_matrix():
    w = 2 * math.pi * 500e6
    load = model_bench.buffer_load_params({"y_aa": complex(-8e-6, w * 0.777e-12), "y_ab": complex(-8e-6, -w * 0.741e-12)})
    assert load["series_c"] == pytest.approx(0.741e-12)
    assert load["shunt_c"] == pytest.approx(0.036e-12)
    assert load["series_g"] == pytest.approx(8e-6)
    assert load["shunt_g"] == pytest.approx(-16e-6)


# PARAMETER FILE

W_FIT = 2 * math.pi * 500e6
BUFFER = {"gain_a": 0.448 - 0.054j, "gain_a_mid": 0.452 - 0.01j, "gain_a_low": 0.12 + 0.2j, "out_level": 0.65,
          "y_aa": complex(-8e-6, W_FIT * 0.777e-12), "y_ab": complex(-8e-6, -W_FIT * 0.741e-12),
          "buffer_noise_100m": 1.3e-18, "buffer_noise_500m": 1.16e-18, "buffer_noise_860m": 1.11e-18}
CORE_NOISE = {"y_x": 0.0163 + 0.0051j, "core_excess_100m": 0.89, "core_excess_500m": 0.92, "core_excess_860m": 1.03}
DRAIN_GAINS = {"cgn": 6.7, "cgp": 2.8, "csn": -4.8, "csp": -3.0}
SIDE_POLES = {"cgn": 1.5e9, "cgp": 1.5e9, "csn": 2.5e9, "csp": 2.5e9}


# Flat drains up to 20 MHz and one pole a side at 500 MHz, so the side sums and their fits have
# hand values: K_p = 6.7 + w 2.8 and K_n = -4.8 - w 3.0, with the pole of each side.
@pytest.mark.parametrize("weight", [2 / 3, 3 / 2])
def test_parameters_with_unequal_summing_gains(weight):
    buffer = dict(BUFFER, gain_b=weight * BUFFER["gain_a"])
    core = dict(CORE_NOISE)
    for drain, gain in DRAIN_GAINS.items():
        core[f"h_{drain}"] = gain / (1 + 1j * 500e6 / SIDE_POLES[drain])
        core[f"h_{drain}_mid"] = complex(gain)
        core[f"h_{drain}_low"] = complex(gain)
    params = model_bench.model_parameters(buffer, core, 20)

    assert params["weight_b"] == pytest.approx(weight, rel=1e-9)
    for drain, gain in DRAIN_GAINS.items():
        assert params[f"drain_gain_{drain}"] == pytest.approx(gain, rel=1e-9)
    side_p = params["drain_gain_cgn"] + params["weight_b"] * params["drain_gain_cgp"]
    side_n = params["drain_gain_csn"] + params["weight_b"] * params["drain_gain_csp"]
    assert side_p == pytest.approx(6.7 + weight * 2.8, rel=1e-9)
    assert side_n == pytest.approx(-4.8 - weight * 3.0, rel=1e-9)
    for side, pole in (("p", 1.5e9), ("n", 2.5e9)):
        assert params[f"core_pole_{side}_hz"] == pytest.approx(pole, rel=1e-6)
        assert params[f"core_zero_{side}_hz"] == 0.0
        assert params[f"core_low_{side}_hz"] == 0.0
        assert params[f"core_delay_{side}_ps"] == pytest.approx(model_bench.MIN_DELAY_S * 1e12, abs=1e-6)


def test_parameter_names_match_the_model():
    w = 2 * math.pi * 500e6
    buffer = {"gain_a": 0.448 - 0.054j, "gain_b": 0.448 - 0.054j, "gain_a_mid": 0.452 - 0.01j,
              "gain_a_low": 0.12 + 0.2j, "out_level": 0.65, "y_aa": complex(-8e-6, w * 0.777e-12),
              "y_ab": complex(-8e-6, -w * 0.741e-12), "buffer_noise_100m": 1.3e-18,
              "buffer_noise_500m": 1.16e-18, "buffer_noise_860m": 1.11e-18}
    core = {"y_x": 0.0163 + 0.0051j, "core_excess_100m": 0.89, "core_excess_500m": 0.92, "core_excess_860m": 1.03}
    for drain, gain, pole in (("cgn", 6.7, 0.5e9), ("cgp", 2.8, 3e9), ("csn", -4.8, 2e9), ("csp", -3.0, 5e9)):
        for point, f in (("", 500e6), ("_mid", 20e6), ("_low", 1e6)):
            core[f"h_{drain}{point}"] = gain / (1 + 1j * f / pole)
    params = model_bench.model_parameters(buffer, core, 18)
    with open(model_bench.MODEL) as handle:
        accepted = set(re.findall(r'^\s*"(\w+)":\s', handle.read(), flags=re.MULTILINE))
    assert set(params) == accepted
    assert params["ready_cycles"] == 18
    assert params["drain_gain_csn"] < 0 < params["drain_gain_cgn"]
