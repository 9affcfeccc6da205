import argparse
import math
import pathlib
import random
import subprocess
import sys
import tomllib
from decimal import Decimal

from measure import conditioned, corner_runs

ROOT = corner_runs.ROOT
GROUP = "photoreceptor_group"
SEED = 1

# agreement share of the limit
SHARE = 0.02

# a longer folder name for the second clone, because the path length alone changes Magic's
# extraction order
LONGER_BY = 24

# 10 pA points at the worst corner of each row on the conditioned copy (rest_drift at
# ss_cold, overshoot and local_overshoot at ff_hot) and at ff_cold, the worst of the raw rows
POINTS = [("rest", corner, {"iph": "10p"}) for corner in ("ss_cold", "ff_cold")]
POINTS += [("step", corner, {"iph": "10p", "contrast": contrast})
           for corner in ("ff_hot", "ff_cold") for contrast in ("1.5", "0.6667")]
POINTS += [("local_step", corner, {"iph": "10p", "contrast": contrast, "others": others})
           for corner in ("ff_hot", "ff_cold") for contrast in ("1.5", "0.6667") for others in ("1", "5", "10")]

# every 10 pA point
CORNERS = ["tt", "tt_cold", "tt_hot", "ff_cold", "ff_hot", "ss_cold", "ss_hot"]
EVERY_POINT = [("rest", corner, {"iph": "10p"}) for corner in CORNERS]
EVERY_POINT += [("local_step", corner, {"iph": "10p", "contrast": contrast, "others": others})
                for corner in CORNERS for contrast in ("1.5", "0.6667") for others in ("1", "5", "10")]

CONDITIONED = ("conditioned", conditioned.WIRE_FLOOR, conditioned.CMIM_SERIES)
RAW = ("raw", None, None)

# wire pieces raised alone
WIRES = ("wires", Decimal(1), None)


def tolerances(limits=corner_runs.LIMITS, config=corner_runs.CONFIG):
    """Allowed spread of each judged figure, as (kind, value): absolute, or relative to the least."""
    rows = {}
    for path in (limits, config):
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row

    def limit(name):
        if name not in rows or "max" not in rows[name]:
            raise ValueError(f"no row {name} with a max")
        return rows[name]["max"]

    # a relative change of SHARE in one rise time moves the similarity row's spread by
    # SHARE of its value, which is SHARE of the limit where the row is at its limit
    limit("similarity")
    return {
        "drift_mv": ("absolute", SHARE * limit("rest_drift")),
        "overshoot": ("absolute", SHARE * limit("overshoot")),
        "step_gain": ("absolute", SHARE * limit("gain")),
        "rise_time_tau": ("relative", SHARE),
    }


def shuffle_cards(text, seed=SEED):
    lines = conditioned.logical_lines(text)
    result = []
    cards = []
    inside = False
    generator = random.Random(seed)
    for line in lines:
        fields = line.split()
        key = fields[0].lower() if fields else ""
        if key == ".subckt":
            if inside:
                raise ValueError("a subcircuit opens inside another")
            inside = True
            result.append(line)
        elif key == ".ends":
            if not inside:
                raise ValueError("a subcircuit ends that was not opened")
            generator.shuffle(cards)
            result += cards
            cards = []
            inside = False
            result.append(line)
        elif inside and conditioned.is_card(fields) and not key.startswith("."):
            cards.append(line)
        else:
            result.append(line)
    if inside:
        raise ValueError("a subcircuit is not closed")
    return "\n".join(result) + "\n"


def sorted_cards(text):
    return sorted(line for line in conditioned.logical_lines(text) if conditioned.is_card(line.split()))


def extract_clone(folder):
    """The group's extraction by signoff in a clean clone of the committed project."""
    folder = pathlib.Path(folder)
    if folder.exists():
        subprocess.run(["rm", "-rf", str(folder)], check=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    steps = [
        ["git", "clone", "-q", str(ROOT), str(folder)],
        ["make", "-C", str(folder), "--no-print-directory", "layouts", "netlists"],
        ["signoff", "extract", "signoff/photoreceptor.toml", GROUP],
    ]
    with open(folder.parent / f"{folder.name}.log", "w") as log:
        for command in steps:
            result = subprocess.run(command, cwd=folder if command[0] == "signoff" else ROOT,
                                    stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise ValueError(f"{' '.join(command)} failed, see {log.name}")
    netlist = folder / "build" / "extracted" / f"{GROUP}.spice"
    if not netlist.is_file():
        raise ValueError(f"signoff wrote no {netlist}")
    return netlist


def read_netlists(pairs):
    netlists = {}
    for pair in pairs:
        name, separator, path = pair.partition("=")
        if not separator or not name or not path:
            raise ValueError(f"a netlist is given as NAME=PATH, not {pair}")
        if name in netlists:
            raise ValueError(f"the netlist {name} is given twice")
        path = pathlib.Path(path)
        if not path.is_file():
            raise ValueError(f"no netlist {path}")
        netlists[name] = path.read_text()
    return netlists


def spread(values, kind):
    if len(values) < 2:
        raise ValueError("a spread needs at least two values")
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise ValueError(f"the values {values} are not all finite numbers")
    if kind == "absolute":
        return max(values) - min(values)
    if kind == "relative":
        if min(values) <= 0:
            raise ValueError(f"a relative spread needs positive values, not {values}")
        return (max(values) - min(values)) / min(values)
    raise ValueError(f"unknown kind of spread {kind}")


def point_name(deck, corner, values):
    return " ".join([deck, corner, *(f"{name}={value}" for name, value in values.items())])


def run_netlists(netlists, modes, folder, jobs, points=POINTS):
    """{(mode, netlist, point index): figures or the error} over every point."""
    corners = corner_runs.read_corners()
    options = corner_runs.read_options()
    prepared = {}
    for mode, wire_floor, cmim_series in modes:
        for name, text in netlists.items():
            prepared[mode, name] = corner_runs.prepare_netlist(text, wire_floor, cmim_series)

    keys = [(mode, name, index) for mode, name in prepared for index in range(len(points))]

    def job(key):
        mode, name, index = key
        deck, corner, values = points[index]
        run_folder = pathlib.Path(folder) / mode / name / f"{index:02d}_{deck}_{corner}"
        return lambda: corner_runs.run_point(run_folder, prepared[mode, name], deck, corners[corner], values, options)

    return dict(zip(keys, corner_runs.run_all([job(key) for key in keys], jobs)))


def judge(results, names, modes, points, allowed, judged=("conditioned",)):
    """Report lines, and the counts of misses and errors; the figures of the modes in judged are judged."""
    lines = []
    misses = errors = 0
    for mode in modes:
        lines.append(f"{mode} netlists: {' '.join(names)}")
        for index, (deck, corner, values) in enumerate(points):
            runs = [results[mode, name, index] for name in names]
            failed = [(name, run) for name, run in zip(names, runs) if isinstance(run, Exception) or run is None]
            if failed:
                errors += 1
                for name, run in failed:
                    lines.append(f"  error {point_name(deck, corner, values)} on {name}: {run}")
                continue
            for figure in runs[0]:
                numbers = [run[figure] for run in runs]
                shown = " ".join(f"{number:.6g}" for number in numbers)
                if figure not in allowed:
                    lines.append(f"  {point_name(deck, corner, values)} {figure}: {shown} (no row, recorded)")
                    continue
                kind, limit = allowed[figure]
                try:
                    found = spread(numbers, kind)
                except ValueError as error:
                    errors += 1
                    lines.append(f"  error {point_name(deck, corner, values)} {figure}: {error}")
                    continue
                unit = " relative" if kind == "relative" else ""
                if mode not in judged:
                    verdict = "recorded"
                elif found <= limit:
                    verdict = "within"
                else:
                    verdict = "MISS"
                    misses += 1
                lines.append(f"  {point_name(deck, corner, values)} {figure}: {shown} spread {found:.4g}{unit} "
                             f"allowed {limit:.4g}{unit} {verdict}")
    return lines, misses, errors


def finish(lines, misses, errors, out):
    """Write and print the report; the exit status is 2 on an error, 1 on a miss."""
    (out / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if errors:
        return 2
    return 1 if misses else 0


def main(argv):
    parser = argparse.ArgumentParser(description="figures of the group at 10 pA over extractions of one layout")
    parser.add_argument("--netlist", action="append", default=[], metavar="NAME=PATH",
                        help="an extraction of the group; without any, two clean clones are extracted")
    parser.add_argument("--out", default=str(ROOT / "build" / "order_test"))
    parser.add_argument("--jobs", type=int, default=corner_runs.cores())
    parser.add_argument("--only", choices=("conditioned", "raw", "wires"),
                        help="run the netlists only so; wires is not run otherwise")
    parser.add_argument("--every-point", action="store_true",
                        help="every 10 pA point of rest_drift and local_overshoot, not the worst corners")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out).resolve()

    try:
        # netlists and a shuffled copy
        if arguments.netlist:
            netlists = read_netlists(arguments.netlist)
        else:
            first = out / "clone"
            second = out / ("clone_" + "x" * (LONGER_BY - 1))
            netlists = {"clone": extract_clone(first).read_text(),
                        "longer_path": extract_clone(second).read_text()}
        if len(netlists) < 1:
            raise ValueError("no netlist")
        first_name = next(iter(netlists))
        shuffled = shuffle_cards(netlists[first_name])
        if sorted_cards(shuffled) != sorted_cards(netlists[first_name]):
            raise ValueError("the shuffle changed a card")
        netlists[f"{first_name}_shuffled"] = shuffled
        out.mkdir(parents=True, exist_ok=True)
        for name, text in netlists.items():
            (out / f"{name}.spice").write_text(text)

        # runs per mode
        modes = [mode for mode in (CONDITIONED, RAW) if arguments.only in (None, mode[0])]
        modes += [WIRES] if arguments.only == "wires" else []
        points = EVERY_POINT if arguments.every_point else POINTS
        allowed = tolerances()
        results = run_netlists(netlists, modes, out / "runs", arguments.jobs, points)
    except (OSError, ValueError) as error:
        print(f"order_test: no result, {error}", file=sys.stderr)
        return 2

    # report lines
    lines, misses, errors = judge(results, list(netlists), [mode for mode, *_ in modes], points, allowed,
                                  judged=(CONDITIONED[0], WIRES[0]))
    lines.append(f"order test: {misses} judged figures outside their share of the limit, {errors} errors")
    return finish(lines, misses, errors, out)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
