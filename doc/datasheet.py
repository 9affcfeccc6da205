"""Write the photoreceptor's datasheet and its plots from one sign-off run."""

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

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else
                         f"   {'*' if index == 0 else ' '} -")
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


def place(point, ties):
    return point["where"] + (f" and {ties} more" if ties else "")


def model_page():
    """Title and validity section of the behavioural model's page, where it is written."""
    title, section = "Behavioural model", "Validity"
    path = ROOT / "doc" / "behavioural_model.rst"
    if path.is_file():
        lines = path.read_text().splitlines()
        headings = [lines[index].strip() for index in range(len(lines) - 1)
                    if lines[index].strip() and re.fullmatch(r"([=\-~^])\1{2,}", lines[index + 1].strip())]
        if headings:
            title = headings[0]
        section = next((text for text in headings[1:] if "valid" in text.lower()), section)
    return title, section


def write_text(context):
    specification, report = context["specification"], context["report"]
    sizes, rows = context["sizes"], context["rows"]
    lines = heading("Photoreceptor datasheet", "=")

    verdict = report.get("verdict")
    run_text = (f"This page and its plots are generated by ``{context['command']}`` from the sign-off run "
                f"of ``{context['config']}`` in ``{context['run']}``, at commit {context['commit']}, "
                f"finished on {context['date']}")
    run_text += f" with the verdict {verdict}." if verdict else "."
    for kind, place_text in (("tracked", "that commit"), ("built", "the files now in ``build/``")):
        matching, differing = context["inputs"][kind]
        if differing:
            run_text += (f" The run's copies of {', '.join(f'``{path}``' for path in differing)} differ from "
                         f"{place_text}.")
        elif matching:
            run_text += (f" The {len(matching)} {kind} inputs that the run's report lists match {place_text}."
                         if len(matching) > 1 else
                         f" The one {kind} input that the run's report lists matches {place_text}.")
    lines += paragraph(run_text + " Edit the generator, not this page.")

    lines += heading("Design", "-")
    acl = (sizes["divider_small"] + sizes["divider_large"]) / sizes["divider_small"]
    lines += paragraph(
        "The pixel is a self-biased adaptive photoreceptor for an external photodiode on ``pd``, built of "
        "sg13_hv_nmos, sg13_hv_pmos and cap_cmim devices on one 3.3 V supply. The feedback transistor M1 "
        "carries the photocurrent, so ``vo`` follows its logarithm. The diode-connected pMOS M4 carries the same "
        f"current onto the bias node ``vb``, and a mirror of {sizes['mirror_ratio']:g} units biases the "
        "common-source amplifier M2 with a ratio of the photocurrent, so the speed of the loop follows the "
        f"light. The output feeds back to the gate of M1 through a MIM divider of "
        f"{sizes['divider_small']:g} small and {sizes['divider_large']:g} large units (Acl = {acl:.3g}), and an "
        f"adaptive element of two sg13_hv_pmos of W {sizes['element_w']:g} um and L {sizes['element_l']:g} um "
        "sets its DC level, so the output returns slowly after a change of the mean light.")
    lines += paragraph(
        f"A group places {sizes['group_pixels']:g} pixels on one bias capacitor of "
        f"{sizes['biascap_rows']:g} by {sizes['biascap_columns']:g} cap_cmim units on ``vb``, so the bandwidth "
        "of every pixel follows the mean photocurrent of its group.")
    extraction = {"rc": "extracted with R and C", "c": "extracted with C"}.get(specification["parasitics"],
                                                                             "extracted without parasitics")
    lines += paragraph(f"Every figure below is of the group {extraction}, with each photodiode modelled as a "
                       "current source with Cpd beside it.")

    lines += heading("Pins", "-")
    for cell, table in (("photoreceptor_pixel", PIXEL_PINS), ("photoreceptor_group", GROUP_PINS)):
        ports = context["ports"].get(cell)
        if ports is None:
            lines += paragraph(f"The run holds no netlist of ``{cell}``, so its pins are not listed.")
            continue
        entries = []
        for port in ports:
            base = re.sub(r"\d+$", "", port)
            if base not in table:
                raise DatasheetError(f"the pin {port} of {cell} has no description")
            kind, text = table[base]
            entries.append([f"``{port}``", kind, text.replace("pixel N", f"pixel {port[len(base):]}")
                            if port != base else text])
        area = report.get("figures", {}).get(f"{cell}.area_um2")
        caption = f"``{cell}``" + (f", {figure(area)} um2" if area is not None else "")
        lines += paragraph(caption + ":")
        lines += list_table(["pin", "kind", "function"], entries, widths=[12, 12, 76])

    lines += heading("Operating conditions", "-")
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
    lines += list_table(["condition", "range"], conditions, widths=[40, 60])
    lines += paragraph("Every row is run at each of these corners, with the kit's MIM section named by ``cap``:")
    lines += list_table(["corner", "process", "cap", "temperature (C)"],
                        [[corner["name"], corner["process"], corner.get("cap", "typ"), f"{corner['temp']:g}"]
                         for corner in corners])

    lines += heading("Specification", "-")
    locked = [row["name"] for row in rows if row["source"] == "limits"]
    project_rows = [row["name"] for row in rows if row["source"] == "project"]
    text = (f"The rows from ``{locked[0]}`` to ``{locked[-1]}`` are the locked specification" if locked
            else "The specification holds no locked row")
    if project_rows:
        text += f", and those from ``{project_rows[0]}`` on are the project's own"
    text += (". The least and greatest figures are taken over every corner and every point of the row, and the "
             "place of each is the corner and the bench's parameters. A row reads open when the list of open "
             "items holds it (see Open items).")
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    later = [row["name"] for row in rows if row["open"] and items.get(row["name"], {}).get("status") == "fail"
             and "pending" not in items[row["name"]]]
    if later:
        text += (" The run's report holds no open item for " + " and ".join(f"``{name}``" for name in later) +
                 ", which the list holds now, so the run's verdict counts " +
                 ("that row" if len(later) == 1 else "those rows") + " as failed.")
    lines += paragraph(text)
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
        entries.append([f"``{row['name']}``", escape(row["unit"]), row["limit"], *least, *greatest, escape(status)])
    lines += list_table(["row", "unit", "limit", "least", "at", "greatest", "at", "status"], entries,
                        widths=[16, 8, 10, 8, 16, 8, 16, 18])
    lines += paragraph("The rows measure:")
    lines += list_table(["row", "figure"], [[f"``{row['name']}``", escape(row["about"])] for row in rows],
                        widths=[25, 75])
    goals = context["goals"]
    if goals:
        lines += paragraph("The goals are judged on the figures of the whole run:")
        lines += list_table(["goal", "from", "limit", "figure", "status"],
                            [[f"``{goal['name']}``", f"``{goal['value']}``", goal["limit"],
                              figure(goal["figure"]) if goal["figure"] is not None and goal["status"] != "not measured"
                              else "not measured", goal["status"]] for goal in goals])

    lines += heading("Gain against photocurrent", "~")
    if context["gain_plot"]:
        lines += paragraph("Plateau gain of the ``ac`` bench, all eight photocurrents modulated together, at "
                           "each corner. The dashed lines are the limits of the row ``gain``.")
        lines += [f".. image:: {context['gain_plot']}", "   :width: 80%", ""]
    else:
        lines += paragraph("The run holds no gain figures, so the plot is left out.")

    lines += heading("Step response", "~")
    if context["step_plot"]:
        text = (f"Output of pixel 0 of the ``step`` bench at {STEP_CORNER}, all eight photocurrents stepped "
                f"up by {STEP_CONTRAST} at each decade of photocurrent. Time is counted in tau_p = Cpd UT / Iph "
                "from the step, so the four responses would lie on one curve if the speed followed the light "
                "exactly.")
        if context["step_missing"]:
            missing = [engineering(number(current), "A") for current in context["step_missing"]]
            text += f" The run holds no waveform at {' and '.join(missing)}."
        lines += paragraph(text)
        lines += [f".. image:: {context['step_plot']}", "   :width: 80%", ""]
    else:
        lines += paragraph("The run holds no step waveform at these photocurrents, so the plot is left out.")

    lines += heading("Layout checks and views", "-")
    if specification["lef"] and specification["cells"]:
        abstracts = [f"``{specification['lef'].replace('{cell}', cell)}``" for cell in specification["cells"]]
        lines += paragraph(f"The configuration names {' and '.join(abstracts)} as the LEF abstracts of the cells.")
    entries = []
    for name, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction"), ("lef", "LEF"),
                        ("rebuilt", "rebuilt views")):
        check = report.get("checks", {}).get(name)
        if check is None:
            entries.append([label, "not run", ""])
            continue
        texts = [f"{item['name']}: {item['text']}" for item in check.get("items", [])] or check.get("notes", [])
        entries.append([label, check.get("status", ""), escape("; ".join(texts))])
    lines += list_table(["check", "status", "result"], entries, widths=[14, 10, 76])

    title, section = model_page()
    lines += heading("Behavioural model", "-")
    model_rows = [row for row in rows if row["name"].startswith("model_")]
    text = ("The Verilog-A behavioural model of the pixel stands in for the circuit in system simulations. "
            "It is valid for photocurrents of 10 pA to 10 nA at tt alone. It leaves out noise, mismatch and "
            "the dependence on corner and temperature, so the spread over corners and samples in the table "
            "above is not in the model, and the figures at other corners must be taken from the circuit. "
            f"The limits in full are given in *{title}*, section *{section}*.")
    if model_rows:
        text += (" The rows " + " and ".join(f"``{row['name']}``" for row in model_rows) +
                 " compare the model with the extracted group.")
    lines += paragraph(text)

    lines += heading("Open items", "-")
    items = [(key, reason) for key, reason in context["pending"]
             if fnmatch.fnmatchcase(specification["name"], key.split(":")[0])]
    if items:
        lines += paragraph("These rows of the list of open items (``signoff/pending``) bear on the photoreceptor, "
                           "with their reasons as the list gives them:")
        lines += list_table(["item", "reason"], [[f"``{key}``", escape(reason)] for key, reason in items],
                            widths=[30, 70])
    else:
        lines += paragraph("The list of open items holds no row of the photoreceptor.")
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
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path("doc/datasheet.rst"))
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
            "gain_plot": f"{stem}_gain.png" if gain else None,
            "step_plot": f"{stem}_step.png" if waveforms else None, "step_missing": missing,
        }
        text = write_text(context)
    except (DatasheetError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # plots first, so that a datasheet is never left pointing at plots that were not written
    folder = options.output.parent
    folder.mkdir(parents=True, exist_ok=True)
    if gain:
        plot_gain(gain, gain_spec, folder / context["gain_plot"], command)
    if waveforms:
        plot_steps(waveforms, folder / context["step_plot"], command)
    partial = options.output.with_suffix(".rst.partial")
    partial.write_text(text)
    partial.replace(options.output)
    print(f"datasheet: wrote {options.output} from {options.run}, {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
