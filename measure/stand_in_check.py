import argparse
import pathlib
import sys

from measure import conditioned, corner_runs, order_test, reader

ROOT = corner_runs.ROOT

# conditioned against raw at 1 nA and 10 nA, where the rounding on vfb is negligible
EQUAL_SHARE = 0.01
EQUAL_POINTS = [("ac", corner, {"iph": iph}) for corner in ("tt", "ff_cold", "ss_hot") for iph in ("1n", "10n")]
EQUAL_POINTS += [("step", corner, {"iph": iph, "contrast": contrast})
                 for corner in ("tt", "ff_cold", "ss_hot") for iph in ("1n", "10n") for contrast in ("1.5", "0.6667")]

# agreement of two extractions
AGREEMENT_POINTS = EQUAL_POINTS + [("supply", corner, {"iph": iph})
                                   for corner in ("tt", "ff_cold", "ss_hot") for iph in ("1n", "10n")]

# floors raised tenfold
RAISED_TENFOLD = ("tenfold", conditioned.WIRE_FLOOR * 10, f"{reader.parse_value(conditioned.CMIM_SERIES) * 10:f}")
CORNERS = ["tt", "tt_cold", "tt_hot", "ff_cold", "ff_hot", "ss_cold", "ss_hot"]
FLOOR_POINTS = [("rest", corner, {"iph": "10p"}) for corner in CORNERS]
FLOOR_POINTS += [("local_step", corner, {"iph": "10p", "contrast": contrast, "others": others})
                 for corner in CORNERS for contrast in ("1.5", "0.6667") for others in ("1", "5", "10")]

# time step divisions
DIVISIONS = ("4", "8", "16")
TIME_STEP_POINTS = [("local_step", corner, {"iph": "1n", "contrast": "1.5", "others": "1", "step_division": division})
                    for corner in ("tt", "ss_hot") for division in DIVISIONS]


def equal_tolerances(limits=corner_runs.LIMITS):
    share = order_test.tolerances(limits)["overshoot"][1] / order_test.SHARE * EQUAL_SHARE
    return {
        "gain": ("relative", EQUAL_SHARE),
        "step_gain": ("relative", EQUAL_SHARE),
        "rise_time_tau": ("relative", EQUAL_SHARE),
        "overshoot": ("absolute", share),
        "current_na": ("relative", EQUAL_SHARE),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="the conditioned copy of the group against the extraction as written")
    parser.add_argument("netlist", help="the group's extraction by signoff")
    parser.add_argument("--out", default=str(ROOT / "build" / "stand_in_check"))
    parser.add_argument("--jobs", type=int, default=corner_runs.cores())
    parser.add_argument("--part", choices=("equal", "floors", "time_step", "agreement"), action="append",
                        help="run only these parts (default: the first three)")
    parser.add_argument("--other", help="for the part agreement: another extraction of the group")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out).resolve()
    parts = arguments.part or ["equal", "floors", "time_step"]
    if ("agreement" in parts) != bool(arguments.other):
        print("stand_in_check: no result, the part agreement and --other go together", file=sys.stderr)
        return 2

    try:
        # runs of each part
        path = pathlib.Path(arguments.netlist)
        if not path.is_file():
            raise ValueError(f"no netlist {path}")
        netlists = {"group": path.read_text()}
        out.mkdir(parents=True, exist_ok=True)
        plans = {
            "equal": (EQUAL_POINTS, [order_test.CONDITIONED, order_test.RAW], equal_tolerances()),
            "floors": (FLOOR_POINTS, [order_test.CONDITIONED, RAISED_TENFOLD], order_test.tolerances()),
            "time_step": (TIME_STEP_POINTS, [order_test.CONDITIONED, order_test.RAW], {}),
            "agreement": (AGREEMENT_POINTS, [("signoff",), ("other",)], equal_tolerances()),
        }
        runs = {}
        for part in parts:
            if part == "agreement":
                other = pathlib.Path(arguments.other)
                if not other.is_file():
                    raise ValueError(f"no netlist {other}")
                pair = {"signoff": netlists["group"], "other": other.read_text()}
                found = order_test.run_netlists(pair, [order_test.RAW], out / part, arguments.jobs, AGREEMENT_POINTS)
                runs[part] = {(name, "group", index): figures for (_, name, index), figures in found.items()}
                continue
            points, modes, allowed = plans[part]
            runs[part] = order_test.run_netlists(netlists, modes, out / part, arguments.jobs, points)
    except (OSError, ValueError) as error:
        print(f"stand_in_check: no result, {error}", file=sys.stderr)
        return 2

    # report lines
    lines = []
    misses = errors = 0
    for part in parts:
        points, modes, allowed = plans[part]
        names = [mode for mode, *_ in modes]
        # the two copies of one netlist stand side by side as the netlists of a point
        results = {("pair", mode, index): figures for (mode, _, index), figures in runs[part].items()}
        lines.append(f"{part}: {' against '.join(names)}")
        part_lines, part_misses, part_errors = order_test.judge(
            results, names, ["pair"], points, allowed, judged=("pair",) if allowed else ())
        lines += part_lines[1:]
        misses += part_misses
        errors += part_errors
    lines.append(f"stand-in check: {misses} figures outside their tolerance, {errors} errors")
    return order_test.finish(lines, misses, errors, out)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
