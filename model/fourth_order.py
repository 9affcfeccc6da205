from dataclasses import dataclass

import numpy as np

from model.validate import not_negative, positive, within

# nodes pd, vo, vb, vfb
SOURCE = np.array([-1.0, 0.0, 0.0, 0.0])
OUTPUT = 1


# the case study's Ra couples vo to vfb beside the element and its Rf loads vfb to ground,
# so Ra is the project's Cf and Rf its Ca, both over Cin, and Ro leaves the divider out
@dataclass(frozen=True)
class Parameters:
    A: float
    m: float
    Ro: float
    Rb: float
    Ra: float
    Rf: float
    ga: float
    kappa1: float
    kappa2: float
    kappa3: float
    kappa4: float

    def __post_init__(self):
        for name in ("A", "m", "Ro", "Rb", "Ra", "Rf", "kappa3", "kappa4"):
            positive(name, getattr(self, name))
        not_negative("ga", self.ga)
        within("kappa1", self.kappa1, 0.0, 1.0)
        within("kappa2", self.kappa2, 0.0, 1.0)


def from_third_order(p, Ra, ga):
    positive("Ra", Ra)
    if p.Rc or p.Rv:
        raise ValueError("the fourth-order model holds no coupling of vo to pd or vb, so Rc and Rv must be 0")
    Rf = Ra * (p.Acl - 1.0)
    Ro = p.Ro - Ra * Rf / (Ra + Rf)
    if Ro <= 0:
        raise ValueError(f"the divider's series capacitance {Ra * Rf / (Ra + Rf)} exceeds Ro = {p.Ro}")
    return Parameters(A=p.A, m=p.m, Ro=Ro, Rb=p.Rb, Ra=Ra, Rf=Rf, ga=ga, kappa1=p.kappa1,
                      kappa2=p.kappa2, kappa3=p.kappa3, kappa4=p.kappa4)


def capacitance(p):
    return np.array([
        [1.0, 0.0, 0.0, 0.0],
        [0.0, p.Ro + p.Ra, 0.0, -p.Ra],
        [0.0, 0.0, p.Rb, 0.0],
        [0.0, -p.Ra, 0.0, p.Ra + p.Rf],
    ])


def conductance(p):
    return np.array([
        [-1.0, 0.0, 0.0, p.kappa1],
        [-p.m * p.kappa2, -p.m / p.A - p.ga, -p.m * p.kappa3, p.ga],
        [1.0, 0.0, -p.kappa4, -p.kappa1],
        [0.0, p.ga, 0.0, -p.ga],
    ])


def matrix(p):
    return np.linalg.solve(capacitance(p), conductance(p))


def poles(p):
    return np.sort_complex(np.linalg.eigvals(matrix(p)))


def transfer(p, s):
    charge, current = capacitance(p), conductance(p)
    values = [np.linalg.solve(x * charge - current, SOURCE)[OUTPUT] for x in np.atleast_1d(s)]
    return np.reshape(values, np.shape(s))
