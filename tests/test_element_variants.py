import math
import pathlib
import re

import pytest

from tests.tcl_script import Script

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies" / "element_variants.tcl"
CASES = ROOT / "tests" / "cases"
# a fixed copy of the study table, apart from the regenerated doc
STUDY = ROOT / "tests" / "cases" / "element_variants_study.rst"

# drawn element reference
PAIR = "[dict create name pair_l10 devices {{0.3 10} {0.3 10}} last_node node1 last_device {0.3 10}]"
PAIR_REFERENCE = "{vfb 0.3573 rise 2.39e-3 conductance 4.45e-12}"
REFERENCE = "{vfb 0.6 rise 1e-3 conductance 1e-12}"

# cap_cmim at cap_typ: 1.5 fF/um2 on the area and 0.04 fF/um on the edge of a 5.6 um square
CF_TYPICAL = 6 * (1.5 * 5.6 ** 2 + 0.04 * 4 * 5.6) * 1e-15


# the drawn pixel, which the study reads from build/layout/sizes.tcl
SCRIPT_PROCEDURES = Script(SCRIPT, "set variants::pixel_width 47.8\nset variants::pixel_area 2579.8")
tcl = SCRIPT_PROCEDURES.run
tcl_value = SCRIPT_PROCEDURES.value
tcl_error = SCRIPT_PROCEDURES.error
tcl_dict = SCRIPT_PROCEDURES.dict


def log_result(tmp_path, text):
    (tmp_path / "deck.log").write_text(text)
    return tcl_dict(f"variants::case_result {PAIR} {tmp_path} {PAIR_REFERENCE}")


def log_text():
    return (CASES / "element_variants_log.txt").read_text()


# figures printed by ngspice

def test_log_of_todays_element_against_a_hand_calculation(tmp_path):
    result = log_result(tmp_path, log_text())
    assert result["status"] == "ok"
    conductance = (2.53662e-13 - 2.09189e-13) / 0.01
    assert float(result["conductance"]) == pytest.approx(conductance, rel=1e-6)
    assert float(result["share_rest"]) == pytest.approx((0.362226 - 0.35237) / 0.01, rel=1e-6)
    assert float(result["channel"]) == pytest.approx((2.52812e-13 - 2.08385e-13) / 0.01, rel=1e-6)
    assert float(result["expansion_up"]) == pytest.approx(1.12545e-11 / 6.453e-13, rel=1e-6)
    assert float(result["feedback"]) == pytest.approx(2.87678e-13 / conductance, rel=1e-6)
    assert float(result["feedback_rises"]) == pytest.approx(2.87678e-13 / conductance / 2.39e-3, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("current_step_above = 2.53662E-13", "current_step_above = 2.53x62E-13"),
    ("current_step_above = 2.53662E-13", "current_step_above = nan"),
    ("current_step_above = 2.53662E-13", "current_step_above = "),
    ("current_step_above = 2.53662E-13", "current_step_above = 2.53662E-13 A"),
    ("current_step_above = 2.53662E-13\n", ""),
    ("alone_zero = 6.453E-13\n", ""),
    ("bare_above = 2.52812E-13", "bare_above = --2.5e-13"),
], ids=["garbled", "nan", "empty", "unit", "missing", "missing_expansion", "double_sign"])
def test_garbled_output_fails(tmp_path, old, new):
    text = log_text()
    assert old in text
    result = log_result(tmp_path, text.replace(old, new))
    assert result["status"].startswith("failed: ")
    assert "conductance" not in result


@pytest.mark.parametrize("marker, reason", [
    ("Note: Transient op started\n", "transient fallback"),
    ("op simulation(s) aborted\n", "simulation(s) aborted"),
    ("ngspice exit status 1\n", "ngspice exit status"),
])
def test_a_run_that_ngspice_ended_fails(tmp_path, marker, reason):
    result = log_result(tmp_path, marker + log_text())
    assert result["status"].startswith("failed: ")
    assert reason in result["status"]


def test_a_rest_search_that_missed_vfb_fails(tmp_path):
    result = log_result(tmp_path, log_text().replace("rest_vfb = 0.3573", "rest_vfb = 0.3473"))
    assert "rest search" in result["status"]


def test_a_lone_last_device_that_disagrees_with_the_element_fails(tmp_path):
    result = log_result(tmp_path, log_text().replace("probe_above = 2.53665E-13", "probe_above = 2.60E-13"))
    assert "last device alone" in result["status"]


def test_a_missing_log_fails(tmp_path):
    result = tcl_dict(f"variants::case_result {PAIR} {tmp_path} {PAIR_REFERENCE}")
    assert "is missing" in result["status"]


# element study figures

def test_reference_reads_the_study_tables():
    output = tcl_value(f"set reference [variants::reference {STUDY}]\n"
                       f"foreach case {{{{tt 85}} {{ff 85}} {{ss 85}} {{tt 27}}}} {{\n"
                       f"    puts [dict values [dict get $reference $case]]\n"
                       f"}}")
    rows = [[float(value) for value in line.split()] for line in output.splitlines()]
    assert rows == [pytest.approx(row) for row in
                    ([0.3573, 2.39e-3, 4.45e-12], [0.2623, 1.71e-3, 9.14e-12], [0.4567, 3.40e-3, 2.02e-12],
                     [0.6442, 4.75e-3, 0.0413e-12])]


def hot_rise_row(text):
    row = re.search(r"^ *tt +85 +yes +4\.45 .*$", text, re.M)
    assert row
    return row[0]


@pytest.mark.parametrize("change", ["garbled", "removed", "heading", "straddled", "unclosed"])
def test_reference_refuses_a_garbled_study_table(tmp_path, change):
    text = STUDY.read_text()
    row = hot_rise_row(text)
    if change == "garbled":
        text = text.replace(row, row.replace(" 2.39 ", " 2.3x "))
    elif change == "removed":
        text = text.replace(row + "\n", "")
    elif change == "heading":
        text = text.replace("rise (ms)", "rise (us)")
    elif change == "straddled":
        text = text.replace(row, row.replace("85    yes", "85  yes  "))
    else:
        text = text[:text.index(row) + len(row)]
    (tmp_path / "study.rst").write_text(text)
    assert "CASE-ERROR" in tcl_error(f"variants::reference {tmp_path}/study.rst")


# ngspice decks on stand-ins

def run_stand_in(tmp_path, netlist, last_node="node1", case="tt 27"):
    return tcl_dict(
        f"study::setup_environment\n"
        f"set variant [dict create name stand_in netlist {netlist} wells {{}} last_node {{{last_node}}} last_device {{}}]\n"
        f"study::prepare {tmp_path}/deck [variants::deck $variant {{{case}}} {REFERENCE}]\n"
        f"study::run_decks {tmp_path}/deck\n"
        f"variants::case_result $variant {tmp_path}/deck {REFERENCE}")


def resistor_chain(count, value="0.5t"):
    return f"[variants::chain_netlist [lrepeat {count} {{kind resistor value {value}}}]]"


def test_resistor_stand_in_of_1_tohm(tmp_path):
    result = run_stand_in(tmp_path, resistor_chain(2))
    assert result["status"] == "ok"
    assert float(result["rest_vo"]) == pytest.approx(0.6, abs=1e-4)
    assert float(result["conductance"]) == pytest.approx(1e-12, rel=0.01)
    assert float(result["share_rest"]) == pytest.approx(0.5, abs=0.01)
    assert float(result["expansion_up"]) == pytest.approx(1, rel=0.01)
    assert float(result["expansion_down"]) == pytest.approx(1, rel=0.01)
    assert float(result["capacitance_small"]) == pytest.approx(CF_TYPICAL, rel=0.01)
    assert float(result["feedback"]) == pytest.approx(CF_TYPICAL / 1e-12, rel=0.02)
    assert float(result["feedback_rises"]) == pytest.approx(CF_TYPICAL / 1e-12 / 1e-3, rel=0.02)


def test_leaky_stand_in_against_a_hand_calculation(tmp_path):
    # 2 pS from a to node1, 2 pS on to b and 1 pS to ground put the floating b at 2/3 of a,
    # so b rests at 0.6 V with a at 0.9 V; with b held, node1 moves by 2/5 of a and the
    # current into b by 2 pS times that
    netlist = f"[study::read_text {CASES}/element_variants_leaky.spice]"
    result = run_stand_in(tmp_path, netlist)
    assert result["status"] == "ok"
    assert float(result["rest_vo"]) == pytest.approx(0.9, abs=1e-4)
    assert float(result["share_rest"]) == pytest.approx(0.4, abs=0.01)
    assert float(result["conductance"]) == pytest.approx(0.8e-12, rel=0.01)


def test_series_count_halves_the_conductance_per_doubling(tmp_path):
    conductances = []
    for count in (2, 4, 8):
        result = run_stand_in(tmp_path / str(count), resistor_chain(count), last_node=f"node{count - 1}")
        assert result["status"] == "ok"
        conductances.append(float(result["conductance"]))
        assert float(result["share_rest"]) == pytest.approx(1 / count, abs=0.01)
    assert conductances[0] == pytest.approx(1e-12, rel=0.01)
    assert conductances[1] / conductances[0] == pytest.approx(0.5, rel=0.01)
    assert conductances[2] / conductances[1] == pytest.approx(0.5, rel=0.01)


def test_expansion_of_a_sinh_stand_in_is_cosh_4(tmp_path):
    # i = 0.1 pA sinh(v / 0.1 V) has the slope 1 pS cosh(v / 0.1 V)
    netlist = "{.subckt element_variant a b\nBpath a b I = 1e-13 * sinh(V(a, b) / 0.1)\n.ends element_variant}"
    result = run_stand_in(tmp_path, netlist, last_node="")
    assert result["status"] == "ok"
    assert "share_rest" not in result
    assert float(result["expansion_up"]) == pytest.approx(math.cosh(4), rel=0.01)
    assert float(result["expansion_down"]) == pytest.approx(math.cosh(4), rel=0.01)
    assert float(result["conductance"]) == pytest.approx(1e-12 * math.cosh(1), rel=0.01)


def test_junctionless_copy_keeps_the_channel_and_drops_the_junctions(tmp_path):
    # drain and gate at 0 V with the source 0.4 V above conducts through the channel, and
    # drain and gate 0.7 V above the source forward-biases the drain junction far enough to
    # outrun the channel, which conducts at that bias too
    body = r"""
study::setup_environment
set lines [list "junction check"]
lappend lines {*}[study::model_lines {corner tt}] [variants::junctionless_netlist]
lappend lines ".option gmin=1e-15 abstol=1e-17" ".temp 27"
lappend lines "Vkit kit 0 0.4" "Xkit 0 0 kit kit sg13_hv_pmos w=0.3u l=10u ng=1"
lappend lines "Vbare bare 0 0.4" "Xbare 0 0 bare bare junctionless_pmos w=0.3u l=10u"
lappend lines "Vkit_reverse kit_reverse 0 0.7" "Xkit_reverse kit_reverse kit_reverse 0 0 sg13_hv_pmos w=0.3u l=10u ng=1"
lappend lines "Vbare_reverse bare_reverse 0 0.7" "Xbare_reverse bare_reverse bare_reverse 0 0 junctionless_pmos w=0.3u l=10u"
lappend lines ".control" "op"
foreach name {kit bare kit_reverse bare_reverse} {
    lappend lines "let current_$name = -i(v$name)" "echo \"current_$name = \$&current_$name\""
}
lappend lines ".endc" ".end"
study::prepare DIRECTORY [join $lines \n]\n
study::run_decks DIRECTORY
study::figures [study::read_text DIRECTORY/deck.log] {current_kit current_bare current_kit_reverse current_bare_reverse}
""".replace("DIRECTORY", str(tmp_path / "deck"))
    currents = {key: float(value) for key, value in tcl_dict(body).items()}
    assert currents["current_kit"] > 1e-14
    assert currents["current_bare"] == pytest.approx(currents["current_kit"], rel=0.01)
    assert currents["current_kit_reverse"] > 10 * abs(currents["current_bare_reverse"])


# netlists and layout

def test_pair_netlist_is_the_element_of_today():
    netlist = tcl_value("puts [variants::chain_netlist [lrepeat 2 {kind pmos w 0.3 l 10}]]").splitlines()
    assert netlist == [
        ".subckt element_variant a b",
        "Xdevice1 a a node1 node1 sg13_hv_pmos w=0.3u l=10u ng=1",
        "Xdevice2 b b node1 node1 sg13_hv_pmos w=0.3u l=10u ng=1",
        ".ends element_variant",
    ]


def test_chain_puts_each_later_well_on_the_node_before_its_device():
    netlist = tcl_value("puts [variants::chain_netlist [lrepeat 3 {kind pmos w 0.3 l 10}]]").splitlines()
    assert netlist[2] == "Xdevice2 node2 node2 node1 node1 sg13_hv_pmos w=0.3u l=10u ng=1"
    assert netlist[3] == "Xdevice3 b b node2 node2 sg13_hv_pmos w=0.3u l=10u ng=1"


def test_chain_refuses_a_single_device():
    assert "at least two devices" in tcl_error("variants::chain_netlist {{kind resistor value 1t}}")


# drawn cells of W 0.3 um: one row is 2 L + 4.1 wide, two rows L + 3.72
FAKE_DRAWN = " ".join(
    f"{{0.3 {length} 1}} {{cell {{{2 * length + 4.1} 3.975}} well {{{2 * length + 4.1} 3.975}}}} "
    f"{{0.3 {length} 2}} {{cell {{{length + 3.72} 4.51}} well {{{length + 3.72} 4.51}}}}"
    for length in (10, 20, 30))


@pytest.mark.parametrize("devices, rows, width, wells", [
    ("{{0.3 10} {0.3 10}}", 1, 24.1, "{node1 24.1 3.975}"),
    ("{{0.3 30} {0.3 30}}", 2, 33.72, "{node1 33.72 4.51}"),
    ("{{0.3 10} {0.3 30}}", 1, 44.1, "{node1 44.1 3.975}"),
    ("{{0.3 10} {0.3 10} {0.3 10}}", 1, 24.1 + 1.8 + 13.72, "{node1 24.1 3.975} {node2 13.72 3.975}"),
])
def test_layout_takes_two_rows_beyond_the_pixel_width(devices, rows, width, wells):
    layout = tcl_dict(f"variants::layout {{{FAKE_DRAWN}}} {devices}")
    assert int(layout["rows"]) == rows
    assert float(layout["width"]) == pytest.approx(width, abs=0.005)
    assert layout["wells"] == wells


def test_estimated_pair_matches_a_drawn_pair(tmp_path):
    # a pair of L 10 and L 30 in one row is estimated as wide as the drawn pair of L 20
    output = tcl_value(
        f"study::setup_environment\n"
        f"set drawn [variants::draw {{{{0.3 10 1}} {{0.3 20 1}} {{0.3 30 1}}}} {tmp_path}]\n"
        f"set estimated [variants::pair_part $drawn {{0.3 10}} {{0.3 30}} 1]\n"
        f"set real [variants::pair_part $drawn {{0.3 20}} {{0.3 20}} 1]\n"
        f"foreach part [list $estimated $real] {{puts \"[dict get $part drawn] [dict get $part cell] [dict get $part well]\"}}")
    estimated, real = [[float(value) for value in line.split()] for line in output.splitlines()[-2:]]
    assert estimated[0] == 0 and real[0] == 1
    assert estimated[1:] == pytest.approx(real[1:], abs=0.005)
    assert real[1:] == pytest.approx([44.1, 3.975, 44.1, 3.975], abs=0.005)


# study findings

def fake_results(feedback_rises, expansion):
    variant = "[dict create name {name} devices {devices} width {width} height 4.51 rows 2 drawn 1]"
    variants = (f"[list {variant.format(name='short', devices='{{0.3 10} {0.3 10}}', width=13.72)} "
                f"{variant.format(name='long', devices='{{0.3 50} {0.3 50}}', width=53.72)}]")
    results = []
    for name, rises, stretch in (("short", 20, 20), ("long", feedback_rises, expansion)):
        for case in ("{tt 85}", "{ff 85}", "{ss 85}", "{tt 27}"):
            results.append(f"dict set results {name} {case} [dict create status ok feedback_rises {rises} "
                           f"expansion_up {stretch} expansion_down {stretch} share_rest 0.99 conductance 1e-12]")
    return variants, "\n".join(results)


def summary(variants, results):
    lines = tcl_value(f"set results {{}}\n{results}\n"
                      f"foreach row [variants::summary_rows {variants} $results] {{puts [join $row |]}}").splitlines()
    return {line.split("|")[0]: line.split("|")[1:] for line in lines}


@pytest.mark.parametrize("rises, expansion, meets", [(350, 20, "yes"), (250, 20, "no"), (350, 9, "no")])
def test_summary_marks_the_variant_that_meets_the_criterion(rises, expansion, meets):
    variants, results = fake_results(rises, expansion)
    rows = summary(variants, results)
    assert rows["2 x L 50"][:4] == [str(rises), "tt", f"{300 / rises:.1f}", f"{expansion:.1f}"]
    assert rows["2 x L 50"][-2:] == ["no", meets]
    assert rows["2 x L 10"][-2:] == ["yes", "no"]


def test_needed_length_against_a_hand_calculation():
    # g falls by 4 from L 10 to L 50, so g goes as L to the power -ln 4 / ln 5, and 100 rise
    # times at L 50 need 50 um times 3 to the power ln 5 / ln 4 for 300; a Cf three times
    # larger takes 2 x 20 more units of 5.6 um
    results = []
    for name, rises, conductance in (("short", 25, 4e-12), ("long", 100, 1e-12)):
        for case in ("{tt 85}", "{ff 85}", "{ss 85}", "{tt 27}"):
            results.append(f"dict set results {name} {case} [dict create status ok feedback_rises {rises} "
                           f"conductance {conductance}]")
    variants = ("[list [dict create name short devices {{0.3 10} {0.3 10}}] "
                "[dict create name long devices {{0.3 50} {0.3 50}}]]")
    lines = tcl_value("set results {}\n" + "\n".join(results) +
                      f"\nforeach row [variants::length_rows {variants} $results] {{puts [join $row |]}}").splitlines()
    rows = dict(line.split("|") for line in lines)
    exponent = math.log(4) / math.log(5)
    assert rows["g against L, exponent"] == f"{-exponent:.2f}"
    assert rows["last device for the criterion (um)"] == f"{50 * 3 ** (1 / exponent):.0f}"
    assert rows["Cf units added at the same Acl"] == "40"
    assert rows["MIM area added (um2)"] == f"{40 * 5.6 ** 2:.0f}"
    assert rows["pixel area to spare (um2)"] == "420"
