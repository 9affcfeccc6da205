import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from test_benches import CASES, GOOD, RATIO, THERMAL_VOLTAGE, run_deck, stand_in

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULE = "measure.step_figures"
COLUMNS = "name waveform iph tau_p step_time contrast"
SIMILARITY = ["10p", "100p", "1n", "10n"]
CURRENTS = {"10p": 1e-11, "100p": 1e-10, "1n": 1e-9, "10n": 1e-8}

# stand-in tau_p
TAU = 1e-13 * THERMAL_VOLTAGE / 1e-9

# first-order rise time
LN9 = math.log(9)


def first_order(x, constant):
    return 1 - np.exp(-x / constant)


def second_order(x, damping):
    """Unit step of a second-order loop with a natural frequency of 1 / tau_p, x in tau_p."""
    damped = math.sqrt(1 - damping ** 2)
    return 1 - np.exp(-damping * x) * (np.cos(damped * x) + damping / damped * np.sin(damped * x))


def damping_for(overshoot):
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def waveform_text(time, output):
    rows = "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, output))
    return " time            v(vo0)         \n" + rows


def write_run(folder, name, shape, iph=1e-9, contrast=1.5, swing=0.1, level=1.0, length=112.0,
              points=11201):
    """Write the waveform of a step at 10 tau_p whose shape(x) rises from 0 to 1, x in tau_p.

    Returns the steps.txt line of the run. A step down falls by swing with the same shape.
    """
    tau = 1e-13 * THERMAL_VOLTAGE / iph
    x = np.linspace(0, length, points)
    after = np.clip(x - 10, 0, None)
    response = np.where(x > 10, shape(after), 0.0)
    sense = 1 if contrast > 1 else -1
    output = level + sense * swing * response
    waveform = f"similarity_{name}.txt" if name != "step" else "step_vo0.txt"
    (folder / waveform).write_text(waveform_text(x * tau, output))
    return f"{name} {waveform} {iph:.6g} {tau:.6g} {10 * tau:.6g} {contrast}"


def write_steps(folder, lines):
    (folder / "steps.txt").write_text(COLUMNS + "\n" + "".join(line + "\n" for line in lines))


def run_post(folder, kind):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", MODULE, kind], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def step_run(folder, shape, **options):
    write_steps(folder, [write_run(folder, "step", shape, **options)])
    code, figures, output = run_post(folder, "step")
    assert code == 0, output
    assert sorted(figures) == ["first_peak", "overshoot", "peaked", "rise_time_tau", "step_gain"], output
    return figures


# measurement on synthetic waveforms

@pytest.mark.parametrize("overshoot", [0.05, 0.19, 0.21, 0.4])
def test_second_order_step_reads_its_overshoot(tmp_path, overshoot):
    damping = damping_for(overshoot)
    figures = step_run(tmp_path, lambda x: second_order(x, damping))
    assert figures["overshoot"] == pytest.approx(overshoot, abs=0.005)
    assert figures["first_peak"] == pytest.approx(1 + overshoot, abs=0.005)
    assert figures["peaked"] == 1


def test_response_with_a_slow_tail_reads_no_overshoot(tmp_path):
    # slow tail of the bias
    figures = step_run(tmp_path, lambda x: 0.8 * first_order(x, 2) + 0.2 * first_order(x, 30))
    assert figures["overshoot"] < 0.01
    assert figures["first_peak"] == 1.0
    assert figures["peaked"] == 0


def test_a_peak_that_settles_to_its_own_level_reads_apart_from_no_peak(tmp_path):
    # a first peak of 1.0 exactly, then a dip and the settled level again
    def shape(x):
        return np.where(x < 4, np.sin(np.pi / 8 * x), 1 - 0.05 * np.sin(np.pi / 8 * (x - 4)) * (x < 12))

    figures = step_run(tmp_path, shape)
    assert figures["first_peak"] == pytest.approx(1.0, abs=1e-3)
    assert figures["peaked"] == 1


@pytest.mark.parametrize("dip,peaked", [(0.0009, 0), (0.0011, 1)])
def test_a_peak_needs_a_fall_of_a_thousandth_after_it(tmp_path, dip, peaked):
    # rise to 95 %, a dip, then the rest of the rise
    def shape(x):
        first = 0.95 * first_order(x, 0.3)
        return first - dip * np.exp(-((x - 8) / 0.5) ** 2) + 0.05 * first_order(np.maximum(x - 12, 0), 5)

    figures = step_run(tmp_path, shape)
    assert figures["peaked"] == peaked


def test_a_low_first_peak_reads_below_90_percent(tmp_path):
    # a fast rise to 60 % that sags, then the slow rise of the bias
    def shape(x):
        return 0.6 * np.sin(np.pi / 6 * np.minimum(x, 3)) - 0.1 * first_order(np.maximum(x - 3, 0), 1) \
            + 0.5 * first_order(np.maximum(x - 3, 0), 10)

    figures = step_run(tmp_path, shape)
    assert figures["peaked"] == 1
    assert figures["first_peak"] == pytest.approx(0.6, abs=0.01)


def test_adaptation_inside_the_window_reads_as_overshoot(tmp_path):
    # early droop of 10 %
    figures = step_run(tmp_path, lambda x: first_order(x, 2) - 0.1 * first_order(x, 5) * (x / 50).clip(0, 1))
    assert figures["overshoot"] > 0.05


@pytest.mark.parametrize("shape", [lambda x: second_order(x, damping_for(0.15)),
                                   lambda x: 0.8 * first_order(x, 2) + 0.2 * first_order(x, 30)],
                         ids=["ringing", "slow_tail"])
def test_step_down_reads_like_the_inverted_step_up(tmp_path, shape):
    up_folder = tmp_path / "up"
    down_folder = tmp_path / "down"
    up_folder.mkdir()
    down_folder.mkdir()
    swing = 0.1
    up = step_run(up_folder, shape, contrast=1.5, swing=swing)
    # step down, same swing
    down = step_run(down_folder, shape, contrast=1 / 1.5, swing=swing)
    for name in ("overshoot", "first_peak", "peaked", "rise_time_tau", "step_gain"):
        assert down[name] == pytest.approx(up[name], rel=1e-4, abs=1e-6), name


@pytest.mark.parametrize("contrast", [1.5, 0.6667, 2.0])
def test_step_gain_is_the_swing_per_e_fold(tmp_path, contrast):
    figures = step_run(tmp_path, lambda x: first_order(x, 3), contrast=contrast, swing=0.1)
    assert figures["step_gain"] == pytest.approx(0.1 / abs(math.log(contrast)), rel=1e-4)


def test_rise_time_is_in_units_of_tau_p(tmp_path):
    figures = step_run(tmp_path, lambda x: first_order(x, 3), iph=1e-11)
    assert figures["rise_time_tau"] == pytest.approx(3 * LN9, rel=1e-3)


@pytest.mark.parametrize("length,passes", [(109.99, False), (110.01, True)])
def test_waveform_must_reach_the_settled_value(tmp_path, length, passes):
    write_steps(tmp_path, [write_run(tmp_path, "step", lambda x: first_order(x, 3), length=length)])
    code, figures, output = run_post(tmp_path, "step")
    assert (code == 0 and len(figures) == 5) if passes else (code != 0 and figures == {}), output


def similarity_run(folder, constants, order=SIMILARITY):
    """Four first-order steps, with the time constant in tau_p that constants gives for each
    photocurrent, listed in steps.txt in the given order."""
    lines = [write_run(folder, name, lambda x, c=constants[name]: first_order(x, c), iph=CURRENTS[name],
                       points=4481)
             for name in order]
    write_steps(folder, lines)
    code, figures, output = run_post(folder, "similarity")
    assert code == 0, output
    return figures


# the product in fC of a first-order step, k ln 9 Cpd UT
def product(constant):
    return constant * LN9 * 1e-13 * THERMAL_VOLTAGE * 1e15


@pytest.mark.parametrize("constants", [
    {"10p": 2.0, "100p": 3.0, "1n": 4.0, "10n": 5.0},
    {"10p": 5.0, "100p": 4.0, "1n": 3.0, "10n": 2.0},
    {"10p": 3.0, "100p": 5.0, "1n": 2.0, "10n": 4.0},
], ids=["rising", "falling", "mixed"])
def test_spread_is_the_greatest_over_the_least_product(tmp_path, constants):
    figures = similarity_run(tmp_path, constants)
    assert figures["risetime_spread"] == pytest.approx(2.5, rel=2e-3)
    for name, constant in constants.items():
        assert figures[f"rise_time_tau_{name}"] == pytest.approx(constant * LN9, rel=2e-3)
        assert figures[f"risetime_product_fc_{name}"] == pytest.approx(product(constant), rel=2e-3)


def test_spread_does_not_depend_on_the_order_of_the_runs(tmp_path):
    constants = {"10p": 2.0, "100p": 3.0, "1n": 4.0, "10n": 5.0}
    figures = similarity_run(tmp_path, constants, order=["1n", "10p", "10n", "100p"])
    assert figures["risetime_spread"] == pytest.approx(2.5, rel=2e-3)


@pytest.mark.parametrize("largest", [2.97 * 2.0, 3.03 * 2.0])
def test_spread_near_the_limit(tmp_path, largest):
    figures = similarity_run(tmp_path, {"10p": 2.0, "100p": 2.5, "1n": largest, "10n": 3.0})
    assert figures["risetime_spread"] == pytest.approx(largest / 2.0, rel=2e-3)


# inputs giving no figure

def garble_waveform(folder, change):
    path = folder / "step_vo0.txt"
    path.write_text(change(path.read_text()))


def no_figure(folder, kind="step"):
    code, figures, output = run_post(folder, kind)
    assert code != 0, output
    assert figures == {}, output
    assert not re.search(r"(?m)^\w+ = ", output), output


@pytest.fixture
def step_folder(tmp_path):
    write_steps(tmp_path, [write_run(tmp_path, "step", lambda x: first_order(x, 3))])
    return tmp_path


def test_step_folder_gives_figures(step_folder):
    code, figures, output = run_post(step_folder, "step")
    assert code == 0 and len(figures) == 5, output


def test_missing_waveform_gives_no_figure(step_folder):
    (step_folder / "step_vo0.txt").unlink()
    no_figure(step_folder)


def test_missing_steps_file_gives_no_figure(step_folder):
    (step_folder / "steps.txt").unlink()
    no_figure(step_folder)


def test_empty_waveform_gives_no_figure(step_folder):
    garble_waveform(step_folder, lambda text: "")
    no_figure(step_folder)


def test_waveform_with_its_header_alone_gives_no_figure(step_folder):
    garble_waveform(step_folder, lambda text: text.splitlines()[0] + "\n")
    no_figure(step_folder)


def test_empty_steps_file_gives_no_figure(step_folder):
    (step_folder / "steps.txt").write_text("")
    no_figure(step_folder)


def test_steps_file_without_a_run_gives_no_figure(step_folder):
    (step_folder / "steps.txt").write_text(COLUMNS + "\n")
    no_figure(step_folder)


def replace_row(text, row, value):
    lines = text.splitlines()
    lines[row] = f" {lines[row].split()[0]}  {value} "
    return "\n".join(lines) + "\n"


def keep_rows(text, pick):
    lines = text.splitlines()
    return "\n".join([lines[0]] + pick(lines[1:])) + "\n"


@pytest.mark.parametrize("change", [
    lambda text: replace_row(text, 500, "1.00000000e+00x"),
    lambda text: replace_row(text, 500, "nan"),
    lambda text: replace_row(text, 500, "inf"),
    lambda text: replace_row(text, 500, "1.0  1.0"),
    lambda text: replace_row(text, 500, ""),
    lambda text: text.replace("time", "tim", 1),
    lambda text: text.replace("v(vo0)", "v(vo1)", 1),
    lambda text: keep_rows(text, lambda rows: rows[:3000]),
    lambda text: keep_rows(text, lambda rows: rows[::-1]),
    lambda text: keep_rows(text, lambda rows: rows[:500] + rows[499:]),
], ids=["letter_in_a_number", "nan", "inf", "third_column", "one_column", "header", "other_node", "cut_short",
        "reversed", "time_repeated"])
def test_garbled_waveform_gives_no_figure(step_folder, change):
    garble_waveform(step_folder, change)
    no_figure(step_folder)


@pytest.mark.parametrize("line", [
    "step step_vo0.txt 1e-09 2.58e-06 2.58e-05",
    "step step_vo0.txt 1e-09 2.58e-06 2.58e-05 1.5 1",
    "step step_vo0.txt 1e-09 2.58e-06x 2.58e-05 1.5",
    "step step_vo0.txt 1e-09 0 2.58e-05 1.5",
    "step step_vo0.txt 1e-09 -2.58e-06 2.58e-05 1.5",
    "step step_vo0.txt 1e-09 nan 2.58e-05 1.5",
    "step step_vo0.txt 1e-09 2.58e-06 2.58e-05 1",
    "step step_vo0.txt 1e-09 2.58e-06 2.58e-05 0",
], ids=["short", "long", "letter", "zero_tau", "negative_tau", "nan_tau", "no_step", "zero_contrast"])
def test_garbled_steps_file_gives_no_figure(step_folder, line):
    write_steps(step_folder, [line])
    no_figure(step_folder)


def test_steps_file_with_another_header_gives_no_figure(step_folder):
    text = (step_folder / "steps.txt").read_text()
    (step_folder / "steps.txt").write_text(text.replace("tau_p", "tau", 1))
    no_figure(step_folder)


def test_output_against_the_step_gives_no_figure(tmp_path):
    write_steps(tmp_path, [write_run(tmp_path, "step", lambda x: -first_order(x, 3))])
    no_figure(tmp_path)


def test_flat_output_gives_no_figure(tmp_path):
    write_steps(tmp_path, [write_run(tmp_path, "step", lambda x: 0 * x)])
    no_figure(tmp_path)


def test_two_runs_in_the_step_bench_give_no_figure(tmp_path):
    line = write_run(tmp_path, "step", lambda x: first_order(x, 3))
    write_steps(tmp_path, [line, line.replace("step ", "again ", 1)])
    no_figure(tmp_path)


def test_run_folder_unset_gives_no_figure(step_folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", MODULE, "step"], cwd=step_folder, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_kind_gives_no_figure(step_folder):
    no_figure(step_folder, kind="steps")


@pytest.fixture
def similarity_folder(tmp_path):
    lines = [write_run(tmp_path, name, lambda x: first_order(x, 3), iph=CURRENTS[name], points=4481)
             for name in SIMILARITY]
    write_steps(tmp_path, lines)
    return tmp_path


def test_similarity_folder_gives_figures(similarity_folder):
    code, figures, output = run_post(similarity_folder, "similarity")
    assert code == 0 and figures["risetime_spread"] == pytest.approx(1, rel=1e-3), output


@pytest.mark.parametrize("missing", SIMILARITY)
def test_similarity_without_one_photocurrent_gives_no_figure(similarity_folder, missing):
    path = similarity_folder / "steps.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(missing + " ")))
    no_figure(similarity_folder, "similarity")


def test_similarity_with_a_photocurrent_twice_gives_no_figure(similarity_folder):
    path = similarity_folder / "steps.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines + [lines[1]]))
    no_figure(similarity_folder, "similarity")


@pytest.mark.parametrize("name", SIMILARITY)
def test_similarity_with_one_waveform_missing_gives_no_figure(similarity_folder, name):
    (similarity_folder / f"similarity_{name}.txt").unlink()
    no_figure(similarity_folder, "similarity")


@pytest.mark.parametrize("name", SIMILARITY)
def test_similarity_with_one_waveform_empty_gives_no_figure(similarity_folder, name):
    (similarity_folder / f"similarity_{name}.txt").write_text("")
    no_figure(similarity_folder, "similarity")


# decks on a stand-in group

def copy_deck(tmp_path, deck):
    (tmp_path / "benches").mkdir(exist_ok=True)
    shutil.copy(ROOT / "benches" / deck, tmp_path / "benches" / deck)


def replace_once(pattern, replacement, text):
    text, count = re.subn(pattern, replacement, text)
    assert count == 1, pattern
    return text


def lowpass_stand_in(resistance, capacitance, levels=GOOD, overrides=None):
    """A stand-in group whose vo0 rises by the sum of the eight photocurrents times resistance, through
    a low pass of resistance and capacitance."""
    text = stand_in(levels, overrides, tank=(1.0, 1.0, 1.0, range(8)))
    text = replace_once(r"(?m)^Evo vo0 base tank vss 1$", "Evo vo0 base vss tank 1", text)
    text = replace_once(r"(?m)^Rtank .*$", f"Rtank tank vss {resistance}", text)
    text = replace_once(r"(?m)^Ltank .*\n", "", text)
    text = replace_once(r"(?m)^Ctank .*$", f"Ctank tank vss {capacitance}", text)
    return text


def run_step_deck(tmp_path, group_text):
    copy_deck(tmp_path, "step.sp")
    figures, output = run_deck(tmp_path, "step.sp", group_text)
    code, post, post_output = run_post(tmp_path / "benches", "step")
    return figures, output, code, post, post_output


@pytest.mark.parametrize("contrast", [1.5, 0.6667])
def test_step_deck_steps_all_eight_photocurrents_at_10_tau_p(tmp_path, contrast):
    # 0.1 V at 1 nA in each of the eight pixels, with a time constant of 3 tau_p
    # vo0 rests at 1.0 V like the other outputs, and a step down takes it below them
    resistance = 0.1 / 8e-9
    group = lowpass_stand_in(resistance, 3 * TAU / resistance, overrides={("vo", 0): 0.9})
    # a deck of its own name, which run_deck does not copy over
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "step.sp").read_text()
    (tmp_path / "benches" / "step_contrast.sp").write_text(replace_once(r"contrast=1\.5", f"contrast={contrast}", text))
    figures, output = run_deck(tmp_path, "step_contrast.sp", group)
    assert sorted(figures) == ["minimum_output"], output[-2000:]

    steps = (tmp_path / "benches" / "steps.txt").read_text().splitlines()[1].split()
    assert float(steps[3]) == pytest.approx(TAU, rel=1e-5)
    assert float(steps[4]) == pytest.approx(10 * TAU, rel=1e-5)

    code, post, post_output = run_post(tmp_path / "benches", "step")
    assert code == 0, post_output
    assert post["step_gain"] == pytest.approx(0.1 * abs(contrast - 1) / abs(math.log(contrast)), rel=2e-3)
    assert post["rise_time_tau"] == pytest.approx(3 * LN9, rel=5e-3)
    assert post["overshoot"] < 1e-3
    assert float(figures["minimum_output"]) == pytest.approx(0.9 + min(0.1, 0.1 * contrast), abs=1e-4)


def dip(level):
    return f"pwl(0 1.0 {40 * TAU} 1.0 {50 * TAU} {level} {60 * TAU} 1.0)"


@pytest.mark.parametrize("first,second", [(0.5, 0.6), (0.6, 0.5)])
def test_minimum_output_is_the_lowest_of_all_eight(tmp_path, first, second):
    resistance = 0.1 / 8e-9
    group = lowpass_stand_in(resistance, 3 * TAU / resistance, overrides={("vo", 3): dip(first), ("vo", 6): dip(second)})
    figures, output, code, post, post_output = run_step_deck(tmp_path, group)
    assert float(figures["minimum_output"]) == pytest.approx(0.5, abs=1e-6), output[-2000:]


@pytest.mark.parametrize("case,levels,overrides", [
    ("vo_low", GOOD, {("vo", 3): 0.19}),
    ("pd_high", GOOD, {("pd", 5): 1.51}),
    ("review_probe_state", dict(GOOD, vo=0.58, pd=-0.15, current=11e-6), {}),
])
def test_step_deck_with_a_wrong_operating_point_prints_no_figure(tmp_path, case, levels, overrides):
    figures, output, code, post, post_output = run_step_deck(tmp_path, stand_in(levels, overrides))
    assert "op_check failed" in output, output[-2000:]
    assert figures == {}, output[-2000:]
    assert code != 0 and post == {}, post_output


def test_step_deck_with_a_failed_operating_point_prints_no_figure(tmp_path):
    figures, output, code, post, post_output = run_step_deck(tmp_path, (CASES / "no_operating_point.spice").read_text())
    assert "op_check failed: no operating point" in output, output[-2000:]
    assert figures == {}, output[-2000:]
    assert code != 0 and post == {}, post_output


def scaled_stand_in(pd=None):
    """A lowpass stand-in whose levels follow iph: a swing of 0.1 V and a time constant of 3 tau_p at every
    photocurrent, and a supply current of 25 iph per pixel. pd, when given, is the level of pd0."""
    resistance_times_iph = 0.1 / 8
    group = lowpass_stand_in(f"{{{resistance_times_iph} / iph}}", 3 * 1e-13 * THERMAL_VOLTAGE / resistance_times_iph)
    group = re.sub(r"(?m)^Iload vdd vss .*$", "Iload vdd vss {25 * iph}", group)
    if pd:
        group = replace_once(r"(?m)^Vpd0 pd0 vss .*$", f"Vpd0 pd0 vss {pd}", group)
    return group


def run_similarity_deck(tmp_path, group_text):
    copy_deck(tmp_path, "similarity.sp")
    figures, output = run_deck(tmp_path, "similarity.sp", group_text)
    code, post, post_output = run_post(tmp_path / "benches", "similarity")
    return figures, output, code, post, post_output


def test_similarity_deck_runs_the_four_photocurrents(tmp_path):
    figures, output, code, post, post_output = run_similarity_deck(tmp_path, scaled_stand_in())
    assert output.count("op_check passed") == 4, output[-2000:]
    assert figures == {}, output[-2000:]
    assert code == 0, post_output
    steps = (tmp_path / "benches" / "steps.txt").read_text().splitlines()[1:]
    assert [float(line.split()[2]) for line in steps] == [CURRENTS[name] for name in SIMILARITY]
    assert post["risetime_spread"] == pytest.approx(1.0, abs=5e-3)
    for name in SIMILARITY:
        assert post[f"rise_time_tau_{name}"] == pytest.approx(3 * LN9, rel=5e-3)


# run_deck sets iph to 1 nA after the deck's defaults, so the check at 10 pA shows that the deck sets
# each photocurrent itself
@pytest.mark.parametrize("failing", SIMILARITY)
def test_similarity_deck_with_one_wrong_operating_point_prints_no_figure(tmp_path, failing):
    current = CURRENTS[failing]
    figures, output, code, post, post_output = run_similarity_deck(
        tmp_path, scaled_stand_in(pd=f"{{abs(iph - {current}) < {current / 10} ? 1.51 : 0.4}}"))
    assert output.count("op_check passed") == 3, output[-2000:]
    assert output.count("op_check failed: pd0") == 1, output[-2000:]
    assert not (tmp_path / "benches" / "steps.txt").exists()
    assert figures == {}, output[-2000:]
    assert code != 0 and post == {}, post_output


def test_similarity_deck_with_a_failed_operating_point_prints_no_figure(tmp_path):
    figures, output, code, post, post_output = run_similarity_deck(
        tmp_path, (CASES / "no_operating_point.spice").read_text())
    assert "op_check passed" not in output, output[-2000:]
    assert figures == {}, output[-2000:]
    assert code != 0 and post == {}, post_output


def run_local_step_deck(tmp_path, group_text):
    copy_deck(tmp_path, "local_step.sp")
    figures, output = run_deck(tmp_path, "local_step.sp", group_text)
    code, post, post_output = run_post(tmp_path / "benches", "step")
    return figures, output, code, post, post_output


def test_local_step_deck_steps_pixel_zero_alone(tmp_path):
    # vo0 follows the sum of the eight photocurrents; the surround of 5 times 1 nA holds
    # steady, so the swing is that of pixel 0 alone, an eighth of the uniform step's
    resistance = 0.1 / 8e-9
    group = lowpass_stand_in(resistance, 3 * TAU / resistance)
    figures, output, code, post, post_output = run_local_step_deck(tmp_path, group)
    assert "op_check passed" in output, output[-2000:]
    assert sorted(figures) == ["minimum_output"], output[-2000:]
    assert code == 0, post_output
    assert post["step_gain"] == pytest.approx(0.1 / 8 * 0.5 / math.log(1.5), rel=2e-3)
    assert post["rise_time_tau"] == pytest.approx(3 * LN9, rel=5e-3)


def test_local_step_deck_bounds_the_supply_by_the_surround(tmp_path):
    # 1 nA in pixel 0 and 5 nA in each other: limit 2 (1 + m) 36 nA, not 2 (1 + m) 8 nA
    limit = 2 * (1 + RATIO) * 36e-9
    for current, passes in ((limit * 0.99, True), (limit * 1.01, False)):
        figures, output, code, post, post_output = run_local_step_deck(tmp_path, stand_in(dict(GOOD, current=current)))
        assert ("op_check passed" in output) == passes, output[-2000:]


def test_local_step_deck_with_a_failed_operating_point_prints_no_figure(tmp_path):
    figures, output, code, post, post_output = run_local_step_deck(
        tmp_path, (CASES / "no_operating_point.spice").read_text())
    assert figures == {}, output[-2000:]
    assert code != 0 and post == {}, post_output
