from dataclasses import dataclass

import numpy as np

from model.validate import at_least, positive, within

REFERENCE = {"A": 100.0, "m": 47.0, "Acl": 9.0, "kappa": 0.8, "Ro": 1.0}

# nodes pd, vo, vb
SOURCE = np.array([-1.0, 0.0, 0.0])
OUTPUT = 1


@dataclass(frozen=True)
class Parameters:
    A: float
    m: float
    Acl: float
    Ro: float
    Rb: float
    kappa1: float
    kappa2: float
    kappa3: float
    kappa4: float

    def __post_init__(self):
        for name in ("A", "m", "Ro", "Rb", "kappa3", "kappa4"):
            positive(name, getattr(self, name))
        at_least("Acl", self.Acl, 1.0)
        within("kappa1", self.kappa1, 0.0, 1.0)
        within("kappa2", self.kappa2, 0.0, 1.0)

    @property
    def mirror(self):
        return self.kappa3 / self.kappa4


def uniform(A, m, Acl, kappa, Ro, Rb):
    return Parameters(A=A, m=m, Acl=Acl, Ro=Ro, Rb=Rb, kappa1=kappa, kappa2=kappa, kappa3=kappa, kappa4=kappa)


def reference(Rb):
    return uniform(Rb=Rb, **REFERENCE)


def matrix(p):
    feedback = p.kappa1 / p.Acl
    return np.array([
        [-1.0, feedback, 0.0],
        [-p.m * p.kappa2 / p.Ro, -p.m / (p.A * p.Ro), -p.m * p.kappa3 / p.Ro],
        [1.0 / p.Rb, -feedback / p.Rb, -p.kappa4 / p.Rb],
    ])


def characteristic_polynomial(p):
    return np.poly(matrix(p))


def poles(p):
    return sort_poles(np.linalg.eigvals(matrix(p)))


def zero(p):
    return -(p.kappa2 * p.kappa4 + p.kappa3) / (p.kappa2 * p.Rb)


def polynomials(p):
    bias = p.Rb / p.kappa4
    numerator = p.Acl * np.array([p.kappa2 * bias, p.kappa2 + p.mirror])
    loop = p.kappa1 * np.array([p.kappa2 * bias - p.mirror, p.kappa2])
    lag = np.polymul(np.polymul([1.0, 1.0], [bias, 1.0]), [p.A * p.Ro / p.m, 1.0])
    return numerator, np.polyadd(loop, p.Acl / p.A * lag)


def transfer(p, s, tau_p=1.0):
    positive("tau_p", tau_p)
    numerator, denominator = polynomials(p)
    x = np.asarray(s) * tau_p
    return np.polyval(numerator, x) / np.polyval(denominator, x)


def plateau(p):
    return p.Acl * (p.kappa2 + p.mirror) / (p.kappa1 * p.kappa2 + p.Acl / p.A)


def matrix_transfer(p, s):
    state = matrix(p)
    identity = np.eye(len(state))
    values = [np.linalg.solve(x * identity - state, SOURCE)[OUTPUT] for x in np.atleast_1d(s)]
    return np.reshape(values, np.shape(s))


def sort_poles(values):
    values = np.asarray(values, dtype=complex)
    return np.array(sorted(values, key=lambda v: (v.imag == 0, -v.imag, -v.real)))


def complex_pair(values):
    upper = [v for v in values if v.imag > 0]
    if len(upper) > 1:
        raise ValueError(f"more than one complex pair in {values}")
    return upper[0] if upper else None


def damping(values):
    pole = complex_pair(values)
    return None if pole is None else -pole.real / abs(pole)


def stable(values):
    return bool(np.all(np.real(values) < 0))
