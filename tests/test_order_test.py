import math
import pathlib

import pytest

from measure import conditioned, corner_runs, order_test, stand_in_check

ROOT = pathlib.Path(__file__).resolve().parent.parent

FIXTURES = ROOT / "tests" / "fixtures"

NETLIST = """* stand-in for the extracted group
.subckt photoreceptor_group pd0 vo0 vb vdd vss
X0 xpixel0_vfb__a_1 vo0__label1xt2 cap_cmim l=5.6u w=5.6u
X1 xpixel0_vfb__a_1 vss cap_cmim l=5.6u
+ w=5.6u
Rw0 xpixel0_vfb xpixel0_vfb__a_1 0.0336463
Rw1 vo0 vo0__label1xt2 1.91k
Cw0 xpixel0_vfb vss 2.9e-14
* a comment stays where it is
Cw1 vo0 vss 1e-15
.ends photoreceptor_group
"""


PINS = ("pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vo0 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vb col "
        "sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vdd vss")


def probed_netlist():
    lines = [".subckt photoreceptor_group " + PINS]
    for pixel in range(8):
        lines.append(f"Rw{pixel} xpixel{pixel}_vfb xpixel{pixel}_vfb__a_{pixel} 0.0336463")
        lines.append(f"Rm{pixel} vo{pixel} xpixel{pixel}_xelement_middle 17.0005")
        lines.append(f"X{pixel} xpixel{pixel}_vfb__a_{pixel} vss cap_cmim l=5.6u w=5.6u")
    lines.append(".ends photoreceptor_group")
    return "\n".join(lines) + "\n"


# card shuffle

def test_shuffle_keeps_every_card():
    shuffled = order_test.shuffle_cards(NETLIST)
    assert order_test.sorted_cards(shuffled) == order_test.sorted_cards(NETLIST)
    assert shuffled != "\n".join(conditioned.logical_lines(NETLIST)) + "\n"


def test_shuffle_moves_only_element_cards():
    lines = order_test.shuffle_cards(NETLIST).splitlines()
    assert lines[0] == "* stand-in for the extracted group"
    assert lines[1].startswith(".subckt photoreceptor_group")
    assert lines[-1] == ".ends photoreceptor_group"
    # the continuation line is joined to its card before the shuffle
    assert "X1 xpixel0_vfb__a_1 vss cap_cmim l=5.6u w=5.6u" in lines


def test_shuffle_repeats_with_its_seed():
    assert order_test.shuffle_cards(NETLIST) == order_test.shuffle_cards(NETLIST)
    assert order_test.shuffle_cards(NETLIST, seed=1) != order_test.shuffle_cards(NETLIST, seed=2)


@pytest.mark.parametrize("text", [
    NETLIST.replace(".ends photoreceptor_group\n", ""),
    ".ends photoreceptor_group\n",
    NETLIST.replace("Rw0", ".subckt inner a b\nRw0"),
])
def test_unbalanced_subcircuit_fails(text):
    with pytest.raises(ValueError):
        order_test.shuffle_cards(text)


# figure spread

@pytest.mark.parametrize("values", [[0.10, 0.104], [0.104, 0.10]])
def test_absolute_spread_in_both_orders(values):
    assert order_test.spread(values, "absolute") == pytest.approx(0.004)


@pytest.mark.parametrize("values", [[10.0, 10.2], [10.2, 10.0], [10.1, 10.0, 10.2]])
def test_relative_spread_in_both_orders(values):
    assert order_test.spread(values, "relative") == pytest.approx(0.02)


@pytest.mark.parametrize("values, kind", [
    ([0.1], "absolute"),
    ([0.1, math.nan], "absolute"),
    ([0.1, math.inf], "absolute"),
    ([0.0, 0.1], "relative"),
    ([0.1, 0.2], "largest"),
])
def test_bad_spread_fails(values, kind):
    with pytest.raises(ValueError):
        order_test.spread(values, kind)


# figure tolerances

def test_tolerances_are_a_share_of_the_limits():
    allowed = order_test.tolerances()
    assert allowed["drift_mv"] == ("absolute", pytest.approx(0.026))
    assert allowed["overshoot"] == ("absolute", pytest.approx(0.004))
    assert allowed["step_gain"] == ("absolute", pytest.approx(0.008))
    assert allowed["rise_time_tau"] == ("relative", 0.02)


def test_tolerances_need_every_row(tmp_path):
    limits = tmp_path / "limits.toml"
    text = corner_runs.LIMITS.read_text().replace('name = "similarity"', 'name = "likeness"')
    limits.write_text(text)
    with pytest.raises(ValueError, match="similarity"):
        order_test.tolerances(limits)


def test_stand_in_tolerances():
    allowed = stand_in_check.equal_tolerances()
    assert allowed["gain"] == ("relative", 0.01)
    assert allowed["overshoot"] == ("absolute", pytest.approx(0.002))


# judging figures

POINTS = [("rest", "ss_cold", {"iph": "10p"}), ("step", "ff_hot", {"iph": "10p", "contrast": "1.5"})]
ALLOWED = {"drift_mv": ("absolute", 0.026), "overshoot": ("absolute", 0.004)}


def results(drift, overshoot, mode="conditioned"):
    found = {}
    for name, value in zip(("a", "b"), drift):
        found[mode, name, 0] = {"drift_mv": value}
    for name, value in zip(("a", "b"), overshoot):
        found[mode, name, 1] = {"overshoot": value, "first_peak": 1.0}
    return found


@pytest.mark.parametrize("drift, overshoot, misses", [
    ((0.30, 0.325), (0.080, 0.0839), 0),
    ((0.30, 0.3261), (0.080, 0.0839), 1),
    ((0.3261, 0.30), (0.080, 0.0839), 1),
    ((0.30, 0.325), (0.0841, 0.080), 1),
    ((0.30, 0.3261), (0.080, 0.0841), 2),
])
def test_judge_counts_each_miss(drift, overshoot, misses):
    lines, found, errors = order_test.judge(results(drift, overshoot), ["a", "b"], ["conditioned"], POINTS, ALLOWED)
    assert (found, errors) == (misses, 0)
    assert sum("MISS" in line for line in lines) == misses
    assert any("first_peak" in line and "no row" in line for line in lines)


def test_raw_figures_are_recorded_not_judged():
    lines, misses, errors = order_test.judge(results((3.0, 7.0), (0.1, 0.25), "raw"), ["a", "b"], ["raw"],
                                             POINTS, ALLOWED)
    assert (misses, errors) == (0, 0)
    assert any("recorded" in line and "drift_mv" in line for line in lines)


def test_failed_run_is_an_error():
    found = results((0.3, 0.3), (0.08, 0.08))
    found["conditioned", "b", 0] = ValueError("the operating-point check did not pass")
    lines, misses, errors = order_test.judge(found, ["a", "b"], ["conditioned"], POINTS, ALLOWED)
    assert errors == 1
    assert any("operating-point check" in line for line in lines)


def test_garbled_figure_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(conditioned, "simulate", lambda folder, kit: [("drift_mv", "0.2.5")])
    corners = corner_runs.read_corners()
    with pytest.raises(ValueError, match="0.2.5"):
        corner_runs.run_point(tmp_path, probed_netlist(), "rest", corners["tt"], {"iph": "10p"}, "gmin=1e-15")


def test_missing_figure_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(conditioned, "simulate", lambda folder, kit: [("drift", "0.25")])
    corners = corner_runs.read_corners()
    with pytest.raises(ValueError, match="printed no drift_mv"):
        corner_runs.run_point(tmp_path, probed_netlist(), "rest", corners["tt"], {"iph": "10p"}, "gmin=1e-15")


# bad inputs

def test_missing_netlist_fails(tmp_path, capsys):
    status = order_test.main(["--netlist", f"a={tmp_path / 'none.spice'}", "--out", str(tmp_path / "out")])
    assert status == 2
    assert "no netlist" in capsys.readouterr().err


def test_netlist_without_capacitor_fails(tmp_path, capsys):
    netlist = tmp_path / "group.spice"
    netlist.write_text(NETLIST.replace("cap_cmim", "cap_other"))
    status = order_test.main(["--netlist", f"a={netlist}", "--out", str(tmp_path / "out")])
    assert status == 2
    assert "holds no cap_cmim" in capsys.readouterr().err


@pytest.mark.parametrize("pair", ["a", "=x.spice", "a="])
def test_garbled_netlist_argument_fails(pair):
    with pytest.raises(ValueError):
        order_test.read_netlists([pair])


def test_stand_in_check_without_netlist_fails(tmp_path, capsys):
    status = stand_in_check.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "no netlist" in capsys.readouterr().err


def test_conditioning_needs_a_wire_floor():
    with pytest.raises(ValueError):
        corner_runs.prepare_netlist(NETLIST, None, "1k")


def test_wires_alone_keep_the_kit_capacitor():
    text = corner_runs.prepare_netlist(NETLIST, "1", None)
    assert "Rw0 xpixel0_vfb xpixel0_vfb__a_1 1" in text
    assert "X0 xpixel0_vfb__a_1 vo0__label1xt2 cap_cmim l=5.6u w=5.6u" in text
    assert "cap_cmim_conditioned" not in text


def test_tenfold_floors_reach_the_netlist():
    text = corner_runs.prepare_netlist(NETLIST, *stand_in_check.RAISED_TENFOLD[1:])
    assert "Rw0 xpixel0_vfb xpixel0_vfb__a_1 1000" in text
    assert "Rw1 vo0 vo0__label1xt2 1.91k" in text
    assert "r=100000" in text


# corner header

def test_header_matches_the_one_signoff_wrote():
    corners = corner_runs.read_corners()
    models = corner_runs.kit_folder() / "libs.tech" / "ngspice" / "models"
    written = corner_runs.header(corners["ff_cold"], corner_runs.read_options(), {"iph": "10p"}, models)
    fixture = (FIXTURES / "signoff_header_ff_cold.spice").read_text()
    fixture = fixture.replace("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models", str(models))
    assert written == fixture


def test_unknown_deck_fails(tmp_path):
    corners = corner_runs.read_corners()
    with pytest.raises(ValueError, match="no figures"):
        corner_runs.run_point(tmp_path, NETLIST, "noise", corners["tt"], {}, "gmin=1e-15")


def test_agreement_needs_another_netlist(tmp_path, capsys):
    netlist = tmp_path / "group.spice"
    netlist.write_text(NETLIST)
    status = stand_in_check.main([str(netlist), "--part", "agreement", "--out", str(tmp_path / "out")])
    assert status == 2
    assert "go together" in capsys.readouterr().err


def test_agreement_with_a_missing_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "group.spice"
    netlist.write_text(NETLIST)
    status = stand_in_check.main([str(netlist), "--part", "agreement", "--other", str(tmp_path / "none.spice"),
                                  "--out", str(tmp_path / "out")])
    assert status == 2
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("misses, errors, status", [(0, 0, 0), (1, 0, 1), (0, 1, 2), (3, 1, 2)])
def test_exit_status(tmp_path, misses, errors, status):
    assert order_test.finish(["a line"], misses, errors, tmp_path) == status
    assert (tmp_path / "report.txt").read_text() == "a line\n"
