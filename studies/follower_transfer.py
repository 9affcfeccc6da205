"""Column level against vo for one selected pixel, at every corner of the read-out.

Usage: python3 studies/follower_transfer.py [--current 1e-6] [--work FOLDER]

Runs the schematic cells row_follower, row_select and column_load from build/netlist
(make netlists first), with col_bias from a diode-connected copy of column_load that
carries the load current, and prints one row a corner.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "readout.limits.toml"
CELLS = ["row_follower", "row_select", "column_load"]

# the range of vo that the step bench reaches, from a step down at ff and 85 C to the top
LOWEST = 0.11
HIGHEST = 1.6

NAMES = ["col_low", "col_high", "source_gate_low", "source_gate_high", "select_low", "select_high",
         "slope_min", "slope_max", "bias", "load_low", "load_high"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


def deck(corner, current):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
    echoes = "\n".join(f'echo "{name} = $&{name}"' for name in NAMES)
    includes = "\n".join(f".include {ROOT / 'build' / 'netlist' / cell}.spice" for cell in CELLS)
    return f"""follower transfer, {corner['name']}
.lib "{models / 'cornerMOShv.lib'}" mos_{corner['process']}
{includes}
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17
.temp {corner['temp']}
Vsupply vdd 0 {corner['vdd']}
Vo vo 0 0.5
Xfollower 0 vo source vdd row_follower
Xselect source 0 col vdd row_select
Xload col col_bias vdd vdd column_load
Xreference col_bias col_bias vdd vdd column_load
Ireference col_bias 0 {current}
.control
dc Vo 0 1.8 0.01
let slope = deriv(v(col))
let lowest = {int(round(LOWEST / 0.01))}
let highest = {int(round(HIGHEST / 0.01))}
let range = slope[lowest,highest]
let col_low = v(col)[lowest]
let col_high = v(col)[highest]
let source_gate_low = v(source)[lowest] - {LOWEST}
let source_gate_high = v(source)[highest] - {HIGHEST}
let select_low = v(col)[lowest] - v(source)[lowest]
let select_high = v(col)[highest] - v(source)[highest]
let slope_min = vecmin(range)
let slope_max = vecmax(range)
let bias = v(col_bias)[0]
let load_low = -i(vsupply)[lowest] - {current}
let load_high = -i(vsupply)[highest] - {current}
{echoes}
.endc
.end
"""


def run(corner, current, folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck(corner, current))
    # the shell may name another kit in PDK, which the kit's .spiceinit reads
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    if result.returncode != 0 or len(figures) < len(NAMES):
        raise RuntimeError(f"follower transfer at {corner['name']} failed, see {folder / 'run.log'}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/follower_transfer.py")
    parser.add_argument("--current", type=float, default=1e-6)
    parser.add_argument("--work")
    arguments = parser.parse_args(argv)
    missing = [cell for cell in CELLS if not (ROOT / "build" / "netlist" / f"{cell}.spice").exists()]
    if missing:
        print(f"follower_transfer: build/netlist lacks {', '.join(missing)}, run make netlists", file=sys.stderr)
        return 1
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    work = pathlib.Path(arguments.work) if arguments.work else pathlib.Path(tempfile.mkdtemp(prefix="transfer_"))

    print(f"load {arguments.current * 1e6:g} uA, vo from {LOWEST} to {HIGHEST} V")
    print("corner    col_bias  col at vo low/high  slope min/max  vsg low/high  select drop low/high  load uA low/high")
    monotonic = True
    for corner in corners:
        try:
            f = run(corner, arguments.current, work / corner["name"])
        except RuntimeError as error:
            print(f"follower_transfer: {error}", file=sys.stderr)
            return 1
        monotonic = monotonic and f["slope_min"] > 0
        print(f"{corner['name']:9} {f['bias']:.3f}     {f['col_low']:.3f} / {f['col_high']:.3f}       "
              f"{f['slope_min']:.3f} / {f['slope_max']:.3f}  {f['source_gate_low']:.3f} / {f['source_gate_high']:.3f} "
              f"  {1e3 * f['select_low']:.0f} / {1e3 * f['select_high']:.0f} mV          "
              f"{1e6 * f['load_low']:.3f} / {1e6 * f['load_high']:.3f}")
    print("monotonic at every corner" if monotonic else "not monotonic at every corner")
    return 0 if monotonic else 1


if __name__ == "__main__":
    sys.exit(main())
