import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from measure import extracted_gain as bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULE = "measure.extracted_gain"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

PINS = "pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb col sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vdd vss"
SIZES = bench.drawn_sizes()
DRAWN = bench.drawn_ratio(SIZES)
SMALL, LARGE = SIZES["divider_small"], SIZES["divider_large"]

# one 5.6 um unit at cap_typ and 27 C, 1.5 fF/um2 and 0.04 fF/um of edge
UNIT = 1.5e-15 * 5.6 * 5.6 + 40e-18 * 2 * (5.6 + 5.6)
CF = SMALL * UNIT
CA = LARGE * UNIT


def row_limit():
    configuration = tomllib.loads((ROOT / "signoff/photoreceptor.toml").read_text())
    rows = [row for row in configuration["spec"] if row["name"] == "extracted_gain_error"]
    assert len(rows) == 1
    return rows[0]["max"]


def divider(pixel, small=SMALL, large=LARGE):
    lines = []
    for unit in range(small):
        lines.append(f"Xs{pixel}u{unit} xpixel{pixel}_vfb__a_{pixel}_t{unit} vo{pixel}__label{pixel}xt{unit} "
                     "cap_cmim l=5.6u w=5.6u")
    for unit in range(large):
        lines.append(f"Xl{pixel}u{unit} xpixel{pixel}_vfb__a_{pixel}_t{unit + small} vss__label16xt{unit} "
                     "cap_cmim l=5.6u w=5.6u")
    lines.append(f"Xc{pixel} pd{pixel}__label{pixel}xt0 vo{pixel} cap_cmim l=3.12u w=3.12u")
    return lines


def capacitor(name, first, second, farad):
    return f"C{name} {first} {second} {farad:.9g}"


def group_netlist(extra=(), pixels=range(8), dividers=None):
    dividers = dividers or {}
    lines = ["* stand-in for the extracted photoreceptor_group", f".subckt photoreceptor_group {PINS}"]
    for pixel in pixels:
        lines += dividers.get(pixel, divider(pixel))
    lines += list(extra)
    lines.append(".ends photoreceptor_group")
    return "\n".join(lines) + "\n"


def header(section="cap_typ", models=MODELS, temperature=27):
    return "\n".join([
        f"* {section}",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerCAP.lib {section}",
        f".temp {temperature}",
        ".param vdd=3.3",
    ]) + "\n"


def run_bench(folder, netlist, head=None, temperature=27, kit=PDK_ROOT):
    header_path = folder / "header.spice"
    header_path.write_text(head if head is not None else header(temperature=temperature))
    cells = folder / "cells.spice"
    if netlist is not None:
        cells.write_text(netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header_path),
                       SIGNOFF_NETLIST=str(cells), SIGNOFF_CORNER="tt", SIGNOFF_TEMP=str(temperature),
                       PDK_ROOT=str(kit))
    return subprocess.run([sys.executable, "-m", MODULE], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


def no_figure(result, reason):
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert not re.search(r"(?m)^\w+ = ", result.stdout), output
    assert reason in result.stderr, output


def ground_parasitic(pixel, fraction):
    """Parasitic from vfb to vss that moves Acl by fraction of the drawn ratio."""
    return capacitor(f"p{pixel}", f"xpixel{pixel}_vfb__a_{pixel}_t0", "vss", fraction * DRAWN * CF)


def feedback_parasitic(pixel, fraction):
    """Parasitic from vfb to vo that lowers Acl by fraction of the drawn ratio."""
    total = CA / (DRAWN * (1 - fraction) - 1)
    return capacitor(f"f{pixel}", f"xpixel{pixel}_vfb__a_{pixel}_t1", f"vo{pixel}__label{pixel}xt0", total - CF)


# gain figures

def test_drawn_divider_has_no_error(tmp_path):
    found = figures(run_bench(tmp_path, group_netlist()))
    assert found["drawn_acl"] == pytest.approx((SMALL + LARGE) / SMALL, rel=1e-6)
    assert found["extracted_gain_error"] < 1e-9
    for pixel in range(8):
        assert found[f"acl_{pixel}"] == pytest.approx(DRAWN, rel=1e-6)


@pytest.mark.parametrize("margin, met", [(-0.001, True), (0.001, False)])
def test_error_at_the_row_limit(tmp_path, margin, met):
    limit = row_limit()
    found = figures(run_bench(tmp_path, group_netlist([ground_parasitic(4, limit + margin)])))
    assert found["extracted_gain_error"] == pytest.approx(limit + margin, rel=1e-4)
    assert (found["extracted_gain_error"] <= limit) is met
    assert found["acl_4"] == pytest.approx(DRAWN * (1 + limit + margin), rel=1e-5)


@pytest.mark.parametrize("fractions", [{2: 0.02, 5: 0.04}, {2: 0.04, 5: 0.02}])
def test_worst_pixel_in_both_orders(tmp_path, fractions):
    extra = [ground_parasitic(pixel, fraction) for pixel, fraction in fractions.items()]
    found = figures(run_bench(tmp_path, group_netlist(extra)))
    assert found["extracted_gain_error"] == pytest.approx(0.04, rel=1e-4)
    for pixel, fraction in fractions.items():
        assert found[f"acl_{pixel}"] == pytest.approx(DRAWN * (1 + fraction), rel=1e-5)


@pytest.mark.parametrize("low, high", [(1, 6), (6, 1)])
def test_a_low_pixel_counts_by_its_magnitude(tmp_path, low, high):
    extra = [feedback_parasitic(low, 0.03), ground_parasitic(high, 0.02)]
    found = figures(run_bench(tmp_path, group_netlist(extra)))
    assert found[f"acl_{low}"] == pytest.approx(DRAWN * 0.97, rel=1e-5)
    assert found["extracted_gain_error"] == pytest.approx(0.03, rel=1e-4)


def test_dummy_units_are_not_counted(tmp_path):
    extra = []
    for pixel in range(8):
        extra += [f"Xd{pixel}u{unit} vss__label16xt{100 + unit} vss__label16xt{200 + unit} cap_cmim l=5.6u w=5.6u"
                  for unit in range(22)]
        extra.append(f"Xd{pixel}f xpixel{pixel}_vfb__a_{pixel}_t0 xpixel{pixel}_vfb cap_cmim l=5.6u w=5.6u")
        extra.append(f"Xd{pixel}o vo{pixel}__label{pixel}xt1 vo{pixel} cap_cmim l=5.6u w=5.6u")
    found = figures(run_bench(tmp_path, group_netlist(extra)))
    assert found["extracted_gain_error"] < 1e-9


def test_hand_calculation(tmp_path):
    extra = [
        capacitor("1", "xpixel0_vfb__a_0_t3", "vss__label16xt40", 12e-15),
        capacitor("2", "vss", "xpixel0_vfb__a_0_t9", 8e-15),
        capacitor("3", "xpixel0_vfb", "vo0__label0xt2", 5e-15),
        capacitor("4", "xpixel0_vfb__a_0_t4", "xpixel0_xelement_middle__w_1_t0", 10e-15),
        capacitor("5", "xpixel0_xelement_middle", "vo0", 10e-15),
        capacitor("6", "xpixel0_xelement_middle__w_1_t1", "vss", 5e-15),
        capacitor("7", "xpixel0_vfb__a_0_t4", "xpixel0_vfb__a_0_t5", 50e-15),
    ]
    result = run_bench(tmp_path, group_netlist(extra))
    found = figures(result)

    # the middle node splits its 10 fF from vfb as 10 * 10 / 25 to vo and 10 * 5 / 25 to ground
    cf = 6 * 47.936 + 5 + 4.0
    ca = 14 * 47.936
    cp = 12 + 8 + 2.0
    acl = (cf + ca + cp) / cf
    assert (cf, ca, cp, acl) == pytest.approx((296.616, 671.104, 22.0, 3.336705), abs=1e-6)
    assert "pixel 0: Cf 296.616 fF, Ca 671.104 fF, Cp 22.000 fF at cap_typ, 27 C" in result.stdout
    assert found["acl_0"] == pytest.approx(acl, rel=1e-6)
    assert found["extracted_gain_error"] == pytest.approx(acl / DRAWN - 1, rel=1e-4)


@pytest.mark.parametrize("section, temperature, area, edge", [
    ("cap_typ", 27, 1.5e-15, 40e-18),
    ("cap_bcs", 0, 0.9 * 1.5e-15, 40e-18),
    ("cap_wcs", 85, 1.1 * 1.5e-15, 40e-18),
])
def test_corner_section_and_temperature(tmp_path, section, temperature, area, edge):
    extra = [capacitor("p", "xpixel3_vfb__a_3_t0", "vss", 30e-15)]
    result = run_bench(tmp_path, group_netlist(extra), header(section, temperature=temperature),
                       temperature=temperature)
    found = figures(result)
    difference = temperature - 27
    unit = (area * 5.6 * 5.6 + edge * 2 * 11.2) * (1 + 3.6e-6 * difference + 2e-9 * difference ** 2)
    acl = (SMALL * unit + LARGE * unit + 30e-15) / (SMALL * unit)
    assert found["acl_3"] == pytest.approx(acl, rel=1e-5)
    assert found["acl_0"] == pytest.approx(DRAWN, rel=1e-6)
    assert f"at {section}, {temperature} C" in result.stdout


def test_schematic_hierarchy_is_flattened(tmp_path):
    netlist = "\n".join([
        "* stand-in for the schematic group",
        ".subckt divider_pixel common small large",
        *[f"Xsmall{unit} common small cap_cmim w=5.6u l=5.6u" for unit in range(SMALL)],
        *[f"Xlarge{unit} common large cap_cmim w=5.6u l=5.6u" for unit in range(LARGE)],
        ".ends divider_pixel",
        ".subckt photoreceptor_pixel pd vo vb vdd vss",
        "Xfeedback vb vfb pd vss row_m1",
        "Xdivider vfb vo vss divider_pixel",
        "Xcompensation pd vo compensation_pixel",
        "C1 vfb vss 10f",
        ".ends photoreceptor_pixel",
        ".subckt compensation_pixel top bottom",
        "Xunit1 top bottom cap_cmim w=3.12u l=3.12u",
        ".ends compensation_pixel",
        f".subckt photoreceptor_group {PINS}",
        *[f"Xpixel{pixel} pd{pixel} vo{pixel} vb vdd vss photoreceptor_pixel" for pixel in range(8)],
        ".ends photoreceptor_group",
    ]) + "\n"
    found = figures(run_bench(tmp_path, netlist))
    for pixel in range(8):
        assert found[f"acl_{pixel}"] == pytest.approx(DRAWN + 10e-15 / CF, rel=1e-6)


# no figure

def test_missing_netlist_fails(tmp_path):
    no_figure(run_bench(tmp_path, None), "cells.spice")


def test_empty_netlist_fails(tmp_path):
    no_figure(run_bench(tmp_path, ""), "no subcircuit photoreceptor_group")


@pytest.mark.parametrize("card, reason", [
    ("Cw1 xpixel0_vfb vss 1.2.3f", "1.2.3f"),
    ("Cw1 xpixel0_vfb vss", "cannot read the capacitor card"),
    ("Cw1 xpixel0_vfb vss -2f", "negative capacitance"),
    ("X99 xpixel0_vfb vss cap_cmim l=5.6q w=5.6u", "5.6q"),
    ("X99 xpixel0_vfb vss cap_cmim l=5.6u", "cannot read the cap_cmim card"),
    ("X99 xpixel0_vfb vss cap_cmim l={unit} w=5.6u", "{unit}"),
    (".subckt photoreceptor_pixel pd vo", "cannot read the subcircuit line"),
])
def test_garbled_netlist_fails(tmp_path, card, reason):
    no_figure(run_bench(tmp_path, group_netlist([card])), reason)


def test_netlist_without_capacitor_fails(tmp_path):
    netlist = f".subckt photoreceptor_group {PINS}\nCw1 xpixel0_vfb vss 1f\nCw2 xpixel0_vfb vo0 1f\n.ends\n"
    no_figure(run_bench(tmp_path, netlist), "no cap_cmim")


def test_pixel_without_cf_fails(tmp_path):
    netlist = group_netlist(dividers={3: divider(3, small=0)})
    no_figure(run_bench(tmp_path, netlist), "pixel 3 has no cap_cmim from xpixel3_vfb to vo3 (Cf)")


def test_pixel_without_ca_fails(tmp_path):
    netlist = group_netlist(dividers={6: divider(6, large=0)})
    no_figure(run_bench(tmp_path, netlist), "pixel 6 has no cap_cmim from xpixel6_vfb to vss (Ca)")


def test_missing_pixel_fails(tmp_path):
    no_figure(run_bench(tmp_path, group_netlist(pixels=range(7))), "pixel 7 has no cap_cmim")


def test_capacitor_to_another_net_fails(tmp_path):
    card = "X99 xpixel2_vfb__a_2_t0 vdd__label18xt3 cap_cmim l=5.6u w=5.6u"
    no_figure(run_bench(tmp_path, group_netlist([card])), "joins xpixel2_vfb to vdd")


def test_ninth_pixel_fails(tmp_path):
    no_figure(run_bench(tmp_path, group_netlist(pixels=range(9))), "xpixel8_vfb")


# kit models

@pytest.mark.parametrize("head, reason", [
    (".temp 27\n", "0 capacitor sections"),
    (header() + f".lib {MODELS}/cornerCAP.lib cap_bcs\n", "2 capacitor sections"),
    (header("cap_nominal"), "no section cap_nominal"),
])
def test_header_without_one_known_section_fails(tmp_path, head, reason):
    no_figure(run_bench(tmp_path, group_netlist(), head), reason)


def test_missing_kit_fails(tmp_path):
    no_figure(run_bench(tmp_path, group_netlist(), kit=tmp_path / "nokit"), "cornerCAP.lib")


def stand_in_kit(folder, card):
    models = folder / "kit/ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerCAP.lib").write_text(
        ".LIB cap_typ\n.param cap_carea = 2*1E-15\n.include capacitors_mod.lib\n.ENDL cap_typ\n")
    (models / "capacitors_mod.lib").write_text(
        ".subckt cap_cmim PLUS MINUS\n.param l=7u\n.ends cap_cmim\n" + card + "\n")
    return folder / "kit"


def test_stand_in_kit_card_is_read(tmp_path):
    kit = stand_in_kit(tmp_path, ".model cmim_core C (CJ=cap_carea CJSW=0)")
    extra = [capacitor("p", "xpixel0_vfb", "vss", 2e-15 * 5.6 * 5.6)]
    found = figures(run_bench(tmp_path, group_netlist(extra), kit=kit))
    assert found["acl_0"] == pytest.approx(DRAWN + 1 / SMALL, rel=1e-6)


@pytest.mark.parametrize("card, reason", [
    ("* no core card", "holds no cmim_core card"),
    (".model cmim_core C (CJ=cap_carea CJSW=40E-18 CAP=1p)", "sets cap"),
    (".model cmim_core C (CJSW=40E-18)", "sets no cj"),
    (".model cmim_core C (CJ=cap_area CJSW=40E-18)", "cannot read the expression cap_area"),
    (".model cmim_core C (CJ=cap_carea**2 CJSW=40E-18)", "cannot read the expression"),
    (".model cmim_core R (R=1)", "not a capacitor model"),
])
def test_unreadable_core_card_fails(tmp_path, card, reason):
    kit = stand_in_kit(tmp_path, card)
    no_figure(run_bench(tmp_path, group_netlist(), kit=kit), reason)


# kit expressions

@pytest.mark.parametrize("text, value", [
    ("0.9*1.5E-15", 1.35e-15),
    ("40f", 4e-14),
    ("{2 * (1 + ratio)}", 6.0),
    ("'-ratio/4'", -0.5),
])
def test_expressions(text, value):
    assert bench.evaluate(text, {"ratio": 2.0}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["2**3", "__import__('os')", "sqrt(2)", "1.5.2", "ratio / 0", "unknown"])
def test_unreadable_expression_fails(text):
    with pytest.raises(ValueError):
        bench.evaluate(text, {"ratio": 2.0})
