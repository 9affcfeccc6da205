import math

import pytest

from tests.test_benches import GOOD, THERMAL_VOLTAGE, run_deck, stand_in

# stand-in at 1 nA
TAU_P = 1e-13 * THERMAL_VOLTAGE / 1e-9
STEP = 10 * 1e-13 * 0.025865 / 1e-9
SETTLE = STEP + 100 * TAU_P


def returning(time_constant, rise=1e-9):
    # step up, exponential return
    return f"exp(1.0 1.1 {STEP} {rise} {STEP + 2 * rise} {time_constant})"


@pytest.mark.parametrize("time_constant", [2e-3, 0.05, 3.0])
def test_time_constant_of_an_exponential_return(tmp_path, time_constant):
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(GOOD, {("vo", 0): returning(time_constant)}))
    assert float(figures["time_constant_s"]) == pytest.approx(time_constant, rel=0.03), output[-2000:]


def test_output_that_never_returns_gives_no_time_constant(tmp_path):
    step = f"pwl(0 1.0 {STEP} 1.0 {STEP * 1.0001} 1.1)"
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(GOOD, {("vo", 0): step}))
    assert "time_constant_s" not in figures, output[-2000:]
    assert "adaptation: no figure: the output has not settled within 2845.14 s" in output
    assert float(figures["unsettled_run_s"]) == pytest.approx(2845.14)
    # seven unsettled runs
    assert output.count("has not settled: over its second half vo0 moved") == 7


def test_figure_comes_from_a_fine_run_after_a_coarse_one(tmp_path):
    # at 1 nA the runs are 2.8 ms, 28 ms and so on, and a return of 0.05 s settles first in the
    # run of 2.8 s (57 time constants, against 5.7 in the run of 0.28 s), coarse and then fine
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(GOOD, {("vo", 0): returning(0.05)}))
    assert float(figures["settled_run_s"]) == pytest.approx(SETTLE * 1e4, rel=1e-3), output[-2000:]
    assert output.count("with its largest step at its length over 20, has not settled") == 3
    assert "the coarse run of 2.845" in output
    assert output.count("has settled, moving") == 1


# an exponential return settles once the run is longer than 2 ln(19) = 5.9 time constants, so
# the longest run of 2.8 s settles a time constant of 2.8 / 6.3 s and not one of 2.8 / 5.5 s
@pytest.mark.parametrize("ratio,settles", [(6.3, True), (5.5, False)])
def test_longest_run_settles_a_time_constant_of_a_sixth_of_it(tmp_path, ratio, settles):
    longest = SETTLE * 1e4
    time_constant = longest / ratio
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(GOOD, {("vo", 0): returning(time_constant)}),
                               params="last_length=1")
    assert ("time_constant_s" in figures) == settles, output[-2000:]
    if settles:
        assert float(figures["time_constant_s"]) == pytest.approx(time_constant, rel=0.03)
        assert float(figures["settled_run_s"]) == pytest.approx(longest, rel=1e-3)
    else:
        assert f"not settled within {longest:g} s, the longest run" in output


@pytest.mark.parametrize("height,settles", [(0.12e-3, True), (0.08e-3, False)])
def test_return_must_exceed_0_1_mv(tmp_path, height, settles):
    source = f"exp(1.0 {1.0 + height} {STEP} 1e-9 {STEP + 2e-9} 0.05)"
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(GOOD, {("vo", 0): source}))
    assert ("time_constant_s" in figures) == settles, output[-2000:]


def test_failed_operating_point_prints_no_figure(tmp_path):
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(dict(GOOD, vb=3.3)))
    assert figures == {}, output[-2000:]
