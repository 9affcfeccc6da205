import ast
import pathlib
import re
import sys

from measure import reader
from measure.conditioned import KIT, ROOT, is_card, logical_lines, setting

CELL = "photoreceptor_group"
CMIM = "cap_cmim"
CORE = "cmim_core"
SIZES = ROOT / "design" / "sizes.tcl"
VARIABLE = re.compile(r"(?m)^\s*variable\s+(\w+)\s+(\S+)\s*$")
PIXEL_NET = re.compile(r"xpixel(\d+)_")
ASSIGNMENT = re.compile(r"(\w+)\s*=(?!=)")

CORE_KEYS = {"cj", "cjsw", "narrow", "short", "tc1", "tc2", "tnom"}

# core keys to ignore
CORE_IGNORED = {"defw", "defl", "bv_max"}

# the kit's cap_cmim hands its l and w to the core card in microns (l/sf with sf = 1e-6)
MICRON = 1e6


def drawn_sizes(path=SIZES):
    values = dict(VARIABLE.findall(pathlib.Path(path).read_text()))
    sizes = {}
    for name in ("divider_small", "divider_large", "group_pixels"):
        if name not in values:
            raise ValueError(f"{path} sets no {name}")
        if not values[name].isdigit() or int(values[name]) < 1:
            raise ValueError(f"{path} sets {name} to {values[name]}, not a positive count")
        sizes[name] = int(values[name])
    return sizes


def drawn_ratio(sizes):
    return (sizes["divider_small"] + sizes["divider_large"]) / sizes["divider_small"]


# kit expressions

def evaluate(text, parameters):
    """Value of a parameter expression of the kit (numbers, names, + - * / and parentheses)."""
    text = text.strip().strip("'\"{}").strip()

    def number(match):
        return repr(float(reader.parse_value(match.group(0))))

    source = reader.VALUE_IN_EXPRESSION.sub(number, text)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot read the expression {text}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name) and node.id.lower() in parameters:
            return parameters[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise ValueError(f"division by zero in {text}")
            return left / right
        raise ValueError(f"cannot read the expression {text}")

    return value(tree)


def assignments(text):
    matches = list(ASSIGNMENT.finditer(text))
    if not matches or text[:matches[0].start()].strip():
        raise ValueError(f"cannot read the assignments {text}")
    pairs = []
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise ValueError(f"{match.group(1)} has no value in {text}")
        pairs.append((match.group(1).lower(), value))
    return pairs


# kit capacitor

def cap_section(header_text):
    found = []
    for line in header_text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and fields[2].lower().startswith("cap_"):
            found.append((pathlib.Path(fields[1].strip("'\"")).name, fields[2]))
    if len(found) != 1:
        raise ValueError(f"the header names {len(found)} capacitor sections, not one")
    return found[0]


def section_lines(path, section):
    inside = False
    lines = []
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if not is_card(fields):
            continue
        key = fields[0].lower()
        if len(fields) == 2 and key == ".lib" and fields[1].lower() == section.lower():
            inside = True
        elif inside and key == ".endl":
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"{path} holds no section {section}")


def core_card(path, within=()):
    """Settings of the cmim_core card in path or a file that it includes, or None."""
    path = path.resolve()
    if path in within:
        raise ValueError(f"{path} includes itself")
    depth = 0
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if not is_card(fields):
            continue
        key = fields[0].lower()
        if key == ".subckt":
            depth += 1
        elif key == ".ends":
            depth -= 1
        elif depth == 0 and key == ".model" and len(fields) > 2 and fields[1].lower() == CORE:
            match = re.fullmatch(r"c\s*(?:\((.*)\)|\s(.*))", line.split(None, 2)[2].strip(), re.IGNORECASE)
            if not match:
                raise ValueError(f"{CORE} is not a capacitor model: {line}")
            return (match.group(1) or match.group(2)).strip()
        elif depth == 0 and key in (".include", ".inc") and len(fields) == 2:
            card = core_card(path.parent / fields[1].strip("'\""), within + (path,))
            if card is not None:
                return card
    return None


def mim_model(models, library, section, temperature):
    """Area and edge capacitance per um2 and um and the temperature factor of the corner's MIM."""
    path = models / library
    parameters = {}
    card = None
    for line in section_lines(path, section):
        fields = line.split()
        key = fields[0].lower()
        if key == ".param":
            for name, value in assignments(line.split(None, 1)[1] if len(fields) > 1 else ""):
                parameters[name] = evaluate(value, parameters)
        elif key in (".include", ".inc") and len(fields) == 2 and card is None:
            card = core_card(path.parent / fields[1].strip("'\""))
    if card is None:
        raise ValueError(f"section {section} of {path} holds no {CORE} card")

    # core card values
    values = {"narrow": 0.0, "short": 0.0, "tc1": 0.0, "tc2": 0.0, "tnom": 27.0}
    for name, value in assignments(card):
        if name in CORE_IGNORED:
            continue
        if name not in CORE_KEYS:
            raise ValueError(f"the {CORE} card sets {name}, which this bench does not model")
        values[name] = evaluate(value, parameters)
    for name in ("cj", "cjsw"):
        if name not in values:
            raise ValueError(f"the {CORE} card sets no {name}")
    difference = temperature - values["tnom"]
    values["factor"] = 1 + values["tc1"] * difference + values["tc2"] * difference ** 2
    return values


def unit_capacitance(model, length, width, multiplier=1.0):
    length -= model["short"]
    width -= model["narrow"]
    if length <= 0 or width <= 0:
        raise ValueError(f"a {CMIM} of {length} by {width} um")
    area = model["cj"] * length * width
    edge = model["cjsw"] * 2 * (length + width)
    return (area + edge) * model["factor"] * multiplier


# netlist capacitors

def read_subcircuits(text):
    cells = {}
    cell = None
    for line in logical_lines(text):
        line = re.split(r"\s[$;]", line)[0]
        fields = line.split()
        if not is_card(fields):
            continue
        key = fields[0].lower()
        if key == ".subckt":
            positional = [field.lower() for field in fields[1:] if "=" not in field]
            if cell is not None or not positional:
                raise ValueError(f"cannot read the subcircuit line: {line}")
            name = positional[0]
            cell = {"pins": positional[1:], "cards": []}
        elif key == ".ends":
            if cell is None:
                raise ValueError(f".ends without .subckt: {line}")
            cells[name] = cell
            cell = None
        elif cell is not None:
            cell["cards"].append(fields)
    if cell is not None:
        raise ValueError(f"the subcircuit {name} has no .ends")
    return cells


def capacitors(cells, model, name=CELL, nets=None, prefix="", depth=0):
    """Every capacitor below name as (net, net, farad, is_mim), with nets named as Magic flattens them."""
    if depth > 32:
        raise ValueError(f"{name} instantiates itself")
    cell = cells[name]
    nets = nets if nets is not None else {pin: pin for pin in cell["pins"]}

    def net(text):
        text = text.lower()
        return nets.get(text, text if text == "0" else prefix + text)

    for fields in cell["cards"]:
        key = fields[0].lower()
        line = " ".join(fields)
        positional = [field for field in fields[1:] if "=" not in field]
        options = [field for field in fields[1:] if "=" in field]

        if key.startswith("x") and positional and positional[-1].lower() in cells:
            inner = positional[-1].lower()
            if options or len(positional) - 1 != len(cells[inner]["pins"]):
                raise ValueError(f"cannot read the instance card: {line}")
            mapping = dict(zip(cells[inner]["pins"], (net(text) for text in positional[:-1])))
            yield from capacitors(cells, model, inner, mapping, prefix + key + "_", depth + 1)

        elif key.startswith("x") and positional and positional[-1].lower() == CMIM:
            sizes = {}
            for option in options:
                option_name, _, value = option.partition("=")
                if option_name.lower() not in ("l", "w", "m") or not value:
                    raise ValueError(f"cannot read the {CMIM} card: {line}")
                sizes[option_name.lower()] = float(reader.parse_value(value))
            if len(positional) != 3 or "l" not in sizes or "w" not in sizes:
                raise ValueError(f"cannot read the {CMIM} card: {line}")
            farad = unit_capacitance(model, sizes["l"] * MICRON, sizes["w"] * MICRON, sizes.get("m", 1.0))
            yield net(positional[0]), net(positional[1]), farad, True

        elif key.startswith("c"):
            if len(fields) != 4 or options:
                raise ValueError(f"cannot read the capacitor card: {line}")
            farad = float(reader.parse_value(fields[3]))
            if farad < 0:
                raise ValueError(f"negative capacitance: {line}")
            yield net(fields[1]), net(fields[2]), farad, False


def base(net):
    """Name of the whole net of one piece that the R extraction split off (NET__...)."""
    return net.split("__")[0]


# divider ratio

def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise ValueError("the capacitance of the pixel's inner nets is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            scale = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= scale * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def pixel_divider(elements, pixel):
    """Cf, Ca, Cp and Acl of one pixel, in farad, seen from its vfb."""
    feedback = f"xpixel{pixel}_vfb"
    output = f"vo{pixel}"
    mim = {"cf": 0.0, "ca": 0.0}
    coupling = {}

    # MIM and coupling capacitance
    for first, second, farad, is_mim in elements:
        first, second = base(first), base(second)
        if first == second:
            continue
        if is_mim and feedback in (first, second):
            other = second if first == feedback else first
            if other == output:
                mim["cf"] += farad
            elif other == "vss":
                mim["ca"] += farad
            else:
                raise ValueError(f"a {CMIM} joins {feedback} to {other}")
        for one, two in ((first, second), (second, first)):
            coupling.setdefault(one, {})
            coupling[one][two] = coupling[one].get(two, 0.0) + farad

    if mim["cf"] == 0:
        raise ValueError(f"pixel {pixel} has no {CMIM} from {feedback} to {output} (Cf)")
    if mim["ca"] == 0:
        raise ValueError(f"pixel {pixel} has no {CMIM} from {feedback} to vss (Ca)")

    # the pixel's other inner nets (the element's middle) float at AC and are eliminated,
    # and every pin but vo is taken as AC ground
    inner = []
    waiting = [feedback]
    while waiting:
        for neighbour in coupling.get(waiting.pop(), {}):
            if (neighbour != feedback and neighbour not in inner
                    and neighbour.startswith(f"xpixel{pixel}_")):
                inner.append(neighbour)
                waiting.append(neighbour)

    def between(one, two):
        return coupling.get(one, {}).get(two, 0.0)

    def total(net):
        return sum(coupling.get(net, {}).values())

    # inner nets eliminated
    matrix = [[total(one) if one == two else -between(one, two) for two in inner] for one in inner]
    to_output = solve(matrix, [between(net, output) for net in inner]) if inner else []
    to_feedback = solve(matrix, [between(net, feedback) for net in inner]) if inner else []
    into = [between(feedback, net) for net in inner]

    # divider seen from vfb
    cf = between(feedback, output) + sum(c * z for c, z in zip(into, to_output))
    whole = total(feedback) - sum(c * z for c, z in zip(into, to_feedback))
    ca = mim["ca"]
    cp = whole - cf - ca
    if abs(cp) < 1e-12 * whole:
        cp = 0.0
    return {"cf": cf, "ca": ca, "cp": cp, "acl": (cf + ca + cp) / cf}


def group_gains(text, model, pixels):
    cells = read_subcircuits(text)
    if CELL not in cells:
        raise ValueError(f"the netlist holds no subcircuit {CELL}")
    elements = list(capacitors(cells, model))
    if not any(is_mim for *_, is_mim in elements):
        raise ValueError(f"the netlist holds no {CMIM}")

    for first, second, *_ in elements:
        for net in (first, second):
            match = PIXEL_NET.match(net)
            if match and int(match.group(1)) >= pixels:
                raise ValueError(f"the net {net} belongs to no pixel of the {pixels} in design/sizes.tcl")

    return [pixel_divider(elements, pixel) for pixel in range(pixels)]


def main():
    try:
        netlist = pathlib.Path(setting("SIGNOFF_NETLIST"))
        header = pathlib.Path(setting("SIGNOFF_HEADER"))
        temperature = float(setting("SIGNOFF_TEMP"))
        models = pathlib.Path(setting("PDK_ROOT")) / KIT / "libs.tech" / "ngspice" / "models"

        # drawn ratio and extracted dividers
        sizes = drawn_sizes()
        drawn = drawn_ratio(sizes)
        library, section = cap_section(header.read_text())
        model = mim_model(models, library, section, temperature)
        pixels = group_gains(netlist.read_text(), model, sizes["group_pixels"])
    except (OSError, ValueError) as error:
        print(f"extracted_gain: no figure, {error}", file=sys.stderr)
        return 1

    for pixel, divider in enumerate(pixels):
        print(f"pixel {pixel}: Cf {divider['cf'] * 1e15:.3f} fF, Ca {divider['ca'] * 1e15:.3f} fF, "
              f"Cp {divider['cp'] * 1e15:.3f} fF at {section}, {temperature:g} C")
    print(f"drawn_acl = {drawn:.7g}")
    for pixel, divider in enumerate(pixels):
        print(f"acl_{pixel} = {divider['acl']:.7g}")
    error = max(abs(divider["acl"] - drawn) / drawn for divider in pixels)
    print(f"extracted_gain_error = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
