import os
import tkinter

import pytest

PAINT = os.path.join(os.path.dirname(__file__), "..", "layout", "paint.tcl")


@pytest.fixture(scope="module")
def tcl():
    interp = tkinter.Tcl()
    # Magic's own command, called once as the file loads
    interp.eval("proc snap {args} {}")
    interp.eval("source {%s}" % os.path.abspath(PAINT))
    return interp


def number(tcl, command):
    return float(tcl.eval(command))


# CUTS
# Counts read from Magic's GDS of 1 um contact areas (2 um for via4).

def test_cut_counts_match_magic_output(tcl):
    assert number(tcl, "cut_count mcon 0 0 1 1") == 9
    assert number(tcl, "cut_count m2c 0 0 1 1") == 9
    assert number(tcl, "cut_count m3c 0 0 1 1") == 4
    assert number(tcl, "cut_count via3 0 0 1 1") == 4
    assert number(tcl, "cut_count via4 0 0 2 2") == 1


def test_cut_count_follows_each_side(tcl):
    assert number(tcl, "cut_count m3c 0 0 1 2.2") == 10
    assert number(tcl, "cut_count m3c 0 0 2.2 1") == 10


def test_an_area_under_one_cut_holds_none(tcl):
    assert number(tcl, "cut_count m2c 0 0 0.25 1") == 0


def test_an_unknown_cut_type_fails(tcl):
    with pytest.raises(tkinter.TclError):
        tcl.eval("cut_count via9 0 0 1 1")


# STRAPS
# A metal1 strap 1 um wide and 12 um long is 1.5 ohm end to end.

def test_strap_fed_from_both_ends_is_a_twelfth(tcl):
    assert number(tcl, "strap_ohm {{0 1 12 m1}} 12 2") == pytest.approx(0.125)


def test_strap_fed_from_one_end_is_a_third(tcl):
    assert number(tcl, "strap_ohm {{0 1 12 m1}} 12 1") == pytest.approx(0.5)


def test_metal2_over_metal1_halves_a_strap(tcl):
    assert number(tcl, "strap_ohm {{0 1 12 {m1 m2}}} 12 2") == pytest.approx(0.0625)


def test_unequal_straps_combine_in_either_order(tcl):
    # 1 um and 3 um of metal1: 0.125 and 0.0417 ohm, 0.03125 ohm together
    assert number(tcl, "strap_ohm {{0 1 12 m1} {5 8 12 m1}} 12 2") == pytest.approx(0.03125)
    assert number(tcl, "strap_ohm {{5 8 12 m1} {0 1 12 m1}} 12 2") == pytest.approx(0.03125)


def test_a_strap_of_unknown_metal_fails(tcl):
    with pytest.raises(tkinter.TclError):
        tcl.eval("strap_ohm {{0 1 12 m9}} 12 2")


def test_a_strap_of_no_width_fails(tcl):
    with pytest.raises(tkinter.TclError):
        tcl.eval("strap_ohm {{1 1 12 m1}} 12 2")


# PADS
# Neck: finger-wide poly from the finger's end to the pad, then pad-wide poly to the cut.

def test_neck_of_an_nmos_pad_at_l_018(tcl):
    neck = number(tcl, "dict get [strap_geometry nfet_01v8_lvt 0.18] neck")
    assert neck == pytest.approx(0.11 / 0.18 + 0.08 / 0.33)


def test_neck_of_a_pmos_pad_at_l_025(tcl):
    neck = number(tcl, "dict get [strap_geometry pfet_01v8 0.25] neck")
    assert neck == pytest.approx(0.155 / 0.25 + 0.08 / 0.33)


def test_neck_of_a_finger_wide_contact_at_l_035(tcl):
    neck = number(tcl, "dict get [strap_geometry pfet_01v8_lvt 0.35] neck")
    assert neck == pytest.approx(0.235 / 0.35)


def test_one_cut_a_pad_until_the_finger_holds_two(tcl):
    assert number(tcl, "dict get [strap_geometry nfet_01v8_lvt 0.18] cuts") == 1
    assert number(tcl, "dict get [strap_geometry pfet_01v8_lvt 0.35] cuts") == 1
    assert number(tcl, "dict get [strap_geometry nfet_01v8 0.7] cuts") == 2


# BAR RUNS

def test_worst_run_at_the_right_end(tcl):
    run, x = tcl.eval("worst_bar_run 0 10 {{2 3} {6 7}}").split()
    assert float(run) == pytest.approx(3.0)
    assert float(x) == pytest.approx(7.04)


def test_worst_run_at_the_left_end(tcl):
    run, x = tcl.eval("worst_bar_run 0 10 {{3 4} {7 8}}").split()
    assert float(run) == pytest.approx(3.0)
    assert float(x) == pytest.approx(2.95)


def test_a_strap_off_the_bar_fails(tcl):
    with pytest.raises(tkinter.TclError):
        tcl.eval("worst_bar_run 0 10 {{2 3} {9 12}}")
