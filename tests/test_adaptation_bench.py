import math

import pytest

from tests.test_benches import GOOD, THERMAL_VOLTAGE, run_deck, stand_in

# the stand-in runs at 1 nA and 27 C, with the step 10 tau_p in, tau_p at 27 C
TAU_P = 1e-13 * THERMAL_VOLTAGE / 1e-9
STEP = 10 * 1e-13 * 0.025865 / 1e-9
SETTLE = STEP + 100 * TAU_P


def returning(time_constant, rise=1e-9):
    # up by 0.1 V at the step, then back with the given time constant
    return f"exp(1.0 1.1 {STEP} {rise} {STEP + 2 * rise} {time_constant})"


@pytest.mark.parametrize("time_constant", [2e-3, 0.05, 3.0])
def test_time_constant_of_an_exponential_return(tmp_path, time_constant):
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(GOOD, {("vo", 0): returning(time_constant)}))
    assert float(figures["time_constant_s"]) == pytest.approx(time_constant, rel=0.03), output[-2000:]


def test_output_that_never_returns_prints_no_figure(tmp_path):
    step = f"pwl(0 1.0 {STEP} 1.0 {STEP * 1.0001} 1.1)"
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(GOOD, {("vo", 0): step}))
    assert "time_constant_s" not in figures, output[-2000:]
    assert "no settled output" in output


def test_failed_operating_point_prints_no_figure(tmp_path):
    figures, output = run_deck(tmp_path, "adaptation.sp", stand_in(dict(GOOD, vb=3.3)))
    assert figures == {}, output[-2000:]
