import os
import re

import pytest

import gate_noise
from gate_noise import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")
SHEET = 48.2
CONTACT = 152.0
CORE = ("xcgn", "xcgp", "xcsn", "xcsp")


def gate(line):
    return gate_noise.Gate(line.split(), "case")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def core_gates(text=None):
    return gate_noise.read_gates(text or case("gate_core.gates"), "case", CORE)


def resistor(text, name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)$", text, re.MULTILINE)
    assert match, name
    return float(match.group(1))


# FINGER FORMULA

def test_one_finger_known_answer():
    # 2.5 um at L 0.18, both ends, one cut: 55.8 ohm of poly and 76 ohm of contacts
    finger = gate("xcsn nfet_01v8_lvt gate_csn d_csn 1 2.5 0.18 2 1 0.0 1.0")
    assert gate_noise.finger_ohms(finger, SHEET, CONTACT) == pytest.approx(131.787, abs=1e-3)
    assert gate_noise.device_ohms(finger, SHEET, CONTACT) == pytest.approx(132.787, abs=1e-3)


def test_both_ends_quarter_the_distributed_term():
    one = gate("xcsn nfet_01v8_lvt gate_csn d_csn 1 10 0.18 1 1 0.0 1.0")
    two = gate("xcsn nfet_01v8_lvt gate_csn d_csn 1 10 0.18 2 1 0.0 1.0")
    assert gate_noise.finger_ohms(one, SHEET, 0.0) == pytest.approx(892.593, abs=1e-3)
    assert gate_noise.finger_ohms(one, SHEET, 0.0) == pytest.approx(4 * gate_noise.finger_ohms(two, SHEET, 0.0))


def test_contact_term_per_cut_and_neck_halved_for_two_ends():
    one = gate("xcsn nfet_01v8_lvt gate_csn d_csn 1 10 0.18 1 2 1.5 1.0")
    two = gate("xcsn nfet_01v8_lvt gate_csn d_csn 1 10 0.18 2 2 1.5 1.0")
    end = 152.0 / 2 + 1.5 * 48.2
    assert gate_noise.finger_ohms(one, 0.0, CONTACT) == pytest.approx(76.0)
    assert gate_noise.finger_ohms(one, SHEET, CONTACT) - gate_noise.finger_ohms(one, SHEET, 0.0) == pytest.approx(76.0)
    assert gate_noise.finger_ohms(one, SHEET, CONTACT) == pytest.approx(892.593 + end, abs=1e-3)
    assert gate_noise.finger_ohms(two, SHEET, CONTACT) == pytest.approx(892.593 / 4 + end / 2, abs=1e-3)


def test_device_divides_by_fingers_and_adds_wiring():
    device = gate("xcsn nfet_01v8_lvt gate_csn d_csn 20 10 0.18 1 1 0.61 11.6")
    assert gate_noise.device_ohms(device, SHEET, CONTACT) == pytest.approx(65.300, abs=1e-3)


def test_tech_values_in_milliohms():
    text = ("variants (),(orig),(si)\n resist (allpolynonres)/active   48200\n contact pc,xpc\t\t\t152000\n"
            " contact mcon 9300\nvariants (hrhc),(hrlc)\n resist (allpolynonres)/active   57000\n contact pc,xpc 180000\n")
    assert gate_noise.read_tech(text) == (48.2, 152.0)


def test_tech_without_poly_fails():
    with pytest.raises(BenchError, match="poly"):
        gate_noise.read_tech(" resist (allli)/locali 12800\n contact mcon 9300\n")


# RECORD

def test_record_of_the_drawn_core_before_the_redraw():
    gates = gate_noise.read_gates(case("ditan_core_current.gates"), "case", CORE)
    ohms = {device: gate_noise.device_ohms(gates[device], SHEET, CONTACT) for device in CORE}
    assert ohms["xcsn"] == pytest.approx(65.300, abs=1e-3)
    assert ohms["xcsp"] == pytest.approx(42.039, abs=1e-3)


@pytest.mark.parametrize("line, message", [
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2 10.0 0.18 1 1 0.5", "fields"),
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2 1O.0 0.18 1 1 0.5 0.35", "not a number"),
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2 10.0 nan 1 1 0.5 0.35", "not finite"),
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2 10.0 0.18 1 1 0.5 inf", "not finite"),
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2.5 10.0 0.18 1 1 0.5 0.35", "whole"),
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2 10.0 0.18 3 1 0.5 0.35", "ends"),
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2 10.0 0.18 1 0 0.5 0.35", "cuts"),
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2 10.0 0.18 1 1 0.5 0", "wiring"),
    ("xcsn nfet_01v8_lvt gate_csn d_csn 2 -10.0 0.18 1 1 0.5 0.35", "positive"),
])
def test_garbled_line_fails(line, message):
    text = re.sub(r"^xcsn .*$", line, case("gate_core.gates"), flags=re.MULTILINE)
    with pytest.raises(BenchError, match=message):
        core_gates(text)


def test_missing_device_line_fails():
    text = re.sub(r"^xcsp .*\n", "", case("gate_core.gates"), flags=re.MULTILINE)
    with pytest.raises(BenchError, match="no line for xcsp"):
        core_gates(text)


def test_device_listed_twice_fails():
    text = case("gate_core.gates") + "xcsn nfet_01v8_lvt gate_csn d_csn 2 10.0 0.18 1 1 0.5 0.35\n"
    with pytest.raises(BenchError, match="twice"):
        core_gates(text)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no gate record"):
        gate_noise.load_record(str(tmp_path / "ditan_core.gates"), CORE)


# NETLIST

def test_every_finger_gets_its_own_resistor():
    gates = core_gates()
    text, found = gate_noise.insert_resistors(case("gate_core.spice"), "ditan_core", gates, "drawn", SHEET, CONTACT)
    assert found == {"xcgn": 1, "xcgp": 1, "xcsn": 2, "xcsp": 1}
    assert gate_noise.verify(text, "ditan_core", gates, found) == 5
    # the swapped finger, the copy device and the nfet_01v8 stay as they were
    assert "X1 vss ggate_xcsn_2 d_csn vss" in text
    assert "X5 copy_csn gate_csn vss vss" in text
    assert "X6 d_csn gate_csn vss vss" in text
    assert resistor(text, "rgate_xcsn_wire") == pytest.approx(0.35)
    assert resistor(text, "rgate_xcsn_1") == pytest.approx(1068.69, abs=0.01)
    assert resistor(text, "rgate_xcsn_2") == pytest.approx(1068.69, abs=0.01)
    assert resistor(text, "rgate_xcgp_1") == pytest.approx(176.862, abs=1e-3)
    assert "rgate_xcsn_wire gate_csn ggate_xcsn_pad" in text


def test_device_not_found_fails():
    text = case("gate_core.gates").replace("xcgn nfet_01v8_lvt vb_cgn d_cgn", "xcgn nfet_01v8_lvt vb_cgn d_cgp")
    with pytest.raises(BenchError, match="xcgn .* not found"):
        gate_noise.insert_resistors(case("gate_core.spice"), "ditan_core", core_gates(text), "drawn", SHEET, CONTACT)


@pytest.mark.parametrize("nf", ["1", "3"])
def test_finger_count_mismatch_fails(nf):
    text = case("gate_core.gates").replace("gate_csn d_csn 2 ", f"gate_csn d_csn {nf} ")
    with pytest.raises(BenchError, match="2 fingers found"):
        gate_noise.insert_resistors(case("gate_core.spice"), "ditan_core", core_gates(text), "drawn", SHEET, CONTACT)


def test_stale_finger_width_fails():
    text = case("gate_core.gates").replace("gate_csn d_csn 2 10.0", "gate_csn d_csn 2 2.5")
    with pytest.raises(BenchError, match="w=10"):
        gate_noise.insert_resistors(case("gate_core.spice"), "ditan_core", core_gates(text), "drawn", SHEET, CONTACT)


def test_lost_resistor_fails():
    gates = core_gates()
    text, found = gate_noise.insert_resistors(case("gate_core.spice"), "ditan_core", gates, "drawn", SHEET, CONTACT)
    text = re.sub(r"^rgate_xcsn_2 .*\n", "", text, flags=re.MULTILINE)
    with pytest.raises(BenchError, match="xcsn: 1 finger resistors written for 2"):
        gate_noise.verify(text, "ditan_core", gates, found)


def test_finger_left_on_the_gate_net_fails():
    gates = core_gates()
    text, found = gate_noise.insert_resistors(case("gate_core.spice"), "ditan_core", gates, "drawn", SHEET, CONTACT)
    text = text.replace("X0 d_csn ggate_xcsn_1 ", "X0 d_csn gate_csn ")
    with pytest.raises(BenchError, match="still sits on gate_csn"):
        gate_noise.verify(text, "ditan_core", gates, found)


def test_netlist_with_resistors_already_in_fails():
    gates = core_gates()
    text, _ = gate_noise.insert_resistors(case("gate_core.spice"), "ditan_core", gates, "drawn", SHEET, CONTACT)
    with pytest.raises(BenchError, match="already"):
        gate_noise.insert_resistors(text, "ditan_core", gates, "drawn", SHEET, CONTACT)


def test_planned_follower_takes_one_resistor_for_its_fingers():
    gates = gate_noise.read_gates("xfollow nfet_01v8_lvt gate vdd 80 2.5 0.15 2 1 0.5 0.06\n", "case", ("xfollow",))
    text, found = gate_noise.insert_resistors(case("gate_core.spice"), "ditan_buffer", gates, "planned", SHEET, CONTACT)
    assert found == {"xfollow": 1}
    assert gate_noise.verify(text, "ditan_buffer", gates, found) == 1
    finger = 48.2 * 2.5 / (12 * 0.15) + (152.0 + 0.5 * 48.2) / 2
    assert resistor(text, "rgate_xfollow_1") == pytest.approx(finger / 80, rel=1e-5)
    assert gate_noise.device_ohms(gates["xfollow"], SHEET, CONTACT) == pytest.approx(1.997, abs=1e-3)


def test_planned_fingers_must_make_the_schematic_width():
    gates = gate_noise.read_gates("xfollow nfet_01v8_lvt gate vdd 80 2.4 0.15 2 1 0.5 0.06\n", "case", ("xfollow",))
    with pytest.raises(BenchError, match="whole number of 2.4 um fingers"):
        gate_noise.insert_resistors(case("gate_core.spice"), "ditan_buffer", gates, "planned", SHEET, CONTACT)


def test_committed_plan_gives_about_two_ohm():
    gates = gate_noise.load_record(gate_noise.PLANNED, ("xfollow",))
    assert gate_noise.device_ohms(gates["xfollow"], SHEET, CONTACT) == pytest.approx(2.0, abs=0.05)


# RUNS

def test_deck_takes_corner_and_netlist_after_its_title():
    text = gate_noise.deck(gate_noise.DECKS[0][1], "/run/header.spice", "/run/cells_gate.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* DITAN noise figure")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells_gate.spice"]
    assert f".include {os.path.join(gate_noise.ROOT, 'benches/measure/noise.spice')}" in lines


def test_figures_read_from_the_run():
    output = "nf_max_db = 5.7916\ngain_min_db         =  1.541232e+01 at=  8.600000e+08\n"
    assert gate_noise.read_figures(output, ("nf_max_db", "gain_min_db"), "run") == {
        "nf_max_db": 5.7916, "gain_min_db": 15.41232}


@pytest.mark.parametrize("output, message", [
    ("nf_max_db = \n", "not printed"),
    ("nf_max_db = nan\n", "not finite"),
    ("Error: no such vector onoise_rsrc\nnf_max_db = 5.1\n", "no such vector"),
])
def test_failed_run_fails(output, message):
    with pytest.raises(BenchError, match=message):
        gate_noise.read_figures(output, ("nf_max_db",), "run")
