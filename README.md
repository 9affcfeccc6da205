# MEEPA

MEEPA (Matched Elements for Event Photoreceptor Arrays) is a library of SG13G2 layout primitives written as Magic Tcl generators, and the self-biased adaptive photoreceptor that is built from them. Every device is an sg13_hv_nmos, an sg13_hv_pmos or a cap_cmim, and the block runs from one 3.3 V supply.

The pixel senses the photocurrent of an external photodiode on its input `pd` through the feedback transistor M1. The diode-connected pMOS M4 carries that current, so the bias node `vb` follows the light, and the mirror M3 biases the common-source amplifier M2 with a ratio of the photocurrent. The output `vo` feeds back to the gate of M1 through a MIM divider, and an adaptive element of two back-to-back pMOS sets the DC level of the feedback node. Eight pixels form a group that shares one bias capacitor on `vb`, so the speed of every pixel follows the mean light of its group.

## Cells

| cell | size (um) | ports |
|---|---|---|
| `photoreceptor_pixel` | 47.8 x 50.22 | `pd` photodiode input, `vo` output, `vb` shared bias, `vdd`, `vss` |
| `photoreceptor_group` | 434.8 x 52.8 | `pd0` to `pd7`, `vo0` to `vo7`, `vb`, `vdd`, `vss` |

Both are drawn from the project's primitives alone. The pixel places the divider (6 small and 14 large cap_cmim units of 5.6 um, Acl = 20/6) over its transistors, and a 15 fF compensation capacitor from `vo` to `pd` beside it. The group places eight pixels at a 47.8 um pitch and the 3.6 pF bias capacitor (top plate on `vb`, bottom plate on `vdd`) at its right end. Every size is in `design/sizes.tcl`, and the pixel's outline, tracks and pitch follow from the cells placed in it.

| figure | limit | measured | run |
|---|---|---|---|
| pixel area | at most 3000 um2 | 2400.5 um2 | `signoff run signoff/photoreceptor.toml` |
| group area per pixel | at most 3000 um2 | 2869.6 um2 | same |
| plateau gain, 10 pA to 10 nA, seven corners | 0.2 to 0.4 V per e-fold | 0.230 (ff_cold, 1 nA) to 0.341 (ss_hot, 10 nA) | same |
| supply current per pixel at 1 nA | at most 200 nA | 25.1 to 25.2 nA | same |
| gain spread, 40 mismatch samples at tt and 1 nA | sigma/mean at most 0.0333 | 0.00055 | same |

The figures are from the extracted group, in the run of that command at the commit that added the divider fault (the pixel area before that commit read 2415.6 um2, because its rails reached 0.15 um past its outline). The fault `tests/faults/divider_small_doubled.patch` doubles Cf, and the gain row catches it with 0.153 V per e-fold at ff_cold and 1 nA. Overshoot, similarity and the primitives' own benches are not built yet and stand in `signoff/pending`.

## Building and testing

```
make
make test
```

`make` builds every layout, netlist and view from source and runs the photoreceptor sign-off. `make test` runs the unit tests and then every sign-off configuration whole. `.ci/run` makes a Python venv in `build/venv` with numpy, scipy and pytest, runs `make test` with it and prints the open items. The Makefile uses that venv where it exists.

The tools needed are Magic, ngspice, KLayout, tclsh and Python 3, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, so it is not a sign-off either.

## Testbenches

The testbenches in `benches/` instantiate `photoreceptor_group` and model each photodiode as a current source with the corner's `cpd` beside it. Every deck checks its operating point first and prints no figure when a bound is broken.

| bound | value |
|---|---|
| every `vo` | 0.2 to 3.1 V |
| every `pd` | 0.05 to 1.5 V |
| `vb` | below `vdd` |
| supply current | above 0, below 2 (1 + m) times the total photocurrent |

The feedback node `vfb` has no DC path of its own, because the divider is MIM and the adaptive element conducts 1e-15 to 1e-12 S. Without help ngspice settles it in a wrong state (`pd` near -0.1 to -0.3 V and about 10 uA from `vdd`, which the check rejects). `benches/dc_path.spice` therefore joins each `vfb` to its `vo` through 1 Gohm and 1e20 H. That branch fixes the DC level, where the element carries no current, and is open at every frequency of the benches. It is part of the testbenches, never of a cell.

| bench | runs | figures |
|---|---|---|
| `ac` | .op and .ac, all eight photocurrents modulated together | `gain` on the plateau at 0.01 Iph / (Cpd UT), `peak_gain`, `local_gain` with pixel 0 modulated alone |
| `supply` | .op | `current_na`, the supply current per pixel |

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | Magic Tcl generators, with the primitives in `primitives/` and one script per cell in `cells/` |
| `netlist/` | the schematic writer and one script per cell in `cells/` |
| `design/` | `sizes.tcl`, the one file of device sizes |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, copies of the locked limits and the pending list |
| `tests/` | pytest suites |
| `doc/` | design review table |
