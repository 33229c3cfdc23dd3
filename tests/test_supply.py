import pytest

from test_bench_measures import run_case, run_deck


def test_ripple_of_a_known_high_pass_peaks_at_the_band_edge():
    figures = run_case("supply_known.sp")
    assert figures["gain_500m_db"] == pytest.approx(6.021, abs=0.01)
    assert figures["ripple_db"] == pytest.approx(-20.043, abs=0.01)
    assert figures["ripple_25m_db"] == pytest.approx(-32.044, abs=0.01)


def test_no_ripple_from_a_dead_amplifier():
    figures, output = run_deck("supply_dead.sp")
    assert "ripple_db" not in figures
    assert "supply: gain at 500 MHz is below unity" in output
    assert figures["gain_500m_db"] == pytest.approx(-40.0, abs=0.01)
