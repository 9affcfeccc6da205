import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("rise_time_edge", ROOT / "studies" / "rise_time_edge.py")
edge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edge)

# drawn design's spreads at the bias sweep's corners
REFERENCE = ((), {"ff_cold": 1.4, "ss_hot": 1.3})


def bias_points(order):
    points = {
        3.6e-12: ((), {"ff_cold": 1.4, "ss_hot": 1.3}),
        2.4e-12: ((1.002,), {"ff_cold": 1.5, "ss_hot": 1.3}),
        1.2e-12: ((0.62, 1.01), {"ff_cold": 1.5, "ss_hot": 1.4}),
        0.0: ((0.55,), {"ff_cold": 4.1, "ss_hot": 1.6}),
    }
    return dict(sorted(points.items(), reverse=order == "down"))


# first peak and spread against the edge

def test_first_peak_at_the_limit_stays():
    assert not edge.past_edge((1.01, edge.CLEAR), {"ff_cold": 1.4, "ss_hot": 1.3}, REFERENCE)


def test_first_peak_just_short_of_the_limit_lies_across():
    assert edge.past_edge((1.01, edge.CLEAR - 1e-4), {"ff_cold": 1.4, "ss_hot": 1.3}, REFERENCE)


def test_spread_at_the_jump_stays_and_just_past_it_lies_across():
    at = {"ff_cold": edge.JUMP * 1.4, "ss_hot": 1.3}
    past = {"ff_cold": 1.4, "ss_hot": edge.JUMP * 1.3 * 1.0001}
    assert not edge.past_edge((), at, REFERENCE)
    assert edge.past_edge((), past, REFERENCE)


def test_a_reference_on_the_slow_side_finds_the_edge_where_its_short_peaks_end():
    reference = ((0.55,), {"ss_cold": 1.2})
    assert not edge.past_edge((0.6, 0.95), {"ss_cold": 1.2}, reference)
    assert edge.past_edge((0.95,), {"ss_cold": 1.2}, reference)
    assert edge.past_edge((), {"ss_cold": 1.2}, reference)


def test_unstable_point_lies_across():
    assert edge.past_edge((), None, REFERENCE)


@pytest.mark.parametrize("order", ["up", "down"])
def test_edge_lies_between_the_last_slow_and_first_fast_value(order):
    assert edge.locate_edge(bias_points(order)) == (2.4e-12, 1.2e-12)


@pytest.mark.parametrize("order", ["up", "down"])
def test_edge_from_the_spread_alone(order):
    points = {value: ((), spreads) for value, (_, spreads) in bias_points(order).items()}
    assert edge.locate_edge(points) == (1.2e-12, 0.0)


def test_no_edge_in_the_sweep():
    points = {28: ((), {"ss_cold": 1.3}), 14: ((1.004,), {"ss_cold": 1.46}), 7: ((), {"ss_cold": 2.5})}
    assert edge.locate_edge(points) is None


def test_edge_needs_two_values_and_a_stable_reference():
    with pytest.raises(ValueError):
        edge.locate_edge({28: ((), {"ss_cold": 1.3})})
    with pytest.raises(ValueError):
        edge.locate_edge({28: ((), None), 14: ((), {"ss_cold": 1.3})})


# first value that fails a row

@pytest.mark.parametrize("order", ["up", "down"])
def test_overshoot_just_past_its_limit_fails(order):
    figures = {3.6e-12: 0.0, 0.73e-12: edge.OVERSHOOT, 0.3e-12: edge.OVERSHOOT + 1e-4, 0.0: 0.35}
    figures = dict(sorted(figures.items(), reverse=order == "down"))
    assert edge.failing_value(figures, edge.OVERSHOOT) == (0.73e-12, 0.3e-12)


@pytest.mark.parametrize("order", ["up", "down"])
def test_spread_just_past_its_limit_fails(order):
    figures = {28: 1.3, 20: 1.4, 14: edge.SPREAD, 10: edge.SPREAD + 1e-4, 7: 2.9}
    figures = dict(sorted(figures.items(), reverse=order == "down"))
    assert edge.failing_value(figures, edge.SPREAD) == (14, 10)


def test_no_value_fails():
    assert edge.failing_value({28: 1.3, 14: 1.46, 7: 2.99}, edge.SPREAD) is None


def test_the_largest_value_failing_has_nothing_above():
    assert edge.failing_value({28: 3.2, 14: 1.4}, edge.SPREAD) == (None, 28)


def test_unstable_model_fails_and_a_nan_is_refused():
    assert edge.failing_value({28: 1.3, 14: None, 7: 1.2}, edge.SPREAD) == (28, 14)
    with pytest.raises(ValueError):
        edge.failing_value({28: 1.3, 14: float("nan")}, edge.SPREAD)
    with pytest.raises(ValueError):
        edge.failing_value({}, edge.SPREAD)


# variants

def test_unit_side_gives_the_capacitance_back():
    for capacitance in (2.4e-12, 0.3e-12):
        side = edge.unit_side(capacitance, grid=None)
        assert 4 * edge.sizing.mim(side, "tt") == pytest.approx(capacitance, rel=1e-9)
    assert edge.unit_side(0.0) == 0.0
    assert edge.unit_side(1.8e-12) == pytest.approx(17.27)
    with pytest.raises(ValueError):
        edge.unit_side(-1e-12)


def test_variants_hold_the_drawn_design_and_the_faults():
    variants = {item.name: item for item in edge.variants()}
    assert (variants["drawn"].unit, variants["drawn"].ratio) == (24.3, 28)
    assert variants["bias_0.73"].unit == 11.0
    assert variants["bias_0"].arrayless
    assert variants["mirror_14"].ratio == 14
    assert edge.sweeps_of(variants["drawn"]) == {"bias", "mirror"}
    assert edge.sweeps_of(variants["bias_0"]) == {"bias"}
    assert edge.sweeps_of(variants["mirror_7"]) == {"mirror"}
    with pytest.raises(ValueError):
        edge.variant("bias_5")


def test_set_size_changes_one_line_and_refuses_a_missing_one():
    text = "namespace eval sizes {\n    variable mirror_ratio 28\n\n    variable biascap_unit 24.3\n}\n"
    assert edge.set_size(text, "biascap_unit", "7.02") == text.replace("24.3", "7.02")
    assert edge.set_size(text, "mirror_ratio", "14") == text.replace("28", "14")
    with pytest.raises(ValueError):
        edge.set_size(text, "divider_small", "6")


GROUP = """\
* photoreceptor_group
.subckt biascap_group top bottom
Xunit1 top bottom cap_cmim w=11u l=11u
Xunit2 top bottom cap_cmim w=11u l=11u
Xunit3 top bottom cap_cmim w=11u l=11u
Xunit4 top bottom cap_cmim w=11u l=11u
.ends biascap_group
.subckt photoreceptor_group pd0 vo0 vb col sel_n0 vdd vss
Xpixel0 pd0 vo0 vb col sel_n0 vdd vss photoreceptor_pixel
Xbias vb vdd biascap_group
.ends photoreceptor_group
"""


def test_built_capacitance_of_the_fault_array_and_of_none():
    assert edge.built_capacitance(GROUP) == pytest.approx(4 * edge.sizing.mim(11.0, "tt"))
    assert edge.built_capacitance(GROUP.replace("Xbias vb vdd biascap_group\n", "")) == 0.0
    with pytest.raises(ValueError):
        edge.built_capacitance(GROUP.replace("w=11u l=11u", "w=11u l=12u"))
    with pytest.raises(ValueError):
        edge.built_capacitance("* empty\n")


# input files

def write_figures(path):
    rows = [("layout", "", "", "biascap_pf", 0.733), ("similarity", "ff_cold", "", "risetime_spread", 1.4)]
    rows += [("similarity", "ff_cold", "", f"rise_time_tau_{name}", 20.0) for name in edge.SIMILARITY]
    for iph, peak, peaked in (("1e-11", 1.0, 0.0), ("1e-08", 0.95, 1.0)):
        point = f"iph={iph} contrast=1.5"
        rows += [("step", "ff_cold", point, "overshoot", 0.01), ("step", "ff_cold", point, "first_peak", peak),
                 ("step", "ff_cold", point, "peaked", peaked), ("step", "ff_cold", point, "rise_time_tau", 20.0)]
    edge.write_figures(path, rows)
    return path


def test_figures_read_back_into_a_summary(tmp_path):
    figures = edge.read_figures(write_figures(tmp_path / "figures.csv"))
    assert figures[("layout", "", "", "biascap_pf")] == 0.733
    summary = edge.circuit_summary(figures, "ff_cold")
    assert (summary.spread, summary.overshoot, summary.runs) == (1.4, 0.01, 2)
    assert summary.first_peaks == (0.95,) and summary.short == 0
    with pytest.raises(ValueError):
        edge.circuit_summary(figures, "ss_hot")


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        edge.read_figures(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "bench,corner,figure,value\nstep,ff_cold,overshoot,0.1\n",
    "bench,corner,point,figure,value\nstep,ff_cold,,overshoot\n",
    "bench,corner,point,figure,value\nstep,ff_cold,,overshoot,0.1O\n",
    "bench,corner,point,figure,value\nstep,ff_cold,,overshoot,nan\n",
    "bench,corner,point,figure,value\nstep,ff_cold,,overshoot,0.1\nstep,ff_cold,,overshoot,0.2\n",
    "bench,corner,point,figure,value\n",
    "\x00\x9f\xff",
])
def test_garbled_figures_file_fails(tmp_path, text):
    path = tmp_path / "figures.csv"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(ValueError):
        edge.read_figures(path)


def test_missing_or_garbled_results_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        edge.read_results(tmp_path / "absent.csv")
    path = tmp_path / "results.csv"
    header = ",".join(edge.RESULT_COLUMNS)
    for text in ("variant,corner\nbias_0,ff_cold\n", header + "\n",
                 header + "\nbias_0,0,0.0000,0.0000,28,ff_cold,circuit,wide" + "," * 11 + "\n",
                 header + "\nbias_0,0,0.0000,0.0000,28,ff_cold,circuit,1.5\n",
                 header + "\nbias_0,0,0.0000,0.0000,28,ff_cold,guess,1.5" + "," * 11 + "\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            edge.read_results(path)
    path.write_text(header + "\nbias_0,0,0.0000,0.0000,28,ff_cold,model,unstable" + "," * 11 + "\n")
    assert edge.read_results(path)[0]["spread"] == "unstable"


def test_run_folders_belong_to_their_own_corner():
    assert edge.run_corner("ss_cold_contrast_1.5_iph_10p", "ss_cold")
    assert edge.run_corner("ff_cold", "ff_cold")
    assert not edge.run_corner("ss_hot_contrast_1.5", "ss_cold")
    assert not edge.run_corner("tt_cold_contrast_1.5", "tt")
    assert edge.run_corner("tt_contrast_1.5", "tt")


def test_extracted_capacitance_counts_the_units_from_vb_to_vdd():
    netlist = """\
X197 vb__label25xt26 vdd__label26xt545 cap_cmim l=11u w=11u
X401 vdd vb__label25xt25 cap_cmim l=11u w=11u
X2 xpixel5_vfb__a_48964_6112t5 vss__label24xt16 cap_cmim l=5.6u w=5.6u
X3 vb_other vdd cap_cmim l=11u w=11u
"""
    assert edge.extracted_capacitance(netlist) == pytest.approx(2 * edge.sizing.mim(11.0, "tt"))
    assert edge.extracted_capacitance("X2 a b cap_cmim l=5.6u w=5.6u\n") == 0.0


def model(peaks, rb):
    return edge.Summary(spread=1.3, overshoot=0.0, peaks=peaks, runs=3,
                        rise_times={"10p": 10.0, "1n": 10.0, "10n": 12.0}, rb=rb)


@pytest.mark.parametrize("order", ["up", "down"])
def test_each_photocurrent_finds_its_own_edge(order):
    sweep = {
        3.6e-12: model({"10p": 0.80, "1n": 0.81, "10n": 0.73}, {"10p": 5.3, "1n": 5.3, "10n": 5.5}),
        1.8e-12: model({"10p": 0.88, "1n": edge.CLEAR, "10n": 0.80}, {"10p": 3.9, "1n": 3.9, "10n": 4.2}),
        1.2e-12: model({"10p": 1.05, "1n": 1.1, "10n": 0.85}, {"10p": 3.4, "1n": 3.4, "10n": 3.7}),
        0.0: None,
    }
    sweep = dict(sorted(sweep.items(), reverse=order == "down"))
    found = edge.current_edges(sweep)
    assert found == {"10p": (1.2e-12, 3.4), "1n": (1.8e-12, 3.9), "10n": (0.0, None)}
