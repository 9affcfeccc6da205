import re

import pytest

from conftest import ROOT, run_magic

TOLERANCE = 0.005 + 1e-9
PARAM = re.compile(r"^\.param element_well_w=(\d+(?:\.\d+)?)u element_well_l=(\d+(?:\.\d+)?)u$")

# case, Tcl, cell, written file
DRAWN = [
    ("element_pixel", f"source {ROOT}/layout/cells/element_pixel.tcl",
     "element_pixel", f"{ROOT}/build/benches/element_well.spice"),
    ("w1.5_l6", "meepa::write_element_well well_a.spice [meepa::element well_a {w 1.5 l 6}]",
     "well_a", "well_a.spice"),
    ("w0.4_l6_rows2", "meepa::write_element_well well_b.spice [meepa::element well_b {w 0.4 l 6 rows 2}]",
     "well_b", "well_b.spice"),
]

# writer cases
WRITER = [
    ("ptap_ring", "[meepa::row ptap_row {kind nmos w 2 l 2}]", "has no n-well box"),
    ("empty", "{cell e well {}}", "has no n-well box"),
    ("three_corners", "{cell e well {0 0 3}}", "has no n-well box"),
    ("w_zero", "{cell e well {0 0 0 3}}", "n-well w is 0.0 um, not a positive size"),
    ("l_zero", "{cell e well {0 0 3 0}}", "n-well l is 0.0 um, not a positive size"),
    ("w_below_grid", "{cell e well {0 0 0.002 3}}", "n-well w is 0.0 um"),
    ("corners_swapped", "{cell e well {3 0 0 3}}", "n-well w is -3.0 um"),
    ("corner_garbled", "{cell e well {0 0 3u 3}}", "must be a number"),
    ("no_well_key", "{cell e}", "needs the dict of meepa::element"),
    ("not_a_dict", "{cell}", "needs the dict of meepa::element"),
    ("one_grid_step", "{cell e well {0 0 0.005 0.005}}", None),
]

MEASURE = """
proc measure {cell} {
    load $cell
    select top cell
    expand
    box values -1000 -1000 1000 1000
    select area nwell
    set measured [select bbox]
    select clear
    return $measured
}
proc show {case cell path} {
    set channel [open $path]
    foreach line [split [read $channel] \\n] {puts "FILE $case $line"}
    close $channel
    puts "MEASURED $case [measure $cell]"
}
"""


def parse_well(lines):
    """The (w, l) of a written file: a comment line, one .param line, nothing else."""
    if len(lines) != 3 or lines[2] != "":
        raise ValueError(f"expected a comment line and one .param line, got {lines}")
    if not lines[0].startswith("* ") or "write_element_well" not in lines[0]:
        raise ValueError(f"the first line does not name its generator: {lines[0]!r}")
    found = PARAM.match(lines[1])
    if not found:
        raise ValueError(f"not a well size line: {lines[1]!r}")
    return float(found[1]), float(found[2])


@pytest.fixture(scope="module")
def drawn():
    body = MEASURE + "\n".join(f"{script}\nshow {case} {cell} {path}" for case, script, cell, path in DRAWN)
    ok, output = run_magic(body)
    assert ok, f"the Magic session did not finish:\n{output[-2000:]}"
    files, measured = {}, {}
    for case, _, _, _ in DRAWN:
        files[case] = [m[1] for m in re.finditer(rf"^FILE {re.escape(case)} (.*)$", output, re.M)]
        found = re.search(rf"^MEASURED {re.escape(case)} (\S+) (\S+) (\S+) (\S+)$", output, re.M)
        measured[case] = tuple(map(float, found.groups())) if found else None
    return files, measured


@pytest.fixture(scope="module")
def writer():
    lines = []
    for case, given, _ in WRITER:
        lines.append(
            f"close [open {case}.spice w]\n"
            f"if {{[catch {{meepa::write_element_well {case}.spice {given}}} result]}} {{\n"
            f"    puts \"WRITER {case} ERR [string map {{\\n {{ }}}} $result]\"\n"
            f"}} else {{\n"
            f"    puts \"WRITER {case} OK $result\"\n"
            f"}}\n"
            f"puts \"LEFT {case} [file exists {case}.spice]\""
        )
    ok, output = run_magic("\n".join(lines))
    assert ok, f"the Magic session did not finish:\n{output[-2000:]}"
    results = {}
    for case, _, _ in WRITER:
        found = re.search(rf"^WRITER {re.escape(case)} (OK|ERR) ?(.*)$", output, re.M)
        left = re.search(rf"^LEFT {re.escape(case)} ([01])$", output, re.M)
        results[case] = (found[1], found[2], left[1] == "1") if found and left else None
    return results


# drawn wells

@pytest.mark.parametrize("case", [case for case, _, _, _ in DRAWN])
def test_written_size_is_the_drawn_well(drawn, case):
    files, measured = drawn
    assert measured[case] is not None, f"{case}: Magic gave no nwell box"
    x1, y1, x2, y2 = measured[case]
    w, l = parse_well(files[case])
    assert abs((x2 - x1) - (y2 - y1)) > 2 * TOLERANCE, f"{case}: a square well cannot show swapped sizes"
    assert abs(w - (x2 - x1)) <= TOLERANCE, f"{case}: written w {w} um, Magic measures {x2 - x1} um"
    assert abs(l - (y2 - y1)) <= TOLERANCE, f"{case}: written l {l} um, Magic measures {y2 - y1} um"


# writer refusals

@pytest.mark.parametrize("case,given,expected", WRITER, ids=[case for case, _, _ in WRITER])
def test_writer_refuses_an_empty_well(writer, case, given, expected):
    assert writer[case] is not None, f"no result for {case}"
    status, text, left = writer[case]
    if expected is None:
        assert status == "OK", f"{case} was refused: {text}"
        assert text == "w 0.005 l 0.005", f"{case} wrote {text}"
        assert left, f"{case} wrote no file"
    else:
        assert status == "ERR", f"{case} wrote {text} but should have failed with '{expected}'"
        assert text.startswith("meepa:"), f"{case} failed, but not with a meepa error: {text}"
        assert expected in text, f"{case}: expected '{expected}' in '{text}'"
        assert not left, f"{case} left a file behind"


@pytest.mark.parametrize("lines", [
    [],
    ["* n-well, written by meepa::write_element_well", ""],
    ["* n-well, written by meepa::write_element_well", ".param element_well_w=24.1 element_well_l=3.975u", ""],
    ["* n-well, written by meepa::write_element_well", ".param element_well_l=3.975u element_well_w=24.1u", ""],
    ["* n-well, written by meepa::write_element_well", ".param element_well_w=24.1u element_well_l=3.975u x=1", ""],
    [".param element_well_w=24.1u element_well_l=3.975u", ""],
    ["* n-well, written by meepa::write_element_well", ".param element_well_w=24.1u element_well_l=3.975u",
     ".param element_well_w=1u element_well_l=1u", ""],
], ids=["empty", "no_param", "no_unit", "swapped_names", "extra_param", "no_comment", "two_params"])
def test_garbled_file_does_not_parse(lines):
    with pytest.raises(ValueError):
        parse_well(lines)
