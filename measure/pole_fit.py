import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from measure import reader
from model.third_order import sort_poles

RESIDUAL_LIMIT = 0.02
POINTS_PER_PARAMETER = 3
DECADES = 3

# two real poles closer than this ratio are reported as a pair
CLOSE = 1.1

# Two real poles further apart than CLOSE are still reported as a pair unless their split clears
# CLOSE by this many standard errors, because a near-double pole splits by chance under noise.
RESOLUTION = 3.0

# search range of the poles beyond the band, of Q, and of the high-pass corner below the band
REACH = 1e3
Q_RANGE = (1e-3, 1e3)
HIGHPASS_FLOOR = 1e-4

# The extracted group holds poles of its wiring about a decade above the band, which leave a
# residual of several percent in its top decade, so one real pole above the band is fitted
# as well and reported apart from the form.
ROLLOFF_START = 10.0

# At 85 C the element's first device conducts the well's leakage, which ties its middle node to
# vo below a few hundred hertz and moves the divider by a few percent there. A real zero and pole
# near the bottom of the band, reported apart from the form, stand for that step in the gain.
DOUBLET_RANGE = (1e-2, 30.0)
DOUBLET_START = (2.0, 4.0)

# a pole counts as complex above this share of imaginary part
COMPLEX = 1e-9

REAL_PART = re.compile(r"(?:re|real)\((.+)\)", re.IGNORECASE)
IMAGINARY_PART = re.compile(r"(?:im|imag)\((.+)\)", re.IGNORECASE)


@dataclass(frozen=True)
class Result:
    """Poles and zero in rad/s. The pair is given by w0 and Q, and real_poles are the frequencies
    of the poles outside it. zero is the root of the numerator, negative in the left half-plane."""
    form: str
    K: float
    zero: float
    real_poles: tuple
    w0: float = None
    Q: float = None
    wa: float = None
    wb: float = None
    doublet: tuple = None
    residual: float = 0.0
    points: int = 0

    @property
    def poles(self):
        values = [-frequency for frequency in self.real_poles]
        if self.form == "pair":
            values += list(np.roots([1.0, self.w0 / self.Q, self.w0 ** 2]))
        return sort_poles(values)

    @property
    def right_half_plane_zero(self):
        return self.zero > 0


# poles as the model gives them

def split_poles(poles, what):
    """The pair of three poles as (w0, Q), or None, and the frequencies of the real poles, rising."""
    values = np.asarray(poles, dtype=complex).ravel()
    if len(values) != 3 or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} must be three finite poles, not {poles}")
    if np.any(values.real >= 0):
        raise ValueError(f"{what} must lie in the left half-plane: {poles}")
    upper = [value for value in values if value.imag > COMPLEX * abs(value)]
    lower = [value for value in values if value.imag < -COMPLEX * abs(value)]
    real = sorted(-value.real for value in values if abs(value.imag) <= COMPLEX * abs(value))
    if not upper and not lower:
        return None, real
    if len(upper) != 1 or len(lower) != 1 or abs(upper[0] - lower[0].conjugate()) > 1e-6 * abs(upper[0]):
        raise ValueError(f"{what} must hold complex poles as one conjugate pair: {poles}")
    pole = upper[0]
    return (abs(pole), abs(pole) / (-2 * pole.real)), real


def quadratic(first, second):
    """Natural frequency and Q of two real poles, given by their frequencies."""
    product = math.sqrt(first * second)
    return product, product / (first + second)


def nearest(frequencies):
    """Index of the lower of the two neighbouring frequencies with the smallest ratio."""
    return min(range(len(frequencies) - 1), key=lambda index: frequencies[index + 1] / frequencies[index])


# input checks

def check_band(frequency_hz, parameters, source):
    if np.any(frequency_hz <= 0):
        raise ValueError(f"{source} holds a frequency of {frequency_hz.min():.6g} Hz, not above 0")
    if np.any(np.diff(frequency_hz) <= 0):
        raise ValueError(f"the frequency in {source} does not rise from point to point")
    if len(frequency_hz) < POINTS_PER_PARAMETER * parameters:
        raise ValueError(f"{source} holds {len(frequency_hz)} points, fewer than {POINTS_PER_PARAMETER} for each of "
                         f"{parameters} parameters")
    decades = math.log10(frequency_hz[-1] / frequency_hz[0])
    if decades < DECADES:
        raise ValueError(f"{source} spans {decades:.3g} decades, less than {DECADES}")


def parameter_count(highpass, rolloff=False, doublet=False):
    return 5 + int(highpass) + int(rolloff) + 2 * int(doublet)


# sweep file

def read_sweep(path):
    """Frequency in Hz and the complex response from a wrdata file of one complex vector, written
    with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header, rows = lines[0], lines[1:]

    # ngspice 45 repeats the name of a complex vector over its two columns, and older releases
    # write it once; real and imaginary parts written as vectors of their own are also accepted
    named = len(header) == 2
    if len(header) == 3:
        real, imaginary = REAL_PART.fullmatch(header[1]), IMAGINARY_PART.fullmatch(header[2])
        named = header[1] == header[2] or bool(real and imaginary and real.group(1) == imaginary.group(1))
    if header[0] != "frequency" or not named:
        raise ValueError(f"{path} does not start with the columns frequency and one complex vector: "
                         f"{' '.join(header)}")

    for fields in rows:
        if len(fields) != 3:
            raise ValueError(f"{path} holds a line of {len(fields)} fields, not 3: {' '.join(fields)}")
    data = np.array([[reader.number(text, f"a value in {path.name}") for text in fields] for fields in rows])
    if not len(data):
        raise ValueError(f"{path} holds no point")
    check_band(data[:, 0], parameter_count(True, True), path)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# model of the response

class Sweep:
    """Parameters are K over its start, the zero's start over wz, the log of wa over the lowest
    frequency when the high-pass factor is on, the log of wb over the highest when the pole above
    the band is on, then the logs of w0 and Q and wr (pair) or of the three real poles, each
    frequency over the band's centre. With the doublet, the logs of its zero and pole over the
    lowest frequency follow wb."""

    def __init__(self, frequency_hz, response, highpass, zero, rolloff=False, doublet=False):
        self.s = 2j * np.pi * frequency_hz
        self.response = response
        self.weight = 1 / np.abs(response)
        self.low = 2 * np.pi * frequency_hz[0]
        self.high = 2 * np.pi * frequency_hz[-1]
        self.centre = math.sqrt(self.low * self.high)
        self.highpass = highpass
        self.rolloff = rolloff
        self.doublet = doublet
        self.head = 2 + int(highpass) + int(rolloff) + 2 * int(doublet)
        self.zero_scale = abs(zero)
        self.gain_scale = None

    def unpack(self, x, form):
        K = x[0] * self.gain_scale
        zero = -self.zero_scale / x[1] if x[1] else -math.inf
        wa = self.low * math.exp(x[2]) if self.highpass else None
        wb = self.high * math.exp(x[2 + int(self.highpass)]) if self.rolloff else None
        pair_zero = (self.low * math.exp(x[self.head - 2]), self.low * math.exp(x[self.head - 1])) \
            if self.doublet else None
        poles = x[self.head:]
        if form == "pair":
            pair = (self.centre * math.exp(poles[0]), math.exp(poles[1]))
            real = [self.centre * math.exp(poles[2])]
        else:
            pair = None
            real = [self.centre * math.exp(value) for value in poles]
        return K, zero, pair, real, wa, wb, pair_zero

    def shape(self, zero, pair, real, wa, wb=None, doublet=None):
        s = self.s
        value = (1 - s / zero) / np.prod([1 + s / frequency for frequency in real], axis=0)
        if pair:
            w0, Q = pair
            value = value / (1 + s / (w0 * Q) + (s / w0) ** 2)
        if wa:
            value = value * s / (s + wa)
        if wb:
            value = value / (1 + s / wb)
        if doublet:
            value = value * (1 + s / doublet[0]) / (1 + s / doublet[1])
        return value

    def residual(self, x, form):
        K, zero, pair, real, wa, wb, doublet = self.unpack(x, form)
        error = (K * self.shape(zero, pair, real, wa, wb, doublet) - self.response) * self.weight
        return np.concatenate([error.real, error.imag])

    def rms(self, x, form):
        return math.sqrt(np.sum(self.residual(x, form) ** 2) / len(self.s))

    def bounds(self, form):
        pole = (math.log(self.low / REACH / self.centre), math.log(self.high * REACH / self.centre))
        lower = [-np.inf, -np.inf] + ([math.log(HIGHPASS_FLOOR)] if self.highpass else []) \
            + ([0.0] if self.rolloff else []) + [math.log(DOUBLET_RANGE[0])] * 2 * int(self.doublet)
        upper = [np.inf, np.inf] + ([0.0] if self.highpass else []) + ([math.log(REACH)] if self.rolloff else []) \
            + [math.log(DOUBLET_RANGE[1])] * 2 * int(self.doublet)
        ranges = [pole, tuple(map(math.log, Q_RANGE)), pole] if form == "pair" else [pole] * 3
        return lower + [low for low, _ in ranges], upper + [high for _, high in ranges]

    def start(self, form, pair, real, zero):
        if form == "pair":
            poles = [math.log(pair[0] / self.centre), math.log(pair[1]), math.log(real[0] / self.centre)]
        else:
            poles = [math.log(frequency / self.centre) for frequency in real]
        head = [1.0, -self.zero_scale / zero] + ([math.log(0.1)] if self.highpass else []) \
            + ([math.log(ROLLOFF_START)] if self.rolloff else []) \
            + ([math.log(value) for value in DOUBLET_START] if self.doublet else [])

        # K from a linear fit of the starting shape
        shape = self.shape(zero, pair, real, 0.1 * self.low if self.highpass else None,
                           ROLLOFF_START * self.high if self.rolloff else None,
                           tuple(value * self.low for value in DOUBLET_START) if self.doublet else None) * self.weight
        target = self.response * self.weight
        gain = float(np.sum((np.conj(shape) * target).real) / np.sum(np.abs(shape) ** 2))
        if not gain:
            raise ValueError("the starting model has no share in the response")

        # the first start sets the scale of K for both forms
        if self.gain_scale is None:
            self.gain_scale = abs(gain)
        head[0] = gain / self.gain_scale

        lower, upper = self.bounds(form)
        x = np.array(head + poles)
        margin = 1e-6
        return np.clip(x, np.array(lower) + margin, np.array(upper) - margin)


def starts(poles, zero):
    """Starting (pair, real) of both forms from the model's poles."""
    pair, real = split_poles(poles, "the starting poles")
    if pair:
        w0, _ = pair
        return {"pair": (pair, real), "real": (None, sorted([w0 / 2, w0 * 2] + real))}
    index = nearest(real)
    close = quadratic(real[index], real[index + 1])
    rest = real[:index] + real[index + 2:]
    return {"pair": (close, rest), "real": (None, real)}


def jacobian(function, x, step=1e-6):
    columns = []
    for index in range(len(x)):
        shift = np.zeros(len(x))
        shift[index] = step
        columns.append((function(x + shift) - function(x - shift)) / (2 * step))
    return np.array(columns).T


def resolved(sweep, x, first, second):
    """Whether the split of two real poles of a real-form vector clears CLOSE by RESOLUTION standard errors."""
    offset = sweep.head
    matrix = jacobian(lambda values: sweep.residual(values, "real"), x)
    variance = np.sum(sweep.residual(x, "real") ** 2) / (len(matrix) - len(x))
    selector = np.zeros(len(x))
    selector[offset + first], selector[offset + second] = -1.0, 1.0
    try:
        spread = variance * selector @ np.linalg.solve(matrix.T @ matrix, selector)
    except np.linalg.LinAlgError:
        return False
    if not (np.isfinite(spread) and spread > 0):
        return False
    split = x[offset + second] - x[offset + first]
    return split - RESOLUTION * math.sqrt(spread) > math.log(CLOSE)


def describe(sweep, x, form, points):
    K, zero, pair, real, wa, wb, doublet = sweep.unpack(x, form)
    common = {"K": float(K), "zero": float(zero), "wa": wa, "wb": wb, "doublet": doublet,
              "residual": sweep.rms(x, form), "points": points}
    if pair and pair[1] > 0.5:
        return Result(form="pair", real_poles=(real[0],), w0=pair[0], Q=pair[1], **common)

    # a pair of Q 0.5 or less is two real poles
    if pair:
        w0, Q = pair
        root = w0 / (2 * Q) * math.sqrt(max(0.0, 1 - 4 * Q * Q))
        real = real + [w0 / (2 * Q) - root, w0 / (2 * Q) + root]
    real = sorted(real)
    index = nearest(real)
    head = x[:sweep.head]
    vector = np.concatenate([head, [math.log(frequency / sweep.centre) for frequency in real]])
    if real[index + 1] / real[index] <= CLOSE or not resolved(sweep, vector, index, index + 1):
        w0, Q = quadratic(real[index], real[index + 1])
        rest = real[:index] + real[index + 2:]
        return Result(form="pair", real_poles=tuple(rest), w0=w0, Q=Q, **common)
    return Result(form="real", real_poles=tuple(real), **common)


def fit(frequency_hz, response, start_poles, start_zero, highpass=True, max_nfev=None, limit=RESIDUAL_LIMIT,
        rolloff=False, doublet=False):
    """Fit K (1 + s/wz) / D(s), times s / (s + wa) when highpass is set, 1 / (1 + s/wb) when
    rolloff is set and (1 + s/wdz) / (1 + s/wdp) near the band's bottom when doublet is set, to
    the response in V per e-fold, with D(s) a complex pair and a real pole or three real poles. Starts from the model's poles and zero in rad/s. Returns the form of the
    smaller rms relative residual."""
    frequency_hz = np.asarray(frequency_hz, dtype=float).ravel()
    response = np.asarray(response, dtype=complex).ravel()
    if len(frequency_hz) != len(response):
        raise ValueError(f"{len(frequency_hz)} frequencies for {len(response)} values of the response")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(response))):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(response == 0):
        raise ValueError("the response is 0 at some frequency, so no relative residual can be taken")
    check_band(frequency_hz, parameter_count(highpass, rolloff, doublet), "the sweep")
    if not (math.isfinite(start_zero) and start_zero):
        raise ValueError(f"the starting zero must be finite and not 0, not {start_zero}")

    sweep = Sweep(frequency_hz, response, highpass, start_zero, rolloff, doublet)
    poles = slice(sweep.head, None)
    found = {}
    failures = []
    for form, (pair, real) in starts(start_poles, start_zero).items():
        x = sweep.start(form, pair, real, start_zero)
        solution = optimize.least_squares(sweep.residual, x, args=(form,), bounds=sweep.bounds(form), method="trf",
                                          x_scale="jac", ftol=1e-10, xtol=1e-10, gtol=1e-10, max_nfev=max_nfev)
        if solution.status <= 0:
            failures.append(f"the {form} form did not converge ({solution.message})")
        elif np.any(solution.active_mask[poles]):
            failures.append(f"the {form} form ran a pole or Q to the end of its range")
        else:
            found[form] = solution.x
    if not found:
        raise ValueError(f"no fit, {'; '.join(failures)}")

    form = min(found, key=lambda name: sweep.rms(found[name], name))
    result = describe(sweep, found[form], form, len(frequency_hz))
    if not result.residual <= limit:
        raise ValueError(f"the best fit leaves an rms relative residual of {result.residual:.3g}, above {limit:g}")
    return result


# fit against the model

def difference(value, reference):
    return float(abs(value - reference) / abs(reference))


def compare(result, model_poles, model_zero):
    """Relative differences of the fit from the model, named after what is compared, and the largest
    as pole_error. The zero is compared with its sign."""
    model_pair, model_real = split_poles(model_poles, "the model's poles")
    if not (math.isfinite(model_zero) and model_zero):
        raise ValueError(f"the model's zero must be finite and not 0, not {model_zero}")
    fit_pair = (result.w0, result.Q) if result.form == "pair" else None
    fit_real = sorted(result.real_poles)

    # the pole standing alone on one side meets the nearest on the other, and the other two form a pair
    if fit_pair and not model_pair:
        index = min(range(3), key=lambda i: abs(math.log(model_real[i] / fit_real[0])))
        model_alone = model_real.pop(index)
        model_pair, model_real = quadratic(*model_real), [model_alone]
    elif model_pair and not fit_pair:
        index = min(range(3), key=lambda i: abs(math.log(fit_real[i] / model_real[0])))
        fit_alone = fit_real.pop(index)
        fit_pair, fit_real = quadratic(*fit_real), [fit_alone]

    differences = {}
    if fit_pair:
        differences["natural_frequency"] = difference(fit_pair[0], model_pair[0])
        differences["quality_factor"] = difference(fit_pair[1], model_pair[1])
        differences["real_pole"] = difference(fit_real[0], model_real[0])
    else:
        for number, (value, reference) in enumerate(zip(fit_real, model_real), 1):
            differences[f"real_pole_{number}"] = difference(value, reference)
    differences["zero"] = difference(result.zero, model_zero)
    differences["pole_error"] = max(differences.values())
    return differences
