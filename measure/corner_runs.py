import concurrent.futures
import os
import pathlib
import tomllib
from decimal import Decimal

from measure import conditioned

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "photoreceptor.limits.toml"
CONFIG = ROOT / "signoff" / "photoreceptor.toml"

# figures of each deck
DECK_FIGURES = {
    "rest": ["drift_mv"],
    "ac": ["gain", "peak_gain", "local_gain"],
    "supply": ["current_na"],
    "step": ["minimum_output", "overshoot", "first_peak", "step_gain", "rise_time_tau"],
    "local_step": ["minimum_output", "overshoot", "first_peak", "step_gain", "rise_time_tau"],
}
STEP_DECKS = {"step", "local_step"}


def kit_folder():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / conditioned.KIT


def read_corners(path=LIMITS):
    corners = {corner["name"]: corner for corner in tomllib.loads(pathlib.Path(path).read_text())["corner"]}
    if not corners:
        raise ValueError(f"{path} holds no corner")
    return corners


def read_options(path=CONFIG):
    options = tomllib.loads(pathlib.Path(path).read_text()).get("spice", {}).get("options", "")
    if not options:
        raise ValueError(f"{path} sets no [spice] options")
    return options


def header(corner, options, values, models):
    """One corner's header, in the form that signoff writes."""
    process = corner["process"]
    lines = [
        f"* {corner['name']} " + " ".join(f"{name}={value}" for name, value in values.items()),
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def prepare_netlist(text, wire_floor=None, cmim_series=None):
    """As extracted, with its wire pieces raised, or conditioned with the MIM series resistors raised too."""
    if wire_floor is None and cmim_series is None:
        cards = [line.split() for line in conditioned.logical_lines(text)]
        if not any(conditioned.is_card(fields) and conditioned.CMIM in (field.lower() for field in fields)
                   for fields in cards):
            raise ValueError(f"the netlist holds no {conditioned.CMIM}, so it is not the extracted group")
        if not any(conditioned.is_card(fields) and fields[0].lower() == ".subckt" for fields in cards):
            raise ValueError("the netlist holds no subcircuit")
        return text
    if wire_floor is None:
        raise ValueError("a conditioned netlist needs a wire floor")
    if cmim_series is None:
        # wire pieces alone
        lines = []
        for line in conditioned.logical_lines(text):
            card, kind = conditioned.condition_card(line, Decimal(wire_floor))
            lines.append(line if kind == conditioned.CMIM else card)
        return prepare_netlist("\n".join(lines) + "\n")
    # conditioned copy
    subckt = conditioned.conditioned_cmim(
        (kit_folder() / "libs.tech" / "ngspice" / "models" / "capacitors_mod.lib").read_text(), cmim_series)
    conditioned_text, _ = conditioned.condition_netlist(text, subckt, Decimal(wire_floor))
    return conditioned_text


def run_point(folder, netlist_text, deck, corner, values, options):
    if deck not in DECK_FIGURES:
        raise ValueError(f"no figures are known for the deck {deck}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # header, netlist and deck
    models = kit_folder() / "libs.tech" / "ngspice" / "models"
    (folder / "header.spice").write_text(header(corner, options, values, models))
    (folder / "cells.spice").write_text(netlist_text)
    text = conditioned.build_deck(conditioned.BENCHES / f"{deck}.sp", (folder / "header.spice").resolve(),
                                  (folder / "cells.spice").resolve(), conditioned.read_cells(netlist_text))
    (folder / "run.sp").write_text(text)
    found = conditioned.simulate(folder, kit_folder())
    if deck in STEP_DECKS:
        found += conditioned.post(folder, "step")
    # figures of the deck
    figures = {name: float(value) for name, value in found}
    missing = [name for name in DECK_FIGURES[deck] if name not in figures]
    if missing:
        raise ValueError(f"the {deck} run in {folder} printed no {' '.join(missing)}")
    return {name: figures[name] for name in DECK_FIGURES[deck]}


def run_all(jobs, count):
    """Results in job order, count at a time; an OSError or ValueError stands in for its result."""
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, count)) as pool:
        futures = {pool.submit(job): index for index, job in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except (OSError, ValueError) as error:
                results[futures[future]] = error
    return results


def cores():
    return len(os.sched_getaffinity(0))
