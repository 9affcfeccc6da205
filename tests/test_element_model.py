import math
from dataclasses import replace

import numpy as np
import pytest

from model import element, sizing, third_order

BASE = replace(third_order.reference(3.0), Rc=0.125, Rv=0.3)
DIVIDER = {"Rf": 2.0, "Ra": 4.6, "Rmo": 0.12, "Rmf": 0.11}


def divided(e):
    """The third-order parameters whose Acl and Ro hold the same divider, for an element without
    conductance and a middle node without capacitance to ground."""
    feedback = e.Rf + e.Rmo * e.Rmf / (e.Rmo + e.Rmf)
    return replace(e.parameters, Acl=(feedback + e.Ra) / feedback,
                   Ro=e.parameters.Ro - e.series + feedback * e.Ra / (feedback + e.Ra))


def model(g1=0.0, g2=0.0, Rmg=0.0, series=0.8):
    return element.Element(parameters=BASE, series=series, Rmg=Rmg, g1=g1, g2=g2, **DIVIDER)


def test_without_conductance_it_is_the_third_order_model():
    e = model()
    p = divided(e)
    s = np.array([0.01j, 0.3j, 1.0j, 4.0j, -0.2 + 0.5j])
    assert element.transfer(e, s) == pytest.approx(third_order.matrix_transfer(p, s), rel=1e-9)

    # the floating vfb and middle node add two poles at zero
    values = element.poles(e)
    moving = sorted((value for value in values if abs(value) > 1e-9), key=lambda value: (value.real, value.imag))
    expected = sorted(third_order.poles(p), key=lambda value: (value.real, value.imag))
    assert np.array(moving) == pytest.approx(np.array(expected), rel=1e-9)
    assert sum(abs(value) <= 1e-9 for value in values) == 2


def test_without_conductance_the_step_is_the_third_order_step():
    e = model()
    rise = element.step_figures(e).rise_time
    assert rise == pytest.approx(sizing.step_figures(divided(e)).rise_time, rel=2e-3)


def test_a_conducting_element_gives_the_adapted_gain_at_dc():
    # at DC the element joins vfb to vo, so the divider's gain is 1
    e = model(g1=1e-3, g2=1e-4, Rmg=0.03)
    adapted = third_order.plateau(replace(divided(model()), Acl=1.0))
    assert element.transfer(e, 0.0) == pytest.approx(adapted, rel=1e-9)
    assert abs(element.transfer(e, 0.003j)) == pytest.approx(third_order.plateau(divided(model())), rel=0.05)


def test_a_conducting_element_returns_the_step():
    slow = element.step_figures(model(g1=1e-3, g2=1e-5))
    fast = element.step_figures(model(g1=1e-3, g2=1e-3))
    assert fast.rise_time < slow.rise_time


@pytest.mark.parametrize("changes, name", [({"Rf": 0.0}, "Rf"), ({"g1": -1e-3}, "g1"), ({"Rmg": math.nan}, "Rmg"),
                                           ({"series": 5.0}, "series")])
def test_garbled_element_fails(changes, name):
    with pytest.raises(ValueError, match=name):
        replace(model(), **changes)


def test_settle_must_be_positive():
    with pytest.raises(ValueError, match="settle"):
        element.step_figures(model(), settle=0.0)
