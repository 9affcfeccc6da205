import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "datasheet.py"
CONFIG = ROOT / "signoff" / "photoreceptor.toml"
PENDING = ROOT / "signoff" / "pending"
RUN = ROOT / "build" / "signoff" / "photoreceptor"
CASES = ROOT / "tests" / "cases" / "datasheet"


def specification():
    with CONFIG.open("rb") as handle:
        config = tomllib.load(handle)
    with (ROOT / config["include"]).open("rb") as handle:
        limits = tomllib.load(handle)
    return {spec["name"]: spec for spec in limits["spec"] + config.get("spec", [])}


SPECS = specification()
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(folder, figures, statuses=None):
    """A run folder of spec/values.csv and spec/table.md holding the figures {row: [(where, value)]}."""
    statuses = statuses or {}
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    table = HEADER
    for name, points in figures.items():
        unit = SPECS[name].get("unit", "")
        lines += [f'{name},"{where}",{value!r},{unit},layout' for where, value in points]
        least = min(value for _, value in points)
        greatest = max(value for _, value in points)
        worst, where = points[0][1], points[0][0]
        table += (f"| {SPECS[name].get('about', name)} | at most 1 | {worst:.5g} | {unit} | {where} | "
                  f"{least:.5g} | {greatest:.5g} | {statuses.get(name, 'met')} |\n")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (spec / "table.md").write_text(table)
    return folder


def run_datasheet(run, tmp_path, pending=None, extra=()):
    if pending is None:
        pending = tmp_path / "pending"
        pending.write_text("# no open row of the photoreceptor\nmeepa:views:symbol   not drawn\n")
    output = tmp_path / "out" / "datasheet.rst"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(run), "--config", str(CONFIG), "--pending", str(pending),
         "--output", str(output), "--commit", "HEAD", "--date", "2026-01-01", *extra],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result, output


def tables(text):
    found, rows = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            found.append(rows)
        elif rows is not None and line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif rows is not None and line.startswith("     -"):
            rows[-1].append(line[6:].strip())
        elif rows is not None and line and not line.startswith("   "):
            rows = None
    return found


def plain(cell):
    return re.sub(r"\\(.)", r"\1", cell).strip("`")


def spec_table(text):
    columns = ["source", "unit", "limit", "least", "least_at", "greatest", "greatest_at", "status"]
    for rows in tables(text):
        if rows[0][:3] == ["row", "source", "unit"]:
            return {plain(row[0]): dict(zip(columns, map(plain, row[1:]))) for row in rows[1:]}
    raise AssertionError("the page holds no specification table")


def open_items(text):
    for rows in tables(text):
        if rows[0] == ["item", "reason"]:
            return {plain(row[0]): plain(row[1]) for row in rows[1:]}
    return {}


def items(text, title):
    """A table of a page under its title, as a dict of its first column to its last."""
    lines = text.splitlines()
    start = lines.index(f".. list-table:: {title}")
    rows = tables("\n".join(lines[start:]))[0]
    return {plain(row[0]): plain(row[-1]) for row in rows[1:]}


GAIN = [("tt iph=1n", 0.25), ("ff_cold iph=1n", 0.23), ("ss_hot iph=10n", 0.34)]


# refused inputs

@pytest.mark.parametrize("values", [
    None,
    "",
    "row,where,value,unit,netlist\n",
    "\x00\x13garbage\x7f\n",
    b"\xff\xfe\x00row,where\n",
    "name,place,figure\ngain,tt iph=1n,0.25\n",
    "row,where,value,unit,netlist\ngain,tt iph=1n,0.2x5,V/e-fold,layout\n",
    "row,where,value,unit,netlist\ngain,tt iph=1n,nan,V/e-fold,layout\n",
    "row,where,value,unit,netlist\ngain,tt iph=1n,0.25\n",
], ids=["missing", "empty", "header only", "control characters", "not UTF-8", "other columns", "not a number", "nan", "short row"])
def test_bad_values_file_writes_nothing(tmp_path, values):
    run = write_run(tmp_path / "run", {"gain": GAIN})
    path = run / "spec" / "values.csv"
    if values is None:
        path.unlink()
    elif isinstance(values, bytes):
        path.write_bytes(values)
    else:
        path.write_text(values)
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode != 0, result.stdout + result.stderr
    assert result.stderr.startswith(f"datasheet: {path}"), result.stderr
    assert not output.parent.exists() or not any(output.parent.iterdir())


def test_missing_table_writes_nothing(tmp_path):
    run = write_run(tmp_path / "run", {"gain": GAIN})
    (run / "spec" / "table.md").unlink()
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode != 0
    assert not output.exists()


def test_table_and_values_that_disagree_are_refused(tmp_path):
    run = write_run(tmp_path / "run", {"gain": GAIN})
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.34", "0.36"))
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode != 0
    assert "greatest" in result.stderr
    assert not output.exists()


# datasheet rows

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_least_and_greatest_with_their_corners(tmp_path, order):
    points = [("tt iph=1n", 0.25), ("ff_cold iph=10p", 0.23)][::order]
    run = write_run(tmp_path / "run", {"gain": points, "supply_current": [("ss_cold iph=1n", 29.1),
                                                                          ("ff_hot iph=1n", 29.3)][::order]})
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr
    rows = spec_table(output.read_text())
    assert (rows["gain"]["least"], rows["gain"]["least_at"]) == ("0.23", "ff_cold iph=10p")
    assert (rows["gain"]["greatest"], rows["gain"]["greatest_at"]) == ("0.25", "tt iph=1n")
    assert (rows["supply_current"]["least"], rows["supply_current"]["least_at"]) == ("29.1", "ss_cold iph=1n")
    assert (rows["supply_current"]["greatest"], rows["supply_current"]["greatest_at"]) == ("29.3", "ff_hot iph=1n")


def test_ties_are_counted(tmp_path):
    run = write_run(tmp_path / "run", {"overshoot": [("tt contrast=1.5 iph=10p", 0.0),
                                                     ("ff_hot contrast=1.5 iph=10p", 0.02),
                                                     ("ss_hot contrast=1.5 iph=10p", 0.0)]})
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr
    row = spec_table(output.read_text())["overshoot"]
    assert (row["least"], row["least_at"]) == ("0", "tt contrast=1.5 iph=10p and 1 more")


def test_pending_rows_read_open_with_their_reason(tmp_path):
    listed = []
    for line in PENDING.read_text().splitlines():
        match = re.match(r"photoreceptor:spec:(\w+)\s+(.*)", line)
        if match and match.group(1) in SPECS:
            listed.append((match.group(1), match.group(2).strip()))
    fixture = tmp_path / "pending"
    fixture.write_text(PENDING.read_text() + "\nphotoreceptor:spec:supply_current   tool: a reason, with `marks`_ "
                       "and a *star\n")
    listed.append(("supply_current", "tool: a reason, with `marks`_ and a *star"))
    figures = {name: [("tt iph=10p", 1.0), ("ss_hot iph=10p", 2.0)] for name, _ in listed}
    run = write_run(tmp_path / "run", figures, statuses={name: "missed" for name, _ in listed})
    result, output = run_datasheet(run, tmp_path, pending=fixture)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    rows = spec_table(text)
    items = open_items(text)
    for name, reason in listed:
        assert rows[name]["status"] == "missed, open"
        assert items[f"photoreceptor:spec:{name}"] == reason
    assert rows["gain"]["status"].startswith("not measured")
    assert "meepa:views:symbol" not in items


def test_unmeasured_rows_give_a_reason_and_no_number(tmp_path):
    run = write_run(tmp_path / "run", {"gain": GAIN, "noise": [("tt iph=1n", 12.0)]},
                    statuses={"noise": "not measured (stretch)"})
    table = run / "spec" / "table.md"
    table.write_text(re.sub(r"\| 12 \| uV rms \| tt iph=1n \| 12 \| 12 \|", "|  | uV rms |  |  |  |", table.read_text()))
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"notes": [
        "stretch row noise, not measured: there is no [[bench]] named noise yet"]}}}))
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr
    rows = spec_table(output.read_text())
    assert rows["noise"]["least"] == rows["noise"]["greatest"] == "not measured"
    assert rows["noise"]["status"] == "not measured: there is no [[bench]] named noise yet"
    assert rows["similarity"]["least"] == "not measured"
    assert rows["similarity"]["status"] == "not measured: the run holds no such row"
    for name, row in rows.items():
        if name != "gain":
            assert not re.search(r"\d", row["least"] + row["greatest"]), (name, row)


def test_stated_run_and_plots(tmp_path):
    run = write_run(tmp_path / "run", {"gain": GAIN})
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    assert text.startswith(".. generated by ``")
    stated = items(text, "Sign-off run")
    assert stated["commit"] == commit and stated["finished"] == "2026-01-01"
    assert stated["run folder"] == str(run) and stated["configuration"] == str(CONFIG)
    assert (output.parent / "datasheet_gain.png").stat().st_size > 1000
    assert not (output.parent / "datasheet_step.png").exists()
    plots = items(text, "Plots")
    assert plots["datasheet_gain.png"] == "written"
    assert plots["datasheet_step.png"] == "left out, the run holds no step waveform"


# second reading

def test_figure_against_the_report_fixture(tmp_path):
    run = write_run(tmp_path / "run", {"gain": GAIN})
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {"spec.gain": 0.23}}))
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr
    report = json.loads((run / "report.json").read_text())
    least = float(spec_table(output.read_text())["gain"]["least"])
    assert least == pytest.approx(report["figures"]["spec.gain"], rel=1e-4)
    assert items(output.read_text(), "Sign-off run")["verdict"] == "PASS"


@pytest.mark.after_signoff
def test_figures_against_the_last_run(tmp_path):
    assert (RUN / "report.json").is_file(), f"no sign-off run in {RUN}"
    result, output = run_datasheet(RUN, tmp_path, pending=PENDING)
    assert result.returncode == 0, result.stderr
    rows = spec_table(output.read_text())
    report = json.loads((RUN / "report.json").read_text())
    checked = 0
    for item in report["checks"]["spec"]["items"]:
        match = re.search(r"(\d+) values from (\S+) to ([^,;\s]+)", item["text"])
        if not match or item["name"] not in rows:
            continue
        row = rows[item["name"]]
        assert float(row["least"]) == pytest.approx(float(match.group(2)), rel=1e-4)
        assert float(row["greatest"]) == pytest.approx(float(match.group(3)), rel=1e-4)
        checked += 1
    assert checked >= 5


def test_rows_added_after_the_run(tmp_path):
    config = tmp_path / "photoreceptor.toml"
    text = CONFIG.read_text().replace('include = "', f'include = "{ROOT}/', 1)
    config.write_text(text + '\n[[spec]]\nname = "behavioural_offset_error"\nfigure = "model.offset_error"\n'
                      'cell = "photoreceptor_group"\nmax = 0.05\nabout = "model against circuit"\n')
    run = write_run(tmp_path / "run", {"gain": GAIN})
    result, output = run_datasheet(run, tmp_path, extra=["--config", str(config)])
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    row = spec_table(text)["behavioural_offset_error"]
    assert (row["least"], row["status"]) == ("not measured", "not measured: the run holds no such row")
    assert row["source"] == "project"


def write_step(run, current, iph, rows=None):
    folder = run / "spec" / "step" / f"tt_contrast_1.5_iph_{current}"
    folder.mkdir(parents=True)
    tau = 1e-13 * 0.0257 / iph
    (folder / "steps.txt").write_text("name waveform iph tau_p step_time contrast\n"
                                      f"step step_vo0.txt {iph:g} {tau:g} {10 * tau:g} 1.5\n")
    if rows is None:
        rows = []
        for index in range(400):
            time = tau * index / 4
            rise = 1 - math.exp(-max(time - 10 * tau, 0) / (8 * tau))
            rows.append(f"{time:.6e} {0.6 + 0.1 * rise:.6e}")
    (folder / "step_vo0.txt").write_text(" time v(vo0)\n" + "\n".join(rows) + "\n")


def test_step_plot_from_the_waveforms(tmp_path):
    run = write_run(tmp_path / "run", {"gain": GAIN})
    for current, iph in (("10p", 1e-11), ("1n", 1e-9)):
        write_step(run, current, iph)
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert items(text, "Plots")["datasheet_step.png"] == "written, with no waveform at 100 pA and 10 nA"
    assert (output.parent / "datasheet_step.png").stat().st_size > 1000


def test_garbled_waveform_writes_nothing(tmp_path):
    run = write_run(tmp_path / "run", {"gain": GAIN})
    write_step(run, "10p", 1e-11, rows=["0 0.6", "1e-9 zero"])
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode != 0
    assert not output.exists()


def test_pin_without_a_description_is_refused(tmp_path):
    run = write_run(tmp_path / "run", {"gain": GAIN})
    (run / "netlists").mkdir()
    (run / "netlists" / "photoreceptor_pixel.spice").write_text(
        "* pixel\n.subckt photoreceptor_pixel pd vo vb vdd vss enable\n.ends\n")
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode != 0
    assert "enable" in result.stderr
    assert not output.exists()


def test_inputs_of_the_report_against_the_commit(tmp_path):
    deck = subprocess.run(["git", "show", "HEAD:benches/ac.sp"], cwd=ROOT, capture_output=True).stdout
    run = write_run(tmp_path / "run", {"gain": GAIN})
    report = run / "report.json"
    report.write_text(json.dumps({"inputs": {"benches/ac.sp": hashlib.sha256(deck).hexdigest()}}))
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr
    assert items(output.read_text(), "Sign-off run")["tracked inputs of the report"] == "1 matches the commit"

    report.write_text(json.dumps({"inputs": {"benches/ac.sp": "0" * 64, "benches/step.sp": "1" * 64}}))
    result, output = run_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr
    assert (items(output.read_text(), "Sign-off run")["tracked inputs of the report"] ==
            "benches/ac.sp``, ``benches/step.sp`` differ from the commit")


@pytest.mark.xfail(strict=True, reason="rows are matched to the run's table by their about text, so a row "
                   "reworded after the run reads as not in the run although its figures are there")
def test_row_reworded_after_the_run(tmp_path):
    config = tmp_path / "photoreceptor.toml"
    text = CONFIG.read_text().replace('include = "', f'include = "{ROOT}/', 1)
    about = SPECS["extracted_gain_error"]["about"]
    config.write_text(text.replace(f'about = "{about}"', 'about = "relative error of the extracted Acl"'))
    run = write_run(tmp_path / "run", {"extracted_gain_error": [("tt", 0.003), ("ff_cold", 0.0033)]})
    result, output = run_datasheet(run, tmp_path, extra=["--config", str(config)])
    assert result.returncode == 0, result.stderr
    assert spec_table(output.read_text())["extracted_gain_error"]["greatest"] == "0.0033"
