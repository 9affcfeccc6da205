from measure import extracted_gain

SUPPLIES = {"vdd", "vss", "0"}


def role(net):
    """The part that a net of the group plays in the small signal under uniform light."""
    if net == "vb":
        return "vb"
    for name in ("pd", "vo"):
        if net.startswith(name) and net[len(name):].isdigit():
            return name
    if net.startswith("xpixel") and net.endswith("_vfb"):
        return "vfb"
    if net in SUPPLIES:
        return "ground"
    return "other"


def pixel_wiring(text, model, pixel=0, pixels=8):
    """Wire capacitances of one pixel's pd and vo and its share of vb, in farad, with the divider
    as extracted. The wires from vo to the pixel's own inner nets belong to the divider. Under uniform light every pixel's pd, vo and vfb move together, so a wire to
    another pixel's vo counts as one to this pixel's vo. Wires to vfb, to the element's middle
    node and to other nets count as to ground, because the divider holds those nodes near ground
    at the frequencies of the poles, and a wire between pd and vb counts as to ground on both sides."""
    cells = extracted_gain.read_subcircuits(text)
    if extracted_gain.CELL not in cells:
        raise ValueError(f"the netlist holds no subcircuit {extracted_gain.CELL}")
    elements = list(extracted_gain.capacitors(cells, model))
    divider = extracted_gain.pixel_divider(elements, pixel)

    own = {"pd": f"pd{pixel}", "vo": f"vo{pixel}"}
    inner = f"xpixel{pixel}_"
    found = {"pd_ground": 0.0, "vo_ground": 0.0, "pd_vo": 0.0, "vb_ground": 0.0, "vb_vo": 0.0}
    seen = set()
    for first, second, farad, is_mim in elements:
        if is_mim:
            continue
        first, second = extracted_gain.base(first), extracted_gain.base(second)
        if first == second:
            continue
        seen.update((first, second))
        for one, two in ((first, second), (second, first)):
            other = role(two)
            if one == own["pd"] and other == "vo":
                found["pd_vo"] += farad
            elif one == own["pd"] and other != "pd":
                found["pd_ground"] += farad
            elif one == own["vo"] and other not in ("vo", "pd", "vb") and not two.startswith(inner):
                found["vo_ground"] += farad
            elif one == "vb" and other == "vo":
                found["vb_vo"] += farad / pixels
            elif one == "vb" and other != "vb":
                found["vb_ground"] += farad / pixels
    for net in (own["pd"], own["vo"], "vb"):
        if net not in seen:
            raise ValueError(f"the netlist holds no wire capacitance on {net}")
    found.update(cf=divider["cf"], ca=divider["ca"] + divider["cp"], acl=divider["acl"])
    found.update(element_nodes(elements, pixel))
    return found


def element_nodes(elements, pixel):
    """Capacitances of the pixel's vfb and of its element's middle node, MIM units included, with
    every net but vo, vfb and the middle node taken as ground."""
    names = {f"xpixel{pixel}_vfb": "vfb", f"xpixel{pixel}_xelement_middle": "middle"}
    found = {"vfb_vo": 0.0, "vfb_ground": 0.0, "middle_vo": 0.0, "middle_vfb": 0.0, "middle_ground": 0.0}
    for first, second, farad, _ in elements:
        first, second = extracted_gain.base(first), extracted_gain.base(second)
        one, two = names.get(first), names.get(second)
        if first == second or not (one or two):
            continue
        if one and two:
            if one != two:
                found["middle_vfb"] += farad
            continue
        node, other = (one, second) if one else (two, first)
        found[f"{node}_vo" if role(other) == "vo" else f"{node}_ground"] += farad
    if not found["middle_vo"] or not found["middle_vfb"]:
        raise ValueError(f"the netlist couples no middle node of pixel {pixel}'s element to vo and vfb")
    return found
