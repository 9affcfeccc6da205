import math
from dataclasses import dataclass

import numpy as np

from model.validate import at_least, positive, within

SOURCE = np.array([-1.0, 0.0])
OUTPUT = 1


# m is the amplifier's bias current over the photocurrent here, not a mirror ratio
@dataclass(frozen=True)
class Parameters:
    A: float
    m: float
    Acl: float
    kappa: float
    Ro: float

    def __post_init__(self):
        check(self.A, self.m, self.Acl, self.kappa)
        positive("Ro", self.Ro)


def check(A, m, Acl, kappa):
    positive("A", A)
    positive("m", m)
    at_least("Acl", Acl, 1.0)
    within("kappa", kappa, 0.0, 1.0)


def matrix(p):
    return np.array([
        [-1.0, p.kappa / p.Acl],
        [-p.m * p.kappa / p.Ro, -p.m / (p.A * p.Ro)],
    ])


def poles(p):
    return np.sort_complex(np.linalg.eigvals(matrix(p)))


def transfer(p, s, tau_p=1.0):
    positive("tau_p", tau_p)
    x = np.asarray(s) * tau_p
    loss = p.Acl / (p.A * p.kappa ** 2)
    return (p.Acl / p.kappa) / (1.0 + loss * (1.0 + x) * (1.0 + p.A * p.Ro / p.m * x))


def dc_gain(p):
    return p.Acl * p.A / (p.Acl / p.kappa + p.A * p.kappa)


def time_constant(p):
    return math.sqrt(dc_gain(p) * p.Ro / (p.m * p.kappa))


def quality_factor(p):
    output = p.A * p.Ro / p.m
    return math.sqrt(output * (1.0 + p.A * p.kappa ** 2 / p.Acl)) / (1.0 + output)


def critical_ratios(A, m, Acl, kappa):
    check(A, m, Acl, kappa)
    middle = Acl + 2.0 * kappa ** 2 * A
    spread = 2.0 * kappa * math.sqrt(A * Acl + (A * kappa) ** 2)
    high = m / (Acl * A) * (middle + spread)

    # the two roots multiply to (m / A)^2, which avoids the cancellation in the lower one
    return (m / A) ** 2 / high, high
