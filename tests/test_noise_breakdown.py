import math

import pytest

import noise_breakdown
from noise_breakdown import BreakdownError

BOLTZMANN = 1.380649e-23
FREQUENCIES = [100e6, 300e6, 500e6, 860e6]
GAIN = 4.0
SOURCE_290 = 4 * BOLTZMANN * 290 * 50 * GAIN**2

# Each device's F - 1 at every frequency, as the record should give it back.
SHARES = {
    "m.xdut.xcore.xcsn.msky130_fd_pr__nfet_01v8_lvt": ("CS nMOS", 0.50),
    "m.xdut.xcore.xcgn.msky130_fd_pr__nfet_01v8_lvt": ("CG devices", 0.10),
    "m.xdut.xcore.xcgp.msky130_fd_pr__pfet_01v8_lvt": ("CG devices", 0.05),
    "r.xdut.xcore.xrcgn1.rbody": ("R_CG", 0.20),
    "r.xdut.xcore.xrcgn1.rhead": ("R_CG", 0.02),
    "r.xdut.xcore.xrcsp13.rbody": ("R_CS", 0.03),
    "m.xdut.xbuf_p.xfollow.msky130_fd_pr__nfet_01v8_lvt": ("followers", 0.15),
    "m.xdut.xbuf_n.xtail.msky130_fd_pr__nfet_01v8": ("tails", 0.04),
    "m.xdut.xbias.xmp_cgtop.msky130_fd_pr__pfet_01v8_lvt": ("bias", 0.01),
    "r.xdut.xcore.xrgcsn.rbody": ("other", 0.02),
    "rbias_en": ("other", 0.005),
}


def density(share):
    return math.sqrt(share * SOURCE_290)


def record(path, drop=None, extra=None, garble=False):
    columns = {"frequency": FREQUENCIES}
    source = density(1.3)
    total = sum(share for _, share in SHARES.values())
    onoise = math.sqrt((total + 1.3) * SOURCE_290)
    columns["inoise_spectrum"] = [onoise / GAIN] * len(FREQUENCIES)
    columns["onoise_spectrum"] = [onoise] * len(FREQUENCIES)
    columns["onoise_rsrc"] = [source] * len(FREQUENCIES)
    columns["onoise_rsrc_thermal"] = [source] * len(FREQUENCIES)
    for name, (_, share) in SHARES.items():
        if name.startswith("m."):
            vector = f"onoise.{name}"
            parts = [f"{vector}.id", f"{vector}.1overf"]
        elif "." in name:
            vector = f"onoise_{name}"
            parts = [f"{vector}_thermal", f"{vector}_1overf"]
        else:
            vector = f"onoise_{name}"
            parts = [f"{vector}_thermal"]
        columns[vector] = [density(share)] * len(FREQUENCIES)
        # The parts split the same power and must not be counted again.
        for part in parts:
            columns[part] = [density(share / len(parts))] * len(FREQUENCIES)
    if extra:
        columns.update(extra)
    if drop:
        del columns[drop]
    names = ["frequency"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(len(FREQUENCIES)):
            values = [f"{columns[name][index]:.12e}" for name in names]
            if garble and index == 2:
                values[5] = "0.12x"
            handle.write(" ".join(values) + "\n")
    return path


def expected(group):
    return sum(share for name, (member, share) in SHARES.items() if member == group)


def test_known_answer_by_group(tmp_path):
    result = noise_breakdown.breakdown(noise_breakdown.read_table(record(tmp_path / "noise.txt")), FREQUENCIES[:1] + FREQUENCIES[2:])
    for frequency in (100e6, 500e6, 860e6):
        groups = result[frequency]["groups"]
        for group, _ in noise_breakdown.GROUPS:
            assert groups[group] == pytest.approx(expected(group), rel=1e-6), group
        total = sum(share for _, share in SHARES.values())
        assert result[frequency]["total"] == pytest.approx(total, rel=1e-6)
        assert result[frequency]["nf_db"] == pytest.approx(10 * math.log10(1 + total), abs=1e-6)


def test_table_lists_every_group_and_the_total(tmp_path):
    result = noise_breakdown.breakdown(noise_breakdown.read_table(record(tmp_path / "noise.txt")), [100e6, 500e6, 860e6])
    text = noise_breakdown.table(result, "tt")
    for group, _ in noise_breakdown.GROUPS:
        assert f"| {group} |" in text
    assert "| total | 1.125 | 1.125 | 1.125 |" in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(BreakdownError):
        noise_breakdown.read_table(record(tmp_path / "noise.txt", garble=True))


def test_missing_source_fails(tmp_path):
    columns = noise_breakdown.read_table(record(tmp_path / "noise.txt", drop="onoise_rsrc"))
    with pytest.raises(BreakdownError):
        noise_breakdown.breakdown(columns, [100e6])


def test_device_missing_from_the_total_fails(tmp_path):
    path = record(tmp_path / "noise.txt", drop="onoise.m.xdut.xcore.xcsn.msky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(BreakdownError):
        noise_breakdown.breakdown(noise_breakdown.read_table(path), [100e6])


def test_frequency_off_the_grid_fails(tmp_path):
    columns = noise_breakdown.read_table(record(tmp_path / "noise.txt"))
    with pytest.raises(BreakdownError):
        noise_breakdown.breakdown(columns, [400e6])


def test_groups_by_instance_path():
    assert noise_breakdown.group_of("xdut.xcore.xcsn") == "CS nMOS"
    assert noise_breakdown.group_of("xdut.xcore.xcsp") == "CS pMOS"
    assert noise_breakdown.group_of("xdut.xcore.xrcgp5") == "R_CG"
    assert noise_breakdown.group_of("xdut.xcore.xrcsn12") == "R_CS"
    assert noise_breakdown.group_of("xdut.xbuf_n.xfollow") == "followers"
    assert noise_breakdown.group_of("xdut.xstartup.xmn_inject") == "bias"
    assert noise_breakdown.group_of("xdut.xcore.xcopypn") == "other"
    assert noise_breakdown.group_of("xdut.xcore.xcsn_boost") == "other"
