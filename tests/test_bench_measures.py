import math
import os
import re
import shutil
import subprocess
import tempfile

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")


def run_deck(name):
    """Figures and output of a known-answer deck that includes a bench's measure; a run that fails is a failed test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = os.path.join("tests", "cases", name)
    if not os.path.isfile(os.path.join(ROOT, deck)):
        pytest.fail(f"no deck {deck}")

    # The measures write their curves beside the run, so each case runs in a folder of its own.
    with tempfile.TemporaryDirectory() as folder:
        for part in ("benches", "tests"):
            os.symlink(os.path.abspath(os.path.join(ROOT, part)), os.path.join(folder, part))
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice {deck} exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


def run_case(name):
    return run_deck(name)[0]


def test_a_missing_deck_fails_its_test():
    with pytest.raises(pytest.fail.Exception, match="no deck"):
        run_deck("absent.sp")


def test_gain_of_a_known_differential_pair():
    figures = run_case("gain_known.sp")
    assert figures["gain_min_db"] == pytest.approx(12.041, abs=0.01)
    assert figures["gain_max_db"] == pytest.approx(12.041, abs=0.01)


def test_match_of_a_known_resistor():
    assert run_case("match_known.sp")["s11_max_db"] == pytest.approx(-6.021, abs=0.01)


def test_noise_figure_hot_shunt():
    assert run_case("noise_known.sp")["nf_max_db"] == pytest.approx(3.625, abs=0.01)


def test_noise_figure_half_shunt_noise():
    assert run_case("noise_half.sp")["nf_max_db"] == pytest.approx(1.811, abs=0.01)


def test_noise_figure_without_its_source_resistor_gives_no_figure():
    figures, output = run_deck("noise_renamed.sp")
    assert "nf_max_db" not in figures
    assert "onoise_rsrc is not available" in output


@pytest.mark.parametrize(
    "case, phase, sign",
    [("balance_known.sp", 0.0, 1), ("balance_swapped.sp", 0.0, -1), ("balance_in_phase.sp", 180.0, 1)],
)
def test_imbalance_in_either_order(case, phase, sign):
    figures = run_case(case)
    assert figures["imbalance_db"] == pytest.approx(6.021, abs=0.01)
    assert figures["imbalance_signed_db"] == pytest.approx(sign * 6.021, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(phase, abs=0.1)


def test_no_imbalance_from_a_dead_amplifier():
    figures, output = run_deck("balance_dead.sp")
    assert "imbalance_db" not in figures
    assert "balance: gain at 500 MHz is below unity" in output
    assert figures["gain_500m_db"] == pytest.approx(-33.98, abs=0.01)


# STABILITY

def stability_known_s(frequency):
    """S-parameters of tests/cases/stability_known.sp behind the bench's port-2 DC blocks."""
    omega = 2 * math.pi * frequency
    series = 1 / (10 + 1j * omega * 2e-6)
    admittance = np.array([[1 / 300 + series, -series], [-series - 5e-3, 1 / 68 + series]])
    impedance = np.linalg.inv(admittance)
    impedance[1, 1] += 2 / (1j * omega * 1e-6)
    identity = np.eye(2)
    return (impedance - 50 * identity) @ np.linalg.inv(impedance + 50 * identity)


def edwards_sinsky(s11, s12, s21, s22, conjugate=True):
    delta = s11 * s22 - s12 * s21
    s11_term = s11.conjugate() if conjugate else s11
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11_term) + abs(s12 * s21))


def test_stability_of_an_asymmetric_two_port():
    # The case's mu rises from the first point of the sweep, so mu_min is its value at 10 MHz.
    (s11, s12), (s21, s22) = stability_known_s(10e6)
    mu = edwards_sinsky(s11, s12, s21, s22)
    mu_prime = edwards_sinsky(s22, s21, s12, s11)
    without_conjugate = edwards_sinsky(s11, s12, s21, s22, conjugate=False)
    assert mu == pytest.approx(3.779, abs=0.001)
    assert mu_prime == pytest.approx(1.360, abs=0.001)
    assert without_conjugate == pytest.approx(2.006, abs=0.001)
    assert run_case("stability_known.sp")["mu_min"] == pytest.approx(mu, rel=1e-3)


def test_power_from_both_supplies():
    assert run_case("power_known.sp")["active_mw"] == pytest.approx(19.8, abs=0.01)


@pytest.mark.parametrize("case, refusal", [
    ("power_not_ready.sp", "power: ready did not rise before the averaging window"),
    ("power_ready_low.sp", "power: ready never rose"),
    ("power_asleep.sp", "power: X sits at 1.75 V, so the front end is not awake"),
])
def test_power_refuses_a_front_end_that_is_not_ready(case, refusal):
    figures, output = run_deck(case)
    assert "active_mw" not in figures
    assert refusal in output
    assert figures["i_vdd"] == pytest.approx(-10e-3, rel=1e-3)


@pytest.mark.parametrize("case, by_en, by_reset", [("sleep_known.sp", 3.0, 4.0), ("sleep_known_reversed.sp", 4.0, 3.0)])
def test_sleep_current_takes_the_worse_way_to_sleep(case, by_en, by_reset):
    figures = run_case(case)
    assert figures["idd_en_ua"] == pytest.approx(by_en, abs=0.01)
    assert figures["idd_reset_ua"] == pytest.approx(by_reset, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(4.0, abs=0.01)
    assert figures["idd_en_vccd_ua"] == pytest.approx(2.0, abs=0.01)


def test_sleep_current_flowing_backwards_gives_no_figure():
    figures, output = run_deck("sleep_backwards.sp")
    assert "idd_ua" not in figures
    assert "sleep: a supply current was not measured or flows backwards" in output
    assert figures["i_vdd"] == pytest.approx(2e-6, rel=1e-3)
