import math
import pathlib

import pytest

from tests.tcl_script import Script

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies" / "element_study.tcl"
CASES = ROOT / "tests" / "cases"
WELL = "{w 24.1 l 3.975}"

GROUP_NAMES = "{rest_vo rest_middle rest_vfb strong_vo weak_vo}"
ELEMENT_NAMES = ("{element_middle element_vfb current_rest current_below current_step current_above "
                 "capacitance_small capacitance_large}")

# cap_cmim at cap_typ: 1.5 fF/um2 on the area and 0.04 fF/um on the edge of a 5.6 um square
UNIT_TYPICAL = 1.5 * 5.6 ** 2 + 0.04 * 4 * 5.6


SCRIPT_PROCEDURES = Script(SCRIPT)
tcl = SCRIPT_PROCEDURES.run
tcl_value = SCRIPT_PROCEDURES.value
tcl_error = SCRIPT_PROCEDURES.error
tcl_dict = SCRIPT_PROCEDURES.dict


def log_text(name):
    return (CASES / name).read_text()


# figures printed by ngspice

def test_figures_read_every_value_of_the_group_log():
    values = tcl_dict(f"study::figures [study::read_text {CASES}/element_study_group_log.txt] {GROUP_NAMES}")
    assert float(values["rest_vo"]) == pytest.approx(0.6378)
    assert float(values["rest_middle"]) == pytest.approx(0.357261)
    assert float(values["weak_vo"]) == pytest.approx(0.637796)


def test_figures_read_upper_case_exponents():
    values = tcl_dict(f"study::figures [study::read_text {CASES}/element_study_element_log.txt] {ELEMENT_NAMES}")
    assert float(values["current_below"]) == pytest.approx(2.09187e-13)
    assert float(values["capacitance_large"]) == pytest.approx(6.71249e-13)


@pytest.mark.parametrize("name", ["rest_vo", "rest_vfb", "weak_vo"])
def test_figures_refuse_a_missing_value(tmp_path, name):
    text = "\n".join(line for line in log_text("element_study_group_log.txt").splitlines()
                     if not line.startswith(f"{name} = "))
    (tmp_path / "deck.log").write_text(text)
    output = tcl_error(f"study::figures [study::read_text {tmp_path}/deck.log] {GROUP_NAMES}")
    assert f"no value for {name}" in output


@pytest.mark.parametrize("garbled", ["nan", "0.63x8", "", "0.6378 V", "6.378e-1e2", "--0.6"])
def test_figures_refuse_a_garbled_value(tmp_path, garbled):
    text = log_text("element_study_group_log.txt").replace("rest_vo = 0.6378", f"rest_vo = {garbled}")
    (tmp_path / "deck.log").write_text(text)
    output = tcl_error(f"study::figures [study::read_text {tmp_path}/deck.log] {GROUP_NAMES}")
    assert "rest_vo" in output


def test_figures_refuse_the_transient_fallback():
    output = tcl_error(f"study::figures [study::read_text {CASES}/element_study_fallback_log.txt] {GROUP_NAMES}")
    assert "transient fallback" in output


@pytest.mark.parametrize("marker, reason", [
    ("tran simulation(s) aborted", "simulation(s) aborted"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-3", "Timestep too small"),
    ("ngspice exit status 1", "ngspice exit status"),
])
def test_figures_refuse_a_run_that_ngspice_ended(tmp_path, marker, reason):
    (tmp_path / "deck.log").write_text(log_text("element_study_group_log.txt") + marker + "\n")
    output = tcl_error(f"study::figures [study::read_text {tmp_path}/deck.log] {GROUP_NAMES}")
    assert reason in output


def test_figures_give_the_op_check_failure_as_the_reason(tmp_path):
    text = log_text("element_study_group_log.txt").split("op_check passed")[0]
    text += "op_check failed: pd3 at -0.15 V, outside 0.05 to 1.5 V\nop_check failed: 20 of 21 bounds passed\n"
    (tmp_path / "deck.log").write_text(text)
    output = tcl_error(f"study::figures [study::read_text {tmp_path}/deck.log] {GROUP_NAMES}")
    assert "pd3 at -0.15 V" in output


def test_figures_refuse_a_missing_log(tmp_path):
    assert "is missing" in tcl_error(f"study::read_text {tmp_path}/deck.log")


# waveform and rise time

def first_order(tau_p, tau, stop, swing=0.1):
    step = 10 * tau_p
    points = round(40 * stop / tau_p)
    times = [stop * index / points for index in range(points + 1)]
    values = [0.5 + (swing * (1 - math.exp(-(time - step) / tau)) if time > step else 0) for time in times]
    return times, values


def tcl_list(values):
    return "{" + " ".join(repr(value) for value in values) + "}"


def rise(times, values, tau_p):
    return f"study::rise_time {tcl_list(times)} {tcl_list(values)} {10 * tau_p!r} {tau_p!r}"


@pytest.mark.parametrize("swing", [0.1, -0.1])
def test_rise_time_of_a_first_order_step_is_2_197_tau(swing):
    tau_p = 3e-4
    times, values = first_order(tau_p, 2 * tau_p, 111 * tau_p, swing)
    result = tcl_dict(rise(times, values, tau_p))
    assert float(result["rise"]) == pytest.approx(math.log(9) * 2 * tau_p, rel=0.005)
    assert float(result["initial"]) == pytest.approx(0.5)
    assert float(result["settle"]) == pytest.approx(0.5 + swing)


def test_rise_time_refuses_a_waveform_that_never_reaches_90_percent():
    tau_p = 3e-4
    times, values = first_order(tau_p, 2 * tau_p, 14 * tau_p)
    assert max(values) < 0.5 + 0.9 * 0.1
    assert "before the settling point" in tcl_error(rise(times, values, tau_p))


# tau_p of 2 ** -12 s keeps every multiple of it exact
@pytest.mark.parametrize("stop, ok", [(110 * 2 ** -12 * (1 - 1e-9), False), (110 * 2 ** -12, True)])
def test_rise_time_needs_the_waveform_up_to_100_tau_p_after_the_step(stop, ok):
    tau_p = 2 ** -12
    times, values = first_order(tau_p, 2 * tau_p, stop)
    result, output = tcl(f"puts [{rise(times, values, tau_p)}]")
    assert result == ok, output


def test_crossing_refuses_a_level_that_is_never_reached():
    assert "never reaches 0.7 V" in tcl_error("study::crossing {0 1 2} {0.5 0.6 0.65} 0 0.7 1")


def test_rise_time_refuses_a_flat_output():
    tau_p = 3e-4
    times = [index * tau_p for index in range(120)]
    assert "does not move" in tcl_error(rise(times, [0.5] * 120, tau_p))


def test_rise_time_refuses_times_that_go_backwards():
    tau_p = 3e-4
    times, values = first_order(tau_p, 2 * tau_p, 111 * tau_p)
    times[100], times[101] = times[101], times[100]
    assert "go backwards" in tcl_error(rise(times, values, tau_p))


def test_waveform_reads_two_columns(tmp_path):
    (tmp_path / "vo0.txt").write_text(" 0.000000e+00  6.378e-01\n 1.0e-05  6.379e-01\n")
    times, values = tcl_value(f"puts [join [study::waveform {tmp_path}/vo0.txt] \\n]").splitlines()
    assert [float(time) for time in times.split()] == [0.0, 1e-5]
    assert [float(value) for value in values.split()] == [0.6378, 0.6379]


@pytest.mark.parametrize("text", [" 0.0 0.6\n 1e-5 nan\n", " 0.0 0.6\n 1e-5\n", " 0.0 0.6\n", ""])
def test_waveform_refuses_a_garbled_or_short_file(tmp_path, text):
    (tmp_path / "vo0.txt").write_text(text)
    tcl_error(f"study::waveform {tmp_path}/vo0.txt")


# conductance, adaptation and verdicts

def conductances(rest, below, step, above):
    return tcl_dict(f"study::conductances {{current_rest {rest} current_below {below} "
                    f"current_step {step} current_above {above}}}")


def test_conductances_against_a_hand_calculation():
    # 2 pS between 0.095 V and 0.105 V, and 1.2 pA at 0.1 V over 0.1 V is 12 pS
    result = conductances(0.0, 1.19e-12, 1.2e-12, 1.21e-12)
    assert float(result["incremental"]) == pytest.approx(2e-12)
    assert float(result["large"]) == pytest.approx(12e-12)


def test_conductances_refuse_a_current_that_does_not_rise():
    assert "not positive" in tcl_error("study::conductances {current_rest 0 current_below 1e-13 "
                                       "current_step 1e-13 current_above 1e-13}")
    assert float(conductances(0, 1e-13, 1e-13, 1.00001e-13)["incremental"]) > 0


def test_conductances_refuse_a_missing_current():
    assert "current_above" in tcl_error("study::conductances {current_rest 0 current_below 1e-13 current_step 1e-13}")


def test_adaptation_against_a_hand_calculation():
    # 288 fF over 1 pS is 0.288 s, or 144 rise times of 2 ms; with 672 fF more, 0.96 s and 480
    result = tcl_dict("study::adaptation 288e-15 672e-15 1e-12 2e-3")
    assert float(result["feedback"]) == pytest.approx(0.288)
    assert float(result["feedback_rises"]) == pytest.approx(144)
    assert float(result["total"]) == pytest.approx(0.96)
    assert float(result["total_rises"]) == pytest.approx(480)


@pytest.mark.parametrize("arguments", ["288e-15 672e-15 0 2e-3", "288e-15 672e-15 1e-12 0",
                                       "0 672e-15 1e-12 2e-3", "288e-15 -1e-15 1e-12 2e-3"])
def test_adaptation_refuses_a_quantity_that_is_not_positive(arguments):
    tcl_error(f"study::adaptation {arguments}")


@pytest.mark.parametrize("rises, verdict", [(299.99, "misses 300"), (300, "meets 300"),
                                            (999.99, "meets 300"), (1000, "meets 1000")])
def test_verdict_at_each_limit(rises, verdict):
    assert tcl_value(f"puts [study::verdict {rises}]") == verdict


ROWS = {"tt": "{name tt_85_diode corner tt status ok feedback_rises 27 total_rises 90}",
        "ff": "{name ff_85_diode corner ff status ok feedback_rises 17 total_rises 55}",
        "ss": "{name ss_85_diode corner ss status {failed: no value for rest_vo}}"}


@pytest.mark.parametrize("order", [["tt", "ff", "ss"], ["ss", "ff", "tt"]])
def test_shortest_picks_the_lowest_and_lists_the_failed(order):
    rows = " ".join(ROWS[corner] for corner in order)
    assert tcl_value(f"puts [dict get [dict get [study::shortest {{{rows}}}] row] name]") == "ff_85_diode"
    assert tcl_value(f"puts [dict get [study::shortest {{{rows}}}] failed]") == "ss_85_diode"


def test_summary_names_a_failed_case():
    rows = tcl_value(f"foreach row [study::summary {{{ROWS['tt']} {ROWS['ss']}}} "
                     f"{{{{name ss_85_diode status {{failed: no value for rest_vo}}}}}} {{}}] "
                     "{puts [join $row |]}").splitlines()
    summary = dict(row.split("|") for row in rows)
    assert summary["shortest Cf / g at 85 C with the diode (rise times)"] == "27 (tt)"
    assert float(summary["criterion over that figure"]) == pytest.approx(300 / 27, abs=0.05)
    assert summary["failed cases"] == "ss_85_diode"


@pytest.mark.parametrize("strong, weak", [(0.51, 0.48), (0.48, 0.51)])
def test_path_shift_is_the_larger_change(strong, weak):
    assert float(tcl_value(f"puts [study::path_shift 0.5 {strong} {weak}]")) == pytest.approx(0.02)


@pytest.mark.parametrize("values", ["{1e-18 -7e-18 3e-18}", "{3e-18 -7e-18 1e-18}"])
def test_largest_magnitude_in_either_order(values):
    assert float(tcl_value(f"puts [study::largest_magnitude {values}]")) == pytest.approx(7e-18)


def test_largest_magnitude_refuses_an_empty_list():
    tcl_error("study::largest_magnitude {}")


def test_tau_p_at_85_c_against_a_hand_calculation():
    # UT = k 358.15 K / q = 30.86 mV, and 100 fF 30.86 mV / 10 pA = 308.6 us
    assert float(tcl_value("puts [study::thermal_voltage 85]")) == pytest.approx(0.030863, rel=1e-4)
    assert float(tcl_value("puts [study::tau_p 85]")) == pytest.approx(308.63e-6, rel=1e-4)


# input files

def test_hierarchy_of_the_stand_in_group_passes():
    tcl_value(f"study::check_hierarchy {CASES}/element_study_group.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Vmiddle middle 0", "Vmiddle well 0", "has no node middle"),
    (".subckt stand_in_element a b rest", ".subckt stand_in_element a b middle rest", "has no node middle"),
    ("Xpixel7 pd7", "Xpixel8 pd7", "no xpixel7"),
    ("vfb", "feedback", "no node vfb"),
    ("Xelement vo vfb", "Xadaptive vo vfb", "no xelement"),
])
def test_hierarchy_refuses_a_renamed_node_or_instance(tmp_path, old, new, message):
    text = (CASES / "element_study_group.spice").read_text()
    assert old in text
    (tmp_path / "group.spice").write_text(text.replace(old, new))
    assert message in tcl_error(f"study::check_hierarchy {tmp_path}/group.spice")


def test_group_deck_places_a_well_diode_on_every_middle_node_only_with_the_diode():
    deck = "study::setup_environment; puts [study::group_deck {{corner tt temperature 85 diode {}}} group.spice {}]"
    with_diode = tcl_value(deck.format(1, WELL))
    without = tcl_value(deck.format(0, WELL))
    lines = [line for line in with_diode.splitlines() if "ddnwpsub" in line]
    assert [line.split()[1] for line in lines] == [f"xdut.xpixel{n}.xelement.middle" for n in range(8)]
    assert all(line.endswith("w=24.1u l=3.975u") for line in lines)
    assert "ddnwpsub" not in without


@pytest.mark.parametrize("corner, mos, mim", [("tt", "mos_tt", "cap_typ"), ("ff", "mos_ff", "cap_bcs"),
                                              ("ss", "mos_ss", "cap_wcs")])
def test_decks_take_the_mim_section_of_their_corner(corner, mos, mim):
    deck = tcl_value(f"study::setup_environment; puts [study::element_deck {{corner {corner} temperature 27 "
                     f"diode 0}} 0.6 element.spice {WELL}]")
    sections = [line.split()[-1] for line in deck.splitlines() if line.startswith(".lib")]
    assert sections == [mos, mim, "dio_tt"]


# decks run by ngspice

def run_element(tmp_path, corner, rest, element="element_study_resistor.spice"):
    return tcl_dict(
        f"study::setup_environment\n"
        f"set case {{corner {corner} temperature 27 diode 0}}\n"
        f"study::prepare {tmp_path}/element [study::element_deck $case {rest} {CASES}/{element} {WELL}]\n"
        f"study::run_decks {tmp_path}/element\n"
        f"study::element_result $case {tmp_path}/element {{status ok rise 1e-3}}")


@pytest.mark.parametrize("corner, area_factor", [("tt", 1.0), ("ff", 0.9), ("ss", 1.1)])
def test_element_deck_with_a_1_tohm_resistor(tmp_path, corner, area_factor):
    result = run_element(tmp_path, corner, 0.8)
    assert result["status"] == "ok"
    assert float(result["element_middle"]) == pytest.approx(0.8, abs=1e-4)
    assert float(result["element_vfb"]) == pytest.approx(0.8, abs=1e-4)
    assert float(result["conductance"]) == pytest.approx(1e-12, rel=0.01)
    assert float(result["large"]) == pytest.approx(1e-12, rel=0.01)

    # the mim corners scale the area term alone
    unit = area_factor * 1.5 * 5.6 ** 2 + 0.04 * 4 * 5.6
    assert float(result["capacitance_small"]) == pytest.approx(6 * unit * 1e-15, rel=0.01)
    assert float(result["capacitance_large"]) == pytest.approx(14 * unit * 1e-15, rel=0.01)
    if corner == "tt":
        assert unit == pytest.approx(UNIT_TYPICAL)
        assert float(result["feedback"]) == pytest.approx(6 * UNIT_TYPICAL * 1e-15 / 1e-12, rel=0.01)


def test_element_deck_reads_the_middle_node_of_a_leaky_element(tmp_path):
    # 2 pS from a to middle and 1 pS from middle to ground put middle and the floating b at
    # 2/3 of a, and with b held, middle is (2 a + 2 b) / 5, so the current into b rises by
    # 2 pS (2/5) = 0.8 pS per volt of a
    result = run_element(tmp_path, "tt", 0.8, "element_study_leaky.spice")
    assert float(result["element_middle"]) == pytest.approx(0.8 * 2 / 3, abs=1e-4)
    assert float(result["element_vfb"]) == pytest.approx(0.8 * 2 / 3, abs=1e-4)
    assert float(result["conductance"]) == pytest.approx(0.8e-12, rel=0.01)
    assert float(result["large"]) == pytest.approx(0.8e-12, rel=0.01)


def test_group_deck_with_a_stand_in_group(tmp_path):
    # pixel 0 rests at 0.8 V less 10 pA through 1 Gohm times 10, its middle node at 0.45 V,
    # and its lag of 1 Gohm and 517.3 fF gives 2.197 of those time constants
    result = tcl_dict(
        f"study::setup_environment\n"
        f"set case {{corner tt temperature 27 diode 0}}\n"
        f"study::prepare {tmp_path}/group [study::group_deck $case {CASES}/element_study_group.spice {WELL}]\n"
        f"study::run_decks {tmp_path}/group\n"
        f"study::group_result $case {tmp_path}/group")
    assert result["status"] == "ok"
    assert float(result["rest_vo"]) == pytest.approx(0.7, abs=1e-4)
    assert float(result["rest_middle"]) == pytest.approx(0.45, abs=1e-4)
    assert float(result["rest_vfb"]) == pytest.approx(0.45, abs=1e-4)
    assert float(result["rise"]) == pytest.approx(math.log(9) * 1e9 * 517.3e-15, rel=0.01)


def test_element_deck_without_an_operating_point_fails(tmp_path):
    result = tcl_dict(
        f"study::setup_environment\n"
        f"set case {{corner tt temperature 27 diode 0}}\n"
        f"study::prepare {tmp_path}/element [study::element_deck $case 0.8 {CASES}/element_study_short.spice {WELL}]\n"
        f"study::run_decks {tmp_path}/element\n"
        f"study::element_result $case {tmp_path}/element {{status ok rise 1e-3}}")
    assert result["status"].startswith("failed: ")
    assert "conductance" not in result
