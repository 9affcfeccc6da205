import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "ihp-sg13g2/libs.tech/xschem/xschemrc"

# each label sits on a pin of the committed symbol and carries that pin's port name
PIXEL_SCHEMATIC = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {photoreceptor_pixel.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 lab=vo}
C {devices/lab_pin.sym} -80 20 0 0 {name=l3 lab=vb}
C {devices/lab_pin.sym} 80 20 0 1 {name=l6 lab=col}
C {devices/lab_pin.sym} -80 40 0 0 {name=l7 lab=sel_n}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 lab=vss}
"""

# testbench select and col nets
TESTBENCH_NETS = {"col": "vss", **{f"sel_n{pixel}": "vdd" for pixel in range(8)}}

# swapped pins and renamed pin
DAMAGE = {
    "photoreceptor_pixel": (("pd", "vb"), "vb"),
    "photoreceptor_group": (("pd3", "pd4"), "vdd"),
}


def subckt_ports(cell, tmp_path):
    output = tmp_path / "written"
    subprocess.run(["tclsh", str(ROOT / "netlist/write.tcl"), str(output), cell],
                   check=True, capture_output=True, text=True)
    for line in (output / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"netlist/write.tcl wrote no .subckt {cell}")


def schematic_for(cell, folder):
    if cell == "photoreceptor_group":
        path = folder / "photoreceptor_group_tb.sch"
        shutil.copyfile(VIEWS / path.name, path)
    else:
        path = folder / "photoreceptor_pixel_check.sch"
        path.write_text(PIXEL_SCHEMATIC)
    return path


def netlist(schematic, library, tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on the PATH"

    # xschem can exit 1 without a netlist where HOME has no .xschem folder
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output = tmp_path / "netlist"
    output.mkdir(exist_ok=True)
    target = output / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)

    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT),
                       PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(library))
    environment.pop("DISPLAY", None)
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "-o", str(output),
         "--tcl", "set undo_type memory", str(schematic)],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0 and target.exists(), (
        f"xschem wrote no netlist of {schematic.name} (exit {result.returncode})\n"
        f"{result.stdout}{result.stderr}")
    return target.read_text()


def instance_nets(text, cell):
    # xschem breaks a long instance line onto continuation lines
    text = text.replace("\n+", " ")
    lines = [line.split() for line in text.splitlines()]
    found = [words for words in lines
             if len(words) > 1 and words[0].lower().startswith("x") and words[-1] == cell]
    assert len(found) == 1, f"{len(found)} instance lines of {cell}"
    return found[0][1:-1]


def symbol_pins(text):
    pins = []
    for line in text.splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.group(1, 2, 3, 4))
            pins.append((match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def symbol_texts(text):
    return [(match.group(1), float(match.group(2)), float(match.group(3)))
            for match in re.finditer(r"^T \{([^}@]*)\} (\S+) (\S+) ", text, re.MULTILINE)]


def damaged(text, swap, rename):
    first, second = (f"{{name={name} " for name in swap)
    old = f"{{name={rename} "
    assert first in text and second in text and old in text
    swapped = text.replace(first, "\0").replace(second, first).replace("\0", second)
    return swapped, text.replace(old, f"{{name={rename}_renamed ")


# symbols and instances

@pytest.mark.parametrize("cell", sorted(DAMAGE))
def test_symbol_pins_follow_subcircuit(cell, tmp_path):
    text = (VIEWS / f"{cell}.sym").read_text()
    ports = subckt_ports(cell, tmp_path)
    pins = symbol_pins(text)
    assert [name for name, _, _ in pins] == ports
    assert "type=subcircuit" in text
    assert f"format=\"@name {' '.join('@@' + port for port in ports)} @symname\"" in text

    # pin names nearest their pins
    for label, x, y in symbol_texts(text):
        if label in ports:
            nearest = min(pins, key=lambda pin: math.hypot(pin[1] - x, pin[2] - y))
            assert nearest[0] == label, f"text {label} is drawn next to pin {nearest[0]}"
    assert sorted(label for label, _, _ in symbol_texts(text) if label in ports) == sorted(ports)


@pytest.mark.parametrize("cell", sorted(DAMAGE))
def test_instance_line_follows_subcircuit(cell, tmp_path):
    ports = subckt_ports(cell, tmp_path)
    if cell == "photoreceptor_group":
        schematic = VIEWS / "photoreceptor_group_tb.sch"
        ports = [TESTBENCH_NETS.get(port, port) for port in ports]
    else:
        schematic = schematic_for(cell, tmp_path)
    text = netlist(schematic, VIEWS, tmp_path)
    assert instance_nets(text, cell) == ports
    assert f".include {ROOT / 'build/netlist' / cell}.spice" in text.splitlines()


@pytest.mark.parametrize("cell", sorted(DAMAGE))
@pytest.mark.parametrize("damage", ["swapped", "renamed"])
def test_damaged_symbol_is_caught(cell, damage, tmp_path):
    ports = subckt_ports(cell, tmp_path)
    swap, rename = DAMAGE[cell]
    swapped, renamed = damaged((VIEWS / f"{cell}.sym").read_text(), swap, rename)
    library = tmp_path / "library"
    library.mkdir()
    (library / f"{cell}.sym").write_text(swapped if damage == "swapped" else renamed)
    if cell == "photoreceptor_group":
        ports = [TESTBENCH_NETS.get(port, port) for port in ports]
    text = netlist(schematic_for(cell, library), library, tmp_path)
    assert instance_nets(text, cell) != ports


# testbench inputs

def test_testbench_drives_every_input(tmp_path):
    text = netlist(VIEWS / "photoreceptor_group_tb.sch", VIEWS, tmp_path)
    elements = [line.split() for line in text.splitlines() if line[:1] in ("I", "C", "V")]
    for pixel in range(8):
        node = f"pd{pixel}"
        assert any(words[0].startswith("I") and words[1:3] == [node, "GND"] for words in elements)
        assert any(words[0].startswith("C") and words[1:4] == [node, "GND", "100f"]
                   for words in elements)
    assert ["Vdd", "vdd", "GND", "3.3"] in elements
    assert "vb" in instance_nets(text, "photoreceptor_group")
