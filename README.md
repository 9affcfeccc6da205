# MEEPA

MEEPA (Matched Elements for Event Photoreceptor Arrays) is a library of SG13G2 layout primitives written as Magic Tcl generators, and the self-biased adaptive photoreceptor that is built from them. Every device is an sg13_hv_nmos, an sg13_hv_pmos or a cap_cmim, and the block runs from one 3.3 V supply.

The pixel senses the photocurrent of an external photodiode on its input `pd` through the feedback transistor M1. The diode-connected pMOS M4 carries that current, so the bias node `vb` follows the light, and the mirror M3 biases the common-source amplifier M2 with a ratio of the photocurrent. The output `vo` feeds back to the gate of M1 through a MIM divider, and an adaptive element of two back-to-back pMOS sets the DC level of the feedback node. Eight pixels form a group that shares one bias capacitor on `vb`, so the speed of every pixel follows the mean light of its group.

## Building and testing

```
make
make test
```

`make` builds every layout, netlist and view from source and runs the photoreceptor sign-off. `make test` runs the unit tests and then every sign-off configuration whole. `.ci/run` installs what the tests need and runs `make test` (the project's continuous integration).

The tools needed are Magic, ngspice, KLayout, Netgen, tclsh and Python 3 with numpy, scipy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items.

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | Magic Tcl generators, with the primitives in `primitives/` and one script per cell in `cells/` |
| `netlist/` | the schematic writer and one script per cell in `cells/` |
| `design/` | `sizes.tcl`, the one file of device sizes |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, copies of the locked limits and the pending list |
| `tests/` | pytest suites, with `cases/` for inputs written here and `fixtures/` for files from elsewhere |
| `doc/` | design review table |
