import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULE = "measure.scan_figures"
FIGURES = ["order_errors", "reversed_errors", "settling_ns", "power_uw", "vo_disturbance_mv"]

# eight levels of vo about 35 mV apart, in a scrambled order, and the transfer of a follower
# that shifts them up by 0.9 V with a gain of 0.85
LEVELS = [1.10, 1.215, 1.04, 1.18, 1.075, 1.25, 1.145, 1.285]
SHIFT = 0.9
GAIN = 0.85

BEGIN = 2e-6
DWELL = 1e-6
TAU = 20e-9
STEP = 1e-9
IDLE = 3.3


def follower(vo):
    return SHIFT + GAIN * vo


def reversed_levels(levels):
    return list(reversed(levels))


def write_table(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def select_time(pixel):
    return BEGIN + DWELL * (pixel + 1)


def sample_time(pixel):
    return select_time(pixel) + DWELL - 10e-9


def col_trace(finals, tau=TAU, steps=None):
    time = []
    col = []
    points = int(round((DWELL * (len(finals) + 2)) / STEP))
    for index in range(points + 1):
        t = BEGIN + index * STEP
        value = IDLE
        for pixel, final in enumerate(finals):
            start = select_time(pixel)
            if t >= start:
                previous = IDLE if pixel == 0 else finals[pixel - 1]
                begin_value = previous if steps is None else steps[pixel]
                value = final + (begin_value - final) * math.exp(-(t - start) / tau)
        time.append(t)
        col.append(value)
    return time, col


def write_waveform(path, levels, finals, bumps=None, **options):
    """Waveform with each vo flat at its level but for bumps, a map of pixel to (time, change)."""
    bumps = bumps or {}
    time, col = col_trace(finals, **options)
    rows = []
    for t, value in zip(time, col):
        traces = []
        for pixel, level in enumerate(levels):
            change = 0.0
            if pixel in bumps and abs(t - bumps[pixel][0]) < STEP / 2:
                change = bumps[pixel][1]
            traces.append(f"{level + change:.9e}")
        rows.append([f"{t:.9e}", f"{value:.9e}", *traces])
    write_table(path, ["time", "v(col)"] + [f"v(vo{pixel})" for pixel in range(8)], rows)


# the scanner's lines: a select or the park line takes LINE_CHARGE as it rises and gives it back as
# it falls, and the clock's register load takes CLOCK_CHARGE at every edge
LINES = [f"vload{pixel}" for pixel in range(8)] + ["vload_park", "vload_clock"]
EDGES = 9
VDD = 3.3
LINE_CHARGE = 50e-15 * VDD
CLOCK_CHARGE = 100e-15 * VDD


def scan_charges(scale=1.0):
    """Charges of a scan: select k falls at edge k and rises at edge k + 1, the park line rises at
    edge 0 and falls at edge 8, and the clock's load rises at every edge."""
    charges = {}
    for edge in range(EDGES):
        for line in LINES:
            charges[edge, line] = 0.0
        charges[edge, "vload_clock"] = CLOCK_CHARGE * scale
    for pixel in range(8):
        charges[pixel, f"vload{pixel}"] = -LINE_CHARGE * scale
        charges[pixel + 1, f"vload{pixel}"] = LINE_CHARGE * scale
    charges[0, "vload_park"] = LINE_CHARGE * scale
    charges[8, "vload_park"] = -LINE_CHARGE * scale
    return charges


def write_run(folder, patterns=None, samples=None, transfer=None, scales=(1.0, 1.0), bumps=None,
              **options):
    """A run folder; patterns maps forward and reversed to their levels of vo, samples to the col
    samples, and scales each scan's charges to those of scan_charges."""
    patterns = patterns or {"forward": LEVELS, "reversed": reversed_levels(LEVELS)}
    samples = samples or {name: [follower(level) for level in levels] for name, levels in patterns.items()}
    bumps = bumps or {}
    transfer = transfer or [(0.8 + 0.05 * index, follower(0.8 + 0.05 * index)) for index in range(13)]
    end = BEGIN + DWELL * 10

    write_table(folder / "scans.txt", ["pattern", "waveform", "begin", "end", "vdd"],
                [[name, f"scan_{name}.txt", BEGIN, end, VDD] for name in ["forward", "reversed"]])
    write_table(folder / "charges.txt", ["pattern", "edge", "line", "charge"],
                [[name, edge, line, f"{charge:.9e}"]
                 for name, scale in zip(["forward", "reversed"], scales)
                 for (edge, line), charge in scan_charges(scale).items()])
    rows = []
    for name, levels in patterns.items():
        write_waveform(folder / f"scan_{name}.txt", levels, samples[name], bumps.get(name), **options)
        for pixel, level in enumerate(levels):
            rows.append([name, pixel, "1e-11", f"{level:.9e}", f"{select_time(pixel):.9e}",
                         f"{sample_time(pixel):.9e}", f"{samples[name][pixel]:.9e}"])
    write_table(folder / "samples.txt",
                ["pattern", "pixel", "iph", "vo", "select_time", "sample_time", "sample"], rows)
    write_table(folder / "transfer.txt", ["vo", "col"], [[f"{vo:.6f}", f"{col:.6f}"] for vo, col in transfer])


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", MODULE], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def figures_of(folder):
    code, figures, output = run_post(folder)
    assert code == 0, output
    assert list(figures) == FIGURES, output
    return figures


def no_figure(folder):
    code, figures, output = run_post(folder)
    assert code != 0, output
    assert figures == {}, output


# order of the samples

def test_samples_in_order_count_no_error(tmp_path):
    write_run(tmp_path)
    figures = figures_of(tmp_path)
    assert figures["order_errors"] == 0
    assert figures["reversed_errors"] == 0


def test_one_swapped_pair_counts_two(tmp_path):
    samples = [follower(level) for level in LEVELS]
    samples[1], samples[6] = samples[6], samples[1]
    write_run(tmp_path, samples={"forward": samples,
                                 "reversed": [follower(level) for level in reversed_levels(LEVELS)]})
    figures = figures_of(tmp_path)
    assert figures["order_errors"] == 2
    assert figures["reversed_errors"] == 0


def test_reversed_pattern_read_as_the_forward_one_counts_every_pixel(tmp_path):
    # no pixel keeps its rank when eight distinct levels swap ends, so all 8 are out of place
    reversed_samples = [follower(level) for level in reversed_levels(LEVELS)]
    write_run(tmp_path, patterns={"forward": LEVELS, "reversed": LEVELS},
              samples={"forward": [follower(level) for level in LEVELS], "reversed": reversed_samples})
    figures = figures_of(tmp_path)
    assert figures["order_errors"] == 0
    assert figures["reversed_errors"] == 8


def test_falling_transfer_reverses_the_expected_order(tmp_path):
    transfer = [(0.8 + 0.05 * index, 3.0 - 0.05 * index) for index in range(13)]
    samples = {"forward": [3.0 - (level - 0.8) for level in LEVELS],
               "reversed": [3.0 - (level - 0.8) for level in reversed_levels(LEVELS)]}
    write_run(tmp_path, samples=samples, transfer=transfer)
    figures = figures_of(tmp_path)
    assert figures["order_errors"] == 0
    assert figures["reversed_errors"] == 0


def test_sample_offset_keeps_the_order(tmp_path):
    samples = {"forward": [follower(level) + 0.05 for level in LEVELS],
               "reversed": [follower(level) - 0.05 for level in reversed_levels(LEVELS)]}
    write_run(tmp_path, samples=samples)
    figures = figures_of(tmp_path)
    assert figures["order_errors"] == 0
    assert figures["reversed_errors"] == 0


@pytest.mark.xfail(strict=True, reason="the count compares ranks position by position, so one sample "
                   "that moves from the lowest rank to the highest shifts the rank of every other pixel "
                   "and reads 8, not 1")
def test_one_sample_out_of_place_counts_at_most_two(tmp_path):
    samples = [follower(level) for level in LEVELS]
    lowest = LEVELS.index(min(LEVELS))
    samples[lowest] = max(samples) + 0.01
    write_run(tmp_path, samples={"forward": samples,
                                 "reversed": [follower(level) for level in reversed_levels(LEVELS)]})
    assert figures_of(tmp_path)["order_errors"] <= 2


# settling of col

@pytest.mark.parametrize("tau", [5e-9, 20e-9, 60e-9])
def test_settling_of_an_rc_step_matches_the_hand_figure(tmp_path, tau):
    # the largest step of either scan is from the idle column at 3.3 V onto its first sample
    write_run(tmp_path, tau=tau)
    largest = max(IDLE - follower(LEVELS[0]), IDLE - follower(LEVELS[-1]))
    hand = tau * math.log(largest / 1e-3)
    assert figures_of(tmp_path)["settling_ns"] == pytest.approx(hand * 1e9, rel=0.01)


def test_settling_already_inside_the_band_reads_zero(tmp_path):
    samples = {name: [2.0] * 8 for name in ("forward", "reversed")}
    patterns = {"forward": [1.1] * 8, "reversed": [1.1] * 8}
    transfer = [(1.0, 1.9), (1.2, 2.1)]
    write_run(tmp_path, patterns=patterns, samples=samples, transfer=transfer,
              steps=[2.0005] * 8)
    assert figures_of(tmp_path)["settling_ns"] == 0


def test_column_not_settled_late_in_its_dwell_gives_no_figure(tmp_path):
    # the first step of 1.47 V takes 7.3 tau to settle, past 0.9 of the dwell at tau = 140 ns
    write_run(tmp_path, tau=140e-9)
    no_figure(tmp_path)


# disturbance of vo

@pytest.mark.parametrize("forward,reversed_,largest", [
    ({2: (4.5e-6, 0.4e-3), 6: (7.2e-6, -0.9e-3)}, {1: (3.3e-6, 0.6e-3)}, 0.9),
    ({1: (3.3e-6, 0.6e-3)}, {2: (4.5e-6, 0.4e-3), 6: (7.2e-6, -0.9e-3)}, 0.9),
    ({3: (5.5e-6, 0.25e-3)}, {0: (8.1e-6, 0.7e-3), 5: (3.1e-6, -0.3e-3)}, 0.7),
    ({0: (8.1e-6, -0.7e-3), 5: (3.1e-6, 0.3e-3)}, {3: (5.5e-6, 0.25e-3)}, 0.7),
], ids=["forward_largest", "reversed_largest", "reversed_positive", "forward_negative"])
def test_disturbance_is_the_largest_change_of_any_vo(tmp_path, forward, reversed_, largest):
    write_run(tmp_path, bumps={"forward": forward, "reversed": reversed_})
    assert figures_of(tmp_path)["vo_disturbance_mv"] == pytest.approx(largest, rel=1e-3)


def test_change_before_the_scan_is_not_counted(tmp_path):
    write_run(tmp_path, bumps={"forward": {4: (BEGIN - 0.5e-6, 5e-3), 2: (4e-6, 0.2e-3)}})
    # the bump before the scan lies outside the waveform's window, which starts at BEGIN
    assert figures_of(tmp_path)["vo_disturbance_mv"] == pytest.approx(0.2, rel=1e-3)


# scanner power

def test_power_counts_each_rising_line_once(tmp_path):
    # nine clock edges of 100 fF and nine rises of 50 fF (eight selects and the park
    # line) at 3.3 V over the ten dwells of the scan, 1.47 uW
    write_run(tmp_path)
    by_hand = (9 * 100e-15 + 9 * 50e-15) * 3.3 * 3.3 / (10 * DWELL)
    assert by_hand == pytest.approx(1.470e-6, rel=1e-3)
    assert figures_of(tmp_path)["power_uw"] == pytest.approx(by_hand * 1e6, rel=1e-6)


@pytest.mark.parametrize("scales", [(2.0, 1.0), (1.0, 2.0)])
def test_power_is_the_larger_of_the_two_scans(tmp_path, scales):
    write_run(tmp_path, scales=scales)
    assert figures_of(tmp_path)["power_uw"] == pytest.approx(2 * 1.470, rel=1e-3)


def test_falling_lines_are_not_counted(tmp_path):
    # the falls of every select cancel their rises in a plain sum, which would give the clock alone
    write_run(tmp_path)
    figures = figures_of(tmp_path)
    assert figures["power_uw"] > 1.2 * (9 * 100e-15 * 3.3 * 3.3 / (10 * DWELL)) * 1e6


def test_missing_line_of_one_edge_gives_no_figure(tmp_path):
    write_run(tmp_path)
    garble(tmp_path / "charges.txt", lambda text: re.sub(r"(?m)^reversed 8 vload7 .*\n", "", text))
    no_figure(tmp_path)


# inputs that give no figure

@pytest.mark.parametrize("name", ["scans.txt", "charges.txt", "samples.txt", "transfer.txt",
                                  "scan_forward.txt", "scan_reversed.txt"])
def test_missing_file_gives_no_figure(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    no_figure(tmp_path)


@pytest.mark.parametrize("pattern,pixel", [("forward", 0), ("forward", 5), ("reversed", 7)])
def test_missing_sample_gives_no_figure(tmp_path, pattern, pixel):
    write_run(tmp_path)
    path = tmp_path / "samples.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(f"{pattern} {pixel} ")) + "\n")
    no_figure(tmp_path)


def garble(path, change):
    path.write_text(change(path.read_text()))


@pytest.mark.parametrize("name,change", [
    ("samples.txt", lambda text: text.replace("forward 3 ", "forward 3 1e-11 ", 1)),
    ("samples.txt", lambda text: text + "reversed 2\n"),
    ("samples.txt", lambda text: re.sub(r"(?m)^(reversed 4 \S+) \S+", r"\1 failed", text)),
    ("samples.txt", lambda text: text + "forward 3 1e-11 1.0 3e-6 3.9e-6 2.0\n"),
    ("samples.txt", lambda text: text + "forward 8 1e-11 1.0 3e-6 3.9e-6 2.0\n"),
    ("samples.txt", lambda text: text + "sideways 1 1e-11 1.0 3e-6 3.9e-6 2.0\n"),
    ("samples.txt", lambda text: re.sub(r"(?m)^(forward 2 \S+ \S+ \S+ \S+) \S+$", r"\1 nan", text)),
    ("samples.txt", lambda text: text.replace("pattern pixel", "pattern pixels", 1)),
    ("scans.txt", lambda text: re.sub(r"(?m)^(forward \S+ \S+ \S+) 3.3$", r"\1 0", text)),
    ("scans.txt", lambda text: text + "forward scan_forward.txt 2e-06 1.2e-05 1e-06\n"),
    ("scans.txt", lambda text: re.sub(r"(?m)^reversed.*\n", "", text)),
    ("charges.txt", lambda text: text + "forward 9 vload0 0\n"),
    ("charges.txt", lambda text: text + "forward 3 vload8 0\n"),
    ("charges.txt", lambda text: text + "forward 3 vload3 0\n"),
    ("charges.txt", lambda text: re.sub(r"(?m)^(forward 4 vload4) \S+$", r"\1 failed", text)),
    ("charges.txt", lambda text: re.sub(r"(?m)^(reversed 2 vload_clock) \S+$", r"\1 nan", text)),
    ("charges.txt", lambda text: text.replace("pattern edge line charge", "pattern edge charge", 1)),
    ("transfer.txt", lambda text: text.replace("vo col\n", "vo col\n0.5\n", 1)),
    ("transfer.txt", lambda text: "vo col\n1.0 1.75\n"),
    ("transfer.txt", lambda text: "vo col\n0.8 1.58\n1.2 1.92\n1.1 1.835\n"),
    ("scan_forward.txt", lambda text: text.replace("v(col)", "v(column)", 1)),
    ("scan_reversed.txt", lambda text: text[:len(text) // 2] + "\n"),
    ("scan_reversed.txt", lambda text: text.replace("e-06 ", "e-06 x", 1)),
], ids=["extra_field", "short_line", "word_for_number", "pixel_twice", "ninth_pixel", "unknown_pattern",
        "nan_sample", "wrong_header", "zero_supply", "pattern_twice", "pattern_missing", "tenth_edge",
        "unknown_line", "line_twice", "word_for_charge", "nan_charge", "charges_header", "short_transfer_line",
        "one_transfer_point", "transfer_not_rising", "waveform_header", "waveform_cut", "waveform_garbled"])
def test_unparsed_input_gives_no_figure(tmp_path, name, change):
    write_run(tmp_path)
    garble(tmp_path / name, change)
    no_figure(tmp_path)


def test_level_outside_the_transfer_gives_no_figure(tmp_path):
    write_run(tmp_path, transfer=[(1.05, follower(1.05)), (1.3, follower(1.3))])
    no_figure(tmp_path)


def test_sample_before_its_select_gives_no_figure(tmp_path):
    write_run(tmp_path)
    garble(tmp_path / "samples.txt",
           lambda text: re.sub(r"(?m)^(reversed 3 \S+ \S+) (\S+) (\S+)", r"\1 \3 \2", text))
    no_figure(tmp_path)


def test_unset_folder_gives_no_figure():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", MODULE], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
