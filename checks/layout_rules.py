#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import sys
import xml.etree.ElementTree

import klayout.db as db

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
LATCHUP_LIMIT = 20.0
GROUP_REACH = 1.0
CONTACT_REACH = 1.0
GAP_CLOSE = 1.0

# name, layer, wider than, run above, least space
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[rule for level in range(2, 6) for rule in (
        (f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
        (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
SEARCH_FACTOR = 4.0

LAYER_NAMES = ["Activ.drawing", "GatPoly.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
               "PWell.block", "Cont.drawing"] + sorted({f"{rule[1]}.drawing" for rule in WIDE_RULES})


class CheckError(Exception):
    pass


def read_layer_map(pdk):
    path = pathlib.Path(pdk) / LAYER_PROPERTIES
    try:
        tree = xml.etree.ElementTree.parse(path)
    except (OSError, xml.etree.ElementTree.ParseError) as error:
        raise CheckError(f"layer map: cannot read {path}: {error}")
    found = {}
    for entry in tree.iter():
        if entry.tag not in ("properties", "group-members"):
            continue
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match and name not in found:
            found[name] = (int(match[1]), int(match[2]))
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise CheckError(f"layer map: {path} has no {', '.join(missing)}")
    return {name: found[name] for name in LAYER_NAMES}


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"


def point_text(box, dbu):
    center = box.center()
    return f"({um(center.x, dbu)}, {um(center.y, dbu)})"


class Cell:
    def __init__(self, path, layer_map):
        self.name = path.stem
        self.layer_map = layer_map
        self.layout = db.Layout()
        if not path.is_file():
            raise CheckError(f"{self.name}: no file {path}")
        if path.stat().st_size == 0:
            raise CheckError(f"{self.name}: {path} is empty")
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{self.name}: cannot read {path} as GDS: {str(error).splitlines()[0]}")
        self.cell = self.layout.cell(self.name)
        if self.cell is None:
            raise CheckError(f"{self.name}: {path} holds no cell {self.name}")
        if self.cell.bbox().empty():
            raise CheckError(f"{self.name}: cell {self.name} in {path} has no shapes")
        self.dbu = self.layout.dbu
        self.regions = {}
        self.missing = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*self.layer_map[name])
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = shapes.merged()
        return self.regions[name]

    def need(self, name, rule):
        if self.region(name).is_empty():
            self.missing.setdefault(name, []).append(rule)

    def units(self, microns):
        return int(round(microns / self.dbu))


def disc(radius):
    # enough corners that the facets fall short of the circle by half a database unit
    count = max(16, min(4096, math.ceil(math.pi / math.acos(1.0 - 0.5 / radius))))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def grown(region, radius):
    # the minkowski sum with a disc, built from edge strips and vertex discs because
    # Region.minkowski_sum takes seconds a call on the group
    if radius <= 0:
        return region.dup()
    pen = disc(radius)
    result = region.dup()
    result += region.edges().extended(0, 0, radius, radius, False)
    for polygon in region.each():
        corners = list(polygon.each_point_hull())
        for index in range(polygon.holes()):
            corners += list(polygon.each_point_hole(index))
        for corner in corners:
            result.insert(pen.moved(corner.x, corner.y))
    return result.merged()


def latchup(cell, lines, failures):
    dbu = cell.dbu
    # N+ area and substrate ties as the kit's own DRC deck derives them
    outside = cell.region("NWell.drawing") + cell.region("PWell.block")
    active = cell.region("Activ.drawing")
    psd = cell.region("pSD.drawing")
    nplus = (active - psd - cell.region("nSD.block") - outside).merged()
    ties = ((active & psd) - outside).merged()
    if nplus.is_empty():
        lines.append("  LU.b    no N+ area outside an n-well")
        return
    cell.need("pSD.drawing", "LU.b")
    limit = cell.units(LATCHUP_LIMIT)
    if ties.is_empty():
        lines.append("  LU.b    N+ area but no substrate tie")
        for polygon in nplus.each():
            failures.append(f"LU.b: {cell.name}: N+ box {box_text(polygon.bbox(), dbu)} has no substrate tie")
        return

    def covered(radius):
        return (nplus - grown(ties, radius)).is_empty()

    # two units of slack for the disc's facets and the grid
    passed = covered(limit + 2)
    low, high = 0, limit + 2
    if not passed:
        span = nplus.bbox() + ties.bbox()
        low, high = limit + 2, int(math.hypot(span.width(), span.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    lines.append(f"  LU.b    worst N+ to substrate tie {um(high, dbu)} um, limit {LATCHUP_LIMIT:g} um")
    if not passed:
        far = (nplus - grown(ties, limit)).merged()
        for polygon in far.each():
            failures.append(f"LU.b: {cell.name}: N+ box {box_text(polygon.bbox(), dbu)} "
                            f"is more than {LATCHUP_LIMIT:g} um from a substrate tie")


def line_key(edge):
    # edge line and span
    if edge.x1 == edge.x2:
        return ("x", edge.x1), min(edge.y1, edge.y2), max(edge.y1, edge.y2)
    if edge.y1 == edge.y2:
        return ("y", edge.y1), min(edge.x1, edge.x2), max(edge.x1, edge.x2)
    return None, 0, 0


def wide_outline(metal, half):
    # a wide line is the part of the metal in which a square of the rule's width fits
    opened = metal.sized(-half).sized(half)
    spans = {}
    for edge in (opened.edges() & metal.edges()).merged().each():
        key, low, high = line_key(edge)
        if key is not None:
            spans.setdefault(key, []).append((low, high))
    return spans


def wide_run(outline, edge):
    # the longest stretch of the edge along a wide line. A slanted edge has none, because
    # the opening moves slanted edges off the grid and so off the metal's own edges
    key, low, high = line_key(edge)
    best = 0
    for start, end in outline.get(key, []):
        best = max(best, min(end, high) - max(start, low))
    return best


def wide_spacing(cell, rule, lines, failures):
    name, layer, width, run, space = rule
    dbu = cell.dbu
    metal = cell.region(f"{layer}.drawing")
    if metal.is_empty():
        lines.append(f"  {name:7} no {layer}")
        return
    half = cell.units(width / 2)
    run_units = cell.units(run)
    search = cell.units(space * SEARCH_FACTOR)
    outline = wide_outline(metal, half)
    if not outline:
        lines.append(f"  {name:7} no {layer} line wider than {width:g} um")
        return
    pairs = metal.space_check(search, False, db.Metrics.Projection, None, run_units + 1, None)
    least = None
    offending = []
    for pair in pairs.each():
        if max(wide_run(outline, pair.first), wide_run(outline, pair.second)) <= run_units:
            continue
        distance = pair.distance()
        least = distance if least is None else min(least, distance)
        if distance < cell.units(space):
            offending.append(pair)
    if least is None:
        lines.append(f"  {name:7} no space under {SEARCH_FACTOR * space:g} um beside a {layer} line "
                     f"wider than {width:g} um over more than {run:g} um")
        return
    lines.append(f"  {name:7} least space {um(least, dbu)} um, limit {space:g} um")
    for pair in offending:
        failures.append(f"{name}: {cell.name}: space {um(pair.distance(), dbu)} um at "
                        f"{box_text(pair.bbox(), dbu)}, below {space:g} um")


def holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def ring_around(loops, group):
    for polygon in loops.each():
        if not group.bbox().inside(polygon.bbox()):
            continue
        for hole in holes(polygon):
            if (group - db.Region(hole)).is_empty():
                return polygon
    return None


def gap_near(loop_source, group, close):
    # where closing fills a gap
    closed = loop_source.sized(close).sized(-close).merged()
    ring = ring_around(closed, group)
    if ring is None:
        return None
    filled = (db.Region(ring) - loop_source).merged()
    pieces = sorted(filled.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return pieces[0].bbox() if pieces else ring.bbox()


def guard_rings(cell, lines, failures):
    dbu = cell.dbu
    active = cell.region("Activ.drawing")
    channels = (active & cell.region("GatPoly.drawing")).merged()
    if channels.is_empty():
        lines.append("  rings   no gate channel")
        return
    cell.need("Cont.drawing", "guard ring")
    cell.need("Metal1.drawing", "guard ring")
    psd = cell.region("pSD.drawing")
    nwell = cell.region("NWell.drawing")
    outside = nwell + cell.region("PWell.block")
    taps = {
        "nMOS": ("ptap", ((active & psd) - outside).merged()),
        "pMOS": ("ntap", ((active - psd - cell.region("nSD.block")) & nwell).merged()),
    }
    kinds = {"nMOS": (channels - psd - outside).merged(), "pMOS": (channels & psd & nwell).merged()}
    if not kinds["nMOS"].is_empty():
        cell.need("pSD.drawing", "guard ring")
    if not (channels & psd).is_empty():
        cell.need("NWell.drawing", "guard ring")
    reach = cell.units(GROUP_REACH)
    metal = cell.region("Metal1.drawing")
    contacts = cell.region("Cont.drawing")
    counts = []
    rings_found = set()
    for kind, kind_channels in kinds.items():
        if kind_channels.is_empty():
            continue
        tap_name, tap = taps[kind]
        strap = (tap & metal).merged()
        held = (strap & (contacts & strap).sized(cell.units(CONTACT_REACH))).merged()
        groups = sorted(kind_channels.sized(reach).merged().each(),
                        key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        closed = 0
        for area in groups:
            group = kind_channels & db.Region(area)
            where = point_text(group.bbox(), dbu)
            ring = ring_around(held, group)
            if ring is not None:
                closed += 1
                rings_found.add((tap_name, str(ring.bbox())))
                continue
            detail = f"no {tap_name} around it"
            stages = ((tap, f"its {tap_name} ring is open at"), (strap, f"Metal1 over its {tap_name} ring is open at"),
                      (held, f"its {tap_name} ring lacks contacts at"))
            for source, what in stages:
                if ring_around(source, group) is not None:
                    continue
                gap = gap_near(source, group, cell.units(GAP_CLOSE))
                if gap is not None:
                    detail = f"{what} {point_text(gap, dbu)}"
                break
            failures.append(f"guard ring: {cell.name}: {kind} group at {where} has no closed {tap_name} ring ({detail})")
        counts.append(f"{kind} groups {len(groups)}, in closed {tap_name} rings {closed}")
    lines.append(f"  rings   {'; '.join(counts)}; rings found {len(rings_found)}")


def check_cell(path, layer_map, lines, failures):
    cell = Cell(path, layer_map)
    lines.append(cell.name)
    latchup(cell, lines, failures)
    for rule in WIDE_RULES:
        wide_spacing(cell, rule, lines, failures)
    guard_rings(cell, lines, failures)
    for name, rules in cell.missing.items():
        layer, datatype = layer_map[name]
        failures.append(f"missing layer: {cell.name}: {name} ({layer}/{datatype}), needed by "
                        f"{' and '.join(dict.fromkeys(rules))}, has no shapes in the cell")
    return cell.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="MEEPA layout rule check")
    parser.add_argument("gds", nargs="+", type=pathlib.Path, help="CELL.gds, one per cell")
    parser.add_argument("--pdk", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2")
    parser.add_argument("--report", type=pathlib.Path)
    options = parser.parse_args(argv)

    lines = []
    failures = []
    measured = []
    try:
        layer_map = read_layer_map(options.pdk)
    except CheckError as error:
        layer_map = None
        failures.append(str(error))
    if layer_map is not None:
        lines.append(f"layout rules, layers from {options.pdk / LAYER_PROPERTIES}")
        lines.append(f"transistor group: gate channels of one kind whose boxes, grown by {GROUP_REACH:g} um, touch")
        lines.append(f"closed ring: a loop of tap under Metal1 within {CONTACT_REACH:g} um of its contacts, "
                     f"whose hole holds the group")
        for path in options.gds:
            cell_failures = []
            try:
                measured.append(check_cell(path, layer_map, lines, cell_failures))
            except CheckError as error:
                cell_failures.append(f"not measured: {error}")
            except Exception as error:
                cell_failures.append(f"not measured: {path.stem}: {type(error).__name__}: {error}")
            lines.extend(f"  {failure}" for failure in cell_failures)
            failures.extend(cell_failures)
    unmeasured = [path.stem for path in options.gds if path.stem not in measured]
    verdict = f"FAIL, findings {len(failures)}" if failures else "PASS"
    if unmeasured:
        verdict += f", not measured: {' '.join(unmeasured)}"
    if layer_map is None:
        lines.extend(failures)
    lines.append(f"layout rules: {verdict}")

    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if options.report:
        options.report.parent.mkdir(parents=True, exist_ok=True)
        options.report.write_text(text)
    return 1 if failures or unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
