import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
FIGURES = {"ac.sp": ["gain", "peak_gain", "local_gain"], "supply.sp": ["current_na"], "rest.sp": ["drift_mv"]}

# drawn mirror ratio
RATIO = int(re.search(r"(?m)^\s*variable mirror_ratio (\d+)\s*$", (ROOT / "design" / "sizes.tcl").read_text()).group(1))

# good point at 1 nA
GOOD = {"vo": 1.0, "pd": 0.4, "vb": 2.5, "current": 200e-9}
LIMIT = 2 * (1 + RATIO) * 8 * 1e-9

# stand-in photocurrent
IPH = "1n"

# drawn element well
WELL = ("24.1u", "3.975u")


def stand_in(levels, overrides=None, vfb=True, middle=True, tank=None):
    """A photoreceptor_group of sources; overrides maps (net, pixel) to a level.

    With vfb or middle false, the feedback node or the element's middle node goes by
    another name. With tank = (omega, q, r, pixels), vo0 also carries the AC voltage of a
    parallel RLC tank fed by the photocurrents of those pixels.
    """
    overrides = overrides or {}
    feedback = "vfb" if vfb else "feedback"
    lines = [
        ".subckt ddnwpsub nwell bn w=1u l=1u",
        "Rjunction nwell bn 1e12",
        ".ends",
        ".subckt stand_in_element vo vfb",
        f"Rfirst vo {'middle' if middle else 'centre'} 1g",
        f"Rsecond {'middle' if middle else 'centre'} vfb 1g",
        ".ends",
    ]
    for pixel in range(8):
        vo = overrides.get(("vo", pixel), levels["vo"])
        lines += [
            f".subckt stand_in_pixel{pixel} pd vo vb vdd vss",
            # an eighth of the supply
            f"Iload vdd vss {levels['current'] / 8}",
        ]
        if not (tank and pixel == 0):
            lines.append(f"Vvo vo vss {vo}")
        lines.append(f"Xelement vo {feedback} stand_in_element")
        lines.append(f"Rvfb {feedback} vss 1meg")
        lines.append(".ends")
    ports = " ".join([f"pd{n}" for n in range(8)] + [f"vo{n}" for n in range(8)])
    selects = " ".join(f"sel_n{n}" for n in range(8))
    lines.append(f".subckt photoreceptor_group {ports} vb col {selects} vdd vss")
    for pixel in range(8):
        lines.append(f"Xpixel{pixel} pd{pixel} vo{pixel} vb vdd vss stand_in_pixel{pixel}")
        lines.append(f"Vpd{pixel} pd{pixel} vss {overrides.get(('pd', pixel), levels['pd'])}")
    lines.append(f"Vvb vb vss {levels['vb']}")
    if tank:
        omega, q, r, pixels = tank
        lines += [
            f"Vbase base vss {overrides.get(('vo', 0), levels['vo'])}",
            "Evo vo0 base tank vss 1",
            f"Rtank tank vss {r}",
            f"Ltank tank vss {r / (q * omega)}",
            f"Ctank tank vss {q / (r * omega)}",
        ]
        lines += [f"Ftank{pixel} vss tank Vpd{pixel} 1" for pixel in pixels]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, deck, group_text, sizes=True, well=WELL, params=""):
    """Run a copy of the deck, with the stand-in group, and return the figures it printed.

    well is the (width, length) text of the element well file, or None to leave it out, and
    params more parameters, as NAME=VALUE words, that come after the deck's own as a row's do.
    """
    work = tmp_path / "benches"
    work.mkdir(exist_ok=True)
    for path in list(BENCHES.glob("*.sp")) + list(BENCHES.glob("*.spice")):
        shutil.copy(path, work / path.name)
    generated = tmp_path / "build" / "benches"
    generated.mkdir(parents=True, exist_ok=True)
    if sizes:
        subprocess.run(["tclsh", str(BENCHES / "sizes.tcl"), str(generated / "sizes.spice")], check=True)
    if well:
        (generated / "element_well.spice").write_text(
            f".param element_well_w={well[0]} element_well_l={well[1]}\n")
    (work / "group.spice").write_text(group_text)
    title, body = (work / deck).read_text().split("\n", 1)
    # row values after defaults
    body = re.sub(r"(?m)^\.end\s*$", f".param iph={IPH} {params}\n.end", body)
    (work / "run.sp").write_text(title + "\n.include group.spice\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (.*?)\s*$", output))
    return figures, output


# sizes file

def test_sizes_file_has_the_mirror_ratio(tmp_path):
    out = tmp_path / "sizes.spice"
    subprocess.run(["tclsh", str(BENCHES / "sizes.tcl"), str(out)], check=True)
    assert re.search(rf"(?m)^\.param mirror_ratio={RATIO}$", out.read_text())


def test_sizes_file_needs_its_argument():
    result = subprocess.run(["tclsh", str(BENCHES / "sizes.tcl")], capture_output=True, text=True)
    assert result.returncode != 0


# operating-point check

@pytest.mark.parametrize("deck", sorted(FIGURES))
def test_good_operating_point_prints_every_figure(tmp_path, deck):
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD))
    assert "op_check passed" in output, output[-2000:]
    assert sorted(figures) == sorted(FIGURES[deck]), output[-2000:]


def test_supply_figure_is_the_current_per_pixel(tmp_path):
    figures, output = run_deck(tmp_path, "supply.sp", stand_in(GOOD))
    assert float(figures["current_na"]) == pytest.approx(GOOD["current"] * 1e9 / 8, rel=1e-6)


# cases just past a bound
WRONG = [
    ("vo_low", GOOD, {("vo", 3): 0.19}),
    ("vo_high", GOOD, {("vo", 7): 3.11}),
    ("pd_low", GOOD, {("pd", 0): 0.04}),
    ("pd_high", GOOD, {("pd", 5): 1.51}),
    ("vb_at_vdd", dict(GOOD, vb=3.3), {}),
    ("vb_above_vdd", dict(GOOD, vb=3.31), {}),
    ("current_over", dict(GOOD, current=LIMIT * 1.01), {}),
    ("current_reversed", dict(GOOD, current=-GOOD["current"]), {}),
    ("review_probe_state", dict(GOOD, vo=0.58, pd=-0.15, current=11e-6), {}),
]

# same bounds from inside
RIGHT = [
    ("vo_low", GOOD, {("vo", 3): 0.21}),
    ("vo_high", GOOD, {("vo", 7): 3.09}),
    ("pd_low", GOOD, {("pd", 0): 0.06}),
    ("pd_high", GOOD, {("pd", 5): 1.49}),
    ("vb_below_vdd", dict(GOOD, vb=3.29), {}),
    ("current_under", dict(GOOD, current=LIMIT * 0.99), {}),
]


@pytest.mark.parametrize("deck", sorted(FIGURES))
@pytest.mark.parametrize("case,levels,overrides", WRONG, ids=[case[0] for case in WRONG])
def test_wrong_operating_point_prints_no_figure(tmp_path, deck, case, levels, overrides):
    figures, output = run_deck(tmp_path, deck, stand_in(levels, overrides))
    assert "op_check failed" in output, output[-2000:]
    assert figures == {}, output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
@pytest.mark.parametrize("case,levels,overrides", RIGHT, ids=[case[0] for case in RIGHT])
def test_operating_point_inside_bounds_prints_figures(tmp_path, deck, case, levels, overrides):
    figures, output = run_deck(tmp_path, deck, stand_in(levels, overrides))
    assert sorted(figures) == sorted(FIGURES[deck]), output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
def test_unsolvable_circuit_prints_no_figure(tmp_path, deck):
    # clashing vb sources
    text = stand_in(GOOD).replace("Vvb vb vss 2.5", "Vvb vb vss 2.5\nVclash vb vss 2.4")
    figures, output = run_deck(tmp_path, deck, text)
    assert figures == {}, output[-2000:]


# listed miss: ngspice makes a new top-level node of a hierarchical name that leads nowhere,
# so a DC path or well diode on a node that the group lacks carries nothing and this stand-in
# still passes. In the real group vfb then loses its DC level, and only the wrong state that
# follows can be caught by the bounds.
@pytest.mark.xfail(reason="listed miss: a DC path or a well diode on a node that the group lacks is not detected",
                   strict=True)
@pytest.mark.parametrize("deck", sorted(FIGURES))
@pytest.mark.parametrize("node", ["vfb", "middle"])
def test_missing_element_node_prints_no_figure(tmp_path, deck, node):
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD, **{node: False}))
    assert figures == {}, output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
def test_missing_sizes_file_prints_no_figure(tmp_path, deck):
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD), sizes=False)
    assert figures == {}, output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
def test_failed_operating_point_prints_no_figure(tmp_path, deck):
    figures, output = run_deck(tmp_path, deck, (CASES / "no_operating_point.spice").read_text())
    for step in ("gmin stepping failed", "source stepping failed", "Transient op failed"):
        assert step in output, output[-2000:]
    assert "op_check failed: no operating point" in output, output[-2000:]
    assert "op_check passed" not in output, output[-2000:]
    assert figures == {}, output[-2000:]


# zero or negative well sides
WELL_WRONG = [
    ("width_zero", ("0", WELL[1])),
    ("length_zero", (WELL[0], "0")),
    ("width_negative", ("-5n", WELL[1])),
    ("length_negative", (WELL[0], "-5n")),
]


@pytest.mark.parametrize("deck", sorted(FIGURES))
@pytest.mark.parametrize("case,well", WELL_WRONG, ids=[case[0] for case in WELL_WRONG])
def test_empty_element_well_prints_no_figure(tmp_path, deck, case, well):
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD), well=well)
    assert "op_check failed: element well" in output, output[-2000:]
    assert figures == {}, output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
def test_smallest_element_well_prints_figures(tmp_path, deck):
    # one database unit
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD), well=("5n", "5n"))
    assert sorted(figures) == sorted(FIGURES[deck]), output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
@pytest.mark.parametrize("well,passes", [(("0.99m", "3.975u"), True), (("1.01m", "3.975u"), False),
                                         (("24.1u", "0.99m"), True), (("24.1u", "1.01m"), False)])
def test_element_well_of_a_millimetre_is_refused(tmp_path, deck, well, passes):
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD), well=well)
    assert (sorted(figures) == sorted(FIGURES[deck])) if passes else (figures == {}), output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
def test_missing_element_well_file_prints_no_figure(tmp_path, deck):
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD), well=None)
    assert figures == {}, output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
@pytest.mark.parametrize("width", [
    "none",
    "",
    "24.1q",
    pytest.param("24.1uq", marks=pytest.mark.xfail(
        reason="listed miss: ngspice reads the number and its unit prefix in front of a garbled well size and drops the rest",
        strict=True)),
])
def test_garbled_element_well_prints_no_figure(tmp_path, deck, width):
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD), well=(width, WELL[1]))
    assert figures == {}, output[-2000:]


# every vector that the decks read, since a .save in the group file leaves out the rest
SAVED = ["vdd", "vb", "temperature", "i(vsupply)"] + [f"{net}{pixel}" for net in ("vo", "pd") for pixel in range(8)]


@pytest.mark.parametrize("deck", sorted(FIGURES))
@pytest.mark.parametrize("missing", ["vo3", "pd6", "vb", "vdd", "i(vsupply)"])
def test_bound_on_a_missing_vector_prints_no_figure(tmp_path, deck, missing):
    saved = " ".join(vector for vector in SAVED if vector != missing)
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD) + f".save {saved}\n")
    assert "op_check failed" in output, output[-2000:]
    assert "op_check passed" not in output, output[-2000:]
    assert figures == {}, output[-2000:]


@pytest.mark.parametrize("deck", sorted(FIGURES))
def test_every_vector_saved_prints_figures(tmp_path, deck):
    figures, output = run_deck(tmp_path, deck, stand_in(GOOD) + f".save {' '.join(SAVED)}\n")
    assert sorted(figures) == sorted(FIGURES[deck]), output[-2000:]


# deck options

OPTION_BOUNDS = {"gmin": 1e-15, "abstol": 1e-15, "chgtol": 1e-17}


def deck_options(text):
    options = {}
    for line in re.findall(r"(?im)^\.options?\s+(.*)$", text):
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            options[key.lower()] = float(value)
    return options


@pytest.mark.parametrize("deck", sorted(str(path.relative_to(BENCHES)) for path in BENCHES.rglob("*.sp")))
def test_every_deck_sets_tight_options(deck):
    options = deck_options((BENCHES / deck).read_text())
    for key, bound in OPTION_BOUNDS.items():
        assert key in options, f"{deck} does not set {key}"
        assert options[key] <= bound, f"{deck} sets {key}={options[key]}, above {bound}"


@pytest.mark.parametrize("text,bad", [
    (".option gmin=1e-12 abstol=1e-15 chgtol=1e-17", "gmin"),
    (".option gmin=1e-15 abstol=1e-15", "chgtol"),
    (".options gmin=1e-15 abstol=1.1e-15 chgtol=1e-17", "abstol"),
])
def test_option_check_refuses_loose_or_missing_options(text, bad):
    options = deck_options(text)
    assert bad not in options or options[bad] > OPTION_BOUNDS[bad]


def test_option_check_refuses_garbled_value():
    with pytest.raises(ValueError):
        deck_options(".option gmin=1e-15x")


# ac deck plateau point
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19
PLATEAU = 0.01 * 1e-9 / (1e-13 * THERMAL_VOLTAGE)


def tank_gain(omega, tank):
    centre, q, r, pixels = tank
    admittance = 1 / r + 1j * (omega * q / (r * centre) - q * centre / (r * omega))
    return abs(len(pixels) * 1e-9 / admittance)


def test_gain_is_read_at_the_plateau_point(tmp_path):
    # narrow tank on the plateau
    tank = (PLATEAU, 20.0, 1e8, range(8))
    figures, output = run_deck(tmp_path, "ac.sp", stand_in(GOOD, tank=tank))
    assert float(figures["gain"]) == pytest.approx(0.8, rel=1e-3), output[-2000:]
    assert tank_gain(2 * PLATEAU, tank) < 0.1 * 0.8


def test_peak_above_the_plateau_is_printed_apart(tmp_path):
    tank = (10 * PLATEAU, 5.0, 1e8, range(8))
    figures, output = run_deck(tmp_path, "ac.sp", stand_in(GOOD, tank=tank))
    assert float(figures["gain"]) == pytest.approx(tank_gain(PLATEAU, tank), rel=1e-3), output[-2000:]
    assert float(figures["peak_gain"]) == pytest.approx(0.8, rel=1e-2)
    assert float(figures["gain"]) < 0.1 * float(figures["peak_gain"])


def test_peak_on_the_plateau_equals_the_gain(tmp_path):
    tank = (PLATEAU, 5.0, 1e8, range(8))
    figures, output = run_deck(tmp_path, "ac.sp", stand_in(GOOD, tank=tank))
    assert float(figures["peak_gain"]) == pytest.approx(float(figures["gain"]), rel=1e-6), output[-2000:]


@pytest.mark.parametrize("pixels,local", [(range(8), 0.1), (range(1, 8), 0.0)])
def test_local_gain_modulates_pixel_zero_alone(tmp_path, pixels, local):
    tank = (PLATEAU, 5.0, 1e8, pixels)
    figures, output = run_deck(tmp_path, "ac.sp", stand_in(GOOD, tank=tank))
    assert float(figures["gain"]) == pytest.approx(0.1 * len(pixels), rel=1e-3), output[-2000:]
    assert float(figures["local_gain"]) == pytest.approx(local, abs=1e-6)



# rest deck stop time
REST_STOP = 100 * 1e-13 * THERMAL_VOLTAGE / 1e-9


def ramp(start, change):
    return f"pwl(0 {start} {REST_STOP} {start + change})"


@pytest.mark.parametrize("first,second", [(1.0e-3, -1.5e-3), (-1.5e-3, 1.0e-3)])
def test_drift_is_the_largest_of_any_output(tmp_path, first, second):
    overrides = {("vo", 3): ramp(1.0, first), ("vo", 6): ramp(1.0, second)}
    figures, output = run_deck(tmp_path, "rest.sp", stand_in(GOOD, overrides))
    assert float(figures["drift_mv"]) == pytest.approx(1.5, rel=2e-3), output[-2000:]


def test_drift_of_outputs_at_rest_is_zero(tmp_path):
    figures, output = run_deck(tmp_path, "rest.sp", stand_in(GOOD))
    assert float(figures["drift_mv"]) == pytest.approx(0, abs=1e-6), output[-2000:]


def test_drift_counts_an_excursion_that_returns(tmp_path):
    # 2 mV pulse mid-run
    middle = REST_STOP / 2
    pulse = f"pwl(0 1.0 {0.4 * REST_STOP} 1.0 {middle} 1.002 {0.6 * REST_STOP} 1.0 {REST_STOP} 1.0)"
    figures, output = run_deck(tmp_path, "rest.sp", stand_in(GOOD, {("vo", 5): pulse}))
    assert float(figures["drift_mv"]) == pytest.approx(2.0, rel=2e-3), output[-2000:]


def test_drift_window_is_100_tau_p(tmp_path):
    # ramp past the window
    late = f"pwl(0 1.0 {REST_STOP * 1.001} 1.0 {REST_STOP * 2} 1.1)"
    figures, output = run_deck(tmp_path, "rest.sp", stand_in(GOOD, {("vo", 2): late}))
    assert float(figures["drift_mv"]) < 0.2, output[-2000:]


def test_documented_bounds_of_vo_are_those_of_the_check():
    found = re.search(r"(?m)^\.param vo_lowest=(\S+) vo_highest=(\S+)$", (BENCHES / "op_check.spice").read_text())
    assert found, "op_check.spice gives no bounds of vo"
    table = re.search(r"(?m)^   \* - every ``vo``\n     - (\S+) to (\S+) V$", (ROOT / "doc" / "testbenches.rst").read_text())
    assert table, "the testbenches' table of bounds has no row of vo"
    assert tuple(map(float, table.groups())) == tuple(map(float, found.groups()))
