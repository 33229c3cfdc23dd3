import math

import pytest

import mismatch_summary


def write_sample(root, corner, index, text):
    folder = root / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_known_statistics():
    row = mismatch_summary.statistics([0.1, 0.3, -0.2, 0.6])
    assert row["mean"] == pytest.approx(0.2)
    assert row["sigma"] == pytest.approx(math.sqrt(0.34 / 3))
    assert row["worst"] == pytest.approx(0.6)
    assert row["bound"] == pytest.approx(0.2 + 3 * math.sqrt(0.34 / 3))


@pytest.mark.parametrize("values, worst", [([-0.9, 0.5, 0.2], -0.9), ([0.2, 0.5, -0.9], -0.9), ([0.9, -0.5], 0.9)])
def test_worst_is_the_largest_magnitude_in_either_order(values, worst):
    assert mismatch_summary.statistics(values)["worst"] == pytest.approx(worst)


def test_samples_are_grouped_by_corner(tmp_path):
    write_sample(tmp_path, "tt", 1, "gain_500m_db = 15.2\nimbalance_signed_db        =  1.000000e-01\n")
    write_sample(tmp_path, "tt", 2, "imbalance_signed_db = -0.3\n")
    write_sample(tmp_path, "ss_cold", 1, "imbalance_signed_db = 0.7\n")
    samples = mismatch_summary.corner_samples(str(tmp_path))
    assert sorted(samples["tt"]) == pytest.approx([-0.3, 0.1])
    assert samples["ss_cold"] == pytest.approx([0.7])


def test_a_run_without_the_figure_fails():
    with pytest.raises(ValueError):
        mismatch_summary.sample_value("balance: gain at 500 MHz is below unity, so the outputs are not compared\n")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        mismatch_summary.sample_value("imbalance_signed_db = 0.1x\n")


def test_an_empty_folder_fails(tmp_path):
    assert mismatch_summary.main([str(tmp_path)]) == 1
