import os
import pathlib
import re
import subprocess
import sys
from decimal import Decimal

from measure import reader

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT = "ihp-sg13g2"

# post-processing per step mode
POST = {
    "step": ["measure.step_figures", "step"],
    "similarity": ["measure.step_figures", "similarity"],
    "model": ["measure.model_comparison"],
    "poles": ["measure.poles"],
}
STEP_MODES = tuple(POST)

# wire pieces below 100 ohm are raised to it, because with a floor of 1 ohm or 1 kohm the
# 10 pA figures follow the order of the netlist's cards (Testbenches, section Order test)
WIRE_FLOOR = Decimal(100)
CMIM_SERIES = "10k"
CMIM = "cap_cmim"
CMIM_CONDITIONED = "cap_cmim_conditioned"
CMIM_KEYS = {"l", "w", "m"}

RESISTOR = re.compile(r"(r\S*)\s+(\S+)\s+(\S+)\s+(?:r=)?(\S+)", re.IGNORECASE)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_card(fields):
    return bool(fields) and not fields[0].startswith("*")


# kit capacitor

def conditioned_cmim(kit_text, series=CMIM_SERIES):
    header = None
    body = []
    for line in logical_lines(kit_text):
        fields = line.split()
        if not is_card(fields):
            continue
        key = fields[0].lower()
        if header is None:
            if key == ".subckt" and len(fields) > 1 and fields[1].lower() == CMIM:
                header = fields
        elif key == ".ends":
            break
        else:
            body.append(fields)
    if header is None:
        raise ValueError(f"the kit defines no {CMIM}")

    # pins and defaults
    pins = [field for field in header[2:] if "=" not in field]
    defaults = [field for field in header[2:] if "=" in field]
    for fields in body:
        if fields[0].lower() == ".param":
            defaults += re.findall(r"\w+=\S+", " ".join(fields[1:]))

    # series resistor
    resistors = [fields for fields in body if fields[0][0] in "rR"]
    if len(resistors) != 1 or len(resistors[0]) != 4:
        raise ValueError(f"the kit's {CMIM} does not hold exactly one plain series resistor")
    resistor = resistors[0]

    # the kit picks between two core cards by ic, and the extraction sets no ic
    cores = [fields for fields in body
             if fields[0][0] in "cC" and len(fields) > 3 and fields[3].lower() == "cmim_core"
             and not any(field.lower().startswith("ic=") for field in fields)]
    if len(cores) != 1:
        raise ValueError(f"the kit's {CMIM} does not hold exactly one cmim_core card without ic")

    # renamed subcircuit
    reader.parse_value(series)
    return "\n".join([
        f"* the kit's {CMIM} with a series resistor of {series}",
        " ".join([".subckt", CMIM_CONDITIONED, *pins, *defaults]),
        " ".join([*resistor[:3], f"r={series}"]),
        " ".join(cores[0]),
        f".ends {CMIM_CONDITIONED}",
    ]) + "\n"


# netlist conditioning

def condition_card(line, wire_floor=WIRE_FLOOR):
    """The card with a resistance below wire_floor raised or its cap_cmim renamed, and its kind."""
    fields = line.split()
    if not is_card(fields):
        return line, None

    if fields[0][0] in "rR":
        match = RESISTOR.fullmatch(line.strip())
        if not match:
            raise ValueError(f"cannot read the resistor card: {line}")
        value = reader.parse_value(match.group(4))
        if value < 0:
            raise ValueError(f"negative resistance: {line}")
        if value < wire_floor:
            return f"{match.group(1)} {match.group(2)} {match.group(3)} {wire_floor}", "raised"
        return line, "kept"

    if any(field.lower() == CMIM for field in fields):
        if not (fields[0][0] in "xX" and len(fields) >= 4 and fields[3].lower() == CMIM):
            raise ValueError(f"cannot read the {CMIM} card: {line}")
        for field in fields[4:]:
            key, _, value = field.partition("=")
            if key.lower() not in CMIM_KEYS or not value:
                raise ValueError(f"cannot read the {CMIM} card: {line}")
            reader.parse_value(value)
        return " ".join([*fields[:3], CMIM_CONDITIONED, *fields[4:]]), CMIM

    return line, fields[0].lower()


def condition_netlist(text, cmim_subckt, wire_floor=WIRE_FLOOR):
    lines = []
    counts = {"raised": 0, "kept": 0, CMIM: 0, ".subckt": 0}
    for line in logical_lines(text):
        line, kind = condition_card(line, wire_floor)
        if kind in counts:
            counts[kind] += 1
        lines.append(line)
    if counts[".subckt"] == 0:
        raise ValueError("the netlist holds no subcircuit")
    if counts[CMIM] == 0:
        raise ValueError(f"the netlist holds no {CMIM}, so it is not the extracted group")
    return "\n".join(lines) + "\n\n" + cmim_subckt, counts


def read_cells(text):
    """Each subcircuit's inner nets (its pins left out) and instances, by lower-case name."""
    cells = {}
    cell = None
    for line in logical_lines(text):
        fields = line.split()
        if not is_card(fields):
            continue
        key = fields[0].lower()
        positional = [field.lower() for field in fields[1:] if "=" not in field]
        if key == ".subckt":
            if not positional:
                raise ValueError(f"cannot read the subcircuit line: {line}")
            name, pins = positional[0], set(positional[1:])
            cell = {"nets": set(), "instances": {}}
        elif key == ".ends" and cell is not None:
            cell["nets"] -= pins
            cells[name] = cell
            cell = None
        elif cell is not None and not key.startswith("."):
            if key.startswith("x"):
                cell["nets"].update(positional[:-1])
                cell["instances"][key] = positional[-1]
            elif key.startswith("m"):
                cell["nets"].update(positional[:4])
            else:
                cell["nets"].update(positional[:2])
    return cells


# deck assembly

def read_deck(path, within=()):
    path = path.resolve()
    if path in within:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc"):
            if len(fields) != 2:
                raise ValueError(f"cannot read the include line of {path}: {line}")
            lines += read_deck(path.parent / fields[1].strip("'\""), within + (path,))
        else:
            lines.append(line)
    return lines


def flat_name(cells, cell, segments, probe):
    first = segments[0].lower()
    if len(segments) > 1 and cells[cell]["instances"].get(first) in cells:
        inner = cells[cell]["instances"][first]
        return segments[0] + "." + flat_name(cells, inner, segments[1:], probe)
    name = "_".join(segments)
    if name.lower() not in cells[cell]["nets"]:
        raise ValueError(f"the netlist holds no net {name} in {cell} for the probe {probe}")
    return name


def flatten_probes(lines, cells):
    instances = {}
    depth = 0
    for line in lines:
        fields = line.split()
        if not is_card(fields):
            continue
        key = fields[0].lower()
        if key == ".subckt":
            depth += 1
        elif key == ".ends":
            depth -= 1
        elif depth == 0 and key.startswith("x"):
            positional = [field.lower() for field in fields if "=" not in field]
            if positional[-1] in cells:
                instances[key] = positional[-1]
    if not instances:
        raise ValueError("the deck instantiates no cell of the netlist")

    names = "|".join(re.escape(name) for name in instances)
    pattern = re.compile(rf"(?<![\w.])({names})\.(\w+(?:\.\w+)*)", re.IGNORECASE)

    def flatten(match):
        segments = match.group(2).split(".")
        cell = instances[match.group(1).lower()]
        return match.group(1) + "." + flat_name(cells, cell, segments, match.group(0))

    return [line if line.lstrip().startswith("*") else pattern.sub(flatten, line) for line in lines]


def build_deck(deck_path, header_path, netlist_path, cells, klu=False):
    lines = read_deck(deck_path)
    title = lines[0]
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    body = flatten_probes(body, cells)

    # signoff sets the corner's and the row's values again after the deck's own defaults
    values = [line for line in pathlib.Path(header_path).read_text().splitlines()
              if line.lower().startswith(".param")]

    return "\n".join([
        title,
        f".include {header_path}",
        f".include {netlist_path}",
        *([".option klu"] if klu else []),
        *body,
        *values,
        ".end",
    ]) + "\n"


# ngspice run

def simulate(folder, kit, libraries=()):
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    loads = "".join(f"osdi '{library}'\n" for library in libraries)
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n" + loads)

    # the shell may name another kit in PDK, which the kit's .spiceinit reads
    environment = dict(os.environ, PDK=KIT)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")

    # failures in the log
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
                or "op_check failed" in line or "aborted" in line]
    if result.returncode != 0:
        problems.append(f"ngspice exited with {result.returncode}")
    if "op_check passed" not in text:
        problems.append("the operating-point check did not pass")
    if problems:
        raise ValueError(f"the simulation failed, see {folder / 'run.log'}:\n  " + "\n  ".join(problems))
    return reader.figures(text, "the deck")


def post(folder, mode):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", *POST[mode]], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"the step figures failed, see {folder / 'post.log'}")
    return reader.figures(result.stdout, "the step figures")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def osdi_libraries(argv):
    """The arguments without their --osdi PATH pairs, and each such library, resolved from the root."""
    rest = []
    libraries = []
    position = 0
    while position < len(argv):
        if argv[position] != "--osdi":
            rest.append(argv[position])
            position += 1
            continue
        if position + 1 == len(argv):
            raise ValueError("usage: --osdi needs the path of a compiled model")
        library = (ROOT / argv[position + 1]).resolve()
        if not library.is_file():
            raise ValueError(f"no compiled model {library}")
        libraries.append(library)
        position += 2
    return rest, libraries


def solver_option(argv):
    return [argument for argument in argv if argument != "--klu"], "--klu" in argv


def arguments(argv):
    if len(argv) not in (1, 3) or (len(argv) == 3 and argv[1] != "--post"):
        raise ValueError("usage: python3 -m measure.conditioned DECK [--post step|similarity|model|poles] "
                         "[--osdi PATH] [--klu]")
    deck = BENCHES / f"{argv[0]}.sp"
    if not deck.is_file():
        raise ValueError(f"no deck {deck}")
    mode = argv[2] if len(argv) == 3 else None
    if mode is not None and mode not in STEP_MODES:
        raise ValueError(f"unknown step mode {mode}")
    return deck, mode


def main(argv):
    try:
        # arguments and settings
        argv, libraries = osdi_libraries(argv)
        argv, klu = solver_option(argv)
        deck_path, mode = arguments(argv)
        folder = pathlib.Path(setting("SIGNOFF_DIR"))
        header = pathlib.Path(setting("SIGNOFF_HEADER")).resolve()
        source = pathlib.Path(setting("SIGNOFF_NETLIST"))
        kit = pathlib.Path(setting("PDK_ROOT")) / KIT

        # conditioned netlist
        models = kit / "libs.tech" / "ngspice" / "models" / "capacitors_mod.lib"
        cmim_subckt = conditioned_cmim(models.read_text())
        text, counts = condition_netlist(source.read_text(), cmim_subckt)
        netlist = (folder / "cells_conditioned.spice").resolve()
        netlist.write_text(text)
        resistors = counts["raised"] + counts["kept"]
        print(f"conditioned: {counts['raised']} of {resistors} resistors raised to {WIRE_FLOOR} ohm, "
              f"{counts[CMIM]} {CMIM} with {CMIM_SERIES} in series")

        # deck and run
        deck = build_deck(deck_path, header, netlist, read_cells(text), klu)
        (folder / "run.sp").write_text(deck)
        found = simulate(folder, kit, libraries)
        if mode is not None:
            found += post(folder, mode)
    except (OSError, ValueError) as error:
        print(f"conditioned: no figure, {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
