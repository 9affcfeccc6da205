import argparse
import csv
import io
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace

from scipy.optimize import brentq

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import step_figures  # noqa: E402
from model import sizing, third_order  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SHARED = ROOT.parent / "shared"
FOLDER = pathlib.Path("/tmp/edge")
RESULTS = ROOT / "studies" / "results" / "rise_time_edge.csv"
DOCUMENT = ROOT / "doc" / "generated" / "rise_time_edge.rst"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
CONFIG = "signoff/photoreceptor.toml"
GROUP = "photoreceptor_group"

# rows that the two faults are expected to fail
OVERSHOOT = 0.2
SPREAD = 3.0

# a first peak below this fraction of the step is the fast rise of the slow side of the edge,
# which the bias pole completes later; a step without a peak, or whose peak clears it, is one rise
CLEAR = 0.9

# a corner's spread above this many times its spread at the drawn design counts as the jump
JUMP = 2.0

BIAS_CORNERS = ("ff_cold", "ss_hot")
MIRROR_CORNERS = ("ss_cold",)
CURRENTS = sizing.PHOTOCURRENTS
SIMILARITY = {"10p": 1e-11, "100p": 1e-10, "1n": 1e-9, "10n": 1e-8}

# the drawn design and the two faults, as their sizes and patches give them
DRAWN_UNIT = 24.3
DRAWN_RATIO = 28
FAULT_UNIT = 11.0
FAULT_RATIO = 14

# model sweep of the bias array, in pF
FINE_STEP = 0.02


@dataclass(frozen=True)
class Variant:
    name: str
    capacitance: float
    unit: float
    ratio: int
    similarity: tuple
    step: tuple

    @property
    def arrayless(self):
        return self.unit == 0


def unit_side(capacitance, grid=0.01):
    """Side of each of the 2 x 2 units that gives the array's capacitance at the typical MIM section."""
    if capacitance < 0:
        raise ValueError(f"a capacitance of {capacitance} F cannot be drawn")
    if capacitance == 0:
        return 0.0
    units = sizing.BIAS_ROWS * sizing.BIAS_COLUMNS
    side = brentq(lambda side: units * sizing.mim(side, "tt") - capacitance, 0.0, 1000.0, xtol=1e-9)
    return round(side / grid) * grid if grid else side


def variants():
    # the 3.6 and 0.73 pF points keep the drawn design's and the fault's units, 0.6 % below and
    # 0.2 % above the sides that the capacitances give
    found = [Variant("drawn", 3.6e-12, DRAWN_UNIT, DRAWN_RATIO, BIAS_CORNERS + MIRROR_CORNERS,
                     BIAS_CORNERS + MIRROR_CORNERS)]
    for capacitance in (2.4e-12, 1.8e-12, 1.2e-12, 0.73e-12, 0.3e-12, 0.0):
        unit = FAULT_UNIT if math.isclose(capacitance, 0.73e-12) else unit_side(capacitance)
        found.append(Variant(f"bias_{capacitance * 1e12:g}", capacitance, round(unit, 2), DRAWN_RATIO,
                             BIAS_CORNERS, BIAS_CORNERS))
    # the halved mirror's spread at every corner, to find the one closest to its row
    for ratio in (20, FAULT_RATIO, 10, 7):
        corners = tuple(sizing.CORNERS) if ratio == FAULT_RATIO else MIRROR_CORNERS
        found.append(Variant(f"mirror_{ratio}", 3.6e-12, DRAWN_UNIT, ratio, corners, MIRROR_CORNERS))
    return found


def variant(name):
    for candidate in variants():
        if candidate.name == name:
            return candidate
    raise ValueError(f"no variant {name}; the variants are {' '.join(item.name for item in variants())}")


# the generator draws at least one unit of the kit's least side, so the variant without a bias
# array leaves the array out of the group's layout and schematic instead
ARRAYLESS_PATCH = """\
--- a/layout/cells/photoreceptor_group.tcl
+++ b/layout/cells/photoreceptor_group.tcl
@@ -14,31 +14,6 @@ foreach net {vss vb vdd col} {
     lassign [meepa::port_box pixel0 $net] - y1 - y2
     dict set rail $net [meepa::snap [expr {($y1 + $y2) / 2.0}]]
 }
-set bias_x [expr {$pixels * $pitch + 0.8}]
-meepa::place_cell photoreceptor_group biascap_group bias $bias_x 0
-lassign [meepa::bbox bias] bias_left bias_bottom bias_right bias_top
-
-# vb and vdd rails
-set rails_end [expr {$bias_right - 0.15}]
-foreach net {vb vdd} {
-    meepa::wire metal2 [expr {$pixels * $pitch - 0.5}] [dict get $rail $net] $rails_end [dict get $rail $net] 0.6
-}
-
-# the capacitor draws nothing below Metal4, so its Metal4 ports are taken up on Metal3 to the rails
-proc bias_port {port net x} {
-    global rail
-    lassign [meepa::port_box bias $port] x1 y1 x2 y2
-    set y [expr {($y1 + $y2) / 2.0}]
-    meepa::via 3 $x $y
-    meepa::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
-    meepa::wire metal3 $x $y $x [dict get $rail $net]
-    meepa::via 2 $x [dict get $rail $net]
-}
-lassign [meepa::port_box bias top] x1 - x2
-bias_port top vb [expr {($x1 + $x2) / 2.0}]
-lassign [meepa::port_box bias bottom] x1 - x2
-bias_port bottom vdd [expr {($x1 + $x2) / 2.0}]
-
 # port labels
 set boxes {}
 for {set pixel 0} {$pixel < $pixels} {incr pixel} {
--- a/netlist/cells/photoreceptor_group.tcl
+++ b/netlist/cells/photoreceptor_group.tcl
@@ -1,5 +1,4 @@
 source [file join [file dirname [info script]] photoreceptor_pixel.tcl]
-source [file join [file dirname [info script]] biascap_group.tcl]
 
 set ports {}
 for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {lappend ports pd$pixel}
@@ -12,5 +11,4 @@ netlist::subckt photoreceptor_group $ports {
     for {set pixel 0} {$pixel < $sizes::group_pixels} {incr pixel} {
         netlist::line "Xpixel$pixel pd$pixel vo$pixel vb col sel_n$pixel vdd vss photoreceptor_pixel"
     }
-    netlist::line "Xbias vb vdd biascap_group"
 }
"""


# copies

def run_logged(command, cwd, log):
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(command)}\n")
        handle.flush()
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed in {cwd}, see {log}")


def changed_files(root):
    """Paths of the work tree that differ from its last commit, as (path, present)."""
    # no optional locks, so that the status leaves the index of the work tree alone
    result = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=all", "-z"],
                            cwd=root, capture_output=True, text=True, check=True)
    entries = result.stdout.split("\0")
    found = []
    index = 0
    while index < len(entries):
        entry = entries[index]
        index += 1
        if not entry:
            continue
        state, path = entry[:2], entry[3:]
        if "R" in state or "C" in state:
            index += 1
        if path.startswith("build/"):
            continue
        found.append((path, "D" not in state))
    return found


def prepare_base(folder):
    """A clone of the project with the work tree's changes laid over it, shared by every variant."""
    base = folder / "base"
    if (base / ".prepared").exists():
        return base
    if base.exists():
        shutil.rmtree(base)
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(base)], check=True)
    for path, present in changed_files(ROOT):
        target = base / path
        if present:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / path, target)
        elif target.exists():
            target.unlink()
    (base / ".prepared").write_text("")
    return base


def set_size(text, name, value):
    pattern = re.compile(rf"(?m)^([ \t]*variable[ \t]+{name}[ \t]+)\S+[ \t]*$")
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"the sizes file does not set {name} exactly once")
    return pattern.sub(lambda match: f"{match.group(1)}{value}", text)


def prepare_variant(item, folder):
    run = folder / item.name
    copy = run / "main"
    if (run / ".prepared").exists():
        return copy
    base = prepare_base(folder)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copytree(base, copy, symlinks=True)
    (copy / ".prepared").unlink()

    sizes = copy / "design" / "sizes.tcl"
    text = sizes.read_text()
    if not item.arrayless:
        text = set_size(text, "biascap_unit", f"{item.unit:g}")
    text = set_size(text, "mirror_ratio", str(item.ratio))
    sizes.write_text(text)
    if item.arrayless:
        patch = run / "arrayless.patch"
        patch.write_text(ARRAYLESS_PATCH)
        run_logged(["git", "apply", str(patch)], copy, run / "build.log")

    # signoff compares the lock at ../shared
    if SHARED.is_dir():
        shutil.copytree(SHARED, run / "shared", symlinks=True)
    (run / ".prepared").write_text("")
    return copy


def build(item, folder, cpus):
    run = folder / item.name
    if (run / ".built").exists():
        return
    copy = prepare_variant(item, folder)
    run_logged(["taskset", "-c", cpus, "make", "--no-print-directory", "layouts", "netlists", "benches", "lef",
                "osdi", f"PYTHON={PYTHON}"], copy, run / "build.log")
    (run / ".built").write_text("")


def simulate(item, folder, bench, corner, cpus):
    """One bench at one corner, its run folders kept beside the copy, since the next run empties them."""
    run = folder / item.name
    kept = run / "runs" / f"{bench}_{corner}"
    if (kept / ".done").exists():
        return kept
    copy = run / "main"
    log = run / f"{bench}_{corner}.log"
    # a row that the variant misses ends signoff sim with a failure, so its runs are read all the same
    try:
        run_logged(["taskset", "-c", cpus, "signoff", "sim", CONFIG, bench, "--corner", corner], copy, log)
    except RuntimeError as error:
        print(f"rise_time_edge: {error}", file=sys.stderr)
    spec = copy / "build" / "signoff" / f"photoreceptor.sim.{bench}" / "spec" / bench
    folders = sorted(path for path in spec.glob("*") if (path / "steps.txt").is_file()
                     and run_corner(path.name, corner))
    if not folders:
        raise RuntimeError(f"signoff left no run of {bench} at {corner} in {spec}, see {log}")
    if kept.exists():
        shutil.rmtree(kept)
    kept.mkdir(parents=True)
    for path in folders:
        shutil.copytree(path, kept / path.name)
    (kept / ".done").write_text("")
    return kept


def run_corner(name, corner):
    """Whether a run folder's name belongs to the corner and to no longer corner name that starts with it."""
    if name != corner and not name.startswith(corner + "_"):
        return False
    return not any(other != corner and other.startswith(corner) and (name == other or name.startswith(other + "_"))
                   for other in sizing.CORNERS)


# figures

FIGURE_COLUMNS = ["bench", "corner", "point", "figure", "value"]


def measure_runs(kept, bench):
    rows = []
    for folder in sorted(path for path in kept.iterdir() if path.is_dir()):
        if bench == "similarity":
            figures = step_figures.similarity_figures(folder)
            rows += [("", name, value) for name, value in figures.items()]
            continue
        for record in step_figures.read_steps(folder):
            result = step_figures.measure(folder, record)
            point = f"iph={record['iph']:g} contrast={record['contrast']:g}"
            rows += [(point, "overshoot", result.overshoot), (point, "first_peak", result.first_peak),
                     (point, "peaked", 1.0 if result.peaked else 0.0),
                     (point, "rise_time_tau", result.rise_time / record["tau_p"])]
    return rows


def unit_capacitance(fields, process):
    values = dict(field.split("=", 1) for field in fields if "=" in field)
    width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
    if not math.isclose(width, length):
        raise ValueError(f"a bias unit of {width} by {length} um is not square")
    return sizing.mim(width, process)


def built_capacitance(netlist, process="tt"):
    """The bias array's capacitance from the group's schematic as the variant built it."""
    cards = {}
    current = None
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            cards[current] = []
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            cards[current].append(fields)
    if GROUP not in cards:
        raise ValueError(f"the netlist holds no subcircuit {GROUP}")
    placed = [fields for fields in cards[GROUP] if fields[-1] == "biascap_group"]
    if not placed:
        return 0.0
    total = 0.0
    for fields in cards.get("biascap_group", []):
        if "cap_cmim" not in fields:
            continue
        total += unit_capacitance(fields, process)
    if total == 0:
        raise ValueError("the group places the bias array, which holds no cap_cmim")
    return total * len(placed)


def extracted_capacitance(netlist, process="tt"):
    """The bias array's capacitance from the extraction, the cap_cmim cards from vb to vdd."""
    def net(name):
        return name.split("__")[0]

    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if "cap_cmim" not in fields or len(fields) < 4 or {net(fields[1]), net(fields[2])} != {"vb", "vdd"}:
            continue
        total += unit_capacitance(fields, process)
    return total


def run_variant(item, folder, cpus):
    build(item, folder, cpus)
    run = folder / item.name
    copy = run / "main"
    netlist = (copy / "build" / "netlist" / f"{GROUP}.spice").read_text()
    sizes = sizing.read_sizes((copy / "design" / "sizes.tcl").read_text())
    rows = [("layout", "", "", "biascap_pf", built_capacitance(netlist) * 1e12),
            ("layout", "", "", "biascap_unit_um", 0.0 if item.arrayless else sizes["biascap_unit"]),
            ("layout", "", "", "mirror_ratio", sizes["mirror_ratio"])]
    for bench, corners in (("similarity", item.similarity), ("step", item.step)):
        for corner in corners:
            kept = simulate(item, folder, bench, corner, cpus)
            rows += [(bench, corner, point, name, value) for point, name, value in measure_runs(kept, bench)]
    extraction = copy / "build" / "signoff" / "photoreceptor.sim.step" / "netlists" / f"{GROUP}.spice"
    rows.append(("layout", "", "", "biascap_extracted_pf", extracted_capacitance(extraction.read_text()) * 1e12))
    write_figures(run / "figures.csv", rows)
    return rows


def write_figures(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIGURE_COLUMNS)
        for bench, corner, point, name, value in rows:
            writer.writerow([bench, corner, point, name, repr(float(value))])


def read_figures(path):
    """{(bench, corner, point, figure): value} from a variant's figures file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing, run the variant first")
    try:
        rows = list(csv.reader(io.StringIO(path.read_text())))
    except (UnicodeDecodeError, csv.Error) as error:
        raise ValueError(f"{path} cannot be read as CSV: {error}") from None
    if not rows or rows[0] != FIGURE_COLUMNS:
        raise ValueError(f"{path} does not start with the columns {','.join(FIGURE_COLUMNS)}")
    figures = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(FIGURE_COLUMNS):
            raise ValueError(f"{path}, line {number}: not a row of {len(FIGURE_COLUMNS)} fields")
        key = tuple(fields[:4])
        try:
            value = float(fields[4])
        except ValueError:
            raise ValueError(f"{path}, line {number}: {fields[4]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}, line {number}: {fields[4]!r} is not finite")
        if key in figures:
            raise ValueError(f"{path}, line {number}: {' '.join(key)} appears twice")
        figures[key] = value
    if len(figures) == 0:
        raise ValueError(f"{path} holds no figure")
    return figures


# summaries of one variant at one corner

@dataclass(frozen=True)
class Summary:
    spread: float
    overshoot: float
    peaks: dict
    runs: int
    rise_times: dict
    rb: dict

    @property
    def first_peaks(self):
        return tuple(self.peaks.values())

    @property
    def first_peak(self):
        return min(self.first_peaks) if self.first_peaks else None

    @property
    def short(self):
        return sum(1 for peak in self.first_peaks if peak < CLEAR)


def circuit_summary(figures, corner):
    """The similarity bench at one corner, with the step bench where it ran there."""
    def value(bench, point, name):
        key = (bench, corner, point, name)
        if key not in figures:
            raise ValueError(f"no {bench} figure {name} {point} at {corner}")
        return figures[key]

    spread = value("similarity", "", "risetime_spread")
    rise_times = {name: value("similarity", "", f"rise_time_tau_{name}") for name in SIMILARITY}
    points = sorted({key[2] for key in figures if key[0] == "step" and key[1] == corner})
    if not points:
        return Summary(spread=spread, overshoot=None, peaks={}, runs=0, rise_times=rise_times, rb={})
    overshoot = max(value("step", point, "overshoot") for point in points)
    peaks = {point: value("step", point, "first_peak") for point in points if value("step", point, "peaked") > 0.5}
    return Summary(spread=spread, overshoot=overshoot, peaks=peaks, runs=len(points), rise_times=rise_times, rb={})


def model_summary(points, candidate, corner, coupled=True):
    """The model's figures at the operating points' photocurrents, or None where the loop is unstable."""
    products, rise_times, peaks, rb = [], {}, {}, {}
    overshoot = 0.0
    for current in CURRENTS:
        model = sizing.pixel_model(sizing.operating_point(points, corner, current), candidate, coupled=coupled)
        if not third_order.stable(third_order.poles(model.parameters)):
            return None
        figures = sizing.step_figures(model.parameters)
        name = current_name(current)
        rb[name] = model.parameters.Rb
        products.append(figures.rise_time * model.tau_p * current)
        rise_times[name] = figures.rise_time
        overshoot = max(overshoot, figures.overshoot)
        if figures.peaked:
            peaks[name] = figures.first_peak
    return Summary(spread=max(products) / min(products), overshoot=overshoot, peaks=peaks, runs=len(CURRENTS),
                   rise_times=rise_times, rb=rb)


def current_name(current):
    return next(name for name, value in SIMILARITY.items() if math.isclose(value, current))


# the edge and the faults

def past_edge(first_peaks, spreads, reference):
    """Whether a point lies across the edge from the reference point.

    A point is across where one of its first peaks stops short of CLEAR and none of the
    reference's does, or the other way round, or where a corner's spread exceeds JUMP times the
    reference's there. An unstable model (spreads None) counts as across."""
    if spreads is None:
        return True
    reference_peaks, reference_spreads = reference
    short = any(peak < CLEAR for peak in first_peaks)
    reference_short = any(peak < CLEAR for peak in reference_peaks)
    jumped = any(spread > JUMP * reference_spreads[corner] for corner, spread in spreads.items())
    return short != reference_short or jumped


def locate_edge(points):
    """(last value on the reference's side, first value across) for a sweep down from its largest value.

    points maps each swept value to (first peaks, {corner: spread}), the spreads None where the
    model is unstable, and the largest value is the reference. None where no value lies across."""
    if len(points) < 2:
        raise ValueError("an edge needs at least two swept values")
    ordered = sorted(points, reverse=True)
    reference = points[ordered[0]]
    if reference[1] is None:
        raise ValueError(f"the reference point {ordered[0]:g} has no spread")
    for above, value in zip(ordered, ordered[1:]):
        first_peaks, spreads = points[value]
        if past_edge(first_peaks, spreads, reference):
            return above, value
    return None


def failing_value(figures, limit):
    """(last value that meets the limit, first that exceeds it) going down from the largest value.

    figures maps each swept value to its figure, None where the model is unstable, which fails.
    The first item is None where the largest value fails already, and the result None where
    every value meets the limit."""
    if not figures:
        raise ValueError("no figures to judge")
    previous = None
    for value in sorted(figures, reverse=True):
        figure = figures[value]
        if figure is not None and not math.isfinite(figure):
            raise ValueError(f"the figure at {value:g} is not finite: {figure!r}")
        if figure is None or figure > limit:
            return previous, value
        previous = value
    return None


def fine_sweep(points, drawn, corner, coupled=True):
    """The model from the drawn bias array down to none in steps of FINE_STEP, {Cb at tt: summary}."""
    top = sizing.BIAS_ROWS * sizing.BIAS_COLUMNS * sizing.mim(drawn.bias_unit, "tt")
    values = [top] + [index * FINE_STEP * 1e-12 for index in range(int(top / (FINE_STEP * 1e-12)), -1, -1)]
    sweep = {}
    for capacitance in values:
        candidate = replace(drawn, bias_unit=unit_side(capacitance, grid=None)) if capacitance < top else drawn
        sweep[capacitance] = model_summary(points, candidate, corner, coupled)
    return sweep


def fine_edge(sweep, corner):
    """(Cb above the edge, Cb across it, the summary across it) of a fine sweep, or None."""
    edge = locate_edge({value: ((), None) if summary is None else (summary.first_peaks, {corner: summary.spread})
                        for value, summary in sweep.items()})
    return None if edge is None else (edge[0], edge[1], sweep[edge[1]])


def current_edges(sweep):
    """For each photocurrent, the largest Cb of a fine sweep at which its first peak crosses CLEAR
    from the side it takes at the drawn Cb, and Rb there."""
    ordered = sorted(sweep, reverse=True)
    reference = sweep[ordered[0]]
    found = {}
    for name in reference.rise_times:
        short = reference.peaks.get(name, 1.0) < CLEAR
        for capacitance in ordered[1:]:
            summary = sweep[capacitance]
            if summary is None or (summary.peaks.get(name, 1.0) < CLEAR) != short:
                found[name] = (capacitance, None if summary is None else summary.rb[name])
                break
    return found


def candidate_of(item, drawn):
    return replace(drawn, bias_unit=item.unit, ratio=item.ratio)


# results

RESULT_COLUMNS = ["variant", "biascap_unit_um", "biascap_pf", "biascap_extracted_pf", "mirror_ratio", "corner",
                  "source", "spread", "overshoot", "first_peak", "peaked", "short", "runs", "rise_tau_10p",
                  "rise_tau_100p", "rise_tau_1n", "rise_tau_10n", "rb_low", "rb_high"]


def sweeps_of(item):
    found = set()
    if item.ratio == DRAWN_RATIO:
        found.add("bias")
    if item.unit == DRAWN_UNIT:
        found.add("mirror")
    return found


def result_row(item, layout, corner, source, summary):
    row = {"variant": item.name, "biascap_unit_um": f"{layout['biascap_unit_um']:g}",
           "biascap_pf": f"{layout['biascap_pf']:.4f}", "biascap_extracted_pf": f"{layout['biascap_extracted_pf']:.4f}",
           "mirror_ratio": f"{layout['mirror_ratio']:g}", "corner": corner, "source": source}
    if summary is None:
        row["spread"] = "unstable"
        return row
    row.update(spread=f"{summary.spread:.4f}", runs=str(summary.runs))
    if summary.overshoot is not None:
        row.update(overshoot=f"{summary.overshoot:.4f}", peaked=str(len(summary.peaks)),
                   short=str(summary.short),
                   first_peak="" if summary.first_peak is None else f"{summary.first_peak:.4f}")
    for name in SIMILARITY:
        if name in summary.rise_times:
            row[f"rise_tau_{name}"] = f"{summary.rise_times[name]:.3f}"
    if summary.rb:
        row.update(rb_low=f"{min(summary.rb.values()):.3f}", rb_high=f"{max(summary.rb.values()):.3f}")
    return row


def read_results(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        reader = csv.DictReader(io.StringIO(path.read_text()))
        rows = list(reader)
    except (UnicodeDecodeError, csv.Error) as error:
        raise ValueError(f"{path} cannot be read as CSV: {error}") from None
    if reader.fieldnames != RESULT_COLUMNS:
        raise ValueError(f"{path} does not hold the columns {','.join(RESULT_COLUMNS)}")
    if not rows:
        raise ValueError(f"{path} holds no row")
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise ValueError(f"{path}, line {number}: not a row of {len(RESULT_COLUMNS)} fields")
        if row["source"] not in ("circuit", "model"):
            raise ValueError(f"{path}, line {number}: unknown source {row['source']!r}")
        if row["source"] == "model" and row["spread"] == "unstable":
            continue
        for name in ("biascap_pf", "mirror_ratio", "spread"):
            try:
                value = float(row[name])
            except ValueError:
                raise ValueError(f"{path}, line {number}: {name} {row[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}, line {number}: {name} {row[name]!r} is not finite")
    return rows


def interval(edge, unit, digits):
    if edge is None:
        return "none in the sweep"
    above, at = edge
    if above is None:
        return f"at {at * unit:.{digits}f}, the largest value"
    return f"between {above * unit:.{digits}f} and {at * unit:.{digits}f}"


def least_peak(summaries):
    peaks = [peak for summary in summaries for peak in summary.first_peaks]
    return f"{min(peaks):.3f}" if peaks else "none"


def sweep_table(title, records, sweep, corners):
    header = ["variant", "Cb (pF)", "ratio"] + [f"spread {corner}" for corner in corners]
    header += ["overshoot", "least first peak", "peaked", "short of 0.9"]
    header += [f"model spread {corner}" for corner in corners]
    header += ["model overshoot", "model least first peak", "Rb"]
    rows = []
    for item, layout, circuit, model in records:
        if sweep not in sweeps_of(item):
            continue
        measured = [circuit[corner] for corner in corners]
        stable = [model[corner] for corner in corners if model[corner] is not None]
        rb = [value for summary in stable for value in summary.rb.values()]
        row = [item.name, f"{layout['biascap_extracted_pf']:.3f}", f"{layout['mirror_ratio']:g}"]
        row += [f"{summary.spread:.2f}" for summary in measured]
        runs = sum(summary.runs for summary in measured)
        row += [f"{max(summary.overshoot for summary in measured):.3f}", least_peak(measured),
                f"{sum(len(summary.peaks) for summary in measured)} of {runs}",
                f"{sum(summary.short for summary in measured)}"]
        row += ["unstable" if model[corner] is None else f"{model[corner].spread:.2f}" for corner in corners]
        row += [f"{max(summary.overshoot for summary in stable):.3f}" if stable else "-", least_peak(stable),
                f"{min(rb):.2f} to {max(rb):.2f}" if rb else "-"]
        rows.append(row)
    return sizing.table(title, header, rows)


def document(command, records, summaries):
    lines = [f".. generated by ``{command}``, do not edit", ""]
    lines += sizing.table("Settings of the study", ["setting", "value"], [
        ["corners of the bias sweep", ", ".join(BIAS_CORNERS)],
        ["corners of the mirror sweep", ", ".join(MIRROR_CORNERS)],
        ["photocurrents of the circuit (A)", ", ".join(f"{value:g}" for value in SIMILARITY.values())],
        ["photocurrents of the model (A)", ", ".join(f"{value:g}" for value in CURRENTS)],
        ["first peak of the slow side, below", f"{CLEAR:g}"],
        ["spread jump, times that of the drawn design", f"{JUMP:g}"],
        ["overshoot row, at most", f"{OVERSHOOT:g}"],
        ["similarity row, at most", f"{SPREAD:g}"],
        ["step of the model's sweep of Cb (pF)", f"{FINE_STEP:g}"],
        ["Cb", "the 2 x 2 cap_cmim units between vb and vdd in the extraction, at the typical MIM section"],
    ])
    lines += sweep_table(f"Bias array at {DRAWN_RATIO} mirror units", records, "bias", BIAS_CORNERS)
    lines += sweep_table("Mirror ratio with the drawn bias array", records, "mirror", MIRROR_CORNERS)

    rows = []
    for item, layout, circuit, model in records:
        for corner in item.similarity:
            if corner not in item.step:
                rows.append([item.name, corner, f"{circuit[corner].spread:.2f}",
                             "unstable" if model[corner] is None else f"{model[corner].spread:.2f}"])
    if rows:
        lines += sizing.table("Similarity spread at further corners", ["variant", "corner", "spread",
                                                                        "model spread"], rows)

    rows = []
    for corner, coupled in summaries["fine"]:
        found = summaries["fine"][corner, coupled]
        if found is None:
            edge, rb = "none down to 0 pF", "-"
        else:
            above, at, summary = found
            edge = f"{above * 1e12:.2f} to {at * 1e12:.2f}"
            rb = "unstable" if summary is None else \
                f"{min(summary.rb.values()):.2f} to {max(summary.rb.values()):.2f}"
        edges = summaries["current"][corner, coupled]
        rows.append([corner, "yes" if coupled else "no", edge, rb] + [
            "none" if name not in edges else f"{edges[name][0] * 1e12:.2f} (unstable)" if edges[name][1] is None
            else f"{edges[name][0] * 1e12:.2f} (Rb {edges[name][1]:.2f})" for name in map(current_name, CURRENTS)])
    lines += sizing.table("Edge of the model on its sweep of the bias array", [
        "corner", "coupled", "edge between (pF)", "Rb across the edge"] + [f"edge at {name} (pF)"
                                                              for name in map(current_name, CURRENTS)], rows)

    rows = [
        ["edge of the bias sweep (pF)", interval(summaries["edge"]["bias", "circuit"], 1e12, 2),
         interval(summaries["edge"]["bias", "model"], 1e12, 2)],
        ["edge of the mirror sweep (units)", interval(summaries["edge"]["mirror", "circuit"], 1, 0),
         interval(summaries["edge"]["mirror", "model"], 1, 0)],
    ]
    for label, key, unit, digits in (("bias array fails the overshoot row (pF)", ("bias", "overshoot"), 1e12, 2),
                                     ("bias array fails the similarity row (pF)", ("bias", "spread"), 1e12, 2),
                                     ("mirror fails the similarity row (units)", ("mirror", "spread"), 1, 0),
                                     ("mirror fails the overshoot row (units)", ("mirror", "overshoot"), 1, 0)):
        cells = [label]
        for source in ("circuit", "model"):
            text = interval(summaries["fails"][key + (source,)], unit, digits)
            worst = summaries["worst"][key + (source,)]
            if worst is not None:
                text += f", largest {worst[1]:.3f} at {worst[0] * unit:.{digits}f}"
            cells.append(text)
        rows.append(cells)
    lines += sizing.table("Edge and faults", ["item", "circuit", "model"], rows)
    return "\n".join(lines).rstrip() + "\n"


def summarise(records, points, drawn):
    summaries = {"edge": {}, "fails": {}, "worst": {}, "fine": {}, "current": {}}
    for sweep, corners in (("bias", BIAS_CORNERS), ("mirror", MIRROR_CORNERS)):
        chosen = [record for record in records if sweep in sweeps_of(record[0])]
        for source in ("circuit", "model"):
            edges, overshoots, spreads = {}, {}, {}
            for item, layout, circuit, model in chosen:
                value = layout["biascap_pf"] * 1e-12 if sweep == "bias" else layout["mirror_ratio"]
                at = [(circuit if source == "circuit" else model)[corner] for corner in corners]
                if any(summary is None for summary in at):
                    edges[value] = ((), None)
                    overshoots[value] = spreads[value] = None
                    continue
                edges[value] = (tuple(peak for summary in at for peak in summary.first_peaks),
                                {corner: summary.spread for corner, summary in zip(corners, at)})
                overshoots[value] = max(summary.overshoot for summary in at)
                spreads[value] = max(summary.spread for summary in at)
            summaries["edge"][sweep, source] = locate_edge(edges)
            for row, figures, limit in (("overshoot", overshoots, OVERSHOOT), ("spread", spreads, SPREAD)):
                summaries["fails"][sweep, row, source] = failing_value(figures, limit)
                stable = {value: figure for value, figure in figures.items() if figure is not None}
                summaries["worst"][sweep, row, source] = max(stable.items(), key=lambda item: item[1]) \
                    if stable else None
    # the model without the couplings of Cc and the overlaps as well, the form in which the edge was found
    for coupled in (True, False):
        for corner in BIAS_CORNERS:
            sweep = fine_sweep(points, drawn, corner, coupled)
            summaries["fine"][corner, coupled] = fine_edge(sweep, corner)
            summaries["current"][corner, coupled] = current_edges(sweep)
    return summaries


def report(folder, points_path, results, document_path, command):
    points = sizing.read_operating_points(pathlib.Path(points_path).read_text())
    drawn = sizing.drawn(points, sizing.read_sizes(sizing.SIZES.read_text()))
    if (drawn.ratio, drawn.bias_unit) != (DRAWN_RATIO, DRAWN_UNIT):
        raise ValueError(f"the drawn design holds {drawn.ratio} mirror units and a bias unit of "
                         f"{drawn.bias_unit} um, the study {DRAWN_RATIO} and {DRAWN_UNIT} um")

    records = []
    for item in variants():
        figures = read_figures(folder / item.name / "figures.csv")
        layout = {}
        for name in ("biascap_pf", "biascap_extracted_pf", "biascap_unit_um", "mirror_ratio"):
            if ("layout", "", "", name) not in figures:
                raise ValueError(f"the figures of {item.name} hold no {name}")
            layout[name] = figures[("layout", "", "", name)]
        if not math.isclose(layout["biascap_pf"], layout["biascap_extracted_pf"], rel_tol=1e-3, abs_tol=1e-6):
            raise ValueError(f"the bias array of {item.name} reads {layout['biascap_pf']:.4f} pF in the schematic and "
                             f"{layout['biascap_extracted_pf']:.4f} pF in the extraction")
        candidate = candidate_of(item, drawn)
        circuit = {corner: circuit_summary(figures, corner) for corner in item.similarity}
        for corner in item.step:
            if circuit[corner].overshoot is None:
                raise ValueError(f"the figures of {item.name} hold no step run at {corner}")
        model = {corner: model_summary(points, candidate, corner) for corner in item.similarity}
        records.append((item, layout, circuit, model))
    summaries = summarise(records, points, drawn)

    results = pathlib.Path(results)
    results.parent.mkdir(parents=True, exist_ok=True)
    with open(results, "w", newline="") as handle:
        writer = csv.DictWriter(handle, RESULT_COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        for item, layout, circuit, model in records:
            for corner in item.similarity:
                writer.writerow(result_row(item, layout, corner, "circuit", circuit[corner]))
                writer.writerow(result_row(item, layout, corner, "model", model[corner]))
    read_results(results)
    text = document(command, records, summaries)
    pathlib.Path(document_path).write_text(text)
    return text, summaries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="build/venv/bin/python studies/rise_time_edge.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("variants", help="list the variants and their unit sides")
    run = commands.add_parser("run", help="build and simulate variants, one after another")
    run.add_argument("names", nargs="+")
    run.add_argument("--folder", default=str(FOLDER))
    run.add_argument("--cpus", default="2-7", help="the cores for taskset")
    summary = commands.add_parser("report", help="the model at the same points, the results and the table")
    summary.add_argument("--folder", default=str(FOLDER))
    summary.add_argument("--points", required=True, help="operating points of the drawn design")
    summary.add_argument("--results", default=str(RESULTS.relative_to(ROOT)))
    summary.add_argument("--document", default=str(DOCUMENT.relative_to(ROOT)))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "variants":
            for item in variants():
                print(f"{item.name}: Cb {item.capacitance * 1e12:g} pF, unit {item.unit:g} um, ratio {item.ratio}, "
                      f"similarity at {' '.join(item.similarity)}, step at {' '.join(item.step)}")
            return 0
        if arguments.command == "run":
            chosen = [variant(name) for name in arguments.names]
            for item in chosen:
                rows = run_variant(item, pathlib.Path(arguments.folder), arguments.cpus)
                print(f"{item.name}: {len(rows)} figures in {pathlib.Path(arguments.folder) / item.name}")
            return 0
        command = "build/venv/bin/python studies/rise_time_edge.py " + " ".join(
            argv if argv is not None else sys.argv[1:])
        text, _ = report(pathlib.Path(arguments.folder), arguments.points, arguments.results, arguments.document,
                         command)
        print(text)
        return 0
    except (OSError, ValueError, RuntimeError) as error:
        print(f"rise_time_edge: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main())
