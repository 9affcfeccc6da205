import math
import pathlib
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from model import fourth_order, pixel, root_locus, second_order, third_order

ROOT = pathlib.Path(__file__).resolve().parent.parent
A, M, ACL, KAPPA, RO = 100.0, 47.0, 9.0, 0.8, 1.0
STATIC = second_order.Parameters(A=A, m=M, Acl=ACL, kappa=KAPPA, Ro=RO)

# reference set figures
PLATEAU = 16.2 / 0.73
THERMAL_27 = 0.0258649
TAU_P = 120e-15 * THERMAL_27 / 1e-9


def printed_matrix(Rb):
    """Equation 10 of the case study on the self-biasing adaptive photoreceptor, as printed."""
    return np.array([
        [-1.0, KAPPA / ACL, 0.0],
        [-M * KAPPA / RO, -M / (A * RO), -M * KAPPA / RO],
        [-1.0 / Rb, -KAPPA / (ACL * Rb), -KAPPA / Rb],
    ])


def equation_11(s, Rb):
    return ACL * (1 + KAPPA + Rb * s) / (
        KAPPA * (KAPPA + (Rb - 1) * s) + ACL / A * (1 + s) * (1 + Rb / KAPPA * s) * (1 + A * RO / M * s))


def equation_11_polynomials(p):
    """Numerator and denominator of equation 11 with a kappa for each device, without coupling."""
    bias = p.Rb / p.kappa4
    numerator = p.Acl * np.array([p.kappa2 * bias, p.kappa2 + p.mirror])
    loop = p.kappa1 * np.array([p.kappa2 * bias - p.mirror, p.kappa2])
    lag = np.polymul(np.polymul([1.0, 1.0], [bias, 1.0]), [p.A * p.Ro / p.m, 1.0])
    return numerator, np.polyadd(loop, p.Acl / p.A * lag)


def diagonal_matrix(p):
    """Equation 10 as derived, each row divided by its own capacitance."""
    feedback = p.kappa1 / p.Acl
    return np.array([
        [-1.0, feedback, 0.0],
        [-p.m * p.kappa2 / p.Ro, -p.m / (p.A * p.Ro), -p.m * p.kappa3 / p.Ro],
        [1.0 / p.Rb, -feedback / p.Rb, -p.kappa4 / p.Rb],
    ])


UNCOUPLED = [third_order.reference(Rb) for Rb in (0.3, 1.0, 3.0, 10.0)] + [
    third_order.Parameters(A=250, m=30, Acl=6, Ro=0.4, Rb=5.5, kappa1=0.7, kappa2=0.85, kappa3=0.62, kappa4=0.66),
    third_order.Parameters(A=60, m=80, Acl=12, Ro=2.2, Rb=1.7, kappa1=0.9, kappa2=0.6, kappa3=0.75, kappa4=0.7),
]
COUPLED = replace(third_order.reference(3.0), Rc=0.125)


def reference_pixel(**changes):
    source = 1e-9 / THERMAL_27
    values = dict(gm1=KAPPA * source, kappa1=KAPPA, gm2=KAPPA * M * source, kappa2=KAPPA,
                  gm3=KAPPA * M * source, gm4=8 * KAPPA * source, go=M * source / A,
                  Cpd=100e-15, Cin_devices=20e-15, Co=120e-15 - 100e-15 * 800e-15 / 900e-15,
                  Cb=1.5e-12, Cb_devices=3 * 8 * 120e-15 - 1.5e-12, Cf=100e-15, Ca=800e-15,
                  photocurrent=1e-9, temperature=27.0)
    values.update(changes)
    return values


# third-order equations and matrix

def test_matrix_rows_are_equations_7_to_9():
    p = third_order.reference(2.5)
    vp, vo, vb = 0.3, -1.7, 0.9
    node_pd = -vp + ACL ** -1 * KAPPA * vo
    node_vo = (-M / A * vo - M * KAPPA * vp - M * KAPPA * vb) / RO
    node_vb = (-KAPPA * vb - ACL ** -1 * KAPPA * vo + vp) / 2.5
    assert third_order.matrix(p) @ [vp, vo, vb] == pytest.approx([node_pd, node_vo, node_vb], rel=1e-12)


def test_poles_of_a_small_case_by_hand():
    # with every ratio and kappa at 1 the polynomial is (s + 1)^3 + 1
    p = third_order.uniform(A=1, m=1, Acl=1, kappa=1, Ro=1, Rb=1)
    assert third_order.characteristic_polynomial(p) == pytest.approx([1, 3, 3, 2])
    poles = third_order.poles(p)
    assert poles == pytest.approx([-0.5 + 0.8660254j, -0.5 - 0.8660254j, -2.0])


def test_characteristic_polynomial_is_the_denominator_of_equation_11():
    p = third_order.reference(3.0)
    numerator, denominator = third_order.polynomials(p)
    assert third_order.characteristic_polynomial(p) == pytest.approx(denominator / denominator[0], rel=1e-12)
    assert denominator[-1] == pytest.approx(0.73)
    assert numerator == pytest.approx([27.0, 16.2])


def test_transfer_at_zero_frequency_against_the_closed_form():
    for Rb in (0.5, 3.0, 10.0):
        p = third_order.reference(Rb)
        assert third_order.transfer(p, 0.0) == pytest.approx(22.19178, rel=1e-6)
        assert third_order.plateau(p) == pytest.approx(PLATEAU, rel=1e-12)


def test_transfer_at_one_point_by_hand():
    # 43.2 / (0.8 * 2.8 + 0.09 * 2 * 4.75 * (1 + 100 / 47)) at s = 1, Rb = 3
    p = third_order.reference(3.0)
    assert third_order.transfer(p, 1.0) == pytest.approx(8.790942, rel=1e-6)
    assert third_order.transfer(p, 1.0) == pytest.approx(equation_11(1.0, 3.0), rel=1e-12)


def test_transfer_from_the_matrix_matches_equation_11():
    s = np.array([0.0, 0.05j, 0.7j, 1.3j, 20j, -0.4 + 0.2j])
    for Rb in (0.3, 1.0, 3.0, 10.0):
        p = third_order.reference(Rb)
        assert third_order.matrix_transfer(p, s) == pytest.approx(equation_11(s, Rb), rel=1e-10)


def test_transfer_of_equation_12_scales_time_by_tau_p():
    p = third_order.reference(3.0)
    s = np.array([0.1j, 1j, 3j])
    assert third_order.transfer(p, s / 2e-6, tau_p=2e-6) == pytest.approx(third_order.transfer(p, s), rel=1e-12)
    assert third_order.transfer(p, s / 2e-6, tau_p=2e-6) != pytest.approx(third_order.transfer(p, s / 2e-6))


def test_zero_by_hand():
    p = third_order.reference(3.0)
    assert third_order.zero(p) == pytest.approx(-0.6)
    assert abs(third_order.matrix_transfer(p, -0.6)) < 1e-12


def test_unequal_kappas_in_both_orders():
    # Acl (kappa2 + 1) / (kappa1 kappa2 + Acl / A) with the two kappas swapped
    common = dict(A=100, m=47, Acl=9, Ro=1, Rb=3, kappa3=0.75, kappa4=0.75)
    first = third_order.Parameters(kappa1=0.6, kappa2=0.8, **common)
    second = third_order.Parameters(kappa1=0.8, kappa2=0.6, **common)
    assert third_order.plateau(first) == pytest.approx(9 * 1.8 / 0.57)
    assert third_order.plateau(second) == pytest.approx(9 * 1.6 / 0.57)
    for p in (first, second):
        assert third_order.transfer(p, 0.4j) == pytest.approx(third_order.matrix_transfer(p, 0.4j), rel=1e-10)
        assert third_order.zero(p) == pytest.approx(-(p.kappa2 * 0.75 + 0.75) / (p.kappa2 * 3))


def test_mirror_gain_enters_the_plateau():
    p = third_order.Parameters(A=100, m=47, Acl=9, Ro=1, Rb=3, kappa1=0.8, kappa2=0.8, kappa3=0.784, kappa4=0.8)
    assert p.mirror == pytest.approx(0.98)
    assert third_order.plateau(p) == pytest.approx(9 * 1.78 / 0.73)


# coupling through the compensation capacitor

def test_coupled_rows_are_the_node_equations_with_cc():
    p = replace(third_order.reference(2.5), Rc=0.2)
    vp, vo, vb = 0.3, -1.7, 0.9
    s = 0.7 + 0.4j
    rows = (s * third_order.capacitance(p) - third_order.conductance(p)) @ [vp, vo, vb]
    # 1 and Ro hold Cc already, so the current s Rc (vp - vo) adds only -s Rc on the other node
    expected = [
        s * vp - s * 0.2 * vo + vp - KAPPA / ACL * vo,
        s * RO * vo - s * 0.2 * vp + M / A * vo + M * KAPPA * vp + M * KAPPA * vb,
        s * 2.5 * vb + KAPPA * vb + KAPPA / ACL * vo - vp,
    ]
    assert rows == pytest.approx(expected, rel=1e-12)
    assert third_order.matrix(p) == pytest.approx(
        np.linalg.inv(third_order.capacitance(p)) @ third_order.conductance(p), rel=1e-12)


@pytest.mark.parametrize("p", UNCOUPLED)
def test_poles_without_coupling_are_those_of_the_diagonal_model(p):
    assert p.Rc == 0.0
    assert third_order.matrix(p) == pytest.approx(diagonal_matrix(p), rel=1e-12, abs=1e-15)
    expected = third_order.sort_poles(np.linalg.eigvals(diagonal_matrix(p)))
    assert third_order.poles(p) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("p", UNCOUPLED)
def test_zero_without_coupling_is_the_single_zero(p):
    expected = -(p.kappa2 * p.kappa4 + p.kappa3) / (p.kappa2 * p.Rb)
    assert third_order.zero(p) == pytest.approx(expected, rel=1e-12)
    assert third_order.zeros(p) == pytest.approx([expected], rel=1e-12)


@pytest.mark.parametrize("p", UNCOUPLED)
def test_polynomials_without_coupling_are_those_of_equation_11(p):
    numerator, denominator = third_order.polynomials(p)
    expected_numerator, expected_denominator = equation_11_polynomials(p)
    assert numerator == pytest.approx(expected_numerator, rel=1e-12)
    assert denominator == pytest.approx(expected_denominator, rel=1e-12)


@pytest.mark.parametrize("p", UNCOUPLED)
def test_transfer_without_coupling_is_equation_11(p):
    s = np.array([0.0, 0.05j, 0.7j, 1.3j, 20j, -0.4 + 0.2j, 2.0])
    numerator, denominator = equation_11_polynomials(p)
    expected = np.polyval(numerator, s) / np.polyval(denominator, s)
    assert third_order.transfer(p, s) == pytest.approx(expected, rel=1e-12)
    assert third_order.matrix_transfer(p, s) == pytest.approx(expected, rel=1e-12)


def test_coupled_transfer_from_polynomials_matches_the_matrices():
    s = np.array([0.0, 0.05j, 0.7j, 1.3j, 20j, -0.4 + 0.2j, 1e3j])
    for p in (COUPLED, replace(UNCOUPLED[4], Rc=0.3), replace(UNCOUPLED[5], Rc=0.05)):
        assert third_order.transfer(p, s) == pytest.approx(third_order.matrix_transfer(p, s), rel=1e-10)
        numerator, denominator = third_order.polynomials(p)
        assert denominator / denominator[0] == pytest.approx(third_order.characteristic_polynomial(p), rel=1e-10)


def test_plateau_does_not_depend_on_the_coupling():
    for base in UNCOUPLED:
        p = replace(base, Rc=0.5 * math.sqrt(base.Ro))
        assert third_order.plateau(p) == third_order.plateau(base)
        assert third_order.transfer(p, 0.0) == pytest.approx(third_order.plateau(base), rel=1e-12)
        assert third_order.matrix_transfer(p, 0.0) == pytest.approx(third_order.plateau(base), rel=1e-12)


def test_coupling_divides_a_fast_input_onto_the_output():
    # at high frequency only the capacitances carry the source's -1 into pd, so vp = -Ro / (s (Ro - Rc^2))
    # and the divider Rc / Ro puts vo = -Rc / (s (Ro - Rc^2)) on the output
    limit = -0.125 / (1.0 - 0.125 ** 2)
    assert limit == pytest.approx(-0.1269841, rel=1e-6)
    for s in (1e7, 1e7j):
        assert s * third_order.transfer(COUPLED, s) == pytest.approx(limit, rel=1e-4)
        assert s * third_order.matrix_transfer(COUPLED, s) == pytest.approx(limit, rel=1e-4)
    assert abs(1e7 * third_order.transfer(third_order.reference(3.0), 1e7)) < 1e-4


def test_product_of_poles_by_hand():
    # det G = -m kappa4 (1 / A + kappa1 kappa2 / Acl) whatever Rc, and det C = Rb (Ro - Rc^2)
    for Rc in (0.0, 0.125, 0.5):
        p = replace(third_order.reference(3.0), Rc=Rc)
        expected = -M * KAPPA * (1 / A + KAPPA ** 2 / ACL) / (3.0 * (RO - Rc ** 2))
        assert np.prod(third_order.poles(p)) == pytest.approx(expected, rel=1e-12)
    assert np.prod(third_order.poles(COUPLED)) == pytest.approx(-1.0327290, rel=1e-7)


def test_coupling_adds_a_right_half_plane_zero():
    # numerator m (kappa2 - Rc s / m) (Rb s + kappa4) + m kappa3, its roots' sum and product by hand
    zeros = third_order.zeros(COUPLED)
    assert len(zeros) == 2
    assert np.isrealobj(zeros)
    assert abs(zeros[0]) < abs(zeros[1])
    assert zeros[0] < 0 < zeros[1]
    assert zeros[0] * zeros[1] == pytest.approx(-M * (KAPPA ** 2 + KAPPA) / (0.125 * 3.0), rel=1e-12)
    assert zeros[0] + zeros[1] == pytest.approx((M * KAPPA * 3.0 - 0.125 * KAPPA) / (0.125 * 3.0), rel=1e-12)
    assert third_order.zero(COUPLED) == pytest.approx(zeros[0], rel=1e-12)
    assert third_order.zero(COUPLED) == pytest.approx(-0.5993372, rel=1e-6)
    for value in zeros:
        assert abs(third_order.matrix_transfer(COUPLED, value)) < 1e-12


def test_zero_of_a_small_coupling_stays_exact():
    p = third_order.reference(3.0)
    assert third_order.zero(replace(p, Rc=1e-9)) == pytest.approx(third_order.zero(p), rel=1e-9)
    assert third_order.zero(replace(p, Rc=1e-9)) != third_order.zero(p)


@pytest.mark.parametrize("Rc, message", [(-0.1, "Rc"), (math.nan, "Rc"), (math.inf, "Rc"), (None, "Rc"),
                                         (1.0, "Rc squared"), (1.5, "Rc squared")])
def test_third_order_refuses_a_garbled_coupling(Rc, message):
    with pytest.raises(ValueError, match=message):
        replace(third_order.reference(3.0), Rc=Rc)


# coupling of vo to vb through wires and the overlap of M3

def test_rows_with_the_coupling_to_the_bias_node():
    p = replace(third_order.reference(2.5), Rc=0.2, Rv=0.3)
    vp, vo, vb = 0.3, -1.7, 0.9
    s = 0.7 + 0.4j
    rows = (s * third_order.capacitance(p) - third_order.conductance(p)) @ [vp, vo, vb]
    expected = [
        s * vp - s * 0.2 * vo + vp - KAPPA / ACL * vo,
        s * RO * vo - s * 0.2 * vp - s * 0.3 * vb + M / A * vo + M * KAPPA * vp + M * KAPPA * vb,
        s * 2.5 * vb - s * 0.3 * vo + KAPPA * vb + KAPPA / ACL * vo - vp,
    ]
    assert rows == pytest.approx(expected, rel=1e-12)


def test_product_of_poles_with_the_bias_coupling_by_hand():
    # det C = Ro Rb - Rv^2 - Rc^2 Rb, and det G does not change
    for Rc, Rv in ((0.0, 0.4), (0.125, 0.4), (0.125, 1.2)):
        p = replace(third_order.reference(3.0), Rc=Rc, Rv=Rv)
        expected = -M * KAPPA * (1 / A + KAPPA ** 2 / ACL) / (RO * 3.0 - Rv ** 2 - Rc ** 2 * 3.0)
        assert np.prod(third_order.poles(p)) == pytest.approx(expected, rel=1e-12)


def test_bias_coupling_keeps_the_plateau_and_the_polynomials():
    s = np.array([0.0, 0.05j, 0.7j, 1.3j, 20j, -0.4 + 0.2j])
    for base in UNCOUPLED:
        p = replace(base, Rc=0.1 * math.sqrt(base.Ro), Rv=0.3 * math.sqrt(base.Ro * base.Rb))
        assert third_order.transfer(p, s) == pytest.approx(third_order.matrix_transfer(p, s), rel=1e-10)
        assert third_order.transfer(p, 0.0) == pytest.approx(third_order.plateau(base), rel=1e-12)


def test_zero_with_the_bias_coupling_is_the_left_half_plane_root():
    p = replace(COUPLED, Rv=0.4)
    zero = third_order.zero(p)
    assert zero < 0
    assert min(abs(zero - value) for value in third_order.zeros(p)) < 1e-12 * abs(zero)
    assert abs(third_order.matrix_transfer(p, zero)) < 1e-12
    assert zero != pytest.approx(third_order.zero(COUPLED), rel=1e-3)


@pytest.mark.parametrize("Rv, message", [(-0.1, "Rv"), (math.nan, "Rv"), (None, "Rv"), (1.8, "determinant")])
def test_third_order_refuses_a_garbled_bias_coupling(Rv, message):
    with pytest.raises(ValueError, match=message):
        replace(third_order.reference(3.0), Rc=0.125, Rv=Rv)


# disagreements with the case study

def test_equation_10_as_printed_has_a_right_half_plane_pole():
    printed = np.linalg.eigvals(printed_matrix(3.0))
    derived = third_order.poles(third_order.reference(3.0))
    assert max(printed.real) == pytest.approx(0.3227, abs=1e-4)
    assert abs(printed[np.argmax(printed.real)].imag) == 0
    assert derived == pytest.approx([-0.6696 + 1.4524j, -0.6696 - 1.4524j, -0.3974], abs=1e-4)
    assert third_order.stable(derived)


@pytest.mark.parametrize("Rb", [0.1, 1.0, 3.0, 10.0])
def test_equation_10_as_printed_differs_only_in_row_3_column_1(Rb):
    derived = third_order.matrix(third_order.reference(Rb))
    difference = derived - printed_matrix(Rb)
    assert difference[2, 0] == pytest.approx(2.0 / Rb)
    difference[2, 0] = 0.0
    assert np.abs(difference).max() < 1e-15
    assert max(np.linalg.eigvals(printed_matrix(Rb)).real) > 0


def test_stability_edge_lies_below_1():
    # the case study calls the reference set unconditionally stable (section 2.4) and stable above Rb = 1
    rows = root_locus.sweep()
    edges = root_locus.stability_edges(rows)
    assert edges == [pytest.approx(0.90859, abs=1e-5)]
    assert not third_order.stable(third_order.poles(third_order.reference(0.9)))
    assert third_order.stable(third_order.poles(third_order.reference(0.92)))
    assert third_order.damping(third_order.poles(third_order.reference(1.0))) == pytest.approx(0.0458, abs=1e-4)
    assert root_locus.stability_edges(rows[::-1]) == pytest.approx(edges)


def test_slowest_pole_changes_from_the_pair_to_the_real_pole_once():
    rows = root_locus.sweep()
    swaps = root_locus.slowest_swaps(rows)
    assert swaps == [pytest.approx(2.341, abs=1e-3)]
    assert root_locus.slowest_swaps(rows[::-1]) == pytest.approx(swaps)
    assert root_locus.pair_gap(1.5) < 0 < root_locus.pair_gap(3.0)


def test_tau_of_equation_17_is_off_by_a0():
    pair = second_order.poles(STATIC)[0]
    derived = second_order.time_constant(STATIC)
    printed = math.sqrt(RO / (second_order.dc_gain(STATIC) * M * KAPPA))
    assert derived == pytest.approx(0.512166, rel=1e-5)
    assert derived == pytest.approx(1 / abs(pair), rel=1e-12)
    assert printed == pytest.approx(0.051928, rel=1e-4)
    assert derived / printed == pytest.approx(second_order.dc_gain(STATIC), rel=1e-12)


def test_q_of_equation_17_does_not_follow_from_equation_15():
    printed = math.sqrt(second_order.dc_gain(STATIC) * KAPPA * RO) / (1 + A * RO / M)
    assert second_order.quality_factor(STATIC) == pytest.approx(1.328225, rel=1e-5)
    assert printed == pytest.approx(0.898112, rel=1e-5)


def test_equation_18_is_not_the_critical_ratio():
    printed = M / (ACL * A) * (ACL + 2 * KAPPA ** 2 * A + 2 * KAPPA * math.sqrt(ACL / A + KAPPA / ACL))
    assert printed == pytest.approx(7.18978, rel=1e-5)
    at_printed = second_order.Parameters(A=A, m=M, Acl=ACL, kappa=KAPPA, Ro=printed)
    assert second_order.quality_factor(at_printed) == pytest.approx(0.68349, rel=1e-4)


def test_equations_14_and_15_as_printed_flip_signs():
    printed = -second_order.matrix(STATIC)
    assert min(np.linalg.eigvals(printed).real) > 0
    assert max(second_order.poles(STATIC).real) < 0
    equation_15 = (ACL / KAPPA) / (-1 - ACL / (A * KAPPA ** 2))
    assert equation_15 == pytest.approx(-second_order.transfer(STATIC, 0.0))
    assert second_order.transfer(STATIC, 0.0) > 0


# second-order model

def test_static_gain_tau_and_q_by_hand():
    assert second_order.dc_gain(STATIC) == pytest.approx(900 / 91.25)
    assert second_order.transfer(STATIC, 0.0) == pytest.approx(9.863014, rel=1e-6)
    assert second_order.time_constant(STATIC) == pytest.approx(math.sqrt(9.863014 / 37.6), rel=1e-6)
    pair = second_order.poles(STATIC)[0]
    assert second_order.quality_factor(STATIC) == pytest.approx(abs(pair) / (-2 * pair.real), rel=1e-10)


def test_static_transfer_matches_its_matrix():
    matrix = second_order.matrix(STATIC)
    for s in (0.2j, 1.5j, -0.3 + 1j):
        response = np.linalg.solve(s * np.eye(2) - matrix, second_order.SOURCE)[second_order.OUTPUT]
        assert second_order.transfer(STATIC, s) == pytest.approx(response, rel=1e-10)


def test_critical_ratios_give_q_of_one_half():
    low, high = second_order.critical_ratios(A, M, ACL, KAPPA)
    assert low == pytest.approx(0.0154546, rel=1e-5)
    assert high == pytest.approx(14.29343, rel=1e-5)
    for ratio in (low, high):
        p = second_order.Parameters(A=A, m=M, Acl=ACL, kappa=KAPPA, Ro=ratio)
        assert second_order.quality_factor(p) == pytest.approx(0.5, rel=1e-9)
        first, second = second_order.poles(p)
        assert first == pytest.approx(second, rel=1e-4)


# fourth-order model

def test_fourth_order_rows_are_equations_19_to_22():
    p = fourth_order.Parameters(A=A, m=M, Ro=0.3, Rb=2.0, Ra=0.5, Rf=4.0, ga=0.01, kappa1=KAPPA,
                                kappa2=KAPPA, kappa3=KAPPA, kappa4=KAPPA)
    vp, vo, vb, vf = 0.2, -1.1, 0.6, 0.35
    s = 0.7 + 0.4j
    rows = (s * fourth_order.capacitance(p) - fourth_order.conductance(p)) @ [vp, vo, vb, vf]
    expected = [
        s * vp - (-vp + KAPPA * vf),
        s * 0.3 * vo - (-M / A * vo - M * KAPPA * vp - M * KAPPA * vb - (s * 0.5 + 0.01) * (vo - vf)),
        s * 2.0 * vb - (-KAPPA * vb - KAPPA * vf + vp),
        s * 4.0 * vf - (s * 0.5 + 0.01) * (vo - vf),
    ]
    assert rows == pytest.approx(expected, rel=1e-12)


def test_fourth_order_reduces_to_third_order_without_the_element():
    third = third_order.reference(3.0)
    fourth = fourth_order.from_third_order(third, Ra=0.05, ga=0.0)
    assert fourth.Rf == pytest.approx(0.4)
    assert fourth.Ro == pytest.approx(1 - 0.02 / 0.45)
    poles = fourth_order.poles(fourth)
    assert min(abs(poles)) < 1e-12
    kept = np.sort_complex(poles[abs(poles) > 1e-9])
    assert kept == pytest.approx(np.sort_complex(third_order.poles(third)), rel=1e-9)
    s = np.array([0.01j, 0.5j, 2j])
    assert fourth_order.transfer(fourth, s) == pytest.approx(third_order.transfer(third, s), rel=1e-9)


def test_fourth_order_approaches_third_order_as_the_conductance_falls():
    # adaptation pole: -ga (1 + A kappa^2) / (Ra + Rf + Ra A kappa^2) = -ga 65 / 3.65
    third = third_order.reference(3.0)
    gaps = []
    for ga in (1e-3, 1e-5, 1e-7):
        poles = fourth_order.poles(fourth_order.from_third_order(third, Ra=0.05, ga=ga))
        order = np.argsort(abs(poles))
        fast = np.sort_complex(poles[order[1:]])
        gaps.append(max(abs(fast - np.sort_complex(third_order.poles(third)))))
        adaptation = poles[order[0]]
        assert adaptation.real / ga == pytest.approx(-65 / 3.65, rel=2e-2)
        assert adaptation.imag == 0
    assert gaps[0] > gaps[1] > gaps[2]
    assert gaps[2] < 1e-6


@pytest.mark.parametrize("coupling", [{"Rc": 0.1}, {"Rv": 0.1}])
def test_fourth_order_refuses_a_coupled_third_order(coupling):
    with pytest.raises(ValueError, match="coupling"):
        fourth_order.from_third_order(replace(third_order.reference(3.0), **coupling), Ra=0.5, ga=1e-3)


def test_fourth_order_falls_to_unity_divider_at_dc():
    # the element ties vfb to vo at DC, so the gain there is (1 + kappa) / (kappa^2 + 1 / A)
    fourth = fourth_order.from_third_order(third_order.reference(3.0), Ra=0.05, ga=1e-4)
    assert fourth_order.transfer(fourth, 0.0) == pytest.approx(1.8 / 0.65, rel=1e-10)
    assert abs(fourth_order.transfer(fourth, 0.3j)) == pytest.approx(abs(third_order.transfer(
        third_order.reference(3.0), 0.3j)), rel=1e-2)


# pixel quantities

def test_pixel_normalises_to_the_reference_set():
    result = pixel.evaluate(**reference_pixel())
    p = result.parameters
    for name, value in (("A", A), ("m", M), ("Acl", ACL), ("Ro", RO), ("Rb", 3.0), ("kappa1", KAPPA),
                        ("kappa2", KAPPA), ("kappa3", KAPPA), ("kappa4", KAPPA)):
        assert getattr(p, name) == pytest.approx(value, rel=1e-9), name
    assert result.thermal_voltage == pytest.approx(THERMAL_27, rel=1e-5)
    assert result.Cin == pytest.approx(120e-15)
    assert result.tau_p == pytest.approx(3.10379e-6, rel=1e-5)
    assert result.plateau_gain == pytest.approx(0.573989, rel=1e-5)
    assert result.zero == pytest.approx(-0.6 / TAU_P, rel=1e-5)
    assert result.poles[-1] == pytest.approx(-0.3974 / TAU_P, rel=1e-3)


def test_pixel_coupling_is_over_cin():
    uncoupled = pixel.evaluate(**reference_pixel())
    result = pixel.evaluate(**reference_pixel(Cc_coupling=15e-15))
    assert uncoupled.parameters.Rc == 0.0
    assert uncoupled.zeros == pytest.approx([uncoupled.zero], rel=1e-12)
    assert result.parameters.Rc == pytest.approx(0.125, rel=1e-12)
    assert result.parameters == replace(uncoupled.parameters, Rc=result.parameters.Rc)
    assert result.plateau_gain == uncoupled.plateau_gain
    assert result.tau_p == uncoupled.tau_p
    assert result.zeros * TAU_P == pytest.approx([-0.5993372, 301.1327], rel=1e-5)
    assert result.zero == pytest.approx(result.zeros[0], rel=1e-12)
    assert result.poles * result.tau_p == pytest.approx(third_order.poles(COUPLED), rel=1e-9)


@pytest.mark.parametrize("Cc_coupling", [-1e-15, math.nan, None, "15e-15"])
def test_pixel_refuses_a_garbled_coupling(Cc_coupling):
    with pytest.raises(ValueError, match="Cc_coupling"):
        pixel.evaluate(**reference_pixel(Cc_coupling=Cc_coupling))


def test_pixel_refuses_a_coupling_missing_from_the_nodes():
    with pytest.raises(ValueError, match="Cc_coupling"):
        pixel.evaluate(**reference_pixel(Cc_coupling=25e-15))
    with pytest.raises(ValueError, match="Cc_coupling"):
        pixel.evaluate(**reference_pixel(Cc_coupling=15e-15, Co=10e-15))


def test_pixel_plateau_against_the_architecture_formula():
    # mirror gain 0.98 and a vanishing output conductance: Acl UT (1 + 0.98 / kappa2) / kappa1
    source = 1e-9 / THERMAL_27
    values = reference_pixel(gm3=0.98 * KAPPA * M * source, go=M * source * 1e-9, kappa2=0.7,
                             gm2=0.7 * M * source)
    result = pixel.evaluate(**values)
    assert result.parameters.mirror == pytest.approx(0.98)
    assert result.plateau_gain == pytest.approx(9 * THERMAL_27 * (1 + 0.98 / 0.7) / 0.8, rel=1e-5)


def test_pixel_plateau_falls_with_output_conductance():
    result = pixel.evaluate(**reference_pixel())
    assert result.plateau_gain == pytest.approx(9 * THERMAL_27 * 2.25 / 0.8 / (1 + 9 / (100 * 0.64)), rel=1e-5)


@pytest.mark.parametrize("name", ["gm1", "gm2", "gm3", "gm4", "go", "Cpd", "Cf", "Ca", "photocurrent"])
@pytest.mark.parametrize("garbled", [0.0, -1e-9, math.nan, math.inf, None, "1e-9", True])
def test_pixel_refuses_garbled_positive_inputs(name, garbled):
    with pytest.raises(ValueError, match=name):
        pixel.evaluate(**reference_pixel(**{name: garbled}))


@pytest.mark.parametrize("name", ["Cin_devices", "Co", "Cb", "Cb_devices"])
@pytest.mark.parametrize("garbled", [-1e-15, math.nan, None])
def test_pixel_refuses_garbled_capacitances(name, garbled):
    with pytest.raises(ValueError, match=name):
        pixel.evaluate(**reference_pixel(**{name: garbled}))


@pytest.mark.parametrize("changes, message", [
    ({"kappa1": 1.2}, "kappa1"),
    ({"kappa2": 0.0}, "kappa2"),
    ({"temperature": 300.15}, "temperature"),
    ({"temperature": math.nan}, "temperature"),
    ({"photocurrent": 1e-12}, "photocurrent / UT"),
    ({"pixels": 0}, "pixels"),
    ({"pixels": 8.5}, "pixels"),
    ({"Cb": 0.0, "Cb_devices": 0.0}, "bias node"),
])
def test_pixel_refuses_impossible_inputs(changes, message):
    with pytest.raises(ValueError, match=message):
        pixel.evaluate(**reference_pixel(**changes))


def test_pixel_refuses_a_missing_input():
    values = reference_pixel()
    del values["Co"]
    with pytest.raises(TypeError, match="Co"):
        pixel.evaluate(**values)


# garbled parameters

@pytest.mark.parametrize("name", ["A", "m", "Ro", "Rb", "kappa3", "kappa4"])
@pytest.mark.parametrize("garbled", [0.0, -3.0, math.nan, -math.inf, math.inf, None, "3"])
def test_third_order_refuses_garbled_parameters(name, garbled):
    values = dict(A=A, m=M, Acl=ACL, Ro=RO, Rb=3.0, kappa1=KAPPA, kappa2=KAPPA, kappa3=KAPPA, kappa4=KAPPA)
    values[name] = garbled
    with pytest.raises(ValueError, match=name):
        third_order.Parameters(**values)


@pytest.mark.parametrize("changes, name", [({"Acl": 0.9}, "Acl"), ({"kappa1": 1.01}, "kappa1"),
                                           ({"kappa2": -0.8}, "kappa2"), ({"Acl": math.nan}, "Acl")])
def test_third_order_refuses_impossible_parameters(changes, name):
    values = dict(A=A, m=M, Acl=ACL, Ro=RO, Rb=3.0, kappa1=KAPPA, kappa2=KAPPA, kappa3=KAPPA, kappa4=KAPPA)
    values.update(changes)
    with pytest.raises(ValueError, match=name):
        third_order.Parameters(**values)


@pytest.mark.parametrize("changes, name", [({"Ro": -1.0}, "Ro"), ({"m": math.nan}, "m"), ({"kappa": 1.5}, "kappa"),
                                           ({"A": math.inf}, "A")])
def test_second_order_refuses_garbled_parameters(changes, name):
    values = dict(A=A, m=M, Acl=ACL, kappa=KAPPA, Ro=RO)
    values.update(changes)
    with pytest.raises(ValueError, match=name):
        second_order.Parameters(**values)
    if "Ro" not in changes:
        values.pop("Ro")
        with pytest.raises(ValueError, match=name):
            second_order.critical_ratios(**values)


@pytest.mark.parametrize("ga", [-1e-6, math.nan, math.inf])
def test_fourth_order_refuses_a_garbled_conductance(ga):
    with pytest.raises(ValueError, match="ga"):
        fourth_order.from_third_order(third_order.reference(3.0), Ra=0.05, ga=ga)


def test_fourth_order_refuses_a_divider_larger_than_the_output_load():
    with pytest.raises(ValueError, match="series capacitance"):
        fourth_order.from_third_order(third_order.reference(3.0), Ra=2.0, ga=0.0)


@pytest.mark.parametrize("tau_p", [0.0, -1e-6, math.nan])
def test_transfer_refuses_a_garbled_time_constant(tau_p):
    with pytest.raises(ValueError, match="tau_p"):
        third_order.transfer(third_order.reference(3.0), 1j, tau_p=tau_p)
    with pytest.raises(ValueError, match="tau_p"):
        second_order.transfer(STATIC, 1j, tau_p=tau_p)


# pole order, pair and stability

def test_pole_order_does_not_depend_on_input_order():
    values = [-0.4, -0.7 + 1.5j, -0.7 - 1.5j]
    expected = [-0.7 + 1.5j, -0.7 - 1.5j, -0.4]
    assert list(third_order.sort_poles(values)) == expected
    assert list(third_order.sort_poles(values[::-1])) == expected
    assert list(third_order.sort_poles([-3.0, -1.0, -2.0])) == [-1.0, -2.0, -3.0]
    assert list(third_order.sort_poles([-1.0, -2.0, -3.0])) == [-1.0, -2.0, -3.0]


@pytest.mark.parametrize("values", [[0.1, -1.0, -2.0], [-1.0, -2.0, 0.1], [-1.0, 0.2 + 1j, 0.2 - 1j],
                                    [0.0, -1.0, -1.0]])
def test_any_pole_at_or_right_of_the_axis_is_unstable(values):
    assert not third_order.stable(values)
    assert not third_order.stable(values[::-1])


def test_damping_of_the_pair_by_hand():
    assert third_order.damping([-0.6 + 0.8j, -0.6 - 0.8j, -3.0]) == pytest.approx(0.6)
    assert third_order.damping([-3.0, -0.6 - 0.8j, -0.6 + 0.8j]) == pytest.approx(0.6)
    assert third_order.damping([0.3 + 0.4j, 0.3 - 0.4j, -1.0]) == pytest.approx(-0.6)
    assert third_order.damping([-1.0, -2.0, -3.0]) is None
    with pytest.raises(ValueError, match="complex pair"):
        third_order.complex_pair([-1 + 1j, -1 - 1j, -2 + 1j, -2 - 1j])


# root locus table

def read_table(path):
    lines = pathlib.Path(path).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    header = lines[len(comments)]
    rows = [line.split(",") for line in lines[len(comments) + 1:]]
    return comments, header, rows


def compare_tables(fresh, committed):
    fresh_comments, fresh_header, fresh_rows = read_table(fresh)
    comments, header, rows = read_table(committed)
    assert fresh_comments == comments
    assert fresh_header == header
    assert len(fresh_rows) == len(rows) == 200
    for new, old in zip(fresh_rows, rows):
        assert new[-1] == old[-1]
        assert (new[-2] == "") == (old[-2] == "")
        numbers = [float(value) for value in new[:-1] if value != ""]
        assert numbers == pytest.approx([float(value) for value in old[:-1] if value != ""], rel=1e-7, abs=1e-12)


def test_committed_table_matches_a_fresh_one(tmp_path):
    rows = root_locus.sweep()
    root_locus.write_table(tmp_path / "root_locus.csv", rows)
    compare_tables(tmp_path / "root_locus.csv", ROOT / "doc" / "root_locus.csv")


def test_command_writes_the_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.root_locus", "--directory", str(tmp_path), "--table-only"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "stability edges: Rb = 0.908585" in result.stdout
    assert not (tmp_path / "root_locus.png").exists()
    compare_tables(tmp_path / "root_locus.csv", ROOT / "doc" / "root_locus.csv")


def test_committed_table_says_it_is_generated():
    comments, header, rows = read_table(ROOT / "doc" / "root_locus.csv")
    assert comments[0] == "# generated by build/venv/bin/python -m model.root_locus, do not edit"
    assert header.split(",") == list(root_locus.COLUMNS)
    assert float(rows[0][0]) == pytest.approx(0.1)
    assert float(rows[-1][0]) == pytest.approx(10.0)
    for row in rows:
        largest = max(float(row[index]) for index in (1, 3, 5))
        assert (row[-1] == "yes") == (largest < 0)
