import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys
from decimal import Decimal

import pytest

from measure import conditioned as bench
from measure import reader

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULE = "measure.conditioned"
KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

PINS = "pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb col sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vdd vss"
HEADER = "* tt iph=10p\n.temp 27\n.param vdd=3.3\n.param cpd=1e-13\n.param iph=10p\n"


def group_netlist(pixels=range(8), capacitor=True, wire="0.0336463"):
    lines = ["* stand-in for photoreceptor_group", f".subckt photoreceptor_group {PINS}"]
    for pixel in pixels:
        lines.append(f"Rw{pixel} xpixel{pixel}_vfb xpixel{pixel}_vfb__a_{pixel} {wire}")
        lines.append(f"Rm{pixel} vo{pixel} xpixel{pixel}_xelement_middle 117.0005")
        if capacitor:
            lines.append(f"X{pixel} xpixel{pixel}_vfb__a_{pixel} vss cap_cmim l=5.6u w=5.6u")
    lines.append(".ends photoreceptor_group")
    return "\n".join(lines) + "\n"


def run_bench(folder, netlist):
    header = folder / "header.spice"
    header.write_text(HEADER)
    cells = folder / "cells.spice"
    if netlist is not None:
        cells.write_text(netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(cells), SIGNOFF_CORNER="tt", SIGNOFF_IPH="10p")
    return subprocess.run([sys.executable, "-m", MODULE, "rest"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def no_figure(result, reason):
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert not re.search(r"(?m)^\w+ = ", result.stdout), output
    assert reason in result.stderr, output


# SPICE values

@pytest.mark.parametrize("text, value", [
    ("1m", Decimal("0.001")),
    ("17.0005", Decimal("17.0005")),
    ("1e-2", Decimal("0.01")),
    ("2.5k", Decimal("2500")),
    ("1Meg", Decimal("1e6")),
    ("0.5ohm", Decimal("0.5")),
    (".04", Decimal("0.04")),
])
def test_value_forms(text, value):
    assert reader.parse_value(text) == value


@pytest.mark.parametrize("text", ["1.2.3", "abc", "1x", "1e", "", "{rwire}", "0..5"])
def test_garbled_value_fails(text):
    with pytest.raises(ValueError):
        reader.parse_value(text)


# resistors and capacitors

@pytest.mark.parametrize("value, raised", [
    ("99.999", True), ("99999.9m", True), ("0.0336463", True), ("0", True), ("19.1293", True),
    ("100.0", False), ("100", False), ("100000m", False), ("0.1k", False), ("119.1293", False),
])
def test_resistor_below_the_floor_is_raised(value, raised):
    line = f"Rw7 vb__label17xt25 vb__label17xt27 {value}"
    card, kind = bench.condition_card(line)
    if raised:
        assert (card, kind) == ("Rw7 vb__label17xt25 vb__label17xt27 100", "raised")
    else:
        assert (card, kind) == (line, "kept")


@pytest.mark.parametrize("line", [
    "Rw7 a b 0.1x",
    "Rw7 a b",
    "Rw7 a b 0.5 tc1=0.01",
    "Rw7 a b rhigh l=1u w=1u",
    "Rw7 a b -0.5",
])
def test_unreadable_resistor_fails(line):
    with pytest.raises(ValueError):
        bench.condition_card(line)


def test_capacitor_moves_to_the_conditioned_subcircuit():
    card, kind = bench.condition_card("X8 xpixel0_vfb__a_1164_6005t14 vo0__label1xt10 cap_cmim l=5.6u w=5.6u")
    assert card == "X8 xpixel0_vfb__a_1164_6005t14 vo0__label1xt10 cap_cmim_conditioned l=5.6u w=5.6u"
    assert kind == "cap_cmim"


@pytest.mark.parametrize("line", [
    "X8 a b c cap_cmim l=5.6u w=5.6u",
    "X8 a b cap_cmim l=5.6q w=5.6u",
    "X8 a b cap_cmim l=5.6u ic=1",
    ".subckt cap_cmim PLUS MINUS",
])
def test_unreadable_capacitor_fails(line):
    with pytest.raises(ValueError):
        bench.condition_card(line)


def test_conditioned_capacitor_keeps_the_kit_core():
    kit = (KIT_MODELS / "capacitors_mod.lib").read_text()
    cards = bench.conditioned_cmim(kit).splitlines()
    assert cards[1].startswith(".subckt cap_cmim_conditioned PLUS MINUS ")
    assert cards[2] == "R1 PLUS 1 r=10k"
    assert "cmim_core" in cards[3] and "ic=" not in cards[3]
    assert cards[3] in [line.strip() for line in kit.splitlines()]


def test_netlist_counts():
    text, counts = bench.condition_netlist(group_netlist(), "* core\n")
    assert (counts["raised"], counts["kept"], counts["cap_cmim"]) == (8, 8, 8)
    assert "Rm0 vo0 xpixel0_xelement_middle 117.0005" in text
    assert " cap_cmim " not in text


# probe names

def test_probe_names_of_one_and_two_levels_are_flattened():
    cells = bench.read_cells(group_netlist())
    lines = bench.flatten_probes([
        f"Xdut {PINS.replace('vss', '0')} photoreceptor_group",
        "Xdc0 vo0 xdut.xpixel0.xelement.middle xdut.xpixel0.vfb dc_path_open dc_path",
        "let level = v(xdut.xpixel3.vfb)",
    ], cells)
    assert lines[1] == "Xdc0 vo0 xdut.xpixel0_xelement_middle xdut.xpixel0_vfb dc_path_open dc_path"
    assert lines[2] == "let level = v(xdut.xpixel3_vfb)"


def test_probe_names_through_a_real_instance_are_kept():
    netlist = (f".subckt photoreceptor_group {PINS}\nXpixel0 pd0 vo0 vb col sel_n0 vdd vss photoreceptor_pixel\n.ends\n"
               ".subckt photoreceptor_pixel pd vo vb col sel_n vdd vss\nR1 vo vfb 1k\n.ends\n")
    lines = bench.flatten_probes([f"Xdut {PINS} photoreceptor_group", "R1 xdut.xpixel0.vfb 0 1g"],
                                 bench.read_cells(netlist))
    assert lines[1] == "R1 xdut.xpixel0.vfb 0 1g"


@pytest.mark.parametrize("probe", ["xdut.xpixel0.xelement.bottom", "xdut.xpixel0.vo", "xdut.vss"])
def test_probe_the_netlist_lacks_fails(probe):
    cells = bench.read_cells(group_netlist())
    with pytest.raises(ValueError, match="holds no net"):
        bench.flatten_probes([f"Xdut {PINS} photoreceptor_group", f"R1 {probe} 0 1g"], cells)


def test_deck_is_the_rest_deck_on_the_conditioned_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells_conditioned.spice"
    deck = bench.build_deck(ROOT / "benches/rest.sp", header, netlist, bench.read_cells(group_netlist())).splitlines()
    assert deck[0] == (ROOT / "benches/rest.sp").read_text().splitlines()[0]
    assert deck[1:3] == [f".include {header}", f".include {netlist}"]
    assert deck[-2:] == [".param iph=10p", ".end"]
    assert not any(line.split()[:1] in ([".include"], [".inc"]) for line in deck[3:])
    assert not re.search(r"xdut\.\w+\.", "\n".join(deck))
    assert "Xwell7 xdut.xpixel7_xelement_middle 0 ddnwpsub w={element_well_w} l={element_well_l}" in deck


@pytest.mark.parametrize("klu", [False, True])
def test_klu_is_chosen_by_its_argument_alone(tmp_path, klu):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells_conditioned.spice"
    deck = bench.build_deck(ROOT / "benches/rest.sp", header, netlist, bench.read_cells(group_netlist()), klu)
    assert sum(line.lower().startswith(".option") and "klu" in line.lower() for line in deck.splitlines()) == int(klu)
    assert (".option klu" in deck.splitlines()) == klu


@pytest.mark.parametrize("argv,rest,klu", [
    (["local_step", "--post", "step"], ["local_step", "--post", "step"], False),
    (["local_step", "--post", "step", "--klu"], ["local_step", "--post", "step"], True),
    (["--klu", "rest"], ["rest"], True),
])
def test_solver_option(argv, rest, klu):
    assert bench.solver_option(argv) == (rest, klu)


# whole script

def test_missing_netlist_fails(tmp_path):
    no_figure(run_bench(tmp_path, None), "cells.spice")


def test_empty_netlist_fails(tmp_path):
    no_figure(run_bench(tmp_path, ""), "no subcircuit")


def test_netlist_without_capacitor_fails(tmp_path):
    no_figure(run_bench(tmp_path, group_netlist(capacitor=False)), "no cap_cmim")


def test_netlist_with_garbled_resistor_fails(tmp_path):
    no_figure(run_bench(tmp_path, group_netlist(wire="0.03.3")), "0.03.3")


def test_netlist_without_a_probed_net_fails(tmp_path):
    no_figure(run_bench(tmp_path, group_netlist(pixels=range(7))), "xpixel7_xelement_middle")


# figures and arguments

def test_figures_are_the_printed_lines():
    text = "settled             =  1.2e+00\ndrift_mv = 0.24\nminimum_output = 0.31\n"
    assert reader.figures(text, "deck") == [("drift_mv", "0.24"), ("minimum_output", "0.31")]


@pytest.mark.parametrize("text, reason", [
    ("", "no figure"),
    ("drift_mv = 0.2\ndrift_mv = 0.3\n", "twice"),
    ("drift_mv = 0.2q\n", "not a number"),
    ("drift_mv = nan\n", "drift_mv = nan"),
])
def test_bad_figures_fail(text, reason):
    with pytest.raises(ValueError, match=reason):
        reader.figures(text, "deck")


def test_arguments():
    assert bench.arguments(["rest"]) == (ROOT / "benches/rest.sp", None)
    assert bench.arguments(["local_step", "--post", "step"]) == (ROOT / "benches/local_step.sp", "step")


@pytest.mark.parametrize("argv, reason", [
    ([], "usage"),
    (["nodeck"], "no deck"),
    (["rest", "--post"], "usage"),
    (["rest", "--after", "step"], "usage"),
    (["local_step", "--post", "ringing"], "unknown step mode"),
])
def test_bad_arguments_fail(argv, reason):
    with pytest.raises(ValueError, match=reason):
        bench.arguments(argv)


# compiled models and modes

def test_osdi_arguments_are_taken_out():
    rest, libraries = bench.osdi_libraries(["model_step", "--osdi", "benches/model_step.sp", "--post", "model"])
    assert rest == ["model_step", "--post", "model"]
    assert libraries == [ROOT / "benches/model_step.sp"]
    assert bench.arguments(rest) == (ROOT / "benches/model_step.sp", "model")


def test_arguments_without_osdi_are_kept():
    assert bench.osdi_libraries(["local_step", "--post", "step"]) == (["local_step", "--post", "step"], [])


@pytest.mark.parametrize("argv, reason", [
    (["model_step", "--osdi"], "needs the path"),
    (["model_step", "--osdi", "build/osdi/nomodel.osdi"], "no compiled model"),
])
def test_bad_osdi_arguments_fail(argv, reason):
    with pytest.raises(ValueError, match=reason):
        bench.osdi_libraries(argv)


def test_missing_compiled_model_gives_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, "-m", MODULE, "model_step", "--post", "model", "--osdi",
                             "build/osdi/nomodel.osdi"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    no_figure(result, "no compiled model")


def test_model_mode_runs_the_comparison_script():
    module, *options = bench.POST["model"]
    assert importlib.util.find_spec(module) is not None and options == []
    assert bench.POST["step"] == ["measure.step_figures", "step"]
    assert bench.POST["similarity"] == ["measure.step_figures", "similarity"]


def test_simulation_loads_the_compiled_model(tmp_path):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    library = tmp_path / "photoreceptor_pixel.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "views/photoreceptor_pixel.va"), "-o", str(library)],
                              capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    (tmp_path / "run.sp").write_text("\n".join([
        "behavioural pixel at 1 nA",
        "Vsupply vdd 0 3.3",
        "Nmodel pd vo vb 0 vdd vdd 0 meepa_pixel",
        ".model meepa_pixel photoreceptor_pixel",
        "Iph pd 0 1n",
        ".control",
        "op",
        'echo "op_check passed"',
        'echo "level = $&v(vo)"',
        ".endc",
        ".end",
    ]) + "\n")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / bench.KIT
    found = dict(bench.simulate(tmp_path, kit, [library]))
    assert f"osdi '{library}'" in (tmp_path / ".spiceinit").read_text().splitlines()
    level = re.search(r"(?m)^\s*parameter real vo_1n = (\S+);", (ROOT / "views/photoreceptor_pixel.va").read_text())
    assert float(found["level"]) == pytest.approx(float(level.group(1)), abs=1e-5)
