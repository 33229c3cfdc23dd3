import pytest

from test_bench_measures import run_case


def test_phase_error_at_500_mhz_and_over_the_band():
    figures = run_case("balance_phase_slope.sp")
    assert figures["phase_error_deg"] == pytest.approx(5.853, abs=0.02)
    assert figures["phase_band_max_deg"] == pytest.approx(10.0, abs=0.02)


def test_phase_in_antiphase_outputs_is_zero_over_the_band():
    figures = run_case("balance_known.sp")
    assert figures["phase_band_max_deg"] == pytest.approx(0.0, abs=0.01)


def test_no_phase_from_a_dead_amplifier():
    figures = run_case("balance_dead.sp")
    assert "phase_error_deg" not in figures
    assert "phase_band_max_deg" not in figures
