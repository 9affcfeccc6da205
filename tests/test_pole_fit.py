import math

import numpy as np
import pytest

from measure import pole_fit
from test_step_benches import keep_rows

# Iph / (Cpd UT) at 1 nA, 100 fF and 27 C, in rad/s
RATE = 1e-9 / (1e-13 * 0.025852)

# 1e-3 to 10 times RATE at 40 points a decade
FREQUENCY = np.logspace(math.log10(1e-3 * RATE / (2 * math.pi)), math.log10(10 * RATE / (2 * math.pi)), 161)
LOWEST = 2 * math.pi * FREQUENCY[0]
CORNER = 0.3 * LOWEST

# poles and zero in units of RATE
PAIR = {"K": -0.57, "zero": -0.18, "poles": [-0.731 + 1.712j, -0.731 - 1.712j, -0.088]}
REAL = {"K": 0.62, "zero": -0.15, "poles": [-0.05, -0.6, -4.0]}
CASES = {"pair": PAIR, "real": REAL}


def response(K, zero, poles, corner=None, noise=1e-3, seed=7, frequency=FREQUENCY):
    """K (1 - s/zero) / prod(1 - s/pole), times s / (s + corner) when given, with complex noise of the
    given relative rms."""
    s = 2j * np.pi * frequency
    value = K * (1 - s / zero)
    for pole in poles:
        value = value / (1 - s / pole)
    if corner:
        value = value * s / (s + corner)
    generator = np.random.default_rng(seed)
    scatter = generator.standard_normal(len(s)) + 1j * generator.standard_normal(len(s))
    return value * (1 + noise * scatter / math.sqrt(2))


def scaled(case):
    return case["K"], case["zero"] * RATE, np.array(case["poles"]) * RATE


def moved(poles, zero):
    """A start of the kind the model gives, some tens of per cent off."""
    return np.array(poles) * np.where(np.imag(poles) != 0, 1.2, 0.8), 1.25 * zero


def pair_of(poles):
    upper = [pole for pole in poles if pole.imag > 0][0]
    return abs(upper), abs(upper) / (-2 * upper.real)


def poles_of(w0, Q, real):
    part = -w0 / (2 * Q)
    return [part + 1j * w0 * math.sqrt(1 - 1 / (4 * Q * Q)), part - 1j * w0 * math.sqrt(1 - 1 / (4 * Q * Q)), -real]


# recovery of synthetic responses

@pytest.mark.parametrize("corner", [CORNER, None], ids=["highpass", "no_highpass"])
@pytest.mark.parametrize("name", ["pair", "real"])
def test_fit_recovers_a_known_response(name, corner):
    K, zero, poles = scaled(CASES[name])
    result = pole_fit.fit(FREQUENCY, response(K, zero, poles, corner), *moved(poles, zero))
    assert result.form == name
    assert result.K == pytest.approx(K, rel=0.01)
    assert result.zero == pytest.approx(zero, rel=0.01)
    assert not result.right_half_plane_zero
    if name == "pair":
        w0, Q = pair_of(poles)
        assert result.w0 == pytest.approx(w0, rel=0.01)
        assert result.Q == pytest.approx(Q, rel=0.01)
        assert result.real_poles == pytest.approx([-poles[2].real], rel=0.01)
    else:
        assert sorted(result.real_poles) == pytest.approx(sorted(-poles.real), rel=0.01)
        assert np.all(result.poles.imag == 0)
    assert result.poles == pytest.approx(pole_fit.sort_poles(poles), rel=0.01)
    assert result.residual < 2e-3
    assert result.points == len(FREQUENCY)
    assert result.wa <= LOWEST
    if corner:
        assert result.wa == pytest.approx(corner, rel=0.05)
    assert pole_fit.compare(result, poles, zero)["pole_error"] < 0.01


# a wiring pole a decade above the band, as on the extracted group
HIGHEST = 2 * math.pi * FREQUENCY[-1]
WIRING = 7.0 * HIGHEST


@pytest.mark.parametrize("far", [WIRING, None], ids=["wiring_pole", "no_wiring_pole"])
@pytest.mark.parametrize("name", ["pair", "real"])
def test_fit_with_a_pole_above_the_band(name, far):
    K, zero, poles = scaled(CASES[name])
    value = response(K, zero, poles, CORNER)
    if far:
        value = value / (1 + 2j * np.pi * FREQUENCY / far)
    result = pole_fit.fit(FREQUENCY, value, *moved(poles, zero), rolloff=True)
    assert result.form == name
    assert result.K == pytest.approx(K, rel=0.01)
    assert result.wb >= HIGHEST
    if far:
        assert result.wb == pytest.approx(far, rel=0.1)
    assert pole_fit.compare(result, poles, zero)["pole_error"] < 0.01


# a step of 5 % in the gain near the bottom of the band, as the element gives at 85 C
DOUBLET = (3.0 * LOWEST, 3.15 * LOWEST)


@pytest.mark.parametrize("step", [DOUBLET, None], ids=["doublet", "no_doublet"])
@pytest.mark.parametrize("name", ["pair", "real"])
def test_fit_with_a_doublet_at_the_bottom_of_the_band(name, step):
    K, zero, poles = scaled(CASES[name])
    value = response(K, zero, poles, CORNER) / (1 + 2j * np.pi * FREQUENCY / WIRING)
    if step:
        s = 2j * np.pi * FREQUENCY
        value = value * (1 + s / step[0]) / (1 + s / step[1])
    result = pole_fit.fit(FREQUENCY, value, *moved(poles, zero), rolloff=True, doublet=True)
    assert result.form == name
    assert result.residual < 2e-3
    assert pole_fit.compare(result, poles, zero)["pole_error"] < 0.01
    if step:
        assert result.doublet[1] / result.doublet[0] == pytest.approx(1.05, abs=0.005)


def test_a_doublet_left_out_of_the_fit_moves_the_poles():
    K, zero, poles = scaled(PAIR)
    s = 2j * np.pi * FREQUENCY
    value = response(K, zero, poles, CORNER) * (1 + s / DOUBLET[0]) / (1 + s / DOUBLET[1])
    try:
        result = pole_fit.fit(FREQUENCY, value, *moved(poles, zero))
    except ValueError as error:
        assert "residual" in str(error)
    else:
        assert result.residual > 2e-3


def test_a_pole_above_the_band_left_out_of_the_fit_leaves_a_residual():
    K, zero, poles = scaled(PAIR)
    value = response(K, zero, poles, CORNER) / (1 + 2j * np.pi * FREQUENCY / WIRING)
    with pytest.raises(ValueError, match="residual"):
        pole_fit.fit(FREQUENCY, value, *moved(poles, zero))


@pytest.mark.parametrize("name", ["pair", "real"])
def test_fit_without_the_highpass_factor(name):
    K, zero, poles = scaled(CASES[name])
    result = pole_fit.fit(FREQUENCY, response(K, zero, poles), *moved(poles, zero), highpass=False)
    assert result.form == name
    assert result.wa is None
    assert result.K == pytest.approx(K, rel=0.01)
    assert pole_fit.compare(result, poles, zero)["pole_error"] < 0.01


def test_fit_started_from_the_other_form():
    K, zero, poles = scaled(PAIR)
    _, _, real_poles = scaled(REAL)
    result = pole_fit.fit(FREQUENCY, response(K, zero, poles, CORNER), real_poles, zero)
    assert result.form == "pair"
    assert pole_fit.compare(result, poles, zero)["pole_error"] < 0.01

    K, zero, poles = scaled(REAL)
    result = pole_fit.fit(FREQUENCY, response(K, zero, poles, CORNER), scaled(PAIR)[2], zero)
    assert result.form == "real"
    assert pole_fit.compare(result, poles, zero)["pole_error"] < 0.01


def test_zero_in_the_right_half_plane_keeps_its_sign():
    K, _, poles = scaled(PAIR)
    zero = 0.5 * RATE
    result = pole_fit.fit(FREQUENCY, response(K, zero, poles, CORNER), poles, -zero)
    assert result.zero == pytest.approx(zero, rel=0.01)
    assert result.right_half_plane_zero
    assert pole_fit.compare(result, poles, zero)["pole_error"] < 0.01


@pytest.mark.parametrize("seed", range(5))
@pytest.mark.parametrize("start", ["model", "pair"])
def test_two_real_poles_5_percent_apart_are_a_pair(seed, start):
    K, zero, poles = 0.62, -0.15 * RATE, np.array([-0.05, -1.0, -1.05]) * RATE
    starting = poles if start == "model" else np.array(poles_of(1.1 * RATE, 0.7, 0.05 * RATE))
    try:
        result = pole_fit.fit(FREQUENCY, response(K, zero, poles, CORNER, seed=seed), starting, zero)
    except ValueError:
        return
    assert result.form == "pair"
    assert result.w0 == pytest.approx(math.sqrt(1.05) * RATE, rel=0.01)
    assert result.real_poles == pytest.approx([0.05 * RATE], rel=0.01)


def test_real_poles_20_percent_apart_stay_real():
    K, zero, poles = 0.62, -0.15 * RATE, np.array([-0.05, -1.0, -1.2]) * RATE
    result = pole_fit.fit(FREQUENCY, response(K, zero, poles, CORNER), *moved(poles, zero))
    assert result.form == "real"
    assert sorted(result.real_poles) == pytest.approx([0.05 * RATE, RATE, 1.2 * RATE], rel=0.01)


def test_real_poles_not_resolved_by_the_noise_are_a_pair():
    # 12 % apart under 1 % noise, where the split does not clear 10 % by three standard errors
    K, zero, poles = 0.62, -0.15 * RATE, np.array([-0.05, -1.0, -1.12]) * RATE
    result = pole_fit.fit(FREQUENCY, response(K, zero, poles, CORNER, noise=0.01), poles, zero)
    assert result.form == "pair"
    assert result.w0 == pytest.approx(math.sqrt(1.12) * RATE, rel=0.01)


# fits that give no result

def test_too_few_points_fail():
    K, zero, poles = scaled(PAIR)
    frequency = np.logspace(math.log10(FREQUENCY[0]), math.log10(FREQUENCY[-1]), 17)
    with pytest.raises(ValueError, match="17 points, fewer than 3 for each of 6 parameters"):
        pole_fit.fit(frequency, response(K, zero, poles, frequency=frequency), poles, zero)


def test_less_than_three_decades_fail():
    K, zero, poles = scaled(PAIR)
    frequency = FREQUENCY[FREQUENCY < FREQUENCY[0] * 10 ** 2.9]
    with pytest.raises(ValueError, match="less than 3"):
        pole_fit.fit(frequency, response(K, zero, poles, frequency=frequency), poles, zero)


def test_pure_noise_fails():
    _, zero, poles = scaled(PAIR)
    generator = np.random.default_rng(3)
    noise = generator.standard_normal(len(FREQUENCY)) + 1j * generator.standard_normal(len(FREQUENCY))
    with pytest.raises(ValueError, match="rms relative residual of .* above 0.02"):
        pole_fit.fit(FREQUENCY, noise, poles, zero)


def test_fit_out_of_evaluations_fails():
    K, zero, poles = scaled(PAIR)
    with pytest.raises(ValueError, match="did not converge"):
        pole_fit.fit(FREQUENCY, response(K, zero, poles, CORNER), poles, zero, max_nfev=1)


def test_residual_above_the_limit_fails():
    K, zero, poles = scaled(PAIR)
    with pytest.raises(ValueError, match="above 0.0005"):
        pole_fit.fit(FREQUENCY, response(K, zero, poles, CORNER), poles, zero, limit=5e-4)


@pytest.mark.parametrize("change", [
    lambda frequency, value, poles, zero: (frequency[:-1], value, poles, zero),
    lambda frequency, value, poles, zero: (frequency, np.where(np.arange(len(value)) == 9, np.nan, value), poles, zero),
    lambda frequency, value, poles, zero: (frequency, np.where(np.arange(len(value)) == 9, 0, value), poles, zero),
    lambda frequency, value, poles, zero: (frequency[::-1], value[::-1], poles, zero),
    lambda frequency, value, poles, zero: (frequency, value, -poles, zero),
    lambda frequency, value, poles, zero: (frequency, value, poles[:2], zero),
    lambda frequency, value, poles, zero: (frequency, value, np.array([-1 + 1j, -1 + 1j, -2]) * RATE, zero),
    lambda frequency, value, poles, zero: (frequency, value, poles, 0.0),
], ids=["lengths", "nan", "zero_response", "falling", "right_half_plane", "two_poles", "no_conjugate", "zero_at_0"])
def test_wrong_inputs_fail(change):
    K, zero, poles = scaled(PAIR)
    frequency, value, poles, zero = change(FREQUENCY, response(K, zero, poles), poles, zero)
    with pytest.raises(ValueError):
        pole_fit.fit(frequency, value, poles, zero)


# sweep file

HEADERS = {
    "repeated_name": ["frequency", "v(vo0)", "v(vo0)"],
    "single_name": ["frequency", "v(vo0)"],
    "parts": ["frequency", "real(v(vo0))", "imag(v(vo0))"],
}


def sweep_text(frequency, value, header=HEADERS["repeated_name"]):
    """wrdata layout of ngspice with wr_singlescale and wr_vecnames at the default eight digits."""
    head = "".join(f" {name:<15}" for name in header) + "\n"
    rows = "".join(f"{f: .8e} {v.real: .8e} {v.imag: .8e} \n" for f, v in zip(frequency, value))
    return head + rows


@pytest.fixture
def sweep_file(tmp_path):
    K, zero, poles = scaled(PAIR)
    path = tmp_path / "poles_vo0.txt"
    path.write_text(sweep_text(FREQUENCY, response(K, zero, poles, CORNER)))
    return path


@pytest.mark.parametrize("header", HEADERS)
def test_read_sweep_returns_the_complex_response(tmp_path, header):
    K, zero, poles = scaled(PAIR)
    value = response(K, zero, poles, CORNER)
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(FREQUENCY, value, HEADERS[header]))
    frequency, read = pole_fit.read_sweep(path)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-8)
    assert read == pytest.approx(value, rel=1e-7)


def test_fit_of_a_sweep_file(sweep_file):
    K, zero, poles = scaled(PAIR)
    result = pole_fit.fit(*pole_fit.read_sweep(sweep_file), *moved(poles, zero))
    assert result.form == "pair"
    assert pole_fit.compare(result, poles, zero)["pole_error"] < 0.01


def replace_row(text, row, fields):
    lines = text.splitlines()
    lines[row] = fields
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change", [
    lambda text: replace_row(text, 50, " 1.0e+03 2.0e-01x 1.0e-02"),
    lambda text: replace_row(text, 50, " 1.0e+03 nan 1.0e-02"),
    lambda text: replace_row(text, 50, " 1.0e+03 2.0e-01 inf"),
    lambda text: replace_row(text, 50, " 1.0e+03 2.0e-01"),
    lambda text: replace_row(text, 50, " 1.0e+03 2.0e-01 1.0e-02 3.0e-03"),
    lambda text: text.replace("frequency", "time", 1),
    lambda text: text.replace("v(vo0)", "v(vo1)", 1),
    lambda text: replace_row(text, 0, " frequency real(v(vo0)) imag(v(vo1))"),
    lambda text: replace_row(text, 0, " frequency v(vo0) v(vo0) v(vo0)"),
    lambda text: keep_rows(text, lambda rows: rows[::-1]),
    lambda text: keep_rows(text, lambda rows: rows[:50] + rows[49:]),
    lambda text: keep_rows(text, lambda rows: rows[::10]),
    lambda text: keep_rows(text, lambda rows: rows[:116]),
    lambda text: keep_rows(text, lambda rows: []),
    lambda text: "",
], ids=["letter_in_a_number", "nan", "inf", "two_columns", "four_columns", "time_scale", "two_vectors",
        "parts_of_two_vectors", "four_names", "falling", "frequency_repeated", "seventeen_points", "2.9_decades",
        "header_alone", "empty"])
def test_garbled_sweep_fails(sweep_file, change):
    sweep_file.write_text(change(sweep_file.read_text()))
    with pytest.raises(ValueError):
        pole_fit.read_sweep(sweep_file)


def test_garbled_sweep_names_the_line(sweep_file):
    sweep_file.write_text(replace_row(sweep_file.read_text(), 50, " 1.0e+03 2.0e-01x 1.0e-02"))
    with pytest.raises(ValueError, match="2.0e-01x, not a number"):
        pole_fit.read_sweep(sweep_file)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        pole_fit.read_sweep(tmp_path / "poles_vo0.txt")


# comparison with the model

W0, Q, POLE, ZERO = 1e5, 1.2, 3e4, -5e4
MODEL = poles_of(W0, Q, POLE)


def pair_result(w0=W0, quality=Q, pole=POLE, zero=ZERO):
    return pole_fit.Result(form="pair", K=1.0, zero=zero, real_poles=(pole,), w0=w0, Q=quality)


@pytest.mark.parametrize("w0_factor,q_factor,largest", [
    (1.05, 1.201, "quality_factor"),
    (1.201, 1.05, "natural_frequency"),
    (1.05, 1.199, "quality_factor"),
    (1.199, 1.05, "natural_frequency"),
    (0.95, 0.799, "quality_factor"),
    (0.799, 0.95, "natural_frequency"),
])
def test_compare_takes_the_largest_difference(w0_factor, q_factor, largest):
    differences = pole_fit.compare(pair_result(W0 * w0_factor, Q * q_factor), MODEL, ZERO)
    assert differences["natural_frequency"] == pytest.approx(abs(w0_factor - 1), rel=1e-9)
    assert differences["quality_factor"] == pytest.approx(abs(q_factor - 1), rel=1e-9)
    assert differences["real_pole"] == pytest.approx(0, abs=1e-12)
    assert differences["zero"] == 0
    assert differences["pole_error"] == differences[largest]
    past = max(abs(w0_factor - 1), abs(q_factor - 1)) > 0.2
    assert (differences["pole_error"] > 0.2) == past


def test_compare_real_pole_and_zero():
    differences = pole_fit.compare(pair_result(pole=1.1 * POLE, zero=0.97 * ZERO), MODEL, ZERO)
    assert differences["real_pole"] == pytest.approx(0.1, rel=1e-9)
    assert differences["zero"] == pytest.approx(0.03, rel=1e-9)
    assert differences["pole_error"] == differences["real_pole"]


def test_compare_zero_of_the_other_sign():
    differences = pole_fit.compare(pair_result(zero=-ZERO), MODEL, ZERO)
    assert differences["zero"] == pytest.approx(2)
    assert differences["pole_error"] == differences["zero"]


def test_compare_three_real_poles_in_order():
    result = pole_fit.Result(form="real", K=1.0, zero=ZERO, real_poles=(4e5, 1e3, 2.2e4))
    differences = pole_fit.compare(result, [-2e4, -5e5, -1e3], ZERO)
    assert differences["real_pole_1"] == pytest.approx(0, abs=1e-12)
    assert differences["real_pole_2"] == pytest.approx(0.1, rel=1e-9)
    assert differences["real_pole_3"] == pytest.approx(0.2, rel=1e-9)
    assert differences["pole_error"] == differences["real_pole_3"]


def test_compare_real_fit_against_a_pair_model():
    # the pole near POLE stands alone, the other two form the pair
    first, second = 0.6 * W0, 1.5 * W0
    result = pole_fit.Result(form="real", K=1.0, zero=ZERO, real_poles=(second, 1.02 * POLE, first))
    differences = pole_fit.compare(result, MODEL, ZERO)
    w0, quality = math.sqrt(first * second), math.sqrt(first * second) / (first + second)
    assert differences["natural_frequency"] == pytest.approx(abs(w0 - W0) / W0, rel=1e-9)
    assert differences["quality_factor"] == pytest.approx(abs(quality - Q) / Q, rel=1e-9)
    assert differences["real_pole"] == pytest.approx(0.02, rel=1e-9)


def test_compare_pair_fit_against_a_real_model():
    first, second = 0.6 * W0, 1.5 * W0
    model = [-second, -0.98 * POLE, -first]
    differences = pole_fit.compare(pair_result(), model, ZERO)
    w0, quality = math.sqrt(first * second), math.sqrt(first * second) / (first + second)
    assert differences["natural_frequency"] == pytest.approx(abs(W0 - w0) / w0, rel=1e-9)
    assert differences["quality_factor"] == pytest.approx(abs(Q - quality) / quality, rel=1e-9)
    assert differences["real_pole"] == pytest.approx(0.02 / 0.98, rel=1e-9)


@pytest.mark.parametrize("poles,zero", [
    ([-1e5, -2e5, 3e4], ZERO),
    ([-1e5 + 1e5j, -1e5 + 1e5j, -3e4], ZERO),
    ([-1e5, -2e5], ZERO),
    (MODEL, 0.0),
    (MODEL, math.nan),
], ids=["right_half_plane", "no_conjugate", "two_poles", "zero_at_0", "nan_zero"])
def test_compare_with_a_wrong_model_fails(poles, zero):
    with pytest.raises(ValueError):
        pole_fit.compare(pair_result(), poles, zero)


def test_result_poles_are_sorted_conjugates():
    poles = pair_result().poles
    assert poles == pytest.approx(pole_fit.sort_poles(MODEL), rel=1e-12)
    assert poles[0] == pytest.approx(np.conj(poles[1]), rel=1e-12)
