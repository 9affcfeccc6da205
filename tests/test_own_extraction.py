import pathlib

import pytest

from tests.tcl_script import Script

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROCEDURES = Script(ROOT / "layout" / "extracted_netlist.tcl")

CMIM = "X7 vfb vo cap_cmim l=5.6u w=5.6u"


def raised(lines):
    text = "\n".join(lines)
    return PROCEDURES.value(f"puts [dict get [extracted::raise_wires {{{text}}}] text]").splitlines()


def counts(lines):
    text = "\n".join(lines)
    return PROCEDURES.dict(f"dict remove [extracted::raise_wires {{{text}}}] text")


# wire resistors

def test_a_wire_just_under_one_ohm_is_raised():
    assert raised(["R1 a b 0.999"]) == ["R1 a b 1"]


@pytest.mark.parametrize("value", ["1.0", "1.2"])
def test_a_wire_of_one_ohm_or_more_is_kept(value):
    assert raised([f"R1 a b {value}"]) == [f"R1 a b {value}"]


@pytest.mark.parametrize("value", ["0.5m", "12.3m"])
def test_milliohm_wires_are_raised(value):
    assert raised([f"R1 a.t0 a.n3 {value}"]) == ["R1 a.t0 a.n3 1"]


def test_a_kit_capacitor_is_untouched():
    assert raised([CMIM, "R1 vfb vfb.t1 0.2"]) == [CMIM, "R1 vfb vfb.t1 1"]


def test_resistors_are_counted():
    figures = counts(["R1 a b 0.999", "R2 a c 1.2", "R3 c d 12.3m", CMIM])
    assert figures["resistors"] == "3"
    assert figures["raised"] == "2"
    assert float(figures["smallest"]) == pytest.approx(0.0123)
    assert float(figures["largest"]) == pytest.approx(1.2)


@pytest.mark.parametrize("value", ["0.4q", "abc", "1.2.3", "r=0.5"])
def test_a_garbled_value_fails(value):
    output = PROCEDURES.error(f"extracted::raise_wires {{R1 a b {value}\n{CMIM}}}")
    assert f"cannot read the resistor card: R1 a b {value}" in output


def test_a_resistor_with_more_fields_fails():
    output = PROCEDURES.error("extracted::raise_wires {R1 a b 0.5 tc1=0.01}")
    assert "cannot read the resistor card" in output


# pre-layout flag

def post_layout(lines):
    text = "\n".join(lines)
    return PROCEDURES.value(f"puts [dict get [extracted::post_layout {{{text}}}] text]").splitlines()


def test_mos_cards_are_marked_post_layout():
    nmos = "X3 d g s vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u"
    assert post_layout([nmos, CMIM, "R1 a b 1"]) == [nmos + " pre_layout=0", CMIM, "R1 a b 1"]


def test_continued_mos_card_is_joined_first():
    assert post_layout(["X3 d g s vss sg13_hv_pmos w=2u", "+ l=2u"]) == ["X3 d g s vss sg13_hv_pmos w=2u l=2u pre_layout=0"]


def test_mos_card_with_pre_layout_fails():
    output = PROCEDURES.error("extracted::post_layout {X3 d g s vss sg13_hv_nmos w=2u l=2u pre_layout=1}")
    assert "already sets pre_layout" in output
