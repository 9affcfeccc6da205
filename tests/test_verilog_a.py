import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from measure import model_comparison as comparison
from test_benches import THERMAL_VOLTAGE, run_deck
from test_step_benches import LN9, scaled_stand_in

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "views" / "photoreceptor_pixel.va"
MODULE = "measure.model_comparison"
CONFIG = ROOT / "signoff" / "photoreceptor.toml"

PARAMETERS = {name: float(value) for name, value in
              re.findall(r"(?m)^\s*parameter real (\w+) = ([^\s;]+)", SOURCE.read_text())}
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
COLUMNS = "name waveform iph tau_p step_time contrast"
CURRENTS = {"10p": 1e-11, "1n": 1e-9, "10n": 1e-8}


def compile_model(folder):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    library = folder / "photoreceptor_pixel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(library)], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0 and library.is_file(), result.stdout + result.stderr
    return library


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("osdi"))


def tau_p(iph, cpd=1e-13):
    return cpd * THERMAL_VOLTAGE / iph


def run_model(folder, library, iph, contrast=None, cpd=1e-13, length=112.0, overrides=""):
    """Operating point of the model alone, and with contrast the waveform of a step at 10 tau_p."""
    tau = tau_p(iph, cpd)
    lines = [
        "behavioural pixel alone",
        ".control",
        f"pre_osdi {library}",
        ".endc",
        ".option gmin=1e-15 abstol=1e-15 chgtol=1e-17",
        "Vsupply vdd 0 3.3",
        "Nmodel pd vo vb 0 vdd vdd 0 meepa_pixel",
        f".model meepa_pixel photoreceptor_pixel {overrides}",
        f"Iph pd 0 pwl(0 {iph} 1 {iph})",
        f"Cpd pd 0 {cpd}",
        ".control",
        "op",
        'echo "output = $&v(vo)"',
        'echo "input = $&v(pd)"',
        'echo "bias = $&v(vb)"',
        "let supply = -i(vsupply)",
        'echo "supply = $&supply"',
    ]
    if contrast is not None:
        step_time = 10 * tau
        lines += [
            f"alter @iph[pwl] = [ 0 {iph} {step_time} {iph} {step_time + 1e-3 * tau} {contrast * iph} ]",
            f"tran {tau / 4} {length * tau} 0 {tau / 4}",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata model_vo.txt v(vo)",
        ]
    lines += [".endc", ".end"]
    (folder / "alone.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert result.returncode == 0 and len(figures) == 4, output[-3000:]
    if contrast is None:
        return figures, None
    data = np.loadtxt(folder / "model_vo.txt", skiprows=1)
    record = {"iph": iph, "tau_p": tau, "step_time": 10 * tau, "contrast": contrast}
    return figures, comparison.figures_of(data[:, 0], data[:, 1], record)


# model compilation

def test_model_compiles_with_openvaf(tmp_path):
    library = compile_model(tmp_path)
    assert library.stat().st_size > 0


# model against its parameters

@pytest.mark.parametrize("name", ["10p", "1n", "10n"])
def test_operating_point_is_the_pixel_level(tmp_path, library, name):
    figures, _ = run_model(tmp_path, library, CURRENTS[name])
    assert figures["output"] == pytest.approx(PARAMETERS[f"vo_{name}"], abs=1e-5)
    assert figures["input"] == pytest.approx(PARAMETERS[f"pd_{name}"], abs=1e-5)
    supply = (1 + PARAMETERS["amplifier_ratio"]) * CURRENTS[name]
    assert figures["supply"] == pytest.approx(supply, rel=1e-4)


def test_output_is_logarithmic_between_the_table_points(tmp_path, library):
    figures, _ = run_model(tmp_path, library, 3e-9)
    fraction = math.log(3) / math.log(10)
    expected = PARAMETERS["vo_1n"] + fraction * (PARAMETERS["vo_10n"] - PARAMETERS["vo_1n"])
    assert figures["output"] == pytest.approx(expected, abs=1e-5)


def test_bias_is_the_diode_drop_below_the_supply(tmp_path, library):
    # the solver holds the diode's current to reltol, 1e-3, which is 0.04 mV on vb
    figures, _ = run_model(tmp_path, library, 1e-9)
    assert figures["bias"] == pytest.approx(3.3 - PARAMETERS["bias_drop"], abs=1e-4)
    figures, _ = run_model(tmp_path, library, 1e-8)
    drop = PARAMETERS["bias_drop"] + PARAMETERS["bias_slope"] * math.log(10)
    assert figures["bias"] == pytest.approx(3.3 - drop, abs=1e-4)


def test_eight_models_share_vb_like_the_group(tmp_path, library):
    currents = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9]
    lines = ["eight behavioural pixels on one vb", ".control", f"pre_osdi {library}", ".endc",
             ".option gmin=1e-15 abstol=1e-15 chgtol=1e-17", "Vsupply vdd 0 3.3",
             ".model meepa_pixel photoreceptor_pixel", "Cbias vb vdd 3.6p"]
    for pixel, current in enumerate(currents):
        lines += [f"N{pixel} pd{pixel} vo{pixel} vb 0 vdd vdd 0 meepa_pixel", f"I{pixel} pd{pixel} 0 {current}"]
    lines += [".control", "op", 'echo "bias = $&v(vb)"', 'echo "last = $&v(vo7)"', ".endc", ".end"]
    (tmp_path / "eight.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "eight.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert result.returncode == 0 and len(figures) == 2, result.stdout + result.stderr

    # the diodes in parallel carry the mean photocurrent each, and every output keeps its own level
    drop = PARAMETERS["bias_drop"] + PARAMETERS["bias_slope"] * math.log(np.mean(currents) / 1e-9)
    assert figures["bias"] == pytest.approx(3.3 - drop, abs=1e-4)
    fraction = math.log(8) / math.log(10)
    expected = PARAMETERS["vo_1n"] + fraction * (PARAMETERS["vo_10n"] - PARAMETERS["vo_1n"])
    assert figures["last"] == pytest.approx(expected, abs=1e-5)


def test_step_gain_at_1n_is_the_gain_parameter(tmp_path, library):
    # adaptation held off, so the swing is the plateau gain times ln 1.5
    _, (gain, _) = run_model(tmp_path, library, 1e-9, contrast=1.5, overrides="adaptation_time=1e6")
    assert gain * math.log(1.5) == pytest.approx(PARAMETERS["gain_1n"] * math.log(1.5), rel=1e-3)


def test_rise_time_scales_with_the_inverse_photocurrent(tmp_path, library):
    # the charges of 10 pA and 100 pA are equal, so the rise time in tau_p is as well
    assert PARAMETERS["fast_charge_10p"] == PARAMETERS["fast_charge_100p"]
    assert PARAMETERS["bias_charge_10p"] == PARAMETERS["bias_charge_100p"]
    _, (_, low) = run_model(tmp_path, library, 1e-11, contrast=1.5, overrides="adaptation_time=1e6")
    _, (_, high) = run_model(tmp_path, library, 1e-10, contrast=1.5, overrides="adaptation_time=1e6")
    assert low == pytest.approx(high, rel=5e-3)
    assert 10 < low < 40


def test_output_returns_to_the_adapted_level(tmp_path, library):
    tau = tau_p(1e-9)
    figures, _ = run_model(tmp_path, library, 1e-9, contrast=1.5, length=400.0,
                           overrides=f"adaptation_time={20 * tau}")
    data = np.loadtxt(tmp_path / "model_vo.txt", skiprows=1)
    fraction = math.log(1.5) / math.log(10)
    adapted = PARAMETERS["vo_1n"] + fraction * (PARAMETERS["vo_10n"] - PARAMETERS["vo_1n"])
    peak = float(np.max(data[:, 1]))
    assert peak - figures["output"] > 0.5 * PARAMETERS["gain_1n"] * math.log(1.5)
    assert data[-1, 1] == pytest.approx(adapted, abs=1e-3)


def test_fit_integrates_the_model_as_ngspice_does(tmp_path, library):
    specification = importlib.util.spec_from_file_location("pixel_model_fit", ROOT / "studies" / "pixel_model_fit.py")
    fit = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(fit)
    _, (gain, rise_time) = run_model(tmp_path, library, 1e-9, contrast=1.5)
    data = np.loadtxt(tmp_path / "model_vo.txt", skiprows=1)
    tau = tau_p(1e-9)
    output = fit.simulate(1e-9, 1.5, 10 * tau, data[-1, 0], PARAMETERS["fast_charge_1n"],
                          PARAMETERS["bias_charge_1n"], PARAMETERS["fast_share_1n"], PARAMETERS["gain_1n"],
                          PARAMETERS["adaptation_time"], data[:, 0])
    record = {"iph": 1e-9, "tau_p": tau, "step_time": 10 * tau, "contrast": 1.5}
    expected_gain, expected_rise_time = comparison.figures_of(data[:, 0], PARAMETERS["vo_1n"] + output, record)
    assert gain == pytest.approx(expected_gain, rel=1e-3)
    assert rise_time == pytest.approx(expected_rise_time, rel=5e-3)


# the step deck at tt and 1 nA on the conditioned extraction with a photodiode of 0.2 pF, a step by 1.5
GROUP_RISE_TIME_TAU_AT_0P2_PF = 9.96


@pytest.mark.xfail(strict=True, reason="the model holds pd with a source, so the photodiode capacitance does "
                                       "not enter its rise time; its charges hold for the 0.1 pF of the corners")
def test_rise_time_follows_the_photodiode_capacitance(tmp_path, library):
    _, (_, rise_time) = run_model(tmp_path, library, 1e-9, contrast=1.5, cpd=2e-13)
    assert rise_time == pytest.approx(GROUP_RISE_TIME_TAU_AT_0P2_PF, rel=0.1)


# step figure comparison

@pytest.mark.parametrize("pairs, largest", [
    ([(1.05, 1.0), (0.92, 1.0)], 0.08),
    ([(0.92, 1.0), (1.05, 1.0)], 0.08),
    ([(1.08, 1.0), (0.95, 1.0)], 0.08),
    ([(0.95, 1.0), (1.08, 1.0)], 0.08),
])
def test_largest_relative_difference_is_picked(pairs, largest):
    assert comparison.compare(pairs) == pytest.approx(largest)


def test_difference_is_relative_to_the_group():
    assert comparison.compare([(1.1, 1.0)]) == pytest.approx(0.1)
    assert comparison.compare([(1.0, 1.1)]) == pytest.approx(0.1 / 1.1)


@pytest.mark.parametrize("pairs", [[], [(1.0, 0.0)]])
def test_comparison_without_a_reference_fails(pairs):
    with pytest.raises(ValueError):
        comparison.compare(pairs)


def waveform_text(time, group, model):
    rows = "".join(f" {t:.10e}  {a:.10e}  {b:.10e} \n" for t, a, b in zip(time, group, model))
    return " time            v(vo0)          v(model_vo)     \n" + rows


def write_comparison(folder, gains=None, constants=None):
    """The six runs of the model_step deck with first-order waveforms of 3 tau_p for the group.

    gains and constants map a run to the model's step gain and time constant over the group's.
    """
    gains = gains or {}
    constants = constants or {}
    lines = [COLUMNS]
    for name in comparison.RUNS:
        current, direction = name.split("_")
        iph = CURRENTS[current]
        contrast = 1.5 if direction == "up" else 0.6667
        tau = tau_p(iph)
        x = np.linspace(0.0, 112.0, 22401)
        after = np.clip(x - 10, 0, None)
        swing = 0.25 * math.log(contrast)
        group = 1.0 + swing * (1 - np.exp(-after / 3))
        model = 1.0 + swing * gains.get(name, 1.0) * (1 - np.exp(-after / (3 * constants.get(name, 1.0))))
        waveform = f"model_step_{name}.txt"
        (folder / waveform).write_text(waveform_text(x * tau, group, model))
        lines.append(f"{name} {waveform} {iph:.6g} {tau:.6g} {10 * tau:.6g} {contrast}")
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")


def run_comparison(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", MODULE], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def test_equal_waveforms_read_no_difference(tmp_path):
    write_comparison(tmp_path)
    code, figures, output = run_comparison(tmp_path)
    assert code == 0, output
    assert figures["gain_error"] < 1e-6 and figures["risetime_error"] < 1e-6
    assert figures["step_gain_1n_up"] == pytest.approx(0.25, rel=1e-4)
    assert figures["rise_time_tau_10n_down"] == pytest.approx(3 * LN9, rel=1e-3)


@pytest.mark.parametrize("gains, constants, gain_error, risetime_error", [
    ({"10p_up": 1.06, "10n_down": 0.91}, {"1n_up": 0.97, "1n_down": 1.04}, 0.09, 0.04),
    ({"10p_up": 0.91, "10n_down": 1.06}, {"1n_up": 1.04, "1n_down": 0.97}, 0.09, 0.04),
])
def test_comparison_reads_the_largest_of_the_six_runs(tmp_path, gains, constants, gain_error, risetime_error):
    write_comparison(tmp_path, gains, constants)
    code, figures, output = run_comparison(tmp_path)
    assert code == 0, output
    assert figures["gain_error"] == pytest.approx(gain_error, rel=1e-3)
    assert figures["risetime_error"] == pytest.approx(risetime_error, rel=1e-3)


def row_limit(name):
    with open(CONFIG, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    row = rows[name]
    assert row["corners"] == ["tt"] and row["reason"]
    return row["figure"].split(".")[1], row["max"]


@pytest.mark.parametrize("row", ["behavioural_gain_error", "behavioural_risetime_error"])
@pytest.mark.parametrize("factor, passes", [(1.099, True), (1.101, False)])
def test_limit_of_the_row_as_configured(tmp_path, row, factor, passes):
    figure, limit = row_limit(row)
    assert limit == pytest.approx(0.1)
    if row == "behavioural_gain_error":
        write_comparison(tmp_path, gains={"10n_up": factor})
    else:
        write_comparison(tmp_path, constants={"10p_down": factor})
    code, figures, output = run_comparison(tmp_path)
    assert code == 0, output
    assert (figures[figure] <= limit) == passes, figures[figure]


def no_figure(code, figures, output):
    assert code != 0, output
    assert figures == {}, output


def test_missing_waveform_gives_no_figure(tmp_path):
    write_comparison(tmp_path)
    (tmp_path / "model_step_1n_down.txt").unlink()
    no_figure(*run_comparison(tmp_path))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("v(model_vo)", "v(vo1)", 1),
    lambda text: "\n".join(text.splitlines()[:3]),
    lambda text: text.replace("e-", "q-", 5),
    lambda text: "\n".join(line.rsplit(None, 1)[0] for line in text.splitlines()),
    lambda text: "",
], ids=["header", "short", "garbled_number", "column_missing", "empty"])
def test_garbled_waveform_gives_no_figure(tmp_path, change):
    write_comparison(tmp_path)
    path = tmp_path / "model_step_10n_up.txt"
    path.write_text(change(path.read_text()))
    no_figure(*run_comparison(tmp_path))


def test_missing_run_gives_no_figure(tmp_path):
    write_comparison(tmp_path)
    steps = tmp_path / "steps.txt"
    steps.write_text("\n".join(line for line in steps.read_text().splitlines() if not line.startswith("10n_down")))
    no_figure(*run_comparison(tmp_path))


def test_unset_run_folder_gives_no_figure(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", MODULE], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0 and not FIGURE.search(result.stdout)


# deck on a stand-in group

def test_deck_steps_the_group_and_the_model_together(tmp_path, library):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / ".spiceinit").write_text(f"osdi '{library}'\n")
    figures, output = run_deck(tmp_path, "model_step.sp", scaled_stand_in())
    assert output.count("op_check passed") == 3, output[-3000:]
    for name in CURRENTS:
        assert float(figures[f"model_output_{name}"]) == pytest.approx(PARAMETERS[f"vo_{name}"], abs=1e-5)
        # stand-in level everywhere
        assert float(figures[f"output_{name}"]) == pytest.approx(1.1, abs=1e-6)

    code, post, post_output = run_comparison(tmp_path / "benches")
    assert code == 0, post_output
    for name in comparison.RUNS:
        # the stand-in rises by 0.1 V times (contrast - 1) with 3 tau_p at every photocurrent
        contrast = 1.5 if name.endswith("up") else 0.6667
        assert post[f"step_gain_{name}"] == pytest.approx(0.1 * abs(contrast - 1) / abs(math.log(contrast)),
                                                          rel=2e-3)
        assert post[f"rise_time_tau_{name}"] == pytest.approx(3 * LN9, rel=5e-3)
        assert 0.2 < post[f"model_step_gain_{name}"] < 0.35
    assert post["gain_error"] > 0.5
