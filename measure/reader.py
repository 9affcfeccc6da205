import math
import re
from decimal import Decimal

import numpy as np

SCALES = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "mil": Decimal("25.4e-6"), "m": Decimal("1e-3"), "u": Decimal("1e-6"), "n": Decimal("1e-9"),
    "p": Decimal("1e-12"), "f": Decimal("1e-15"),
}
MANTISSA = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
SCALE = r"meg|mil|[tgkmunpf]"
VALUE = re.compile(rf"([+-]?{MANTISSA})({SCALE})?(ohms?)?", re.IGNORECASE)

# a value inside a parameter expression, where a sign is an operator
VALUE_IN_EXPRESSION = re.compile(rf"(?<![\w.]){MANTISSA}(?:{SCALE})?(?!\w)", re.IGNORECASE)

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def parse_value(text):
    """Exact value of a SPICE number such as 1m or 1e-2; anything else raises ValueError."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    value = Decimal(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is {text}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {text}")
    return value


def read_table(path, columns):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        raise ValueError(f"{path} does not start with the columns {' '.join(columns)}")
    rows = lines[1:]
    for fields in rows:
        if len(fields) != len(columns):
            raise ValueError(f"{path} holds a line of {len(fields)} fields: {' '.join(fields)}")
    if not rows:
        raise ValueError(f"{path} holds no row")
    return rows


def read_waveform(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, time first."""
    rows = read_table(path, columns)
    data = np.array([[number(text, f"a value in {path.name}") for text in fields] for fields in rows])
    if len(data) < 3:
        raise ValueError(f"{path} holds {len(data)} rows, fewer than 3")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"the time in {path} does not rise from row to row")
    return {name: data[:, index] for index, name in enumerate(columns)}


def figures(text, source):
    found = FIGURE.findall(text)
    names = [name for name, _ in found]
    if not found:
        raise ValueError(f"{source} printed no figure")
    if len(set(names)) != len(names):
        raise ValueError(f"{source} printed a figure twice: {' '.join(names)}")
    for name, value in found:
        try:
            printed = float(value)
        except ValueError:
            raise ValueError(f"{source} printed {name} = {value}, not a number") from None
        if not math.isfinite(printed):
            raise ValueError(f"{source} printed {name} = {value}")
    return found
