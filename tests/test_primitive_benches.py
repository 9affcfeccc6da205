import math
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

SIZES = {name: float(value) for name, value in re.findall(r"(?m)^\s*variable (\w+) ([\d.]+)\s*$",
                                                          (ROOT / "design" / "sizes.tcl").read_text())}
RATIO = SIZES["mirror_ratio"]
SMALL, LARGE = SIZES["divider_small"], SIZES["divider_large"]
DRAWN_DIVISION = SMALL / (SMALL + LARGE)


def run_deck(tmp_path, deck, cells, params=None, sizes=True):
    """Run a copy of the deck on the stand-in cells; return ({name: [values]}, output).

    sizes is True for the include that benches/sizes.tcl writes, False for none, or the
    text of another include.
    """
    work = tmp_path / "benches"
    work.mkdir(exist_ok=True)
    generated = tmp_path / "build" / "benches"
    generated.mkdir(parents=True, exist_ok=True)
    if sizes is True:
        subprocess.run(["tclsh", str(BENCHES / "sizes.tcl"), str(generated / "sizes.spice")], check=True)
    elif sizes:
        (generated / "sizes.spice").write_text(sizes)
    (work / "cells.spice").write_text(cells)
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    values = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    body = re.sub(r"(?m)^\.end\s*$", values + ".end", body)
    (work / "run.sp").write_text(title + "\n.include cells.spice\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        figures.setdefault(name, []).append(float(value))
    return figures, output


# mirror bench

def mirror(gain, diode="1e8", top="vdd"):
    """A mirror_pixel whose output is gain times the input current, and flat in its drain voltage.

    The input is a resistor from top, so the input sits at top less iin times the resistor.
    A resistor from out to in carries current only when the drains are not at equal levels.
    """
    return (".subckt mirror_pixel in out vdd\n"
            f"Vsense {top} sensed 0\n"
            f"Rdiode sensed in {diode}\n"
            f"Fout vdd out Vsense {gain}\n"
            "Rdrains out in 1k\n"
            ".ends\n")


@pytest.mark.parametrize("iin", ["10p", "1n", "10n"])
@pytest.mark.parametrize("factor", [1.03, 0.97])
def test_mirror_error_is_the_magnitude_against_the_drawn_ratio(tmp_path, iin, factor):
    figures, output = run_deck(tmp_path, "mirror.sp", mirror(factor * RATIO), {"iin": iin})
    assert figures["ratio"] == [pytest.approx(factor, abs=1e-5)], output[-2000:]
    assert figures["ratio_error"] == [pytest.approx(0.03, abs=1e-5)], output[-2000:]


@pytest.mark.parametrize("factor,error", [(1.049, 0.049), (1.051, 0.051), (0.951, 0.049), (0.949, 0.051)])
def test_mirror_error_around_the_limit(tmp_path, factor, error):
    figures, output = run_deck(tmp_path, "mirror.sp", mirror(factor * RATIO), {"iin": "1n"})
    assert figures["ratio_error"] == [pytest.approx(error, abs=1e-5)], output[-2000:]


def test_exact_mirror_reads_no_error(tmp_path):
    figures, output = run_deck(tmp_path, "mirror.sp", mirror(RATIO), {"iin": "1n"})
    assert figures["ratio_error"] == [pytest.approx(0, abs=1e-6)], output[-2000:]


def test_mirror_output_is_held_at_the_input_level(tmp_path):
    # 1 mV between the drains would put 1 uA through the 1 kohm stand-in, a thousand times iin
    figures, output = run_deck(tmp_path, "mirror.sp", mirror(RATIO), {"iin": "1n"})
    assert figures["ratio"] == [pytest.approx(1, abs=1e-6)], output[-2000:]


# input level cases
INPUT_LEVELS = [
    ("below_ground", "3.31e9", "vdd", False),
    ("above_ground", "3.29e9", "vdd", True),
    ("above_vdd", "1", "high", False),
]


@pytest.mark.parametrize("case,diode,top,passes", INPUT_LEVELS, ids=[case[0] for case in INPUT_LEVELS])
def test_mirror_input_outside_the_supply_prints_no_figure(tmp_path, case, diode, top, passes):
    cells = mirror(RATIO, diode, top) + "Vhigh high 0 3.31\n"
    figures, output = run_deck(tmp_path, "mirror.sp", cells, {"iin": "1n"})
    assert (sorted(figures) == ["ratio", "ratio_error"]) if passes else (figures == {}), output[-2000:]


@pytest.mark.parametrize("sizes", [False, ".param mirror_ratio=0\n", ".param mirror_ratio=-28\n",
                                   ".param mirror_ratio=257\n", ".param divider_small=6 divider_large=14\n"],
                         ids=["missing", "zero", "negative", "past_256", "no_ratio"])
def test_mirror_without_its_drawn_ratio_prints_no_figure(tmp_path, sizes):
    figures, output = run_deck(tmp_path, "mirror.sp", mirror(RATIO), {"iin": "1n"}, sizes=sizes)
    assert figures == {}, output[-2000:]


@pytest.mark.parametrize("ratio", [
    "",
    "none",
    "2 8",
    "28m",
    "28k",
    pytest.param("28q", marks=pytest.mark.xfail(
        reason="listed miss: ngspice reads a count with trailing letters that are no unit prefix as the number in front",
        strict=True)),
])
def test_mirror_with_a_garbled_ratio_prints_no_figure(tmp_path, ratio):
    figures, output = run_deck(tmp_path, "mirror.sp", mirror(RATIO), {"iin": "1n"},
                               sizes=f".param mirror_ratio={ratio}\n")
    assert figures == {}, output[-2000:]


@pytest.mark.parametrize("ratio", [1, 256])
def test_mirror_ratio_at_the_ends_of_its_range_prints_figures(tmp_path, ratio):
    figures, output = run_deck(tmp_path, "mirror.sp", mirror(ratio), {"iin": "1n"},
                               sizes=f".param mirror_ratio={ratio}\n")
    assert figures["ratio_error"] == [pytest.approx(0, abs=1e-6)], output[-2000:]


def test_mirror_with_no_operating_point_prints_no_figure(tmp_path):
    # input without DC path
    cells = ".subckt mirror_pixel in out vdd\nCdiode vdd in 1p\nRout vdd out 1meg\n.ends\n"
    figures, output = run_deck(tmp_path, "mirror.sp", cells, {"iin": "1n"})
    assert figures == {}, output[-2000:]


# divider bench

def divider(small, large, common_to_ground=0.0):
    lines = [".subckt divider_pixel common small large",
             f"Csmall common small {small}f",
             f"Clarge common large {large}f"]
    if common_to_ground:
        lines.append(f"Cground common 0 {common_to_ground}f")
    return "\n".join(lines + [".ends"]) + "\n"


def test_drawn_divider_reads_its_drawn_ratio(tmp_path):
    figures, output = run_deck(tmp_path, "divider.sp", divider(48 * SMALL, 48 * LARGE))
    assert figures["ratio"] == [pytest.approx(0.3, abs=1e-6)], output[-2000:]
    assert figures["ratio_error"] == [pytest.approx(0, abs=1e-6)], output[-2000:]


def test_divider_counts_the_top_plates_load_to_ground(tmp_path):
    # 30 fF top-plate parasitic
    figures, output = run_deck(tmp_path, "divider.sp", divider(288, 672, 30))
    assert figures["ratio"] == [pytest.approx(288 / 990, rel=1e-5)], output[-2000:]
    assert figures["ratio_error"] == [pytest.approx(1 - 288 / 990 / 0.3, rel=1e-4)], output[-2000:]


def small_for(division, large=672.0):
    return division * large / (1 - division)


@pytest.mark.parametrize("error", [0.019, 0.021])
@pytest.mark.parametrize("sense", [1, -1])
def test_divider_error_around_the_limit(tmp_path, error, sense):
    division = DRAWN_DIVISION * (1 + sense * error)
    figures, output = run_deck(tmp_path, "divider.sp", divider(small_for(division), 672))
    assert figures["ratio"] == [pytest.approx(division, rel=1e-5)], output[-2000:]
    assert figures["ratio_error"] == [pytest.approx(error, abs=1e-5)], output[-2000:]


@pytest.mark.parametrize("sizes", [False, ".param divider_small=0 divider_large=14\n",
                                   ".param divider_small=6 divider_large=0\n", ".param divider_small=6 divider_large=251\n",
                                   ".param divider_small=none divider_large=14\n", ".param mirror_ratio=28\n"],
                         ids=["missing", "small_zero", "large_zero", "past_256", "garbled", "no_counts"])
def test_divider_without_its_drawn_counts_prints_no_figure(tmp_path, sizes):
    figures, output = run_deck(tmp_path, "divider.sp", divider(288, 672), sizes=sizes)
    assert figures == {}, output[-2000:]


def test_divider_of_256_units_prints_figures(tmp_path):
    figures, output = run_deck(tmp_path, "divider.sp", divider(60, 2500),
                               sizes=".param divider_small=6 divider_large=250\n")
    assert figures["ratio_error"] == [pytest.approx(0, abs=1e-6)], output[-2000:]


@pytest.mark.parametrize("small,large", [(288, 0), (0, 672)], ids=["small_only", "large_only"])
def test_divider_of_one_side_prints_no_figure(tmp_path, small, large):
    # the top plates then follow small wholly, or not at all
    text = divider(small, large).replace("Csmall common small 0f\n", "").replace("Clarge common large 0f\n", "")
    figures, output = run_deck(tmp_path, "divider.sp", text)
    assert figures == {}, output[-2000:]


# element bench

def element_polynomial(linear, square, cube):
    """An element whose current from a to b is linear V + square V^2 + cube V^3, with V from a to b.

    Its conductance is linear at 0 V, and linear + 0.8 square + 0.48 cube at 0.4 V and
    linear - 0.8 square + 0.48 cube at -0.4 V. The middle node joins b through 1 ohm.
    """
    # products, since ngspice takes the magnitude of a negative base under ^
    across = "v(a,middle)"
    current = f"{linear}*{across} + {square}*{across}*{across} + {cube}*{across}*{across}*{across}"
    return (".subckt element_pixel a b\n"
            f"Bpair a middle i={current}\n"
            "Rwire middle b 1\n"
            ".ends\n")


def element_sinh(scale):
    """Two equal halves of current 1 pA sinh(V / scale) in series, so each takes half of the voltage.

    The expansion at 0.4 V is cosh(0.2 / scale).
    """
    return (".subckt element_pixel a b\n"
            f"Bfirst a middle i=1e-12*sinh(v(a,middle)/{scale})\n"
            f"Bsecond middle b i=1e-12*sinh(v(middle,b)/{scale})\n"
            ".ends\n")


@pytest.mark.parametrize("square,forward,reverse", [(-5e-12, 12, 20), (5e-12, 20, 12)], ids=["a_to_b_lower", "b_to_a_lower"])
def test_element_prints_each_direction(tmp_path, square, forward, reverse):
    figures, output = run_deck(tmp_path, "element.sp", element_polynomial(1e-12, square, 3.125e-11))
    assert figures["expansion"] == [pytest.approx(forward, rel=1e-4), pytest.approx(reverse, rel=1e-4)], output[-2000:]


@pytest.mark.parametrize("expansion", [9.9, 10.1])
def test_element_expansion_around_the_limit(tmp_path, expansion):
    scale = 0.2 / math.acosh(expansion)
    figures, output = run_deck(tmp_path, "element.sp", element_sinh(scale))
    assert figures["expansion"] == [pytest.approx(expansion, rel=1e-4)] * 2, output[-2000:]


def test_element_of_two_resistors_does_not_expand(tmp_path):
    cells = ".subckt element_pixel a b\nRfirst a middle 1t\nRsecond middle b 3t\n.ends\n"
    figures, output = run_deck(tmp_path, "element.sp", cells)
    assert figures["expansion"] == [pytest.approx(1, rel=1e-5)] * 2, output[-2000:]


def test_element_without_a_middle_node_prints_no_figure(tmp_path):
    cells = ".subckt element_pixel a b\nRfirst a centre 1t\nRsecond centre b 1t\n.ends\n"
    figures, output = run_deck(tmp_path, "element.sp", cells)
    assert figures == {}, output[-2000:]


def test_element_that_conducts_nothing_at_0_v_prints_no_figure(tmp_path):
    figures, output = run_deck(tmp_path, "element.sp", element_polynomial(0, 0, 3.125e-11))
    assert figures == {}, output[-2000:]


# bias capacitor

def test_biascap_reads_an_ideal_capacitor(tmp_path):
    cells = ".subckt biascap_group top bottom\nCarray top bottom 3.6p\n.ends\n"
    figures, output = run_deck(tmp_path, "biascap.sp", cells)
    assert figures["capacitance_pf"] == [pytest.approx(3.6, rel=1e-6)], output[-2000:]


def test_biascap_counts_the_top_plate_to_ground_and_not_the_bottom(tmp_path):
    cells = (".subckt biascap_group top bottom\nCarray top bottom 3.6p\n"
             "Ctop top 0 20f\nCbottom bottom 0 1p\n.ends\n")
    figures, output = run_deck(tmp_path, "biascap.sp", cells)
    assert figures["capacitance_pf"] == [pytest.approx(3.62, rel=1e-6)], output[-2000:]


def test_biascap_of_an_open_array_prints_no_figure(tmp_path):
    cells = ".subckt biascap_group top bottom\nRopen top bottom 1t\n.ends\n"
    figures, output = run_deck(tmp_path, "biascap.sp", cells)
    assert figures == {}, output[-2000:]


def test_biascap_schematic_matches_the_hand_calculation(tmp_path):
    # 4 units of 24.3 um at 1.5 fF/um2 and 0.04 fF/um of edge, cap_typ at 27 C
    netlist = tmp_path / "netlist"
    subprocess.run(["tclsh", str(ROOT / "netlist" / "write.tcl"), str(netlist), "biascap_group"], check=True,
                   capture_output=True)
    cells = f".lib {MODELS / 'cornerCAP.lib'} cap_typ\n" + (netlist / "biascap_group.spice").read_text()
    figures, output = run_deck(tmp_path, "biascap.sp", cells)
    units = SIZES["biascap_rows"] * SIZES["biascap_columns"]
    side = SIZES["biascap_unit"]
    assert (units, side) == (4, 24.3)
    hand = 4 * (24.3 ** 2 * 1.5 + 4 * 24.3 * 0.04) / 1000
    assert figures["capacitance_pf"] == [pytest.approx(hand, rel=1e-4)], output[-2000:]


def test_sizes_include_has_the_divider_and_bias_capacitor_sizes(tmp_path):
    out = tmp_path / "sizes.spice"
    subprocess.run(["tclsh", str(BENCHES / "sizes.tcl"), str(out)], check=True)
    written = {name: float(value) for name, value in re.findall(r"(\w+)=([\d.]+)", out.read_text())}
    for name in ("divider_small", "divider_large", "biascap_unit", "biascap_rows", "biascap_columns"):
        assert written[name] == SIZES[name], name
