"""Write the tables of the photoreceptor's datasheet and its plots from one sign-off run."""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# the step responses that the plot shows, as the step bench names its runs
STEP_CORNER = "tt"
STEP_CONTRAST = "1.5"
STEP_CURRENTS = ["10p", "100p", "1n", "10n"]

PIXEL_PINS = {
    "pd": ("input", "photodiode cathode, with the anode on vss (the photocurrent flows out of the pin)"),
    "vo": ("output", "logarithmic output"),
    "vb": ("bias", "bias node of the mirror, joined to every pixel of the group and to the bias capacitor"),
    "col": ("output", "column line, driven by the pixel's follower while it is selected"),
    "sel_n": ("input", "select, asserted low (0 V), with vdd deselecting the pixel"),
    "vdd": ("supply", "3.3 V supply"),
    "vss": ("ground", "ground and substrate"),
}
GROUP_PINS = {
    "pd": ("input", "photodiode cathode of pixel N"),
    "vo": ("output", "output of pixel N"),
    "vb": ("bias", "shared bias node of the eight pixels, on the bias capacitor"),
    "col": ("output", "column line of the eight pixels"),
    "sel_n": ("input", "select of pixel N, asserted low (0 V)"),
    "vdd": ("supply", "3.3 V supply"),
    "vss": ("ground", "ground and substrate"),
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class DatasheetError(Exception):
    pass


def number(text):
    """A finite float from text in plain or SPICE notation (10p, 1n)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", str(text).strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not finite")
    return value


def figure(value):
    return f"{value:.5g}"


def engineering(value, unit):
    for prefix, scale in (("", 1), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def escape(text):
    """Text that reStructuredText shows exactly as written."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?=\W|$)", r"\\_", text)


# run files

def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except (UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path} cannot be read as CSV: {error}")
    if not rows:
        raise DatasheetError(f"{path} is empty")
    if rows[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds no figure")
    values = {}
    for line, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}, line {line}: not a row of {len(VALUE_COLUMNS)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {line}: '{fields[2]}' is not a finite number")
        values.setdefault(fields[0], []).append(
            {"where": fields[1], "value": value, "unit": fields[3], "netlist": fields[4]})
    return values


def read_table(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except UnicodeDecodeError as error:
        raise DatasheetError(f"{path} cannot be read as text: {error}")
    if not lines:
        raise DatasheetError(f"{path} is empty")

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: '{line}' is not a table row")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {', '.join(TABLE_COLUMNS)}")
    if len(lines) < 2 or set(lines[1]) - set("|-: "):
        raise DatasheetError(f"{path} has no separator line under its header")
    table = {}
    for line in lines[2:]:
        row = dict(zip(TABLE_COLUMNS, cells(line)))
        if len(cells(line)) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: '{line}' does not hold {len(TABLE_COLUMNS)} cells")
        for column in ("Worst", "Least", "Greatest"):
            if row[column]:
                try:
                    row[column] = number(row[column])
                except ValueError:
                    raise DatasheetError(f"{path}: {column} '{row[column]}' of '{row['Row']}' is not a number")
            else:
                row[column] = None
        table[row["Row"]] = row
    return table


def read_report(path):
    if not path.is_file():
        return {}
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} does not hold a report")
    return report


def read_pending(path):
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def read_specification(config):
    with config.open("rb") as handle:
        project = tomllib.load(handle)
    includes = project.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    limits = {}
    for include in includes:
        with (ROOT / include).open("rb") as handle:
            part = tomllib.load(handle)
        for key in ("corner", "spec", "goal"):
            limits.setdefault(key, []).extend(part.get(key, []))
    return {
        "name": project.get("name", config.stem),
        "parasitics": project.get("library", {}).get("parasitics"),
        "lef": project.get("library", {}).get("lef"),
        "cells": project.get("library", {}).get("cells", []),
        "corners": limits.get("corner", []) + project.get("corner", []),
        "limits_rows": limits.get("spec", []),
        "project_rows": project.get("spec", []),
        "goals": limits.get("goal", []) + project.get("goal", []),
    }


def read_sizes(commit):
    try:
        text = git("show", f"{commit}:design/sizes.tcl")
    except DatasheetError:
        text = (ROOT / "design/sizes.tcl").read_text()
    return {name: number(value) for name, value in re.findall(r"variable\s+(\w+)\s+(\S+)", text)}


def read_ports(run, cell):
    netlist = run / "netlists" / f"{cell}.spice"
    if netlist.is_file():
        for line in netlist.read_text().splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return fields[2:]
    return None


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.decode().strip()}")
    return result.stdout.decode()


def compare_inputs(report, commit):
    """The report's inputs that match and that differ, tracked ones against the commit, built ones against build/."""
    found = {"tracked": ([], []), "built": ([], [])}
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = os.path.normpath(name)
        result = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True)
        if result.returncode == 0:
            kind, content = "tracked", result.stdout
        elif path.startswith("build/"):
            kind = "built"
            content = (ROOT / path).read_bytes() if (ROOT / path).is_file() else b""
        else:
            continue
        matching, differing = found[kind]
        (matching if hashlib.sha256(content).hexdigest() == digest else differing).append(path)
    return found


# rows

def pending_for(pending, name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(name, parts[0]):
            continue
        if parts[1] not in ("spec", "*"):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, ":".join(parts[2:])):
            return key, reason
    return None


def extremes(points):
    """Least and greatest of a row's figures, each with its place and how many others tie with it."""
    least = min(points, key=lambda point: point["value"])
    greatest = max(points, key=lambda point: point["value"])
    return [(point, sum(other["value"] == point["value"] for other in points) - 1) for point in (least, greatest)]


def limit_text(spec):
    if spec.get("stretch"):
        return "none (stretch)"
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none"


def not_measured_reason(report, name, status):
    notes = report.get("checks", {}).get("spec", {}).get("notes", [])
    for note in notes:
        match = re.match(rf"(?:stretch )?row {re.escape(name)}, not measured: (.*)", note)
        if match:
            return match.group(1)
    return status


def spec_rows(specification, values, table, report, pending):
    rows = []
    for source, specs in (("limits", specification["limits_rows"]), ("project", specification["project_rows"])):
        for spec in specs:
            name = spec["name"]
            about = spec.get("about", name)
            entry = table.get(about) or table.get(name)
            row = {"name": name, "about": about, "unit": spec.get("unit", ""), "limit": limit_text(spec),
                   "source": source, "open": pending_for(pending, specification["name"], name)}
            if entry is None:
                row["status"] = "not measured: the run holds no such row"
            elif entry["Status"].startswith("not measured") or entry["Least"] is None:
                reason = not_measured_reason(report, name, entry["Status"])
                row["status"] = "not measured" + ("" if reason == "not measured" else f": {reason}")
            else:
                points = values.get(name)
                if not points:
                    raise DatasheetError(f"the table gives figures for {name}, and the values file none")
                (least, least_ties), (greatest, greatest_ties) = extremes(points)
                for label, point in (("Least", least), ("Greatest", greatest)):
                    if not math.isclose(point["value"], entry[label], rel_tol=1e-4, abs_tol=1e-15):
                        raise DatasheetError(f"{name}: the values file gives a {label.lower()} figure of "
                                             f"{point['value']:g}, the table {entry[label]:g}")
                row.update(least=least, least_ties=least_ties, greatest=greatest, greatest_ties=greatest_ties,
                           status=entry["Status"],
                           netlists=sorted({point["netlist"] for point in points}))
            if row["open"]:
                row["status"] += ", open"
            rows.append(row)
    return rows


def goal_rows(specification, report):
    checks = report.get("checks", {}).get("goals", {})
    statuses = {item["name"]: item["status"] for item in checks.get("items", [])}
    rows = []
    for goal in specification["goals"]:
        name = goal["figure"]
        value = report.get("figures", {}).get(name)
        rows.append({"name": name, "value": goal.get("value", name), "limit": limit_text(goal),
                     "figure": value, "status": {"pass": "met", "fail": "missed"}.get(statuses.get(name),
                                                                                      "not measured")})
    return rows


# plots

def gain_points(values, corners):
    points = {}
    for point in values.get("gain", []):
        fields = point["where"].split()
        at = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if not fields or "iph" not in at:
            raise DatasheetError(f"gain figure at '{point['where']}' names no corner and photocurrent")
        points.setdefault(fields[0], []).append((number(at["iph"]), point["value"]))
    order = [corner["name"] for corner in corners if corner["name"] in points]
    order += sorted(set(points) - set(order))
    return {corner: sorted(points[corner]) for corner in order}


def step_waveforms(run):
    from measure import reader, step_figures

    waveforms, missing = [], []
    for current in STEP_CURRENTS:
        folder = run / "spec" / "step" / f"{STEP_CORNER}_contrast_{STEP_CONTRAST}_iph_{current}"
        if not (folder / "steps.txt").is_file():
            missing.append(current)
            continue
        try:
            record = step_figures.read_steps(folder)[0]
            waveform = reader.read_waveform(folder / record["waveform"], step_figures.WAVEFORM)
        except (OSError, ValueError) as error:
            raise DatasheetError(str(error))
        waveforms.append((current, record, waveform["time"], waveform["v(vo0)"]))
    return waveforms, missing


def save(figure_object, path, command):
    figure_object.tight_layout()
    figure_object.savefig(path, dpi=100, metadata={"Software": None, "Description": f"generated by {command}"})


def plot_gain(points, spec, path, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_object, axes = pyplot.subplots(figsize=(5.5, 3.4))
    for corner, pairs in points.items():
        axes.plot([pair[0] for pair in pairs], [pair[1] for pair in pairs], marker="o", markersize=3, label=corner)
    for bound in (spec.get("min"), spec.get("max")):
        if bound is not None:
            axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("gain (V per e-fold)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, ncol=4, loc="lower right")
    save(figure_object, path, command)
    pyplot.close(figure_object)


def plot_steps(waveforms, path, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_object, axes = pyplot.subplots(figsize=(5.5, 3.4))
    for current, record, time, output in waveforms:
        scaled = (time - record["step_time"]) / record["tau_p"]
        before = output[time <= record["step_time"]]
        start = before[-1] if len(before) else output[0]
        axes.plot(scaled, (output - start) * 1e3, label=engineering(record["iph"], "A"))
    axes.set_xlabel("time after the step (tau_p)")
    axes.set_ylabel("vo0 from its value before the step (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure_object, path, command)
    pyplot.close(figure_object)


# text

def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else
                         f"   {'*' if index == 0 else ' '} -")
    return lines + [""]


def place(point, ties):
    return point["where"] + (f" and {ties} more" if ties else "")


def input_text(inputs, kind, place_text):
    matching, differing = inputs[kind]
    if differing:
        return f"{', '.join(f'``{path}``' for path in differing)} differ from {place_text}"
    if matching:
        return f"{len(matching)} match {place_text}" if len(matching) > 1 else f"1 matches {place_text}"
    return "none listed"


def write_text(context):
    specification, report = context["specification"], context["report"]
    sizes, rows = context["sizes"], context["rows"]
    lines = [f".. generated by ``{context['command']}``, do not edit", ""]

    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    later = [row["name"] for row in rows if row["open"] and items.get(row["name"], {}).get("status") == "fail"
             and "pending" not in items[row["name"]]]
    extraction = {"rc": "extracted with R and C", "c": "extracted with C"}.get(specification["parasitics"],
                                                                             "without parasitics")
    run_rows = [
        ["configuration", f"``{context['config']}``"],
        ["run folder", f"``{context['run']}``"],
        ["commit", context["commit"]],
        ["finished", context["date"]],
        ["verdict", report.get("verdict") or "not in the report"],
        ["tracked inputs of the report", input_text(context["inputs"], "tracked", "the commit")],
        ["built inputs of the report", input_text(context["inputs"], "built", "``build/``")],
        ["netlist of the group", extraction],
        ["open rows that failed in the run without an open item",
         " and ".join(f"``{name}``" for name in later) if later else "none"],
    ]
    if specification["lef"] and specification["cells"]:
        run_rows.append(["LEF abstracts", " and ".join(
            f"``{specification['lef'].replace('{cell}', cell)}``" for cell in specification["cells"])])
    lines += list_table("Sign-off run", ["item", "value"], run_rows, widths=[30, 70])

    acl = (sizes["divider_small"] + sizes["divider_large"]) / sizes["divider_small"]
    lines += list_table("Design", ["item", "value"], [
        ["output units of the mirror", f"{sizes['mirror_ratio']:g}"],
        ["divider, small and large cap_cmim units", f"{sizes['divider_small']:g} and {sizes['divider_large']:g}"],
        ["Acl", f"{acl:.3g}"],
        ["adaptive element, two sg13_hv_pmos, W / L (um)", f"{sizes['element_w']:g} / {sizes['element_l']:g}"],
        ["pixels in a group", f"{sizes['group_pixels']:g}"],
        ["bias capacitor, cap_cmim units", f"{sizes['biascap_rows']:g} by {sizes['biascap_columns']:g}"],
    ], widths=[50, 50])

    cell_rows = []
    for cell in ("photoreceptor_pixel", "photoreceptor_group"):
        area = report.get("figures", {}).get(f"{cell}.area_um2")
        listed_pins = "listed below" if context["ports"].get(cell) is not None else "not in the run"
        cell_rows.append([f"``{cell}``", figure(area) if area is not None else "not in the report", listed_pins])
    lines += list_table("Cells", ["cell", "area (um2)", "pins"], cell_rows, widths=[40, 30, 30])

    for cell, table in (("photoreceptor_pixel", PIXEL_PINS), ("photoreceptor_group", GROUP_PINS)):
        ports = context["ports"].get(cell)
        if ports is None:
            continue
        entries = []
        for port in ports:
            base = re.sub(r"\d+$", "", port)
            if base not in table:
                raise DatasheetError(f"the pin {port} of {cell} has no description")
            kind, text = table[base]
            entries.append([f"``{port}``", kind, text.replace("pixel N", f"pixel {port[len(base):]}")
                            if port != base else text])
        lines += list_table(f"Pins of ``{cell}``", ["pin", "kind", "function"], entries, widths=[12, 12, 76])

    corners = specification["corners"]
    supplies = sorted({corner["vdd"] for corner in corners})
    temperatures = [corner["temp"] for corner in corners]
    capacitances = sorted({corner.get("params", {}).get("cpd") for corner in corners} - {None})
    currents = sorted({number(iph) for spec in specification["limits_rows"]
                       for iph in listed(spec.get("at", {}).get("iph"))})
    conditions = [
        ["supply", " and ".join(f"{vdd:g} V" for vdd in supplies)],
        ["temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
        ["photocurrent", f"{engineering(currents[0], 'A')} to {engineering(currents[-1], 'A')}"
         if currents else "not stated"],
        ["photodiode capacitance Cpd", " and ".join(engineering(value, "F") for value in capacitances)],
    ]
    lines += list_table("Operating conditions", ["condition", "range"], conditions, widths=[40, 60])
    lines += list_table("Corners", ["corner", "process", "cap", "temperature (C)"],
                        [[corner["name"], corner["process"], corner.get("cap", "typ"), f"{corner['temp']:g}"]
                         for corner in corners])

    entries = []
    for row in rows:
        if "least" in row:
            least = [figure(row["least"]["value"]), escape(place(row["least"], row["least_ties"]))]
            greatest = [figure(row["greatest"]["value"]), escape(place(row["greatest"], row["greatest_ties"]))]
        else:
            least = ["not measured", ""]
            greatest = ["not measured", ""]
        status = row["status"]
        if row.get("netlists") and row["netlists"] != ["layout"]:
            status += f" (netlist {', '.join(row['netlists'])})"
        source = "locked" if row["source"] == "limits" else "project"
        entries.append([f"``{row['name']}``", source, escape(row["unit"]), row["limit"], *least, *greatest,
                        escape(status)])
    lines += list_table("Specification", ["row", "source", "unit", "limit", "least", "at", "greatest", "at",
                                          "status"], entries, widths=[15, 7, 7, 9, 8, 15, 8, 15, 16])
    lines += list_table("What the rows measure", ["row", "figure"],
                        [[f"``{row['name']}``", escape(row["about"])] for row in rows], widths=[25, 75])
    goals = context["goals"]
    if goals:
        lines += list_table("Goals", ["goal", "from", "limit", "figure", "status"],
                            [[f"``{goal['name']}``", f"``{goal['value']}``", goal["limit"],
                              figure(goal["figure"]) if goal["figure"] is not None and goal["status"] != "not measured"
                              else "not measured", goal["status"]] for goal in goals])

    if context["step_plot"] and context["step_missing"]:
        missing = " and ".join(engineering(number(current), "A") for current in context["step_missing"])
        step_text = f"written, with no waveform at {missing}"
    else:
        step_text = "written" if context["step_plot"] else "left out, the run holds no step waveform"
    currents = ", ".join(engineering(number(current), "A") for current in STEP_CURRENTS)
    lines += list_table("Plots", ["plot", "shows", "status"], [
        [f"``{context['gain_file']}``", "plateau gain of the ``ac`` bench at each corner, against photocurrent",
         "written" if context["gain_plot"] else "left out, the run holds no gain figure"],
        [f"``{context['step_file']}``", f"``vo0`` of the ``step`` bench at {STEP_CORNER}, every photocurrent "
         f"stepped up by {STEP_CONTRAST} from {currents}", step_text],
    ], widths=[25, 50, 25])

    entries = []
    for name, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction"), ("lef", "LEF"),
                        ("rebuilt", "rebuilt views")):
        check = report.get("checks", {}).get(name)
        if check is None:
            entries.append([label, "not run", ""])
            continue
        texts = [f"{item['name']}: {item['text']}" for item in check.get("items", [])] or check.get("notes", [])
        entries.append([label, check.get("status", ""), escape("; ".join(texts))])
    lines += list_table("Layout checks and views", ["check", "status", "result"], entries, widths=[14, 10, 76])

    items = [(key, reason) for key, reason in context["pending"]
             if fnmatch.fnmatchcase(specification["name"], key.split(":")[0])]
    lines += list_table("Open items", ["item", "reason"],
                        [[f"``{key}``", escape(reason)] for key, reason in items] or [["none", ""]],
                        widths=[30, 70])
    return "\n".join(lines).rstrip() + "\n"


def listed(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]


def run_date(report_path, given):
    if given:
        return given
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing, so the date of the run must be given with --date")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="folder of the sign-off run, as build/signoff/photoreceptor")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/photoreceptor.toml"))
    parser.add_argument("--pending", type=pathlib.Path, default=pathlib.Path("signoff/pending"))
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path("doc/generated/datasheet.rst"))
    parser.add_argument("--commit", help="commit of the run (default: HEAD)")
    parser.add_argument("--date", help="date of the run (default: the time of its report.json)")
    options = parser.parse_args(arguments)

    interpreter = os.path.relpath(sys.executable)
    if interpreter.startswith(".."):
        interpreter = "python3"
    script = os.path.relpath(pathlib.Path(__file__).resolve())
    command = shlex.join([interpreter, script, *(arguments if arguments is not None else sys.argv[1:])])

    try:
        specification = read_specification(options.config)
        values = read_values(options.run / "spec" / "values.csv")
        table = read_table(options.run / "spec" / "table.md")
        report = read_report(options.run / "report.json")
        pending = read_pending(options.pending)
        commit = git("rev-parse", "--short", options.commit or "HEAD").strip()
        rows = spec_rows(specification, values, table, report, pending)
        stem = options.output.stem
        gain_spec = next((spec for spec in specification["limits_rows"] if spec["name"] == "gain"), {})
        gain = gain_points(values, specification["corners"]) if any(row["name"] == "gain" and "least" in row
                                                                     for row in rows) else {}
        waveforms, missing = step_waveforms(options.run)
        context = {
            "specification": specification, "report": report, "rows": rows, "pending": pending,
            "goals": goal_rows(specification, report), "sizes": read_sizes(commit), "commit": commit,
            "date": run_date(options.run / "report.json", options.date), "command": command,
            "config": options.config.as_posix(), "run": options.run.as_posix(),
            "inputs": compare_inputs(report, commit),
            "ports": {cell: read_ports(options.run, cell) for cell in ("photoreceptor_pixel", "photoreceptor_group")},
            "gain_file": f"{stem}_gain.png", "step_file": f"{stem}_step.png",
            "gain_plot": bool(gain), "step_plot": bool(waveforms), "step_missing": missing,
        }
        text = write_text(context)
    except (DatasheetError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # plots first, and a plot that this run cannot draw is removed rather than left from another run
    folder = options.output.parent
    folder.mkdir(parents=True, exist_ok=True)
    if gain:
        plot_gain(gain, gain_spec, folder / context["gain_file"], command)
    else:
        (folder / context["gain_file"]).unlink(missing_ok=True)
    if waveforms:
        plot_steps(waveforms, folder / context["step_file"], command)
    else:
        (folder / context["step_file"]).unlink(missing_ok=True)
    partial = options.output.with_suffix(".rst.partial")
    partial.write_text(text)
    partial.replace(options.output)
    print(f"datasheet: wrote {options.output} from {options.run}, {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
