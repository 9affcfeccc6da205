import argparse
import csv
import io
import math
import multiprocessing
import pathlib
import re
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy import signal

from model import element, pixel, step, third_order

ROOT = pathlib.Path(__file__).resolve().parent.parent
OPERATING_POINTS = ROOT / "build" / "operating_points" / "operating_points.csv"
SIZES = ROOT / "design" / "sizes.tcl"

CORNERS = ["tt", "tt_cold", "tt_hot", "ff_cold", "ff_hot", "ss_cold", "ss_hot"]
PHOTOCURRENTS = [1e-11, 1e-9, 1e-8]
ROLES = ["feedback", "amplifier", "mirror_input", "mirror_output", "element_vo", "element_vfb"]
NUMBERS = ["temperature", "iph", "w", "l", "units", "id", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cgbov",
           "vo", "pd", "vb", "vfb"]

# requirement limits and margins
GAIN = (0.2, 0.4)
OVERSHOOT = 0.2
SPREAD = 3.0
SUPPLY = 200e-9
MARGIN = {"gain": 0.02, "overshoot": 0.05, "spread": 0.5, "supply": 50e-9}

# Rb and Ro drift either way
DRIFT = 0.2

PHOTODIODE = 100e-15
COMPENSATION = 15e-15
PIXELS = 8

# cap_cmim area and edge capacitance at the typical section, and each section's area
# factor as ngspice gives it on 5.6 um units
MIM_AREA = 1.5e-3
MIM_EDGE = 40e-12
MIM_SECTION = {"tt": 1.0, "ff": 0.9, "ss": 1.1}

# fixed sizes
FIXED = {
    "m1_w": 2.0, "m1_l": 2.0, "m2_w": 8.0, "m2_l": 2.0,
    "mirror_l": 4.0,
    "element_w": 0.3, "element_l": 30.0, "element_rows": 2,
    "divider_unit": 5.6, "compensation_unit": 3.12,
    "group_pixels": 8,
    "follower_w": 0.3, "follower_l": 0.4, "select_w": 0.3, "select_l": 0.4,
    "column_load_w": 2.0, "column_load_l": 4.0,
}

# candidates, bounded by the group's area of 3000 um2 a pixel, which 33 mirror units of
# W 1.5 um, mirror units of W 2 um with the 24.3 um bias array, and a divider of two or
# three unit columns (taller than the pixel's transistors) each exceed
RATIOS = [20, 24, 28]
MIRROR_WIDTHS = [1.0, 1.5, 1.75]
DIVIDERS = [(4, 12), (6, 14)]
BIAS_UNITS = [20.0, 22.0, 24.3]
BIAS_ROWS = 2
BIAS_COLUMNS = 2


@dataclass(frozen=True)
class Candidate:
    ratio: int
    mirror_w: float
    small: int
    large: int
    bias_unit: float

    @property
    def label(self):
        return (f"ratio {self.ratio}, mirror unit W {self.mirror_w} um, divider {self.small}/{self.large}, "
                f"bias 2x2 of {self.bias_unit} um")


def mim(side, process):
    return MIM_SECTION[process] * MIM_AREA * side * side * 1e-12 + MIM_EDGE * 4 * side * 1e-6


def read_operating_points(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError("the operating-point file holds no rows")
    reader = csv.DictReader(io.StringIO("\n".join(lines)))
    missing = [name for name in ["corner", "process", "role"] + NUMBERS if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"the operating-point file lacks the columns {', '.join(missing)}")
    points = {}
    for number, row in enumerate(reader, start=2):
        values = {}
        for name in NUMBERS:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise ValueError(f"row {number}: {name} is not a number: {row[name]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"row {number}: {name} is not finite: {row[name]!r}")
            values[name] = value
        values["process"] = row["process"]
        key = (row["corner"], values["iph"])
        role = row["role"]
        if role in points.setdefault(key, {}):
            raise ValueError(f"row {number}: {role} appears twice at {key}")
        points[key][role] = values
    for corner in CORNERS:
        for current in PHOTOCURRENTS:
            found = next((key for key in points if key[0] == corner and math.isclose(key[1], current)), None)
            if found is None:
                raise ValueError(f"no operating point at {corner} and {current:g} A")
            absent = [role for role in ROLES if role not in points[found]]
            if absent:
                raise ValueError(f"no {', '.join(absent)} at {corner} and {current:g} A")
    return points


def operating_point(points, corner, current):
    return next(value for key, value in points.items() if key[0] == corner and math.isclose(key[1], current))


def pixel_model(devices, candidate, coupled=True, wiring=None):
    """A mirror ratio or unit width other than the operating points' is scaled to first order.

    Every mirror unit carries the photocurrent whatever its width, so its conductances stay
    and its gate capacitance follows the width. M2's conductances follow its current, as in
    weak inversion. Without coupled, Cc and the gate-drain overlaps of M2 and M3 load pd, vo
    and vb to ground alone, as the model had it before the coupling. wiring holds the wire
    capacitances and the divider of an extraction (measure.wiring), in farad.
    """
    feedback = devices["feedback"]
    amplifier = dict(devices["amplifier"])
    process = feedback["process"]
    # mirror and M2 scaled
    width = candidate.mirror_w / devices["mirror_output"]["w"] * 1e-6
    source = scaled(devices["mirror_input"], width)
    output = scaled(devices["mirror_output"], width)
    current = candidate.ratio / devices["mirror_output"]["units"]
    for name in ("gm", "gmb", "gds"):
        amplifier[name] *= current
    ratio = candidate.ratio

    def gate(device):
        return device["cgg"] + device["cgsol"] + device["cgdol"]

    # divider and bias capacitors
    Cf = candidate.small * mim(FIXED["divider_unit"], process)
    Ca = candidate.large * mim(FIXED["divider_unit"], process)
    Cb = BIAS_ROWS * BIAS_COLUMNS * mim(candidate.bias_unit, process)

    # devices
    Cin_devices = gate(amplifier) + feedback["cgsol"] + COMPENSATION
    Co = COMPENSATION + amplifier["cgdol"] + ratio * output["cgdol"]
    Cb_devices = PIXELS * (gate(source) + ratio * (output["cgg"] + output["cgsol"]) + feedback["cgdol"])
    Cc_coupling = COMPENSATION + amplifier["cgdol"] if coupled else 0.0
    Cv_coupling = ratio * output["cgdol"] if coupled else 0.0
    Cb_devices += PIXELS * Cv_coupling

    # wires and divider of an extraction
    if wiring is not None:
        Cin_devices += wiring["pd_ground"] + wiring["pd_vo"]
        Co += wiring["vo_ground"] + wiring["pd_vo"] + wiring["vb_vo"]
        Cb_devices += PIXELS * (wiring["vb_ground"] + wiring["vb_vo"])
        Cc_coupling += wiring["pd_vo"]
        Cv_coupling += wiring["vb_vo"]
        Cf, Ca = wiring["cf"], wiring["ca"]

    return pixel.evaluate(
        gm1=feedback["gm"],
        kappa1=feedback["gm"] / (feedback["gm"] + feedback["gmb"] + feedback["gds"]),
        gm2=amplifier["gm"],
        kappa2=amplifier["gm"] / (amplifier["gm"] + amplifier["gmb"] + amplifier["gds"]),
        gm3=ratio * output["gm"],
        gm4=PIXELS * source["gm"],
        go=amplifier["gds"] + ratio * output["gds"],
        Cpd=PHOTODIODE,
        Cin_devices=Cin_devices,
        Co=Co,
        Cb=Cb,
        Cb_devices=Cb_devices,
        Cf=Cf,
        Ca=Ca,
        photocurrent=feedback["iph"],
        temperature=feedback["temperature"],
        pixels=PIXELS,
        Cc_coupling=Cc_coupling,
        Cv_coupling=Cv_coupling,
    )


def scaled(device, width):
    device = dict(device)
    for name in ("cgg", "cgsol", "cgdol", "cgbov"):
        device[name] *= width
    return device


def step_figures(parameters):
    """Step response of the model in units of tau_p, measured as the step bench measures it."""
    numerator, denominator = third_order.polynomials(parameters)
    if not third_order.stable(third_order.poles(parameters)):
        raise ValueError("the loop is unstable")
    time = np.linspace(0.0, 110.0, 5501)
    _, response = signal.step(signal.lti(numerator, denominator), T=time)
    return step.measure(time, response, 0.0, 1.0)


@dataclass(frozen=True)
class Figures:
    gain: dict
    overshoot: dict
    spread: dict
    supply: float
    first_peak: dict


def evaluate(points, candidate, coupled=True):
    gain, overshoot, first_peak, spread = {}, {}, {}, {}
    for corner in CORNERS:
        products = {}
        for current in PHOTOCURRENTS:
            model = pixel_model(operating_point(points, corner, current), candidate, coupled)
            gain[(corner, current)] = model.plateau_gain
            for rb in (1 - DRIFT, 1.0, 1 + DRIFT):
                for ro in (1 - DRIFT, 1.0, 1 + DRIFT):
                    moved = replace(model.parameters, Rb=model.parameters.Rb * rb, Ro=model.parameters.Ro * ro)
                    figures = step_figures(moved)
                    products.setdefault((rb, ro), []).append(figures.rise_time * model.tau_p * current)
                    if rb == 1.0 and ro == 1.0:
                        overshoot[(corner, current)] = figures.overshoot
                        first_peak[(corner, current)] = figures.first_peak
        spread[corner] = max(max(values) / min(values) for values in products.values())
    return Figures(gain=gain, overshoot=overshoot, spread=spread, supply=(1 + candidate.ratio) * 1e-9,
                   first_peak=first_peak)


def worst(values, key=None):
    """The item of a dict with the greatest value (or key of value), first in sorted order on a tie."""
    if not values:
        raise ValueError("no values to pick from")
    key = key or (lambda value: value)
    return max(sorted(values.items()), key=lambda item: key(item[1]))


def score(figures):
    """Least margin over the rows, each in units of its own margin; below 0 misses a row."""
    low = min(figures.gain.values())
    high = max(figures.gain.values())
    margins = {
        "gain": min(low - GAIN[0], GAIN[1] - high) / MARGIN["gain"] - 1,
        "overshoot": (OVERSHOOT - max(figures.overshoot.values())) / MARGIN["overshoot"] - 1,
        "spread": (SPREAD - max(figures.spread.values())) / MARGIN["spread"] - 1,
        "supply": (SUPPLY - figures.supply) / MARGIN["supply"] - 1,
    }
    return min(margins.values()), margins


def judge(points, candidate, coupled=True):
    try:
        figures = evaluate(points, candidate, coupled)
    except ValueError as error:
        return candidate, None, -math.inf, {"error": str(error)}
    least, margins = score(figures)
    return candidate, figures, least, margins


def choose(points, candidates, workers=1, coupled=True):
    if workers > 1:
        with multiprocessing.Pool(workers) as pool:
            results = pool.starmap(judge, [(points, candidate, coupled) for candidate in candidates])
    else:
        results = [judge(points, candidate, coupled) for candidate in candidates]
    # the least margin first, then the next least, so that a tie goes to the candidate
    # with more room in its other rows
    best = max(results, key=lambda item: sorted(value for value in item[3].values() if isinstance(value, float))
               if item[1] is not None else [-math.inf])
    if best[2] < 0:
        raise ValueError(f"no candidate meets every row with its margin; the best, {best[0].label}, "
                         f"has margins {best[3]}")
    return best, results


def candidates():
    return [Candidate(ratio, width, small, large, unit) for ratio in RATIOS for width in MIRROR_WIDTHS
            for small, large in DIVIDERS for unit in BIAS_UNITS]


def drawn(points, sizes):
    output = operating_point(points, "tt", 1e-9)["mirror_output"]
    if int(output["units"]) != int(sizes["mirror_ratio"]) or not math.isclose(output["w"] * 1e6, sizes["mirror_w"]):
        raise ValueError(f"the operating points hold {int(output['units'])} mirror units of W {output['w'] * 1e6:g} um, "
                         f"the sizes file {sizes['mirror_ratio']} of W {sizes['mirror_w']} um")
    if (sizes["biascap_rows"], sizes["biascap_columns"]) != (BIAS_ROWS, BIAS_COLUMNS):
        raise ValueError("the sizing knows only a bias array of 2 by 2 units")
    return Candidate(int(sizes["mirror_ratio"]), float(sizes["mirror_w"]), int(sizes["divider_small"]),
                     int(sizes["divider_large"]), float(sizes["biascap_unit"]))


def drawn_pixel(points, corner, current, sizes=None, coupled=True, wiring=None):
    """The model of the drawn design at one corner and photocurrent."""
    if sizes is None:
        sizes = read_sizes(SIZES.read_text())
    return pixel_model(operating_point(points, corner, current), drawn(points, sizes), coupled, wiring)


def drawn_element(points, corner, current, wiring, sizes=None):
    """The drawn design with vfb and the element's middle node as nodes, from the wire and
    divider capacitances of an extraction (measure.wiring) and the element's conductances at
    the operating point. Returns the model and its tau_p."""
    pixel = drawn_pixel(points, corner, current, sizes, wiring=wiring)
    devices = operating_point(points, corner, current)
    source = pixel.Cin / pixel.tau_p

    def conductance(device):
        return (device["gm"] + device["gds"]) / source

    model = element.Element(
        parameters=pixel.parameters,
        series=wiring["cf"] * wiring["ca"] / (wiring["cf"] + wiring["ca"]) / pixel.Cin,
        Rf=wiring["vfb_vo"] / pixel.Cin,
        Ra=wiring["vfb_ground"] / pixel.Cin,
        Rmo=wiring["middle_vo"] / pixel.Cin,
        Rmf=wiring["middle_vfb"] / pixel.Cin,
        Rmg=wiring["middle_ground"] / pixel.Cin,
        g1=conductance(devices["element_vo"]),
        g2=conductance(devices["element_vfb"]),
    )
    return model, pixel.tau_p


def quality_factor(poles):
    damping = third_order.damping(poles)
    return None if damping is None else 0.5 / damping


def roots_text(values):
    return ", ".join(f"{value.real:.4g}" if value.imag == 0 else f"{value.real:.4g}{value.imag:+.4g}j"
                     for value in np.asarray(values, dtype=complex))


def model_report(points, sizes, coupled=True):
    """Poles, zeros, Q and step figures of the drawn design's model, in units of tau_p."""
    lines = ["corner   Iph (A)  Rc     poles (1/tau_p)                          zeros (1/tau_p)    Q     "
             "rise (tau_p) overshoot"]
    for corner in CORNERS:
        for current in PHOTOCURRENTS:
            model = drawn_pixel(points, corner, current, sizes, coupled)
            parameters = model.parameters
            poles = third_order.poles(parameters)
            quality = quality_factor(poles)
            figures = step_figures(parameters)
            lines.append(f"{corner:<8} {current:<8g} {parameters.Rc:<6.4f} {roots_text(poles):<40} "
                         f"{roots_text(third_order.zeros(parameters)):<18} "
                         f"{'-' if quality is None else f'{quality:.3f}':<5} {figures.rise_time:<12.3f} "
                         f"{figures.overshoot:.4f}")
    return "\n".join(lines)


def read_sizes(text):
    sizes = {}
    for name, value in re.findall(r"(?m)^\s*variable\s+(\w+)\s+(\S+)\s*$", text):
        try:
            sizes[name] = float(value)
        except ValueError:
            raise ValueError(f"size {name} is not a number: {value!r}") from None
    needed = ["mirror_ratio", "mirror_w", "divider_small", "divider_large", "biascap_unit", "biascap_rows",
              "biascap_columns"]
    missing = [name for name in needed if name not in sizes]
    if missing:
        raise ValueError(f"the sizes file lacks {', '.join(missing)}")
    return sizes


def sizes_text(candidate, source):
    values = dict(FIXED)
    values.update(mirror_ratio=candidate.ratio, mirror_w=candidate.mirror_w, divider_small=candidate.small,
                  divider_large=candidate.large, biascap_unit=candidate.bias_unit, biascap_rows=BIAS_ROWS,
                  biascap_columns=BIAS_COLUMNS)
    lines = [
        f"# generated by build/venv/bin/python -m model.sizing from {source}, do not edit",
        "namespace eval sizes {",
        "    # feedback transistor M1 and amplifier M2, sg13_hv_nmos",
        f"    variable m1_w {values['m1_w']}",
        f"    variable m1_l {values['m1_l']}",
        f"    variable m2_w {values['m2_w']}",
        f"    variable m2_l {values['m2_l']}",
        "",
        "    # pMOS mirror, M4 is one unit and M3 is ratio units",
        f"    variable mirror_w {values['mirror_w']}",
        f"    variable mirror_l {values['mirror_l']}",
        f"    variable mirror_ratio {values['mirror_ratio']}",
        "",
        "    # adaptive element, two sg13_hv_pmos, one to a row where rows is 2",
        f"    variable element_w {values['element_w']}",
        f"    variable element_l {values['element_l']}",
        f"    variable element_rows {values['element_rows']}",
        "",
        "    # feedback divider, Cf is small units and Ca large units",
        f"    variable divider_unit {values['divider_unit']}",
        f"    variable divider_small {values['divider_small']}",
        f"    variable divider_large {values['divider_large']}",
        "",
        "    # compensation capacitor from vo to pd, against the ring of one pixel stepped alone",
        f"    variable compensation_unit {values['compensation_unit']}",
        "",
        "    # shared bias capacitor of the group of eight",
        f"    variable biascap_unit {values['biascap_unit']}",
        f"    variable biascap_rows {values['biascap_rows']}",
        f"    variable biascap_columns {values['biascap_columns']}",
        "",
        f"    variable group_pixels {values['group_pixels']}",
        "",
        "    # read-out: follower and active-low select in each pixel, sg13_hv_pmos",
        f"    variable follower_w {values['follower_w']}",
        f"    variable follower_l {values['follower_l']}",
        f"    variable select_w {values['select_w']}",
        f"    variable select_l {values['select_l']}",
        "",
        "    # column load, one sg13_hv_pmos current source from vdd into col",
        f"    variable column_load_w {values['column_load_w']}",
        f"    variable column_load_l {values['column_load_l']}",
        "}",
    ]
    return "\n".join(lines) + "\n"


def report(best, results):
    candidate, figures, least, margins = best
    lines = [f"chosen: {candidate.label}, least margin {least:.3f}"]
    low_key, low = min(sorted(figures.gain.items()), key=lambda item: item[1])
    high_key, high = worst(figures.gain)
    lines.append(f"gain {low:.3f} ({low_key[0]}, {low_key[1]:g} A) to {high:.3f} ({high_key[0]}, {high_key[1]:g} A)")
    over_key, over = worst(figures.overshoot)
    lines.append(f"overshoot at most {over:.3f} ({over_key[0]}, {over_key[1]:g} A)")
    spread_key, spread = worst(figures.spread)
    lines.append(f"rise-time spread at most {spread:.2f} ({spread_key}), with Rb and Ro moved by 20 %")
    lines.append(f"supply current per pixel at 1 nA {figures.supply * 1e9:.1f} nA")
    ranked = sorted(results, key=lambda item: -item[2])
    lines.append(f"the best {min(10, len(ranked))} of {len(ranked)} candidates:")
    for candidate, _, least, margins in ranked[:10]:
        shown = ", ".join(f"{name} {value:.2f}" if isinstance(value, float) else f"{name} {value}"
                          for name, value in margins.items())
        lines.append(f"  {candidate.label}: least margin {least:.3f} ({shown})")
    return "\n".join(lines)


def table(title, header, rows):
    """An RST table under its title, its columns as wide as their widest cell."""
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(f"{cell!s:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    body = [rule, line(header), rule] + [line(row) for row in rows] + [rule]
    return [f".. table:: {title}", ""] + ["   " + text for text in body] + [""]


def document(best, results, command):
    candidate, figures, least, _ = best
    lines = [f".. generated by ``{command}``, do not edit", ""]
    lines += table("Settings of the sizing", ["setting", "value"], [
        ["corners", ", ".join(CORNERS)],
        ["photocurrents (A)", ", ".join(f"{current:g}" for current in PHOTOCURRENTS)],
        ["margin on the gain band (V per e-fold)", f"{MARGIN['gain']:g}"],
        ["margin on the overshoot", f"{MARGIN['overshoot']:g}"],
        ["margin on the rise-time spread", f"{MARGIN['spread']:g}"],
        ["Rb and Ro moved either way in the spread (%)", f"{DRIFT * 100:g}"],
        ["margin on the supply current (nA)", f"{MARGIN['supply'] * 1e9:g}"],
    ])
    low_key, low = min(sorted(figures.gain.items()), key=lambda item: item[1])
    high_key, high = worst(figures.gain)
    over_key, over = worst(figures.overshoot)
    spread_key, spread = worst(figures.spread)
    lines += table(f"Chosen candidate, {candidate.label}", ["figure", "value", "at"], [
        ["least margin", f"{least:.3f}", ""],
        ["lowest gain (V per e-fold)", f"{low:.3f}", f"{low_key[0]}, {low_key[1]:g} A"],
        ["highest gain (V per e-fold)", f"{high:.3f}", f"{high_key[0]}, {high_key[1]:g} A"],
        ["largest overshoot", f"{over:.3f}", f"{over_key[0]}, {over_key[1]:g} A"],
        ["largest rise-time spread, Rb and Ro moved", f"{spread:.2f}", spread_key],
        ["supply current per pixel (nA)", f"{figures.supply * 1e9:.1f}", "1 nA"],
    ])
    ranked = sorted(results, key=lambda item: -item[2])[:10]
    names = ["gain", "overshoot", "spread", "supply"]
    rows = []
    for other, _, margin, margins in ranked:
        rows.append([other.ratio, f"{other.mirror_w:g}", f"{other.small}/{other.large}",
                     f"{BIAS_ROWS}x{BIAS_COLUMNS} of {other.bias_unit:g}", f"{margin:.3f}"] +
                    [f"{margins[name]:.2f}" if isinstance(margins.get(name), float) else "-" for name in names])
    lines += table(f"The best {len(ranked)} of {len(results)} candidates",
                   ["ratio", "mirror W (um)", "divider", "bias (um)", "least margin"] + names, rows)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.sizing")
    parser.add_argument("--points", default=str(OPERATING_POINTS))
    parser.add_argument("--write", help="the sizes file to write, design/sizes.tcl to replace it")
    parser.add_argument("--check", action="store_true", help="judge the sizes of design/sizes.tcl alone")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--document", help="the tables of the result, doc/generated/sizing.rst")
    parser.add_argument("--uncoupled", action="store_true",
                        help="leave out the coupling of Cc and M2's gate-drain overlap from vo to pd")
    parser.add_argument("--model", action="store_true",
                        help="print the drawn design's poles, zeros, Q and step figures at every corner")
    arguments = parser.parse_args(argv)

    path = pathlib.Path(arguments.points)
    if not path.exists():
        print(f"sizing: {path} is missing, run tclsh studies/operating_points.tcl first", file=sys.stderr)
        return 1
    coupled = not arguments.uncoupled
    try:
        points = read_operating_points(path.read_text())
        if arguments.model:
            print(model_report(points, read_sizes(SIZES.read_text()), coupled))
            return 0
        if arguments.check:
            best, results = choose(points, [drawn(points, read_sizes(SIZES.read_text()))], coupled=coupled)
        else:
            best, results = choose(points, candidates(), arguments.workers, coupled)
    except ValueError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    text = report(best, results)
    print(text)

    # page and sizes file
    if arguments.document:
        command = "build/venv/bin/python -m model.sizing " + " ".join(argv if argv is not None else sys.argv[1:])
        pathlib.Path(arguments.document).write_text(document(best, results, command))
    if arguments.write:
        source = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        pathlib.Path(arguments.write).write_text(sizes_text(best[0], source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
