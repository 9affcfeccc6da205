import re

import pytest

# expected ok or error fragment
RING = "{x1 0 y1 0 x2 10 y2 10 kind ptap net vss"
CASES = {
    "guard_ring": [
        ("good_ptap", "load r1; meepa::guard_ring " + RING + "}", "ok"),
        ("good_ntap_lv", "load r2; meepa::guard_ring {x1 0 y1 0 x2 3 y2 2 kind ntap net vdd hv 0 width 1}", "ok"),
        ("width_below_min", "load r3; meepa::guard_ring " + RING + " width 0.29}", "parameter width is 0.29, below its minimum"),
        ("width_negative", "load r4; meepa::guard_ring " + RING + " width -0.4}", "parameter width is -0.4, below"),
        ("width_garbled", "load r5; meepa::guard_ring " + RING + " width 0.4u}", "parameter width must be a number"),
        ("inner_too_narrow", "load r6; meepa::guard_ring {x1 0 y1 0 x2 0.49 y2 10 kind ptap net vss}", "inner box x1..x2 is 0.49"),
        ("inner_inverted", "load r7; meepa::guard_ring {x1 0 y1 10 x2 10 y2 0 kind ptap net vss}", "inner box y1..y2"),
        ("corner_garbled", "load r8; meepa::guard_ring {x1 zero y1 0 x2 10 y2 10 kind ptap net vss}", "parameter x1 must be a number"),
        ("kind_unknown", "load r9; meepa::guard_ring {x1 0 y1 0 x2 10 y2 10 kind ptapx net vss}", "kind must be ptap or ntap"),
        ("hv_out_of_range", "load r10; meepa::guard_ring " + RING + " hv 2}", "parameter hv is 2, above its maximum 1"),
        ("net_garbled", "load r11; meepa::guard_ring {x1 0 y1 0 x2 10 y2 10 kind ptap net {v dd}}", "net must be a plain net name"),
        ("missing_net", "load r12; meepa::guard_ring {x1 0 y1 0 x2 10 y2 10 kind ptap}", "needs parameter 'net'"),
        ("missing_x2", "load r13; meepa::guard_ring {x1 0 y1 0 y2 10 kind ptap net vss}", "needs parameter 'x2'"),
        ("unknown_key", "load r14; meepa::guard_ring " + RING + " colour red}", "has no parameter 'colour'"),
        ("not_a_dict", "load r15; meepa::guard_ring {x1 0 y1}", "are not a key-value list"),
        ("cell_good", "meepa::guard_ring_cell c1 {inner_w 10 inner_h 10 kind ntap net vdd}", "ok"),
        ("cell_inner_small", "meepa::guard_ring_cell c2 {inner_w 0.4 inner_h 10 kind ntap net vdd}", "parameter inner_w is 0.4, below"),
        ("cell_unknown_key", "meepa::guard_ring_cell c3 {inner_w 10 inner_h 10 kind ntap net vdd x1 0}", "has no parameter 'x1'"),
    ],
    "mirror": [
        ("good_pixel", "meepa::mirror m1 {w 1.0 l 4.0 ratio 24}", "ok"),
        ("good_nmos_rows", "meepa::mirror m2 {w 0.5 l 0.45 ratio 3 rows 2 dummies 2 kind nmos}", "ok"),
        ("w_below_min", "meepa::mirror m3 {w 0.29 l 4 ratio 24}", "parameter w is 0.29, below its minimum 0.3"),
        ("l_below_pmos_min", "meepa::mirror m4 {w 1 l 0.39 ratio 24}", "parameter l is 0.39, below its minimum 0.4"),
        ("l_below_nmos_min", "meepa::mirror m5 {w 1 l 0.44 ratio 24 kind nmos}", "parameter l is 0.44, below its minimum 0.45"),
        ("l_negative", "meepa::mirror m6 {w 1 l -4 ratio 24}", "parameter l is -4, below"),
        ("l_above_max", "meepa::mirror m7 {w 1 l 50.5 ratio 24}", "parameter l is 50.5, above its maximum"),
        ("ratio_zero", "meepa::mirror m8 {w 1 l 4 ratio 0}", "parameter ratio is 0, below its minimum 1"),
        ("ratio_fraction", "meepa::mirror m9 {w 1 l 4 ratio 2.5}", "parameter ratio must be a whole number"),
        ("dummies_negative", "meepa::mirror m10 {w 1 l 4 ratio 24 dummies -1}", "parameter dummies is -1, below its minimum 0"),
        ("rows_zero", "meepa::mirror m11 {w 1 l 4 ratio 24 rows 0}", "parameter rows is 0, below its minimum 1"),
        ("rows_above_units", "meepa::mirror m12 {w 1 l 4 ratio 24 rows 26}", "parameter rows is 26, above its maximum 25"),
        ("kind_unknown", "meepa::mirror m13 {w 1 l 4 ratio 24 kind cmos}", "kind must be pmos or nmos"),
        ("w_garbled", "meepa::mirror m14 {w 1u l 4 ratio 24}", "parameter w must be a number"),
        ("ratio_garbled", "meepa::mirror m15 {w 1 l 4 ratio many}", "parameter ratio must be a whole number"),
        ("missing_ratio", "meepa::mirror m16 {w 1 l 4}", "needs parameter 'ratio'"),
        ("unknown_key", "meepa::mirror m17 {w 1 l 4 ratio 24 nf 2}", "has no parameter 'nf'"),
    ],
    "row": [
        ("good_m1", "meepa::row r1 {kind nmos w 2 l 2}", "ok"),
        ("good_pmos_fingers", "meepa::row r2 {kind pmos w 8 l 0.4 count 3 fingers 2 dummies 0}", "ok"),
        ("w_below_min", "meepa::row r3 {kind nmos w 0.29 l 2}", "parameter w is 0.29, below its minimum 0.3"),
        ("w_finger_below_min", "meepa::row r4 {kind nmos w 0.59 l 2 fingers 2}", "a finger, below its minimum 0.3"),
        ("l_below_nmos_min", "meepa::row r5 {kind nmos w 2 l 0.44}", "parameter l is 0.44, below its minimum 0.45"),
        ("l_negative", "meepa::row r6 {kind nmos w 2 l -2}", "parameter l is -2, below"),
        ("count_zero", "meepa::row r7 {kind nmos w 2 l 2 count 0}", "parameter count is 0, below its minimum 1"),
        ("fingers_zero", "meepa::row r8 {kind nmos w 2 l 2 fingers 0}", "parameter fingers is 0, below its minimum 1"),
        ("dummies_negative", "meepa::row r9 {kind nmos w 2 l 2 dummies -1}", "parameter dummies is -1, below its minimum 0"),
        ("kind_unknown", "meepa::row r10 {kind nfet w 2 l 2}", "kind must be pmos or nmos"),
        ("l_garbled", "meepa::row r11 {kind nmos w 2 l two}", "parameter l must be a number"),
        ("missing_kind", "meepa::row r12 {w 2 l 2}", "needs parameter 'kind'"),
        ("unknown_key", "meepa::row r13 {kind nmos w 2 l 2 ratio 2}", "has no parameter 'ratio'"),
    ],
    "element": [
        ("good_pixel", "meepa::element e1 {w 0.3 l 10}", "ok"),
        ("good_two_rows", "meepa::element e2 {w 0.3 l 10 rows 2}", "ok"),
        ("w_below_min", "meepa::element e3 {w 0.29 l 10}", "parameter w is 0.29, below its minimum 0.3"),
        ("l_below_min", "meepa::element e4 {w 0.3 l 0.39}", "parameter l is 0.39, below its minimum 0.4"),
        ("l_negative", "meepa::element e5 {w 0.3 l -10}", "parameter l is -10, below"),
        ("w_zero", "meepa::element e6 {w 0 l 10}", "parameter w is 0, below"),
        ("rows_three", "meepa::element e7 {w 0.3 l 10 rows 3}", "parameter rows is 3, above its maximum 2"),
        ("w_garbled", "meepa::element e8 {w 0.3um l 10}", "parameter w must be a number"),
        ("missing_l", "meepa::element e9 {w 0.3}", "needs parameter 'l'"),
        ("unknown_key", "meepa::element e10 {w 0.3 l 10 kind nmos}", "has no parameter 'kind'"),
    ],
}

_RUNS = {}


def _results(magic, procedure):
    """Run every case of one procedure in one Magic session: {case id: (status, text)}."""
    if procedure not in _RUNS:
        lines = [
            "proc meepa_case {id script} {",
            "    if {[catch {uplevel #0 $script} result]} {",
            '        puts "CASE $id ERR [string map {\\n { }} $result]"',
            "    } else {",
            "        set shown [expr {[catch {dict get $result bbox} box] ? $result : $box}]",
            '        puts "CASE $id OK $shown"',
            "    }",
            "}",
        ]
        lines += [f"meepa_case {case} {{{script}}}" for case, script, _ in CASES[procedure]]
        ok, output = magic("\n".join(lines))
        found = dict((m[1], (m[2], m[3])) for m in re.finditer(r"^CASE (\S+) (OK|ERR) ?(.*)$", output, re.M))
        _RUNS[procedure] = ok, output, found
    return _RUNS[procedure]


@pytest.mark.parametrize(
    "procedure,case,expected",
    [(procedure, case, expected) for procedure, cases in CASES.items() for case, _, expected in cases],
    ids=[f"{procedure}-{case}" for procedure, cases in CASES.items() for case, _, _ in cases],
)
def test_parameter_case(magic, procedure, case, expected):
    ok, output, found = _results(magic, procedure)
    assert ok, f"the Magic session for {procedure} did not finish:\n{output[-2000:]}"
    assert case in found, f"no line for case {case}:\n{output[-2000:]}"
    status, text = found[case]
    if expected == "ok":
        assert status == "OK", f"{procedure} {case} failed: {text}"
    else:
        assert status == "ERR", f"{procedure} {case} drew ({text}) but should have failed with '{expected}'"
        assert text.startswith("meepa:"), f"{procedure} {case} failed, but not with a meepa error: {text}"
        assert expected in text, f"{procedure} {case}: expected '{expected}' in '{text}'"


def test_pixel_mirror_is_compact(magic):
    _, _, found = _results(magic, "mirror")
    status, text = found["good_pixel"]
    assert status == "OK", text
    x1, y1, x2, y2 = map(float, text.split())
    assert (x1, y1) == (0, 0)
    assert x2 <= 45 and y2 <= 18, f"the mirror is {x2} x {y2} um"
