import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "scanner.v"
TOP = ROOT / "rtl" / "scanner_cosim.v"
BENCHES = ROOT / "benches"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")

# deck clock and loads
PERIOD = 100e-9
FIRST_EDGE = 250e-9
LOAD = 50e-15
CLOCK_CAP = 100e-15
HIGH = 3.3


def build_library(root, source=SOURCE):
    """Build the d_cosim library as the Makefile does, under root/build/scanner."""
    for tool in ("ngspice", "verilator", "g++"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = root / "build" / "scanner"
    folder.mkdir(parents=True)
    command = ["ngspice", "vlnggen", "--", "--build-jobs", "2", "--top-module", "scanner_cosim", str(source), str(TOP)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    library = folder / "scanner.so"
    assert result.returncode == 0 and library.is_file(), log[-3000:]
    return library, log


@pytest.fixture(scope="module")
def model_root(tmp_path_factory):
    root = tmp_path_factory.mktemp("model")
    build_library(root)
    return root


def run_cosim(folder, model_root, change=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"{SPICEINIT} is missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    # signoff's $ROOT substitution
    include = (BENCHES / "scanner.spice").read_text().replace("$ROOT", str(model_root))
    (folder / "scanner.spice").write_text(include)
    deck = (BENCHES / "scanner_cosim.sp").read_text()
    if change:
        deck = change(deck)
    (folder / "scanner_cosim.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "scanner_cosim.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    data = np.loadtxt(folder / "scanner_cosim.txt", skiprows=1)
    return figures, data, output


def crossings(level):
    falls = np.flatnonzero((level[:-1] >= HIGH / 2) & (level[1:] < HIGH / 2))
    rises = np.flatnonzero((level[:-1] < HIGH / 2) & (level[1:] >= HIGH / 2))
    return falls, rises


def scan_problems(data):
    """Everything in the waveforms that is not one clean scan, stage 0 first, one stage a period."""
    if data.shape[1] != 13:
        return [f"{data.shape[1]} columns in the waveforms"]
    time, selects, park = data[:, 0], data[:, 4:12], data[:, 12]
    problems = []

    # select levels
    for stage in range(8):
        low, high = selects[:, stage].min(), selects[:, stage].max()
        if low > 0.05 or abs(high - HIGH) > 0.05:
            problems.append(f"sel_n{stage} swings from {low:.3f} V to {high:.3f} V")

    # select crossings in order
    for stage in range(8):
        falls, rises = crossings(selects[:, stage])
        if len(falls) != 1 or len(rises) != 1:
            problems.append(f"sel_n{stage} falls {len(falls)} and rises {len(rises)} times")
            continue
        fall, rise = time[falls[0]], time[rises[0]]
        expected = FIRST_EDGE + stage * PERIOD
        if not expected < fall < expected + 5e-9:
            problems.append(f"sel_n{stage} falls at {fall * 1e9:.2f} ns, not within 5 ns after {expected * 1e9:.0f} ns")
        if abs(rise - fall - PERIOD) > 1e-9:
            problems.append(f"sel_n{stage} is low for {(rise - fall) * 1e9:.2f} ns")

    # park line levels
    low, high = park.min(), park.max()
    if low > 0.05 or abs(high - HIGH) > 0.05:
        problems.append(f"park_n swings from {low:.3f} V to {high:.3f} V")
    falls, rises = crossings(park)
    if len(falls) != 1 or len(rises) != 1:
        problems.append(f"park_n falls {len(falls)} and rises {len(rises)} times")
    else:
        rise, fall = time[rises[0]], time[falls[0]]
        if not FIRST_EDGE < rise < FIRST_EDGE + 5e-9:
            problems.append(f"park_n rises at {rise * 1e9:.2f} ns, not within 5 ns after {FIRST_EDGE * 1e9:.0f} ns")
        last = FIRST_EDGE + 8 * PERIOD
        if not last < fall < last + 5e-9:
            problems.append(f"park_n falls at {fall * 1e9:.2f} ns, not within 5 ns after {last * 1e9:.0f} ns")

    # one select low between edges
    settled = np.ones(len(time), dtype=bool)
    for edge in FIRST_EDGE + PERIOD * np.arange(-2, 12):
        settled &= ~((time > edge) & (time < edge + 6e-9))
    low = selects[settled] < 0.05
    high = np.abs(selects[settled] - HIGH) < 0.05
    if np.any(low.sum(axis=1) > 1):
        problems.append("two selects low at once")
    if np.any(~(low | high)):
        problems.append("a settled select away from both rails")
    parked = park[settled] < 0.05
    if np.any(~parked & (np.abs(park[settled] - HIGH) >= 0.05)):
        problems.append("a settled park line away from both rails")
    if np.any(parked != ~low.any(axis=1)):
        problems.append("park_n is not low exactly when no select is low")
    return problems


# cosim library

def test_library_builds_without_native_code(tmp_path):
    library, log = build_library(tmp_path)
    assert library.stat().st_size > 0
    assert "-march=native" not in log
    inputs = (tmp_path / "build" / "scanner" / "scanner_obj_dir" / "inputs.h").read_text()
    outputs = (tmp_path / "build" / "scanner" / "scanner_obj_dir" / "outputs.h").read_text()
    # the include's port order
    assert re.findall(r"VL_DATA\(\d+,(\w+),", inputs) == ["clock", "reset", "start"]
    assert re.findall(r"VL_DATA\(\d+,(\w+),(\d+),(\d+)\)", outputs) == [("select", "7", "0"), ("park_n", "0", "0")]


# cosim deck

def test_selects_fall_in_order_at_3v3(tmp_path, model_root):
    figures, data, output = run_cosim(tmp_path / "run", model_root)
    assert scan_problems(data) == [], output[-3000:]

    # operating point with reset asserted
    assert np.all(np.abs(data[0, 4:12] - HIGH) < 1e-3)
    assert abs(data[0, 12]) < 1e-3

    sequence = [int(figures[f"selected_{slot}"]) for slot in range(12)]
    assert sequence == [-1, -1, 0, 1, 2, 3, 4, 5, 6, 7, -1, -1], output[-3000:]
    parked = [int(figures[f"parked_{slot}"]) for slot in range(12)]
    assert parked == [int(stage == -1) for stage in sequence], output[-3000:]
    falls = [figures[f"fall_ns_{stage}"] for stage in range(8)]
    assert np.allclose(np.diff(falls), PERIOD * 1e9, atol=0.01)
    # bridge, cosim and ramp delays
    assert 252 < falls[0] < 254
    assert 252 < figures["park_rise_ns"] < 254
    assert 252 + 8 * PERIOD * 1e9 < figures["park_fall_ns"] < 254 + 8 * PERIOD * 1e9


def test_supply_counts_the_rising_outputs_and_the_register(tmp_path, model_root):
    figures, _, output = run_cosim(tmp_path / "run", model_root)
    # nine clock edges, eight rising selects and the rising park line in the window of 900 ns
    charge = 9 * CLOCK_CAP * HIGH + 9 * LOAD * HIGH
    assert figures["power_uw"] == pytest.approx(charge * HIGH / 900e-9 * 1e6, rel=0.01), output[-3000:]


@pytest.mark.parametrize("largest_step", ["0.1n", "0.5n", "2n"])
def test_line_charges_give_the_supply_at_any_step(tmp_path, model_root, largest_step):
    # the scan deck's measure: each line's charge over each edge, counted where it rises; 0.5 ns is
    # a two-hundredth of the clock period, as the scan deck's largest step is of its dwell
    figures, _, output = run_cosim(tmp_path / "run", model_root,
                                   lambda deck: deck.replace("tran 0.1n 1400n", f"tran 0.1n 1400n 0 {largest_step}"))
    charge = 9 * CLOCK_CAP * HIGH + 9 * LOAD * HIGH
    assert figures["line_power_uw"] == pytest.approx(charge * HIGH / 900e-9 * 1e6, rel=0.01), output[-3000:]


def test_supply_follows_the_load(tmp_path, model_root):
    figures, _, output = run_cosim(tmp_path / "run", model_root,
                                   lambda deck: deck.replace("load=50f", "load=500f"))
    charge = 9 * CLOCK_CAP * HIGH + 9 * 500e-15 * HIGH
    assert figures["power_uw"] == pytest.approx(charge * HIGH / 900e-9 * 1e6, rel=0.01), output[-3000:]


def test_reset_during_a_scan_raises_every_select_and_parks(tmp_path, model_root):
    # reset mid-scan at stage 2
    change = lambda deck: re.sub(r"(?m)^Vreset .*$", "Vreset reset 0 pwl(0 3.3 150n 3.3 151n 0 520n 0 521n 3.3 "
                                 "580n 3.3 581n 0)", deck)
    _, data, output = run_cosim(tmp_path / "run", model_root, change)
    time, selects, park = data[:, 0], data[:, 4:12], data[:, 12]
    before = np.searchsorted(time, 515e-9)
    assert list(np.flatnonzero(selects[before] < 0.05)) == [2], output[-3000:]
    assert abs(park[before] - HIGH) < 0.05
    after = (time > 526e-9) & (time < 1400e-9)
    assert np.all(np.abs(selects[after] - HIGH) < 0.05)
    assert np.all(np.abs(park[after]) < 0.05)


def test_check_finds_a_scanner_that_skips_stage_3(tmp_path, model_root):
    text = SOURCE.read_text()
    shift = "token <= {token[6:0], 1'b0};"
    assert text.count(shift) == 1
    broken = tmp_path / "scanner.v"
    broken.write_text("// deliberate test bug, the token skips stage 3\n"
                      + text.replace(shift, "token <= token[2] ? 8'b0001_0000 : {token[6:0], 1'b0};"))
    build_library(tmp_path / "broken", broken)
    _, data, _ = run_cosim(tmp_path / "run", tmp_path / "broken")
    problems = scan_problems(data)
    assert any("sel_n3" in problem for problem in problems), problems


def test_check_finds_a_park_line_that_misses_stage_7(tmp_path, model_root):
    text = SOURCE.read_text()
    park = "assign park_n = |token;"
    assert text.count(park) == 1
    broken = tmp_path / "scanner.v"
    broken.write_text("// deliberate test bug, the park line drops at stage 7\n"
                      + text.replace(park, "assign park_n = |token[6:0];"))
    build_library(tmp_path / "broken", broken)
    _, data, _ = run_cosim(tmp_path / "run", tmp_path / "broken")
    problems = scan_problems(data)
    assert any("park_n" in problem for problem in problems), problems


def test_selects_are_high_at_the_operating_point_without_reset(tmp_path, model_root):
    _, data, output = run_cosim(tmp_path / "run", model_root,
                                      lambda deck: re.sub(r"(?m)^Vreset .*$", "Vreset reset 0 0", deck))
    assert np.all(np.abs(data[0, 4:12] - HIGH) < 1e-3)
    assert abs(data[0, 12]) < 1e-3
    assert scan_problems(data) == [], output[-3000:]


def test_second_transient_after_a_run_that_ended_in_a_scan(tmp_path, model_root):
    # the first run ends at 600 ns with stage 3 selected, and the waveforms are those of the second
    change = lambda deck: deck.replace("tran 0.1n 1400n", "tran 0.1n 600n\ntran 0.1n 1400n", 1)
    figures, data, output = run_cosim(tmp_path / "run", model_root, change)
    assert (tmp_path / "run" / "scanner_cosim.sp").read_text().count("\ntran ") == 2
    assert np.all(np.abs(data[0, 4:12] - HIGH) < 1e-3)
    assert abs(data[0, 12]) < 1e-3
    assert scan_problems(data) == [], output[-3000:]
    assert [int(figures[f"selected_{slot}"]) for slot in range(12)] == [-1, -1, 0, 1, 2, 3, 4, 5, 6, 7, -1, -1]


def test_second_transient_after_a_run_that_ended_idle(tmp_path, model_root):
    # the shim reports only changes, so an output that was idle at 1 would stay at 0 here
    change = lambda deck: deck.replace("tran 0.1n 1400n", "tran 0.1n 200n\ntran 0.1n 1400n", 1)
    figures, data, output = run_cosim(tmp_path / "run", model_root, change)
    assert abs(data[0, 12]) < 1e-3
    assert scan_problems(data) == [], output[-3000:]
    assert [int(figures[f"parked_{slot}"]) for slot in range(12)] == [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1]


# known limits of the include

@pytest.mark.xfail(strict=True, reason="a second instance of the same d_cosim model ends ngspice with a "
                                       "segmentation fault, and the shim's output state is static in the library")
def test_two_scanners_in_one_deck(tmp_path, model_root):
    second = ("Xother clock reset 0 other0 other1 other2 other3 other4 other5 other6 other7 other_park scan_vdd "
              "scanner\n"
              "Cother other0 0 1f\n")
    _, data, output = run_cosim(tmp_path / "run", model_root,
                                lambda deck: deck.replace("\n.control", "\n" + second + "\n.control", 1))
    assert scan_problems(data) == [], output[-3000:]
