import math
import numbers


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return float(value)


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be above 0, not {value!r}")
    return value


def not_negative(name, value):
    value = number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value!r}")
    return value


def at_least(name, value, low):
    value = number(name, value)
    if value < low:
        raise ValueError(f"{name} must be at least {low}, not {value!r}")
    return value


def within(name, value, low, high):
    value = number(name, value)
    if not low < value <= high:
        raise ValueError(f"{name} must lie above {low} and at most {high}, not {value!r}")
    return value
