# MEEPA

MEEPA (Matched Elements for Event Photoreceptor Arrays) is a library of SG13G2 layout primitives written as Magic Tcl generators, and the self-biased adaptive photoreceptor that is built from them. Every device is an sg13_hv_nmos, an sg13_hv_pmos or a cap_cmim, and the block runs from one 3.3 V supply.

The pixel senses the photocurrent of an external photodiode on its input `pd` through the feedback transistor M1. The diode-connected pMOS M4 carries that current, so the bias node `vb` follows the light, and the mirror M3 biases the common-source amplifier M2 with a ratio of the photocurrent. The output `vo` feeds back to the gate of M1 through a MIM divider, and an adaptive element of two back-to-back pMOS sets the DC level of the feedback node. Eight pixels form a group that shares one bias capacitor on `vb`, so the speed of every pixel follows the mean light of its group. After power-up each output starts away from its adapted level (above it, after a supply ramp from no charge) and reaches that level only through the adaptive element, which takes seconds at the lowest photocurrents. The pixel has no reset, so its output is not valid before then. Each pixel drives the column line `col` through its own pMOS follower and an active-low pMOS select, and the column cell adds one pMOS load on `col` and a park follower that holds `col` near the pixels' levels while no pixel is selected (reference manual, Read-out).

## Cells

| cell | size (um) | ports |
|---|---|---|
| `photoreceptor_pixel` | 47.8 x 53.97 | `pd` photodiode input, `vo` output, `vb` shared bias, `col` column line, `sel_n` select (low active), `vdd`, `vss` |
| `photoreceptor_group` | 434.95 x 53.97 | `pd0` to `pd7`, `vo0` to `vo7`, `vb`, `col`, `sel_n0` to `sel_n7`, `vdd`, `vss` |
| `photoreceptor_column` | 456.53 x 53.97 | the group's ports, with `col_bias` (load gate) and `col_park` (park level) after `col`, and `park_n` (park select, low active) after `sel_n7` |

Both are drawn from the project's primitives alone. The pixel places the divider (6 small and 14 large cap_cmim units of 5.6 um, Acl = 20/6) over its transistors, and a 15 fF compensation capacitor from `vo` to `pd` beside it. Its mirror has 28 output units of W 1.75 um and L 4 um, and its adaptive element is two sg13_hv_pmos of W 0.3 um and L 30 um, one above the other. The group places eight pixels side by side at the pixel's width and the 3.6 pF bias capacitor (top plate on `vb`, bottom plate on `vdd`) at its right end. Every size is in `design/sizes.tcl`, which the sizing generates from ngspice operating points (`doc/model.rst`, section Sizing), and the pixel's outline, tracks and pitch follow from the cells placed in it.

| figure | limit | measured |
|---|---|---|
| pixel area | at most 3000 um2 | 2579.8 um2 |
| group area per pixel | at most 3000 um2 | 2934.3 um2 |
| plateau gain, 10 pA to 10 nA, seven corners | 0.2 to 0.4 V per e-fold | 0.2301 (ff_cold, 1 nA) to 0.3429 (ss_hot, 10 nA) |
| supply current per pixel at 1 nA | at most 200 nA | 29.15 to 29.26 nA |
| gain spread, 40 mismatch samples at tt and 1 nA | sigma/mean at most 0.0333 | 0.00059 |
| step overshoot, 10 pA to 10 nA, steps by 1.5 and 1/1.5 | at most 0.2 | 0.017 (ff_hot, 10 pA, up) |
| rise-time spread over 10 pA to 10 nA | at most 3 | 1.29 (tt) to 1.41 (ff_hot) |
| overshoot of one pixel stepped under a steady surround, 10 pA to 1 nA | at most 0.2 | 0.317 (ff_cold, 10 pA, down, surround 10 times), not met, solver rounding |
| the same on the stand-in | at most 0.2 | 0.084 (ff_hot, 10 pA, up, surround 10 times) |
| drift at rest over 100 tau_p, 10 pA | at most 1.3 mV | 4.20 to 10.04 mV, not met, solver rounding |
| the same on the stand-in | at most 1.3 mV | 0.058 to 0.156 mV |
| extracted Acl against the drawn 20/6 | relative error at most 0.05 | 0.0047 to 0.0057 |
| behavioural model against the group, step gain and rise time at tt | relative error at most 0.10 each | 0.040 and 0.035 |

The figures are from the group extracted with R and C, in the run of `signoff run signoff/photoreceptor.toml` in the two-core `.ci/run` of a clean clone at commit 20447b7, from which `doc/datasheet.rst` is generated. At 10 pA the transient figures on the extraction as signoff writes it carry ngspice's rounding on the feedback node and follow the order of the netlist's cards. Over four clean clones' extractions and two shuffled copies, the drift at 10 pA read 0.53 to 7.0 mV at ss_cold and 3.5 to 9.7 mV at ff_cold, and the local step at ff_cold, 10 pA, down under a surround of 10 times read an overshoot of 0.004 to 0.312. The extraction of the run at 20447b7 read 7.33 and 10.04 mV and 0.317. The benches `rest_conditioned` and `local_step_conditioned` run the same decks on the stand-in, a copy of the extraction whose wire pieces below 100 ohm are raised to 100 ohm and whose MIM series resistors are raised to 10 kohm. On those six netlists the stand-in's figures agreed within 0.0021 mV of drift and 0.00006 of overshoot, and its rows stand in for the two raw rows, which `signoff/pending` holds as tool rows (`doc/testbenches.rst`, sections Order test and The stand-in against the extraction). The fault `tests/faults/divider_small_doubled.patch` doubles Cf, and the gain row catches it. The faults that cut the bias capacitor below one Cpd per pixel and halve the mirror are caught by no row and stand in `signoff/pending`. At 85 C and 10 pA the element adapts in 48 to 154 rise times on the stand-in, short of the 300 that the design review asks for (`doc/design_review.rst`, case C3).

The R and C extraction moves the figures very little. At tt and 1 nA, with the same benches:

| figure | C only | R and C | run |
|---|---|---|---|
| plateau gain | 0.25967 V per e-fold | 0.25971 V per e-fold | `signoff sim CONFIG ac --corner tt --at iph=1n --samples 0`, with `parasitics` set to `"c"` in a copy of `signoff/photoreceptor.toml` and as committed |
| supply current per pixel | 29.185 nA | 29.180 nA | the same for the `supply` bench |

The column read-out is signed off on its own in `signoff/readout.toml`, on `photoreceptor_column` extracted with R and C, where the scan bench scans eight pixels lit from 10 pA to 10 nA onto the column with the scanner's Verilator model in ngspice, then reverses the pattern (reference manual, Read-out). The figures are from its run in the same two-core `.ci/run` of a clean clone at commit 20447b7.

| figure | limit | measured | run |
|---|---|---|---|
| samples out of place, forward and reversed, seven corners | 0 | 0 and 0 | `signoff run signoff/readout.toml`, which ends in `SIGNOFF PASS` |
| column settling to 1 mV after a select edge | stretch, no limit | 205 (ff_cold) to 389 ns (ss_cold) | same |
| scanner power while scanning, from the charge of each line | stretch, no limit | 1.110 to 1.117 uW | same |
| largest change of any `vo` during a scan | below 1 mV | 0.57 (ss_hot) to 0.74 mV (tt_cold) | same |

## Primitives

Each primitive is a Tcl procedure in `layout/primitives/` that takes its parameters as one key-value list and works in microns on the 5 nm grid. An unknown, missing or out-of-range parameter is refused with a `meepa:` error. The transistor primitives and `meepa::guard_ring_cell` start a new cell, named by their first argument, with its origin at the lower-left corner. `meepa::guard_ring`, `meepa::divider` and `meepa::biascap` draw into the edit cell, which the caller starts with `meepa::new_cell`. Defaults are given in parentheses.

| procedure | parameters | what it draws | ports |
|---|---|---|---|
| `meepa::mirror CELL {...}` | `w`, `l`, `ratio` 1 to 256, `dummies` 0 to 8 (1), `rows` 1 to `ratio` + 1 (`auto`), `kind` `pmos` or `nmos` (`pmos`) | one diode-connected input unit and `ratio` output units in rows of shared diffusion, the input in the middle of the middle row, `dummies` units at each end of every row, and a guard ring on the bulk | `in` and `out` on Metal2 at the left and right edges, `vdd` or `vss` on the ring's bottom Metal1 |
| `meepa::row CELL {...}` | `kind` `nmos` or `pmos`, `w` (shared out over the fingers), `l`, `count` 1 to 64 (1), `fingers` 1 to 16 (1), `dummies` 0 to 8 (1) | `count` units of `fingers` fingers each in one row of shared diffusion, with dummies tied to the bulk at both ends, and a guard ring on the bulk | `g` and `s` on Metal2 at the left edge, `d` on Metal2 at the right edge, `vdd` or `vss` on the ring's bottom Metal1 |
| `meepa::element CELL {...}` | `w`, `l`, `rows` 1 or 2 (1) | two diode-connected sg13_hv_pmos back to back, with both sources, the n-well and its ntap ring on the internal node `middle`, side by side on a shared source strip (`rows` 1) or one above the other (`rows` 2) | `a` on Metal2 at the left edge, `b` on Metal2 at the right edge |
| `meepa::guard_ring {...}` | `x1`, `y1`, `x2`, `y2` of an inner box at least 0.5 um each way, `kind` `ptap` or `ntap`, `net`, `width` 0.3 to 10 (0.4), `hv` 0 or 1 (1 for ntap, 0 for ptap) | a closed ring of tap diffusion and Metal1 with contacts, wholly outside the inner box, and for ntap an n-well over the ring and its inside | none |
| `meepa::guard_ring_cell CELL {...}` | `inner_w` and `inner_h` at least 0.5, and `kind`, `net`, `width` and `hv` as for `meepa::guard_ring` | a ring alone around an opening of `inner_w` by `inner_h` | `net` on the ring's bottom Metal1 |
| `meepa::divider {...}` | `unit` 2 to 30 in steps of 0.01 and at least 5.12 with dummies, `small` and `large` at least 1 and at most 256 together, `dummy` 0 or 1 (1) | `small` and `large` cap_cmim units of side `unit` in a point-symmetric common-centroid array, inside a ring of dummy units on `large`, with the active top plates on one TopMetal1 mesh | `common` (top plates) below the middle column, `small` and `large` (bottom plates) at the lower left and lower right, all on Metal4 |
| `meepa::biascap {...}` | `unit` 2 to 30 in steps of 0.01 and at least 3.12 for one column, `rows` and `columns` 1 to 16 | `rows` by `columns` cap_cmim units with their top plates on a TopMetal1 mesh and their bottom plates joined by Metal5 tabs | `top` at the lower left and `bottom` at the lower right, on Metal4 |

Every transistor primitive takes `w` from 0.3 um to 50 um with at least 0.3 um a finger, and `l` from 0.4 um (pMOS) or 0.45 um (nMOS) to 50 um. A pMOS array sits in an ntap ring on `vdd` and an nMOS array in a ptap ring on `vss`. With `rows` at `auto` the mirror takes the fewest rows, odd where it can, that keep a row within 40 um. The divider's array has as many columns as the largest divisor of `small` + `large` that is not above its square root, and when that sum is even both counts must be even.

`meepa::mirror`, `meepa::row` and `meepa::element` return a dict of the cell's `bbox`, its `ports` (layer and box of each), its number of `rows` and the box of its n-well, `well`, which is empty in a ptap ring. `meepa::divider` and `meepa::biascap` return `bbox` and `ports` as well, and `meepa::guard_ring` returns the ring's geometry. `meepa::write_element_well PATH DRAWN` writes the x and y extent of the element's n-well as `.param element_well_w=...u element_well_l=...u`. It refuses a dict without a well, and a well whose width or length is not positive.

`make layouts` ends with `layout/sizes.tcl`, which measures the drawn cells and writes the sizes that the studies and documents read to `build/layout/sizes.tcl`, one `set` line each: `pixel_width` and `pixel_height` (the pixel's outline), `group_pitch`, and `element_well_width` and `element_well_length` (the element's n-well). From the same well it writes `build/benches/element_well.spice` with `meepa::write_element_well` for the testbenches' `ddnwpsub` diodes.

## Building and testing

```
make
make test
```

`make` builds every layout, netlist and view from source and runs the photoreceptor sign-off. `make test` builds, runs the project's layout rule check, writes the operating points, runs the unit tests in two halves beside the primitives sign-off and then the read-out and photoreceptor sign-offs whole, one after the other, each on every core that it may use, so that no more simulations run than there are cores. Each part prints its wall time and CPU time, user and system, of itself and its children (`.ci/timed`). `.ci/run` makes a Python venv in `build/venv` with numpy, scipy, pytest, klayout and matplotlib, runs `make test` with it, prints the open items and ends with a table of the part times. The Makefile uses that venv where it exists.

`make rules` writes the GDS of every cell to `build/gds` (`make gds`) and runs the project's layout rule check, `checks/layout_rules.py`, on them, and `make test` runs it before the unit tests. The check measures LU.b, the wide-line spacing rules (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR) and the guard ring of every transistor group, prints each rule's figure for each cell and writes the same report to `build/layout_rules/report.txt`. Its doc string defines the terms of the rules. It needs the Python package klayout, which `.ci/run` installs in the venv.

`make lef` writes the LEF of the pixel and the group to `build/lef` with `layout/lef.tcl` (Magic's `lef write -pinonly`, so each pin is its labelled Metal2 box and all other metal is an obstruction), and the sign-off holds the copies in `views/` equal to it. After a layout change they are refreshed with `cp build/lef/*.lef views/`. `views/` also holds the xschem symbols of both cells and a testbench of the group, `photoreceptor_group_tb.sch`. The symbols include `build/netlist/CELL.spice`, so `make netlists` must run first, and xschem is started with the kit's xschemrc, `PDK=ihp-sg13g2` and `views` on `XSCHEM_USER_LIBRARY_PATH`. `make osdi` compiles the Verilog-A model of the pixel, `views/photoreceptor_pixel.va`, with OpenVAF to `build/osdi` (`doc/behavioural_model.rst`).

`make datasheet` runs `doc/datasheet.py` on the last `signoff run signoff/photoreceptor.toml` in `build/signoff/photoreceptor`, and `make` ends with it. It writes the tables of the datasheet to `doc/generated/datasheet.rst` with its two plots beside them, naming the run's commit and date, with every row of the specification, its least and greatest figure and the corner of each, and the open items. `doc/datasheet.rst` holds the text and includes the tables. `.ci/run` installs matplotlib in the venv for it.

`make scanner` runs the self-checking testbench of the 8-stage scanner, `rtl/scanner.v`, under Icarus Verilog, and `make cosim` builds its library for ngspice's `d_cosim` with Verilator (`ngspice vlnggen`) in `build/scanner`. `benches/scanner.spice` places that library with bridges that drive the eight active-low selects and `park_n` at 0 and 3.3 V (`doc/scanner.rst`). `make test` runs both.

The tools needed are Magic, ngspice, KLayout, xschem, OpenVAF, Icarus Verilog, Verilator, tclsh and Python 3, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, so it is not a sign-off either.

## Testbenches

The testbenches in `benches/` instantiate `photoreceptor_group` and model each photodiode as a current source with the corner's `cpd` beside it. Each adds the kit's n-well diode `ddnwpsub` under every element's well, sized from the layout, and DC paths that help ngspice find the operating point without loading the pixel at any frequency or time that a bench reads. Every deck checks its operating point first and prints no figure when a bound is broken. `doc/testbenches.rst` describes the diodes, the paths and the check.

| bench | runs | figures |
|---|---|---|
| `ac` | .op and .ac, all eight photocurrents modulated together | `gain` on the plateau at 0.01 Iph / (Cpd UT), `peak_gain`, `local_gain` with pixel 0 modulated alone |
| `supply` | .op | `current_na`, the supply current per pixel |
| `rest` | .op, then a transient of 100 tau_p without a step | `drift_mv`, the largest change of any `vo` from its operating point |
| `step` | .op, then a transient with all eight photocurrents stepped by `{contrast}` | `overshoot`, `first_peak`, `peaked`, `step_gain`, `rise_time_tau`, `minimum_output` |
| `similarity` | four such transients at 10 pA to 10 nA | `risetime_spread` and the rise time at each current |
| `adaptation` | the step transient on the stand-in, lengthened tenfold until the output has returned | `time_constant_s` |
| `local_step` | pixel 0 stepped alone under a surround of `{others}` times its photocurrent | the step figures of pixel 0 |
| `rest_conditioned`, `local_step_conditioned` | the `rest` and `local_step` decks on the stand-in, a copy of the extraction conditioned for the solver (`measure/conditioned.py`) | the figures of those decks |
| `poles` | .ac from 1e-3 to 10 times Iph / (Cpd UT) and a step by 1.05 from the same light, all eight pixels together, on the stand-in with KLU, at 10 pA, 1 nA and 10 nA | `pole_error` of the small-signal model against a fit of the response, `step_gain_error` against `plateau_gain`, `model_risetime_error` |
| `extracted_gain` | reads the extracted capacitors of the group | `extracted_gain_error`, Acl of each pixel against the drawn 20/6 |
| `model_step` | the Verilog-A model beside the group on the stand-in, steps by 1.5 and 1/1.5 at 10 pA, 1 nA and 10 nA, at tt | `gain_error`, `risetime_error` |
| `mirror`, `divider`, `element`, `biascap` | the primitives' own benches, in `signoff/primitives.toml` | `ratio_error`, `ratio`, `expansion`, `capacitance_pf` |

`make order-test` (`measure/order_test.py`) clones the committed project into two folders of different path length, extracts the group in each with `signoff extract`, adds a copy of the first with its cards shuffled, and runs the 10 pA points of `rest`, `step` and `local_step` on the stand-in and on the extraction as written. Each stand-in figure must agree over the three netlists within 2 % of its row's limit. `make stand-in-check` (`measure/stand_in_check.py`) compares the stand-in with the extraction as written at 1 nA and 10 nA, and with a copy whose floors are ten times higher at 10 pA. Each takes about 30 CPU minutes, so neither is part of `make test`. `make extracted` writes the project's own R and C extraction of the pixel, the group and the column with `layout/extract.tcl`, which was evaluated as a netlist for every bench and not taken (`doc/testbenches.rst`, section Own extraction).

`make points` (`tclsh studies/operating_points.tcl`) writes the operating points of every device of pixel 0 at the seven corners and three photocurrents, and `build/venv/bin/python -m model.sizing --workers 2 --write design/sizes.tcl --document doc/generated/sizing.rst` sizes the pixel from them (`doc/model.rst`). `tclsh studies/element_study.tcl` runs the study of the adaptive element at 10 pA over tt, ff and ss at 0, 27 and 85 C, with and without the well diode, and `tclsh studies/element_variants.tcl` compares longer and chained elements with it. Each of these generators writes its figures as tables to `doc/generated/`, which the page of the same name in `doc/` includes, and each table file names the command that wrote it.

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | Magic Tcl generators, with the primitives in `primitives/` and one script per cell in `cells/` |
| `netlist/` | the schematic writer and one script per cell in `cells/` |
| `design/` | `sizes.tcl`, the one file of device sizes, generated by the sizing |
| `model/` | the small-signal model of the photoreceptor, the step measurement and the sizing |
| `benches/` | ngspice testbenches, their includes and the writer of their sizes include |
| `measure/` | the scripts that read a bench's output and print its figures, and the one reader of SPICE values and ngspice waveform files |
| `studies/` | the operating points, the element study and its variants, the model fit and the follower transfer |
| `signoff/` | sign-off configurations, copies of the locked limits and the pending list |
| `tests/` | pytest suites |
| `doc/` | model, sizing, operating points, testbenches, element study and its variants, behavioural model, design review table and datasheet, with the generated tables in `doc/generated/` |
| `views/` | xschem symbols and testbench, the generated LEF and the Verilog-A model |
| `checks/` | the project's layout rule check |
| `rtl/` | the scanner, its Icarus testbench and the wrapper of its d_cosim library |
