import os
import re

import klayout.db as db
import pytest

import em_check
from em_check import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")
KIT_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), em_check.TECH_LEF)
LEF = """LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;
END li1

LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via Iavg_max at Tj = 90oC
END mcon

LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um Iavg_max at Tj = 90oC
  ACCURRENTDENSITY RMS 6.1 ; # mA/um Irms_max at Tj = 90oC
END met1

LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via2
"""
CURRENTS = {"cgn": 1.4, "csn": 5.2, "csp": 3.1}


def path(line):
    return em_check.Path(line.split(), "case")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# TECH LEF

def test_ratings_read_by_layer_and_type():
    assert em_check.read_ratings(LEF) == {"mcon": ("CUT", 0.36), "met1": ("ROUTING", 2.8), "via2": ("CUT", 0.48)}


def test_kit_ratings_at_90c():
    with open(KIT_LEF) as handle:
        ratings = em_check.read_ratings(handle.read())
    expected = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49,
                "met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
    assert {layer: rating for layer, (_, rating) in ratings.items()} == expected
    assert "li1" not in ratings


def test_layer_without_rating_fails():
    with pytest.raises(BenchError, match="no current rating for li1"):
        em_check.capacity(path("strap csn 1 li1 width 0 0 1 0.1"), 1.0, em_check.read_ratings(LEF))


def test_cut_layer_measured_by_width_fails():
    with pytest.raises(BenchError, match="CUT layer"):
        em_check.capacity(path("landing csn 1 via2 width 0 0 1 0.1"), 1.0, em_check.read_ratings(LEF))


# RATIOS

def test_ratio_known_answer_for_cuts_and_width():
    ratings = em_check.read_ratings(LEF)
    paths = [path("landing csn 1 via2 cuts 0 0 1 1"), path("rail cgn+csn+csp 1 met1 width 0 0 0.1 3")]
    rows = em_check.path_rows(paths, {"landing": 3.0, "rail": 2.5}, CURRENTS, ratings)
    # three via2 cuts: 3 x 0.48 x 0.55 = 0.792 mA against 5.2 mA
    assert rows[0][2:] == pytest.approx((5.2, 0.792, 0.152308), abs=1e-6)
    # 2.5 um of met1: 2.5 x 2.8 x 0.55 = 3.85 mA against 9.7 mA
    assert rows[1][2:] == pytest.approx((9.7, 3.85, 0.396907), abs=1e-6)


def test_share_scales_the_current():
    ratings = em_check.read_ratings(LEF)
    rows = em_check.path_rows([path("track csn 0.25 met1 width 0 0 0.1 3")], {"track": 1.0}, CURRENTS, ratings)
    assert rows[0][2] == pytest.approx(1.3)
    assert rows[0][4] == pytest.approx(1.54 / 1.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_path_in_either_order(order):
    rows = [("rail", "met1", 9.7, 3.85, 0.3969), ("landing", "via2", 5.2, 0.792, 0.1523)]
    assert em_check.worst_ratio([rows[index] for index in order]) == 0.1523


# RECORD

def test_record_of_the_drawn_core_before_the_redraw():
    paths = em_check.read_paths(case("ditan_core_current.em"), "case")
    assert len(paths) == 19
    rail = next(item for item in paths if item.name == "vss_rail")
    assert rail.branches == ("cgn", "csn", "csp")


@pytest.mark.parametrize("line, message", [
    ("landing csn 1 via2 cuts 0 0 1", "fields"),
    ("landing cgp 1 via2 cuts 0 0 1 1", "unknown branch"),
    ("landing csn+csn 1 via2 cuts 0 0 1 1", "twice"),
    ("landing csn 1 metal2 cuts 0 0 1 1", "unknown layer"),
    ("landing csn 1 via2 count 0 0 1 1", "neither cuts nor width"),
    ("landing csn 1 via2 cuts 0 O 1 1", "not a number"),
    ("landing csn nan via2 cuts 0 0 1 1", "not finite"),
    ("landing csn 0 via2 cuts 0 0 1 1", "share"),
    ("landing csn 1.5 via2 cuts 0 0 1 1", "share"),
    ("landing csn 1 via2 cuts 0 0 0 1", "empty box"),
    ("spine csn 1 met2 width 0 0 1 1", "long side"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(BenchError, match=message):
        em_check.read_paths(f"# path branches share layer kind x1 y1 x2 y2\n{line}\n", "case")


def test_empty_record_fails():
    with pytest.raises(BenchError, match="no paths"):
        em_check.read_paths("# path branches share layer kind x1 y1 x2 y2\n\n", "case")


def test_path_listed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        em_check.read_paths("a csn 1 via2 cuts 0 0 1 1\na csp 1 via2 cuts 0 0 1 1\n", "case")


# GDS

def synthetic_gds(directory):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ditan_core")
    met2 = layout.layer(69, 20)
    via2 = layout.layer(69, 44)
    met1 = layout.layer(68, 20)
    # a vertical met2 spine 1.5 um wide
    top.shapes(met2).insert(db.DBox(10.0, 0.0, 11.5, 20.0))
    # a met1 rail drawn as two overlapping pieces, 2.5 um wide in all
    top.shapes(met1).insert(db.DBox(0.0, 30.0, 50.0, 31.5))
    top.shapes(met1).insert(db.DBox(0.0, 31.0, 50.0, 32.5))
    # three by two via2 cuts in a landing, and one more outside it
    for column in range(3):
        for row in range(2):
            x = 20.0 + 0.4 * column
            y = 5.0 + 0.4 * row
            top.shapes(via2).insert(db.DBox(x, y, x + 0.2, y + 0.2))
    top.shapes(via2).insert(db.DBox(25.0, 5.0, 25.2, 5.2))
    gds = str(directory / "synthetic.gds")
    layout.write(gds)
    return gds


def test_wire_width_and_cut_count_from_gds(tmp_path):
    gds = synthetic_gds(tmp_path)
    paths = em_check.read_paths("spine csn 1 met2 width 9 10 13 10.1\n"
                                "rail csn 1 met1 width 5 29 5.1 34\n"
                                "landing csn 1 via2 cuts 19.9 4.9 21.2 5.7\n", "case")
    amounts = em_check.measure_gds(gds, paths)
    assert amounts["spine"] == pytest.approx(1.5)
    assert amounts["rail"] == pytest.approx(2.5)
    assert amounts["landing"] == 6


def test_probe_without_shape_fails(tmp_path):
    gds = synthetic_gds(tmp_path)
    paths = em_check.read_paths("spine csn 1 met2 width 12 10 14 10.1\n", "case")
    with pytest.raises(BenchError, match="no met2 shape"):
        em_check.measure_gds(gds, paths)


def test_layer_absent_from_gds_fails(tmp_path):
    gds = synthetic_gds(tmp_path)
    paths = em_check.read_paths("landing csn 1 via3 cuts 19.9 4.9 21.2 5.7\n", "case")
    with pytest.raises(BenchError, match="no via3 shape"):
        em_check.measure_gds(gds, paths)


# CURRENTS

def test_branch_fingers_found_with_swapped_drains():
    fingers = em_check.branch_fingers(case("gate_core.spice"))
    assert fingers == {"cgn": [("X2", "sky130_fd_pr__nfet_01v8_lvt")],
                       "csn": [("X0", "sky130_fd_pr__nfet_01v8_lvt"), ("X1", "sky130_fd_pr__nfet_01v8_lvt")],
                       "csp": [("X4", "sky130_fd_pr__pfet_01v8")]}
    deck = em_check.current_deck("/run/header.spice", "/run/cells.spice", fingers)
    assert "let f_csn_1 = @m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt[id]" in deck
    assert 'echo "em_finger csn $&f_csn_1"' in deck


def test_branch_without_devices_fails():
    text = re.sub(r"^X4 .*\n\+.*\n", "", case("gate_core.spice"), flags=re.MULTILINE)
    with pytest.raises(BenchError, match="branch csp"):
        em_check.branch_fingers(text)


FINGERS = {"cgn": [("X2", "m")], "csn": [("X0", "m"), ("X1", "m")], "csp": [("X4", "m")]}


def test_branch_currents_summed_in_milliamps():
    output = ("em_finger cgn 1.4e-3\nem_finger csn 2.6e-03\nem_finger csn 2.6e-03\n"
              "em_finger csp 3.1e-3\n")
    assert em_check.branch_currents(output, FINGERS) == pytest.approx({"cgn": 1.4, "csn": 5.2, "csp": 3.1})


@pytest.mark.parametrize("output, message", [
    ("em_finger cgn 1.4e-3\nem_finger csn 2.6e-3\nem_finger csp 3.1e-3\n", "1 finger currents for 2"),
    ("em_finger cgn 1.4e-3\nem_finger csn 2.6e-3\nem_finger csn -2.6e-3\nem_finger csp 3.1e-3\n", "both ways"),
    ("em_finger cgn nan\nem_finger csn 2.6e-3\nem_finger csn 2.6e-3\nem_finger csp 3.1e-3\n", "not finite"),
    ("em_finger cgn 1.4e-3\nem_finger csn 2.6e-3\nem_finger csn 2.6e-3\nem_finger csp\n", "0 finger currents"),
    ("Error: no such vector\nem_finger cgn 1.4e-3\n", "no such vector"),
    ("em_finger cgn 2e-8\nem_finger csn 2.6e-3\nem_finger csn 2.6e-3\nem_finger csp 3.1e-3\n", "not awake"),
])
def test_bad_currents_fail(output, message):
    with pytest.raises(BenchError, match=message):
        em_check.branch_currents(output, FINGERS)
