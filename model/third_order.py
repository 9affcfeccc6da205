import math
from dataclasses import dataclass

import numpy as np

from model.validate import at_least, not_negative, positive, within

REFERENCE = {"A": 100.0, "m": 47.0, "Acl": 9.0, "kappa": 0.8, "Ro": 1.0}

# nodes pd, vo, vb
SOURCE = np.array([-1.0, 0.0, 0.0])
OUTPUT = 1


# Rc couples vo to pd through Cc and the gate-drain overlap of M2, and Rv couples vo to vb
# through wires and the gate-drain overlap of M3. Cin, Ro and Rb already hold both to ground.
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
    Rc: float = 0.0
    Rv: float = 0.0

    def __post_init__(self):
        for name in ("A", "m", "Ro", "Rb", "kappa3", "kappa4"):
            positive(name, getattr(self, name))
        at_least("Acl", self.Acl, 1.0)
        within("kappa1", self.kappa1, 0.0, 1.0)
        within("kappa2", self.kappa2, 0.0, 1.0)
        not_negative("Rc", self.Rc)
        not_negative("Rv", self.Rv)
        if self.Rc * self.Rc >= self.Ro:
            raise ValueError(f"Rc squared must lie below Ro = {self.Ro!r}, not Rc = {self.Rc!r}")
        if self.Rv * self.Rv >= self.Rb * (self.Ro - self.Rc * self.Rc):
            raise ValueError(f"Rv = {self.Rv!r} leaves the capacitance matrix without a positive determinant")

    @property
    def mirror(self):
        return self.kappa3 / self.kappa4


def uniform(A, m, Acl, kappa, Ro, Rb, Rc=0.0):
    return Parameters(A=A, m=m, Acl=Acl, Ro=Ro, Rb=Rb, kappa1=kappa, kappa2=kappa, kappa3=kappa, kappa4=kappa,
                      Rc=Rc)


def reference(Rb):
    return uniform(Rb=Rb, **REFERENCE)


def capacitance(p):
    return np.array([
        [1.0, -p.Rc, 0.0],
        [-p.Rc, p.Ro, -p.Rv],
        [0.0, -p.Rv, p.Rb],
    ])


def conductance(p):
    feedback = p.kappa1 / p.Acl
    return np.array([
        [-1.0, feedback, 0.0],
        [-p.m * p.kappa2, -p.m / p.A, -p.m * p.kappa3],
        [1.0, -feedback, -p.kappa4],
    ])


def matrix(p):
    return np.linalg.solve(capacitance(p), conductance(p))


def characteristic_polynomial(p):
    return np.poly(matrix(p))


def poles(p):
    return sort_poles(np.linalg.eigvals(matrix(p)))


def zero(p):
    """The zero in the left half-plane, the only one without coupling."""
    if p.Rv:
        values = [value for value in np.atleast_1d(zeros(p)) if np.isreal(value) and np.real(value) < 0]
        if len(values) != 1:
            raise ValueError(f"the coupled model has {len(values)} real zeros in the left half-plane")
        return float(np.real(values[0]))

    # the numerator over m is a s^2 + b s + c with a = -Rc Rb / m. The root is taken in the
    # form without a difference of close terms, which stays exact as Rc goes to 0.
    b = p.kappa2 * p.Rb - p.Rc * p.kappa4 / p.m
    c = p.kappa2 * p.kappa4 + p.kappa3
    root = math.sqrt(b * b + 4.0 * p.Rc * p.Rb / p.m * c)
    return -2.0 * c / (b + root)


def zeros(p):
    numerator, _ = polynomials(p)
    values = np.roots(numerator)
    values = values[np.argsort(np.abs(values), kind="stable")]
    return np.real_if_close(values)


def determinant(rows):
    """Determinant of a square matrix whose entries are polynomials in s, as coefficient arrays."""
    if len(rows) == 1:
        return np.asarray(rows[0][0], dtype=float)
    total = np.zeros(1)
    for column, entry in enumerate(rows[0]):
        minor = [row[:column] + row[column + 1:] for row in rows[1:]]
        term = np.polymul(entry, determinant(minor))
        total = np.polyadd(total, -term if column % 2 else term)
    return total


def polynomials(p):
    """Numerator and denominator of H(s), scaled by Acl / (m kappa4) to the form of equation 11."""
    charge, current = capacitance(p), conductance(p)
    pencil = [[np.array([charge[row, column], -current[row, column]]) for column in range(3)] for row in range(3)]
    denominator = determinant(pencil)

    # Cramer's rule for vo
    for row in range(3):
        pencil[row][OUTPUT] = np.array([SOURCE[row]])
    numerator = determinant(pencil)

    scale = p.Acl / (p.m * p.kappa4)
    return scale * np.trim_zeros(numerator, "f"), scale * np.trim_zeros(denominator, "f")


def transfer(p, s, tau_p=1.0):
    positive("tau_p", tau_p)
    numerator, denominator = polynomials(p)
    x = np.asarray(s) * tau_p
    return np.polyval(numerator, x) / np.polyval(denominator, x)


def plateau(p):
    return p.Acl * (p.kappa2 + p.mirror) / (p.kappa1 * p.kappa2 + p.Acl / p.A)


def matrix_transfer(p, s):
    charge, current = capacitance(p), conductance(p)
    values = [np.linalg.solve(x * charge - current, SOURCE)[OUTPUT] for x in np.atleast_1d(s)]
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
