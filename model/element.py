from dataclasses import dataclass

import numpy as np
from scipy import signal

from model import step, third_order
from model.validate import not_negative, positive

# nodes pd, vo, vb, the element's middle node and vfb
SOURCE = np.array([-1.0, 0.0, 0.0, 0.0, 0.0])
OUTPUT = 1
MIDDLE = 3
FEEDBACK = 4


# The third-order model with vfb and the element's middle node as nodes of their own. Ro of the
# third-order parameters holds the divider's series capacitance, which this model replaces by
# the divider itself. Capacitances are over Cin and conductances over gms1, as in third_order.
@dataclass(frozen=True)
class Element:
    parameters: third_order.Parameters
    series: float
    Rf: float
    Ra: float
    Rmo: float
    Rmf: float
    Rmg: float
    g1: float
    g2: float

    def __post_init__(self):
        for name in ("Rf", "Ra", "Rmo", "Rmf"):
            positive(name, getattr(self, name))
        for name in ("series", "Rmg", "g1", "g2"):
            not_negative(name, getattr(self, name))
        if self.series >= self.parameters.Ro:
            raise ValueError(f"the divider's series capacitance {self.series!r} is not part of Ro = "
                             f"{self.parameters.Ro!r}")


def couple(matrix, first, second, value):
    matrix[first, first] += value
    if second is not None:
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value


def capacitance(e):
    matrix = np.zeros((5, 5))
    matrix[:3, :3] = third_order.capacitance(e.parameters)
    matrix[OUTPUT, OUTPUT] -= e.series
    couple(matrix, OUTPUT, FEEDBACK, e.Rf)
    couple(matrix, FEEDBACK, None, e.Ra)
    couple(matrix, OUTPUT, MIDDLE, e.Rmo)
    couple(matrix, MIDDLE, FEEDBACK, e.Rmf)
    couple(matrix, MIDDLE, None, e.Rmg)
    return matrix


def conductance(e):
    p = e.parameters
    matrix = np.zeros((5, 5))
    matrix[:3, :3] = third_order.conductance(p)

    # M1's gate on vfb in place of vo / Acl
    matrix[0, OUTPUT] = 0.0
    matrix[2, OUTPUT] = 0.0
    matrix[0, FEEDBACK] = p.kappa1
    matrix[2, FEEDBACK] = -p.kappa1

    # the element's two devices, each a conductance between its terminals
    couple(matrix, OUTPUT, MIDDLE, -e.g1)
    couple(matrix, MIDDLE, FEEDBACK, -e.g2)
    return matrix


def poles(e):
    return third_order.sort_poles(np.linalg.eigvals(np.linalg.solve(capacitance(e), conductance(e))))


def transfer(e, s):
    charge, current = capacitance(e), conductance(e)
    values = [np.linalg.solve(x * charge - current, SOURCE)[OUTPUT] for x in np.atleast_1d(s)]
    return np.reshape(values, np.shape(s))


def step_figures(e, settle=step.SETTLE, points=20001):
    """Step response in units of tau_p, read settle tau_p after the step as the step bench reads it."""
    positive("settle", settle)
    charge, current = capacitance(e), conductance(e)
    state = np.linalg.solve(charge, current)
    values = np.linalg.eigvals(state)

    # a floating node gives a pole at zero, which rounding can put a hair to the right
    if np.any(np.real(values) > 1e-9 * np.max(np.abs(values))):
        raise ValueError("the loop with the element is unstable")
    system = signal.StateSpace(state, np.linalg.solve(charge, SOURCE).reshape(-1, 1),
                               np.eye(5)[OUTPUT:OUTPUT + 1], np.zeros((1, 1)))
    time = np.linspace(0.0, settle * 1.1, points)
    _, response = signal.step(system, T=time)

    # the measurement needs the waveform before the step as well
    time = np.concatenate([[-1.0], time])
    response = np.concatenate([[0.0], np.ravel(response)])
    return step.measure(time, response, 0.0, settle / step.SETTLE)
