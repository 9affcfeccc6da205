Operating points
================

The operating points of the pixel's transistors are written by
``tclsh studies/operating_points.tcl`` to ``build/operating_points/operating_points.csv``.
The script runs the schematic group with the same photocurrent in all eight pixels, at
10 pA, 1 nA and 10 nA, at every corner of ``signoff/photoreceptor.limits.toml``. Its decks
are built like the testbenches, with the corner's photodiode capacitance, the element's well
diodes, the DC paths and the operating-point check. A run whose check fails, whose operating
point needs the transient fallback or whose log lacks a figure stops the script, and no CSV
file is written.

Each row gives one unit of pixel 0, and ``units`` gives how many such units stand in
parallel in the pixel. M4 is the mirror's input unit on ``vb``, and M3 is one of its output
units on ``vo``. The figures are in SI units as the PSP model gives them after the operating
point. PSP reverses the sign of the currents and voltages of a pMOS, so that both kinds read
positive in normal operation. The column ``id`` is the channel current, and ``id_total`` is
the whole drain current with junction leakage, GIDL and impact ionization. At 10 pA an
output unit carries up to 36 % more than its channel current (ff_hot), mostly through GIDL.

The capacitances keep PSP's signs, with ``cgg = dQg/dVg`` and ``cgx = -dQg/dVx`` for the
other terminals, and they hold the intrinsic charge only. The overlap and fringe
capacitances are in ``cgsol`` and ``cgdol``, and the gate-to-bulk overlap is in ``cgbov``.
The whole gate capacitance, Cgate in the tables, is ``cgg + cgsol + cgdol + cgbov``. The
column ``kappa`` is ``gm / (gm + gmb)``.

The kit's cap_cmim holds 55 mohm in series with its capacitor. The four units of the bias
capacitor put that resistance on ``vb``, and at 10 pA the solver's rounding then left a
current error of about 3 % in the mirror. The decks raise every such resistor to 1 kohm,
which carries no DC current either, and the mirror input then carries the drain current of
M1 to within 0.1 %. The testbenches keep the kit's value.

Pixel 0 at tt, 27 C and 1 nA:

========= ============= ========== ===== ======== ======= ======= =========== ===== ======== ==========
device    role          W / L (um) units id (nA)  vgs (V) vds (V) gm/id (1/V) kappa gds (nS) Cgate (fF)
========= ============= ========== ===== ======== ======= ======= =========== ===== ======== ==========
M1        feedback      2 / 2      1     1        0.544   2.311   30.3        0.787 0.076    5.58
M2        amplifier     8 / 2      1     28.2     0.471   1.015   28.0        0.746 1.77     25.09
M4        mirror_input  1.75 / 4   1     1        0.518   0.518   24.8        0.655 0.0065   11.91
M3        mirror_output 1.75 / 4   28    1.01     0.518   2.285   24.8        0.655 0.0021   11.91
element_a element_vo    0.3 / 30   1     6.54e-10 0.000   0.000   22.7        0.588 7.51e-06 18.03
element_b element_vfb   0.3 / 30   1     1.5e-11  0.000   0.000   22.7        0.588 7.52e-06 18.03
========= ============= ========== ===== ======== ======= ======= =========== ===== ======== ==========

At 1 nA and every corner, the kappa of M1 and M2, and the gate capacitance on ``vb`` of one
unit, of the 29 units of one pixel and of all units of the group of 8:

======= ===== ======== ======== ============= ============= ================ ================
corner  T (C) kappa M1 kappa M2 M4 Cgate (fF) M3 Cgate (fF) pixel on vb (fF) group on vb (pF)
======= ===== ======== ======== ============= ============= ================ ================
tt      27    0.787    0.746    11.91         11.91         345.4            2.763
tt_cold 0     0.793    0.753    11.80         11.79         342.0            2.736
tt_hot  85    0.769    0.728    12.26         12.25         355.4            2.843
ff_cold 0     0.795    0.758    12.02         12.01         348.3            2.787
ff_hot  85    0.769    0.732    12.50         12.50         362.5            2.900
ss_cold 0     0.791    0.749    11.59         11.58         336.0            2.688
ss_hot  85    0.768    0.724    12.03         12.02         348.7            2.789
======= ===== ======== ======== ============= ============= ================ ================
