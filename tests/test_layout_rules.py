import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "layout_rules.py"
CASES = ROOT / "tests" / "cases" / "layout_rules"
GENERATOR = CASES / "generate.py"
TOLERANCE = 0.005


def run(*paths, extra=()):
    command = [sys.executable, str(CHECK), *[str(path) for path in paths], *extra]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def case(name):
    return CASES / f"{name}.gds"


def figure(output, rule):
    match = re.search(rf"^  {re.escape(rule)} +(?:least space|worst N\+ to substrate tie) (\S+) um", output, re.M)
    assert match, f"no figure for {rule} in:\n{output}"
    return float(match[1])


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+\.\d+", text)]


# case generator

# the cases are GDS, which is never committed, so the tests write them first
@pytest.fixture(scope="module", autouse=True)
def written_cases():
    result = subprocess.run([sys.executable, str(GENERATOR)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr


def test_generator_is_repeatable(tmp_path):
    for folder in ("first", "second"):
        result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / folder)],
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stderr
    first = sorted(path.name for path in (tmp_path / "first").glob("*.gds"))
    assert first == sorted(path.name for path in CASES.glob("*.gds"))
    for name in first:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name


# latch-up LU.b

@pytest.mark.parametrize("name, status, worst", [("lu_inside", 0, 19.9), ("lu_past", 1, 20.1)])
def test_latchup_limit(name, status, worst):
    code, output = run(case(name))
    assert code == status, output
    assert abs(figure(output, "LU.b") - worst) <= TOLERANCE


def test_latchup_prints_the_far_box():
    code, output = run(case("lu_past"))
    line = next(line for line in output.splitlines() if line.strip().startswith("LU.b: lu_past:"))
    assert "more than 20 um from a substrate tie" in line
    assert numbers(line) == pytest.approx([21.0, 0.0, 21.1, 1.0], abs=TOLERANCE)


def test_latchup_distance_is_euclidean():
    # the far corner of N+ at (13, 16) from the tie's corner at (1, 1)
    code, output = run(case("lu_diagonal"))
    assert code == 0, output
    assert abs(figure(output, "LU.b") - math.hypot(12, 15)) <= TOLERANCE


@pytest.mark.parametrize("name", ["lu_order_ab", "lu_order_ba"])
def test_latchup_takes_the_worst_in_either_order(name):
    code, output = run(case(name))
    assert code == 0, output
    assert abs(figure(output, "LU.b") - 10.0) <= TOLERANCE


def test_latchup_without_a_tie_fails():
    code, output = run(case("lu_no_tie"))
    assert code == 1
    assert "LU.b: lu_no_tie: N+ box (0.000, 0.000; 5.000, 1.000) has no substrate tie" in output
    assert re.search(r"missing layer: lu_no_tie: pSD\.drawing \(\d+/\d+\), needed by LU\.b", output)


# wide-line spacing

@pytest.mark.parametrize("name, rule, status, space", [
    ("m1e_inside", "M1.e", 0, 0.22),
    ("m1e_past", "M1.e", 1, 0.21),
    ("m1f_inside", "M1.f", 0, 0.6),
    ("m1f_past", "M1.f", 1, 0.59),
    ("m2e_inside", "M2.e", 0, 0.24),
    ("m2e_past", "M2.e", 1, 0.235),
    ("m5f_inside", "M5.f", 0, 0.6),
    ("m5f_past", "M5.f", 1, 0.595),
    ("tm2_inside", "TM2.bR", 0, 5.0),
    ("tm2_past", "TM2.bR", 1, 4.995),
])
def test_wide_line_limit(name, rule, status, space):
    code, output = run(case(name))
    assert code == status, output
    assert abs(figure(output, rule) - space) <= TOLERANCE
    assert (f"{rule}: {name}: space" in output) == bool(status)


def test_wide_line_prints_the_space_box():
    # 0.31 um line from x = 0, neighbour from x = 0.52, over y = 0 to 1.1
    code, output = run(case("m1e_past"))
    line = next(line for line in output.splitlines() if line.strip().startswith("M1.e: m1e_past:"))
    assert numbers(line)[:5] == pytest.approx([0.21, 0.31, 0.0, 0.52, 1.1], abs=TOLERANCE)


@pytest.mark.parametrize("name, says", [
    ("m1e_narrow", "M1.e    no Metal1 line wider than 0.3 um"),
    ("m1e_short", "M1.e    no space under 0.88 um beside a Metal1 line wider than 0.3 um over more than 1 um"),
])
def test_wide_line_rule_needs_both_width_and_run(name, says):
    code, output = run(case(name))
    assert code == 0, output
    assert says in output


@pytest.mark.parametrize("name", ["space_order_ab", "space_order_ba"])
def test_wide_line_takes_the_least_in_either_order(name):
    code, output = run(case(name))
    assert code == 0, output
    assert abs(figure(output, "M1.e") - 0.25) <= TOLERANCE


@pytest.mark.xfail(strict=True, reason="a 5 nm jog splits the facing edge into two runs of 0.55 um, "
                   "so a 0.21 um space beside a 0.31 um line over 1.1 um is not counted")
def test_wide_line_jogged_edge():
    code, output = run(case("m1e_jog"))
    assert code == 1, output


@pytest.mark.xfail(strict=True, reason="slanted edges are not measured, so a 0.21 um space beside "
                   "a 0.49 um line at 45 degrees passes")
def test_wide_line_slanted():
    code, output = run(case("m1e_slanted"))
    assert code == 1, output


# guard rings

def test_closed_rings_pass():
    code, output = run(case("ring_closed"))
    assert code == 0, output
    assert "rings   nMOS groups 1, in closed ptap rings 1; pMOS groups 1, in closed ntap rings 1; rings found 2" in output
    # the channel at x 0.8 to 1.2, y 0 to 1, is 1.5 um from the ring's inside at y = -1 and 2
    assert abs(figure(output, "LU.b") - 1.5) <= TOLERANCE


def ring_failure(output, name):
    pattern = (rf"guard ring: {name}: nMOS group at \((\S+), (\S+)\) "
               r"has no closed ptap ring \((.*)\)")
    match = re.search(pattern, output)
    assert match, output
    return float(match[1]), float(match[2]), match[3]


def test_ring_with_a_gap_fails_at_the_group():
    code, output = run(case("ring_gap"))
    assert code == 1
    x, y, detail = ring_failure(output, "ring_gap")
    assert (x, y) == pytest.approx((1.0, 0.5), abs=TOLERANCE)
    assert detail.startswith("its ptap ring is open at")
    assert numbers(detail) == pytest.approx([3.2, 0.5], abs=TOLERANCE)


def test_ring_without_contacts_on_a_side_fails():
    code, output = run(case("ring_bare"))
    assert code == 1
    x, y, detail = ring_failure(output, "ring_bare")
    assert detail.startswith("its ptap ring lacks contacts at")
    assert numbers(detail)[0] == pytest.approx(3.2, abs=TOLERANCE)


def test_group_without_a_ring_fails():
    code, output = run(case("ring_none"))
    assert code == 1
    x, y, detail = ring_failure(output, "ring_none")
    assert (x, y) == pytest.approx((1.0, 0.5), abs=TOLERANCE)
    assert detail == "no ptap around it"
    assert "LU.b    worst N+ to substrate tie 6.000 um" in output


# files and layers

@pytest.mark.parametrize("name, says", [
    ("empty", "is empty"),
    ("garbled", "cannot read"),
    ("wrong_name", "holds no cell wrong_name"),
    ("blank", "has no shapes"),
])
def test_unusable_file_fails(name, says):
    code, output = run(case(name))
    assert code == 1
    assert re.search(rf"not measured: {name}: .*{says}", output), output
    assert output.rstrip().endswith(f"not measured: {name}")


def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "missing.gds")
    assert code == 1
    assert "not measured: missing: no file" in output


def test_missing_layer_fails():
    code, output = run(case("no_metal1"))
    assert code == 1
    assert re.search(r"missing layer: no_metal1: Metal1\.drawing \(\d+/\d+\), needed by guard ring", output)


def test_missing_layer_map_fails(tmp_path):
    code, output = run(case("ring_closed"), extra=["--pdk", str(tmp_path / "nokit")])
    assert code == 1
    assert "layer map: cannot read" in output


def test_one_bad_cell_fails_the_run_and_the_rest_are_measured(tmp_path):
    report = tmp_path / "rules" / "report.txt"
    code, output = run(case("ring_closed"), case("empty"), case("lu_inside"), extra=["--report", str(report)])
    assert code == 1
    assert re.search(r"^ring_closed$", output, re.M) and re.search(r"^lu_inside$", output, re.M)
    assert output.rstrip().endswith("not measured: empty")
    assert report.read_text() == output


def test_good_cells_pass_with_a_report(tmp_path):
    report = tmp_path / "report.txt"
    code, output = run(case("ring_closed"), case("m1e_inside"), extra=["--report", str(report)])
    assert code == 0, output
    assert output.rstrip().endswith("layout rules: PASS")
    assert report.read_text() == output
