import os
import pathlib
import sys

import klayout.db as db

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent / "checks"))

from layout_rules import read_layer_map  # noqa: E402

CUT = 0.16
CUT_PITCH = 0.36


def cuts(x1, y1, x2, y2, skip=None):
    # cuts along the longer side
    shapes = []
    horizontal = x2 - x1 >= y2 - y1
    start, end = (x1, x2) if horizontal else (y1, y2)
    middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    position = start + 0.1
    while position + CUT <= end - 0.1 + 1e-9:
        if skip is None or position + CUT <= skip[0] or position >= skip[1]:
            if horizontal:
                box = (position, middle - CUT / 2, position + CUT, middle + CUT / 2)
            else:
                box = (middle - CUT / 2, position, middle + CUT / 2, position + CUT)
            shapes.append(("Cont.drawing", box))
        position += CUT_PITCH
    return shapes


def tap(x1, y1, x2, y2, kind="ptap", skip=None):
    # straight tap under Metal1
    shapes = [("Metal1.drawing", (x1, y1, x2, y2))]
    horizontal = x2 - x1 >= y2 - y1
    pieces = [(x1, y1, x2, y2)]
    if skip is not None:
        if horizontal:
            pieces = [(x1, y1, skip[0], y2), (skip[1], y1, x2, y2)]
        else:
            pieces = [(x1, y1, x2, skip[0]), (x1, skip[1], x2, y2)]
    for box in pieces:
        shapes.append(("Activ.drawing", box))
        if kind == "ptap":
            shapes.append(("pSD.drawing", box))
    return shapes + cuts(x1, y1, x2, y2, skip)


def ring(x1, y1, x2, y2, kind="ptap", width=0.4, gap=None, bare_side=None):
    # gap leaves tap and cuts out of the right side over a span of y, and bare_side keeps
    # the tap of that side but drops its cuts
    shapes = []
    sides = {
        "bottom": (x1 - width, y1 - width, x2 + width, y1),
        "top": (x1 - width, y2, x2 + width, y2 + width),
        "left": (x1 - width, y1, x1, y2),
        "right": (x2, y1, x2 + width, y2),
    }
    for side, box in sides.items():
        skip = gap if side == "right" else None
        pieces = tap(*box, kind=kind, skip=skip)
        if side == bare_side:
            pieces = [shape for shape in pieces if shape[0] != "Cont.drawing"]
        shapes += pieces
    if kind == "ntap":
        shapes.append(("NWell.drawing", (x1 - width - 0.62, y1 - width - 0.62, x2 + width + 0.62, y2 + width + 0.62)))
    return shapes


def nmos(x, y):
    return [("Activ.drawing", (x, y, x + 2.0, y + 1.0)), ("GatPoly.drawing", (x + 0.8, y - 0.2, x + 1.2, y + 1.2))]


def pmos(x, y):
    return nmos(x, y) + [("pSD.drawing", (x - 0.2, y - 0.2, x + 2.2, y + 1.2))]


def tie(x1, y1, x2, y2):
    return [("Activ.drawing", (x1, y1, x2, y2)), ("pSD.drawing", (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [("Activ.drawing", (x1, y1, x2, y2))]


def spaced(layer, width, run, space, neighbour=0.2, x=0.0):
    # wide line and narrow neighbour
    return [(layer, (x, 0, x + width, run)),
            (layer, (x + width + space, 0, x + width + space + neighbour, run))]


def moved(shapes, dx, dy):
    return [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for layer, (x1, y1, x2, y2) in shapes]


def closed_rings():
    return nmos(0, 0) + ring(-1, -1, 3, 2) + pmos(10, 0) + ring(9, -1, 13, 2, kind="ntap")


def cases():
    lu_pair_near = tie(0, 0, 1, 1) + nplus(2, 0, 7, 1)
    lu_pair_far = tie(0, 0, 1, 1) + nplus(2, 0, 11, 1)
    m1_near = spaced("Metal1.drawing", 0.4, 2.0, 0.25)
    m1_far = spaced("Metal1.drawing", 0.4, 2.0, 0.30)
    return {
        # latch-up LU.b
        "lu_inside": tie(0, 0, 1, 1) + nplus(2, 0, 20.9, 1),
        "lu_past": tie(0, 0, 1, 1) + nplus(2, 0, 21.1, 1),
        "lu_diagonal": tie(0, 0, 1, 1) + nplus(4, 5, 13, 16),
        "lu_no_tie": nplus(0, 0, 5, 1),
        "lu_order_ab": lu_pair_near + moved(lu_pair_far, 100, 0),
        "lu_order_ba": lu_pair_far + moved(lu_pair_near, 100, 0),

        # wide-line spacing
        "m1e_inside": spaced("Metal1.drawing", 0.31, 1.1, 0.22),
        "m1e_past": spaced("Metal1.drawing", 0.31, 1.1, 0.21),
        "m1e_narrow": spaced("Metal1.drawing", 0.30, 1.1, 0.21),
        "m1e_short": spaced("Metal1.drawing", 0.31, 1.0, 0.21),
        "m1e_slanted": [("Metal1.drawing", [(0, 0), (2, 2), (1.65, 2.35), (-0.35, 0.35)]),
                        ("Metal1.drawing", [(-0.5, 0.5), (1.5, 2.5), (1.35, 2.65), (-0.65, 0.65)])],
        "m1e_jog": [("Metal1.drawing", (0, 0, 0.31, 0.55)), ("Metal1.drawing", (0, 0.55, 0.305, 1.1)),
                    ("Metal1.drawing", (0.52, 0, 0.72, 1.1))],
        "m1f_inside": spaced("Metal1.drawing", 10.1, 10.1, 0.6),
        "m1f_past": spaced("Metal1.drawing", 10.1, 10.1, 0.59),
        "m2e_inside": spaced("Metal2.drawing", 0.4, 1.1, 0.24),
        "m2e_past": spaced("Metal2.drawing", 0.4, 1.1, 0.235),
        "m5f_inside": spaced("Metal5.drawing", 10.1, 10.1, 0.6),
        "m5f_past": spaced("Metal5.drawing", 10.1, 10.1, 0.595),
        "tm2_inside": spaced("TopMetal2.drawing", 5.1, 50.1, 5.0, neighbour=2.0),
        "tm2_past": spaced("TopMetal2.drawing", 5.1, 50.1, 4.995, neighbour=2.0),
        "space_order_ab": m1_near + moved(m1_far, 10, 0),
        "space_order_ba": m1_far + moved(m1_near, 10, 0),

        # guard rings
        "ring_closed": closed_rings(),
        "ring_gap": nmos(0, 0) + ring(-1, -1, 3, 2, gap=(0.3, 0.7)),
        "ring_bare": nmos(0, 0) + ring(-1, -1, 3, 2, bare_side="right"),
        "ring_none": nmos(0, 0) + tie(-5, 0, -4, 1) + [("Metal1.drawing", (-5, 0, -4, 1))] + cuts(-5, 0, -4, 1),

        # refused files
        "no_metal1": [shape for shape in closed_rings() if shape[0] != "Metal1.drawing"],
        "blank": [],
    }


def write_cell(path, name, shapes, layer_map):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer_name, shape in shapes:
        index = layout.layer(*layer_map[layer_name])
        if isinstance(shape[0], tuple):
            cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape]))
        else:
            cell.shapes(index).insert(db.DBox(*shape))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def main(argv):
    directory = pathlib.Path(argv[1]) if len(argv) > 1 else HERE
    directory.mkdir(parents=True, exist_ok=True)
    layer_map = read_layer_map(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2")
    for name, shapes in cases().items():
        write_cell(directory / f"{name}.gds", name, shapes, layer_map)

    # misnamed, empty and cut-off files
    write_cell(directory / "wrong_name.gds", "other", nmos(0, 0), layer_map)
    (directory / "empty.gds").write_bytes(b"")
    whole = (directory / "ring_closed.gds").read_bytes()
    (directory / "garbled.gds").write_bytes(whole[: len(whole) // 2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
