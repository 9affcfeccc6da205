import csv
import math
import os
import pathlib
import re
import subprocess

import pytest

from tests.tcl_script import Script

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies" / "operating_points.tcl"
CASES = ROOT / "tests" / "cases"
LOG = CASES / "operating_points_tt_1n_log.txt"
NETLIST = CASES / "operating_points_group_netlist.txt"
TABLE = ROOT / "build" / "operating_points" / "operating_points.csv"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# the sizes of the saved netlist and log, so that a change of design/sizes.tcl leaves them valid
SIZES = ("set ::sizes::m1_w 2.0; set ::sizes::m1_l 2.0; set ::sizes::m2_w 8.0; set ::sizes::m2_l 2.0; "
         "set ::sizes::mirror_w 1.0; set ::sizes::mirror_l 4.0; set ::sizes::mirror_ratio 24; "
         "set ::sizes::element_w 0.3; set ::sizes::element_l 10.0")
DEVICES = f"[points::pixel_devices [points::cells {{{NETLIST}}}]]"
CASE_TT = "[dict create corner tt process tt cap typ temperature 27 vdd 3.3 cpd 1e-13 label 1n iph 1e-9]"
CASE_HOT = "[dict create corner tt_hot process tt cap typ temperature 85 vdd 3.3 cpd 1e-13 label 1n iph 1e-9]"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


SCRIPT_PROCEDURES = Script(SCRIPT, SIZES)
tcl = SCRIPT_PROCEDURES.run
tcl_value = SCRIPT_PROCEDURES.value
tcl_error = SCRIPT_PROCEDURES.error
tcl_dict = SCRIPT_PROCEDURES.dict


def case_rows(text, tmp_path, case=CASE_TT):
    (tmp_path / "deck.log").write_text(text)
    return f"points::case_rows {case} [points::read_text {tmp_path}/deck.log] {DEVICES}"


def log_values(text, tmp_path, case=CASE_TT):
    (tmp_path / "deck.log").write_text(text)
    return (f"points::log_values [points::read_text {tmp_path}/deck.log] {case} "
            f"[points::value_names {DEVICES}]")


def row_table(body):
    columns = tcl_value("puts [points::columns]").split()
    lines = tcl_value(f"foreach row [{body}] {{puts [join [lmap column {{{' '.join(columns)}}} "
                      f"{{dict get $row $column}}] |]}}").splitlines()
    return [dict(zip(columns, line.split("|"))) for line in lines]


# limits file corners

def test_corners_of_the_limits_file():
    lines = tcl_value(f"foreach corner [points::corners {ROOT}/signoff/photoreceptor.limits.toml] "
                      "{puts [dict values $corner]}").splitlines()
    assert [line.split() for line in lines] == [
        ["tt", "tt", "typ", "27", "3.3", "1e-13"],
        ["tt_cold", "tt", "typ", "0", "3.3", "1e-13"],
        ["tt_hot", "tt", "typ", "85", "3.3", "1e-13"],
        ["ff_cold", "ff", "bcs", "0", "3.3", "1e-13"],
        ["ff_hot", "ff", "bcs", "85", "3.3", "1e-13"],
        ["ss_cold", "ss", "wcs", "0", "3.3", "1e-13"],
        ["ss_hot", "ss", "wcs", "85", "3.3", "1e-13"],
    ]


@pytest.mark.parametrize("entry, reason", [
    ('name = "tt"\nprocess = "tt"\nvdd = 3.3\nparams = {cpd = 1e-13}', "no temp"),
    ('name = "tt"\nprocess = "fs"\nvdd = 3.3\ntemp = 27\nparams = {cpd = 1e-13}', "unknown process"),
    ('name = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\nparams = {cpd = 1e-1x}', "no numeric cpd"),
    ('name = "ss"\nprocess = "ss"\ncap = "worst"\nvdd = 3.3\ntemp = 0\nparams = {cpd = 1e-13}', "MIM corner"),
])
def test_corners_refuse_an_incomplete_corner(tmp_path, entry, reason):
    (tmp_path / "limits.toml").write_text(f'kind = "analog"\n\n[[corner]]\n{entry}\n\n[[spec]]\nname = "gain"\n')
    assert reason in tcl_error(f"points::corners {tmp_path}/limits.toml")


def test_corners_refuse_a_file_without_corners(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n\n[[spec]]\nname = "gain"\ntemp = 27\n')
    assert "lists no corners" in tcl_error(f"points::corners {tmp_path}/limits.toml")


def test_cases_are_three_photocurrents_at_every_corner():
    names = tcl_value(f"puts [lmap case [points::cases [points::corners {ROOT}/signoff/photoreceptor.limits.toml]] "
                      "{points::case_name $case}]").split()
    assert len(names) == 21
    assert names[:3] == ["tt_10p", "tt_1n", "tt_10n"]
    assert "ss_hot_10n" in names


# devices of the netlist

def test_devices_of_pixel_0_with_their_nets_and_units():
    lines = tcl_value(f"foreach device {DEVICES} {{puts [list [dict get $device device] "
                      "[dict get $device spice] [dict get $device nets] [dict get $device units]]}").splitlines()
    found = {line.split()[0]: line for line in lines}
    assert list(found) == ["M1", "M2", "M4", "M3", "element_a", "element_b"]
    assert found["M1"] == "M1 n.xdut.xpixel0.xfeedback.xunit1.nsg13_hv_nmos {vb xdut.xpixel0.vfb pd0 0} 1"
    assert found["M2"] == "M2 n.xdut.xpixel0.xamplifier.xunit1.nsg13_hv_nmos {vo0 pd0 0 0} 1"
    assert found["M4"] == "M4 n.xdut.xpixel0.xmirror.xinput.nsg13_hv_pmos {vb vb vdd vdd} 1"
    assert found["M3"] == "M3 n.xdut.xpixel0.xmirror.xout1.nsg13_hv_pmos {vo0 vb vdd vdd} 24"
    assert found["element_b"].endswith(
        "{xdut.xpixel0.vfb xdut.xpixel0.vfb xdut.xpixel0.xelement.middle xdut.xpixel0.xelement.middle} 1")


def test_devices_refuse_a_pixel_without_the_instance(tmp_path):
    (tmp_path / "group.spice").write_text(NETLIST.read_text().replace("Xmirror vb vo vdd", "Xcopy vb vo vdd"))
    output = tcl_error(f"points::pixel_devices [points::cells {tmp_path}/group.spice]")
    assert "has no instance xmirror" in output


def test_capacitors_are_every_mim_unit_of_the_group():
    paths = tcl_value(f"puts [points::capacitors [points::cells {{{NETLIST}}}]]").split()
    assert len(paths) == 4 + 8 * (6 + 14 + 1)
    assert "xdut.xbias.xunit1" in paths
    assert "xdut.xpixel7.xdivider.xlarge14" in paths


def test_missing_inputs_stop_the_script(tmp_path):
    output = tcl_error(f"set points::group_file {tmp_path}/photoreceptor_group.spice\npoints::check_inputs")
    assert "photoreceptor_group.spice is missing" in output


# log of one run

def test_case_rows_of_the_saved_log(tmp_path):
    rows = row_table(case_rows(LOG.read_text(), tmp_path))
    assert [row["device"] for row in rows] == ["M1", "M2", "M4", "M3", "element_a", "element_b"]
    first = rows[0]
    assert float(first["gm"]) == pytest.approx(3.02713e-08)
    assert float(first["kappa"]) == pytest.approx(3.02713e-08 / (3.02713e-08 + 8.22349e-09))
    assert float(first["cgbov"]) == pytest.approx(5.25987e-16)
    assert float(first["vfb"]) == pytest.approx(1.00817)
    assert [row["units"] for row in rows] == ["1", "1", "1", "24", "1", "1"]


@pytest.mark.parametrize("garbled", ["nan", "", "3.02x713E-08", "3.02713E-08 S", "3.02713E-08E2", "--3e-8"])
def test_a_garbled_value_is_refused(tmp_path, garbled):
    text = LOG.read_text().replace("m1_gm = 3.02713E-08", f"m1_gm = {garbled}")
    assert "m1_gm" in tcl_error(log_values(text, tmp_path))


def test_a_missing_device_is_refused(tmp_path):
    text = "\n".join(line for line in LOG.read_text().splitlines() if not line.startswith("m3_"))
    assert "no value for m3_" in tcl_error(log_values(text, tmp_path))


def test_a_cut_log_is_refused(tmp_path):
    text = LOG.read_text()
    assert "no value for" in tcl_error(log_values(text[:len(text) // 2], tmp_path))


def test_a_repeated_value_is_refused(tmp_path):
    text = LOG.read_text() + "m2_gds = 1e-9\n"
    assert "more than one value for m2_gds" in tcl_error(log_values(text, tmp_path))


def test_the_transient_fallback_is_refused(tmp_path):
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n") + LOG.read_text()
    assert "transient fallback" in tcl_error(log_values(text, tmp_path))


def test_a_failed_op_check_is_refused(tmp_path):
    head = LOG.read_text().split("op_check passed")[0]
    text = head + ("op_check failed: vo3 at 3.2 V, outside 0.2 to 3.1 V\n"
                   "op_check failed: 20 of 21 bounds passed\ncase = tt_1n\n")
    assert "vo3 at 3.2 V" in tcl_error(log_values(text, tmp_path))


def test_a_log_without_the_op_check_is_refused(tmp_path):
    text = LOG.read_text().replace("op_check passed\n", "")
    assert "no operating-point check" in tcl_error(log_values(text, tmp_path))


@pytest.mark.parametrize("line", [
    "Error: no such device or model name r.xdut.xbias.xunit1.r1",
    "ngspice exit status 1",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
])
def test_a_log_with_an_ngspice_error_is_refused(tmp_path, line):
    assert "ngspice reported" in tcl_error(log_values(LOG.read_text() + line + "\n", tmp_path))


def test_a_log_of_another_case_is_refused(tmp_path):
    assert "not of the case tt_hot_1n" in tcl_error(log_values(LOG.read_text(), tmp_path, CASE_HOT))


def test_a_log_at_another_temperature_is_refused(tmp_path):
    text = LOG.read_text().replace("TEMP = 27.000000", "TEMP = 85.000000")
    assert "not at 27 C" in tcl_error(log_values(text, tmp_path))


def test_a_device_whose_voltages_do_not_fit_its_nodes_is_refused(tmp_path):
    # M1 and M2 exchanged in the log, as a wrong instance path would give
    text = LOG.read_text().replace("m1_", "swap_").replace("m2_", "m1_").replace("swap_", "m2_")
    for size in ("w", "l"):
        text = re.sub(rf"(?m)^m1_{size} = .*$", f"m1_{size} = 2E-06", text)
    assert "do not give" in tcl_error(case_rows(text, tmp_path))


def test_a_size_other_than_design_sizes_is_refused(tmp_path):
    text = LOG.read_text().replace("m2_w = 8E-06", "m2_w = 4E-06")
    output = tcl_error(case_rows(text, tmp_path))
    assert "M2 has w 4e-" in output and "of design/sizes.tcl" in output


def test_a_missing_corner_is_refused(tmp_path):
    (tmp_path / "tt_1n").mkdir()
    (tmp_path / "tt_1n" / "deck.log").write_text(LOG.read_text())
    assert len(row_table(f"points::collect [list {CASE_TT}] {DEVICES} {tmp_path}")) == 6
    output = tcl_error(f"points::collect [list {CASE_TT} {CASE_HOT}] {DEVICES} {tmp_path}")
    assert "1 of 2 runs failed" in output
    assert "tt_hot_1n" in output and "is missing" in output


def test_csv_begins_with_the_command(tmp_path):
    tcl_value(f"points::write_csv {tmp_path}/table.csv [{case_rows(LOG.read_text(), tmp_path)}]")
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0].startswith("# written by tclsh studies/operating_points.tcl")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 6
    assert rows[3]["device"] == "M3" and rows[3]["units"] == "24" and rows[3]["iph"] == "1e-09"


# one run of single devices at the bias of M1 and M3 at tt, 27 C and 1 nA

NMOS = {"d": 2.76335, "g": 1.00817, "s": 0.465744, "b": 0.0}
PMOS = {"d": 1.00825, "g": 2.76335, "s": 3.3, "b": 3.3}
STEPS = {"g": 1e-3, "b": 1e-3, "d": 1e-2}
CURRENT = {"n": "-i(vnd)", "p": "i(vpd)"}


def single_device_deck():
    readout = tcl_value("puts [join [concat [points::readout nmos n.xn.nsg13_hv_nmos] "
                        "[points::readout pmos n.xp.nsg13_hv_pmos]] \\n]")
    models = tcl_value("puts [join [points::model_lines tt typ] \\n]")
    lines = ["single devices at the bias of M1 and M3", models,
             ".option gmin=1e-15 abstol=1e-15 chgtol=1e-17"]
    for kind, bias in (("n", NMOS), ("p", PMOS)):
        lines += [f"V{kind}{terminal} {kind}{terminal} 0 {level}" for terminal, level in bias.items()]
    lines += ["Xn nd ng ns nb sg13_hv_nmos w=2u l=2u ng=1", "Xp pd pg ps pb sg13_hv_pmos w=1u l=4u ng=1"]
    lines += [".control", "set numdgt=12", "op", readout]
    for kind in "np":
        lines += [f"let {kind}_current = {CURRENT[kind]}", f"print {kind}_current"]

    # drain current per terminal step
    for kind, bias in (("n", NMOS), ("p", PMOS)):
        for terminal, step in STEPS.items():
            for name, sign in (("up", 1), ("down", -1)):
                lines += [f"alter v{kind}{terminal} dc = {bias[terminal] + sign * step!r}", "op",
                          f"let {kind}_{terminal}_{name} = {CURRENT[kind]}", f"print {kind}_{terminal}_{name}"]
            lines.append(f"alter v{kind}{terminal} dc = {bias[terminal]!r}")

    # gate charge against each terminal
    for terminal in "gdsb":
        lines += [f"alter v{kind}{terminal} acmag = 1" for kind in "np"]
        lines.append("ac lin 1 1e3 1e3")
        for kind in "np":
            lines += [f"let {kind}_charge_{terminal} = imag(i(v{kind}g)) / (2 * pi * 1e3)",
                      f"print {kind}_charge_{terminal}"]
        lines += [f"alter v{kind}{terminal} acmag = 0" for kind in "np"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def single_devices(tmp_path_factory):
    work = tmp_path_factory.mktemp("single_devices")
    (work / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (work / "deck.sp").write_text(single_device_deck())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                            env=environment, timeout=120)
    (work / "deck.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    quantities = tcl_value("puts $points::quantities").split()
    names = [f"{kind}_{quantity}" for kind in ("nmos", "pmos") for quantity in quantities]
    for kind in "np":
        names.append(f"{kind}_current")
        names += [f"{kind}_{terminal}_{name}" for terminal in STEPS for name in ("up", "down")]
        names += [f"{kind}_charge_{terminal}" for terminal in "gdsb"]
    values = tcl_dict(f"points::figures [points::read_text {work}/deck.log] {{{' '.join(names)}}}")
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("terminal, quantity", [("g", "gm"), ("b", "gmb"), ("d", "gds")])
def test_conductance_against_a_finite_difference_of_the_drain_current(single_devices, kind, terminal, quantity):
    # a pMOS reads its conductances in the sense of its reversed voltages
    sense = 1 if kind == "n" else -1
    step = STEPS[terminal]
    difference = (single_devices[f"{kind}_{terminal}_up"] - single_devices[f"{kind}_{terminal}_down"]) / (2 * step)
    assert single_devices[f"{kind}mos_{quantity}"] == pytest.approx(sense * difference, rel=0.02)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_drain_current_against_the_source_current(single_devices, kind):
    assert single_devices[f"{kind}mos_ide"] == pytest.approx(single_devices[f"{kind}_current"], rel=1e-4)
    assert single_devices[f"{kind}mos_ids"] == pytest.approx(single_devices[f"{kind}_current"], rel=5e-3)


@pytest.mark.parametrize("kind, bias, sense", [("n", NMOS, 1), ("p", PMOS, -1)])
def test_voltages_against_the_sources(single_devices, kind, bias, sense):
    assert single_devices[f"{kind}mos_vgs"] == pytest.approx(sense * (bias["g"] - bias["s"]), abs=1e-5)
    assert single_devices[f"{kind}mos_vds"] == pytest.approx(sense * (bias["d"] - bias["s"]), abs=1e-5)
    assert single_devices[f"{kind}mos_vsb"] == pytest.approx(sense * (bias["s"] - bias["b"]), abs=1e-5)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_gate_capacitances_against_the_ac_gate_current(single_devices, kind):
    device = {name[5:]: value for name, value in single_devices.items() if name.startswith(f"{kind}mos_")}
    whole = device["cgg"] + device["cgsol"] + device["cgdol"] + device["lp_cgbov"]
    assert -single_devices[f"{kind}_charge_g"] == pytest.approx(whole, rel=0.01)
    assert single_devices[f"{kind}_charge_d"] == pytest.approx(device["cgd"] + device["cgdol"], rel=0.01)
    assert single_devices[f"{kind}_charge_s"] == pytest.approx(device["cgs"] + device["cgsol"], rel=0.01)
    assert single_devices[f"{kind}_charge_b"] == pytest.approx(device["cgb"] + device["lp_cgbov"], rel=0.01)


def test_m1_in_weak_inversion_has_gm_over_id_of_kappa_over_ut(single_devices):
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    kappa = single_devices["nmos_gm"] / (single_devices["nmos_gm"] + single_devices["nmos_gmb"])
    assert 0.6 < kappa < 0.9
    assert single_devices["nmos_gm"] / single_devices["nmos_ids"] == pytest.approx(kappa / thermal, rel=0.03)


@pytest.fixture
def table_rows():
    lines = TABLE.read_text().splitlines()
    assert lines[0].startswith("# written by tclsh studies/operating_points.tcl")
    return list(csv.DictReader(lines[1:]))


def by_case(rows):
    cases = {}
    for row in rows:
        cases.setdefault((row["corner"], float(row["iph"])), {})[row["device"]] = row
    return cases


def test_full_run_has_every_corner_photocurrent_and_device(table_rows):
    assert len(table_rows) == 7 * 3 * 6
    cases = by_case(table_rows)
    assert {corner for corner, _ in cases} == {"tt", "tt_cold", "tt_hot", "ff_cold", "ff_hot", "ss_cold", "ss_hot"}
    assert {current for _, current in cases} == {10e-12, 1e-9, 10e-9}
    for devices in cases.values():
        assert sorted(devices) == ["M1", "M2", "M3", "M4", "element_a", "element_b"]
    for row in table_rows:
        for column, value in row.items():
            if column not in ("corner", "process", "cap", "device", "role", "instance"):
                assert math.isfinite(float(value)), (column, value)


def test_full_run_currents_meet_at_every_node(table_rows):
    for (corner, current), devices in by_case(table_rows).items():
        feedback = float(devices["M1"]["id_total"])
        assert float(devices["M1"]["id"]) == pytest.approx(current, rel=1e-3), corner
        assert float(devices["M4"]["id_total"]) == pytest.approx(feedback, rel=2e-3), (corner, current)
        if current >= 1e-9:
            output = float(devices["M3"]["units"]) * float(devices["M3"]["id_total"])
            assert output == pytest.approx(float(devices["M2"]["id_total"]), rel=2e-3), (corner, current)


def test_full_run_m1_at_10_pa_has_gm_over_id_of_kappa_over_ut(table_rows):
    for row in table_rows:
        if row["device"] == "M1" and float(row["iph"]) == 10e-12:
            thermal = BOLTZMANN * (float(row["temperature"]) + 273.15) / CHARGE
            ratio = float(row["gm"]) / float(row["id"])
            assert ratio == pytest.approx(float(row["kappa"]) / thermal, rel=0.03), row["corner"]
