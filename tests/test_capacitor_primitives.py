import re

import pytest

DIVIDER = {"unit": "5.6", "small": "6", "large": "14"}
BIASCAP = {"unit": "24.3", "rows": "2", "columns": "2"}


def change(base, **changes):
    merged = dict(base)
    for key, value in changes.items():
        if value is None:
            merged.pop(key)
        else:
            merged[key] = value
    return merged


# refused cases
REFUSED = {
    "divider_unit_below_kit": ("divider", change(DIVIDER, unit="1.99", dummy="0")),
    "divider_unit_above_kit": ("divider", change(DIVIDER, unit="30.01")),
    "divider_unit_off_grid": ("divider", change(DIVIDER, unit="5.605")),
    "divider_unit_negative": ("divider", change(DIVIDER, unit="-5.6")),
    "divider_unit_below_exit": ("divider", change(DIVIDER, unit="5.11")),
    "divider_unit_garbled": ("divider", change(DIVIDER, unit="5.6um")),
    "divider_unit_empty": ("divider", change(DIVIDER, unit="")),
    "divider_unit_missing": ("divider", change(DIVIDER, unit=None)),
    "divider_small_zero": ("divider", change(DIVIDER, small="0", large="20")),
    "divider_small_negative": ("divider", change(DIVIDER, small="-6")),
    "divider_small_fraction": ("divider", change(DIVIDER, small="6.5")),
    "divider_small_garbled": ("divider", change(DIVIDER, small="six")),
    "divider_small_missing": ("divider", change(DIVIDER, small=None)),
    "divider_large_zero": ("divider", change(DIVIDER, large="0")),
    "divider_large_garbled": ("divider", change(DIVIDER, large="14x")),
    "divider_large_missing": ("divider", change(DIVIDER, large=None)),
    "divider_count_above_maximum": ("divider", change(DIVIDER, small="128", large="130")),
    "divider_dummy_below": ("divider", change(DIVIDER, dummy="-1")),
    "divider_dummy_above": ("divider", change(DIVIDER, dummy="2")),
    "divider_dummy_garbled": ("divider", change(DIVIDER, dummy="yes")),
    "divider_unknown_key": ("divider", change(DIVIDER, ratio="3")),
    "divider_odd_small_even_array": ("divider", change(DIVIDER, small="5", large="15")),
    "divider_both_odd_even_array": ("divider", change(DIVIDER, small="3", large="7")),
    "biascap_unit_below_kit": ("biascap", change(BIASCAP, unit="1.99")),
    "biascap_unit_above_kit": ("biascap", change(BIASCAP, unit="30.01")),
    "biascap_unit_off_grid": ("biascap", change(BIASCAP, unit="24.305")),
    "biascap_unit_negative": ("biascap", change(BIASCAP, unit="-24.3")),
    "biascap_unit_garbled": ("biascap", change(BIASCAP, unit="big")),
    "biascap_unit_missing": ("biascap", change(BIASCAP, unit=None)),
    "biascap_narrow_single_column": ("biascap", change(BIASCAP, unit="3.11", columns="1")),
    "biascap_rows_zero": ("biascap", change(BIASCAP, rows="0")),
    "biascap_rows_above": ("biascap", change(BIASCAP, rows="17")),
    "biascap_rows_garbled": ("biascap", change(BIASCAP, rows="two")),
    "biascap_rows_missing": ("biascap", change(BIASCAP, rows=None)),
    "biascap_columns_zero": ("biascap", change(BIASCAP, columns="0")),
    "biascap_columns_above": ("biascap", change(BIASCAP, columns="17")),
    "biascap_columns_fraction": ("biascap", change(BIASCAP, columns="1.5")),
    "biascap_columns_missing": ("biascap", change(BIASCAP, columns=None)),
    "biascap_unknown_key": ("biascap", change(BIASCAP, nx="2")),
}

# drawn cases
DRAWN = {
    "divider_pixel_sizes": ("divider", DIVIDER),
    "biascap_group_sizes": ("biascap", BIASCAP),
}


def tcl_dict(parameters):
    return " ".join(f"{key} {{{value}}}" for key, value in parameters.items())


def session_body():
    lines = ["set cases {}"]
    for name, (procedure, parameters) in {**REFUSED, **DRAWN}.items():
        lines.append(f"lappend cases {name} {procedure} {{{tcl_dict(parameters)}}}")
    lines.append(
        "foreach {name procedure parameters} $cases {\n"
        "    meepa::new_cell case_$name\n"
        "    if {[catch {meepa::$procedure $parameters} result]} {\n"
        "        puts \"RESULT $name refused [string map {\\n { }} $result]\"\n"
        "    } else {\n"
        "        puts \"RESULT $name drawn $result\"\n"
        "    }\n"
        "}"
    )
    return "\n".join(lines)


results = {}


@pytest.fixture
def outcome(magic):
    if not results:
        ok, output = magic(session_body())
        assert ok, output
        for line in output.splitlines():
            found = re.match(r"RESULT (\S+) (refused|drawn) (.*)", line)
            if found:
                results[found.group(1)] = (found.group(2), found.group(3))
        assert set(results) == set(REFUSED) | set(DRAWN), output
    return results


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused(outcome, name):
    verdict, message = outcome[name]
    assert verdict == "refused", message
    assert message.startswith("meepa: "), message


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_drawn(outcome, name):
    verdict, message = outcome[name]
    assert verdict == "drawn", message
    bbox = re.search(r"bbox \{?([-\d. ]+)\}?", message).group(1).split()
    assert [float(value) for value in bbox[:2]] == [0.0, 0.0]


def test_divider_point_symmetry(outcome):
    verdict, message = outcome["divider_pixel_sizes"]
    assert verdict == "drawn", message
    columns = int(re.search(r"columns (\d+)", message).group(1))
    rows = int(re.search(r"rows (\d+)", message).group(1))
    kinds = re.search(r"kinds \{([a-z ]+)\}", message).group(1).split()
    assert (columns, rows) == (4, 5)
    assert kinds.count("small") == 6 and kinds.count("large") == 14
    assert kinds == kinds[::-1]
    for kind in ("small", "large"):
        places = [(index % columns, index // columns) for index, value in enumerate(kinds) if value == kind]
        centre = [sum(axis) / len(places) for axis in zip(*places)]
        assert centre == [(columns - 1) / 2, (rows - 1) / 2]
