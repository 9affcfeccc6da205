Operating points
================

The operating points of the pixel's transistors are written by ``tclsh studies/operating_points.tcl`` to ``build/operating_points/operating_points.csv``. The script runs the schematic group with the same photocurrent in all pixels, at each photocurrent and corner of the settings below, which are those of ``signoff/photoreceptor.limits.toml``. Its decks are built like the testbenches, with the corner's photodiode capacitance, the element's well diodes, the DC paths and the operating-point check. A run whose check fails, whose operating point needs the transient fallback or whose log lacks a figure stops the script, and no CSV file is written.

Each row of the CSV file gives one unit of pixel 0, and ``units`` gives how many such units stand in parallel in the pixel. M4 is the mirror's input unit on ``vb``, and M3 is one of its output units on ``vo``. The figures are in SI units as the PSP model gives them after the operating point. PSP reverses the sign of the currents and voltages of a pMOS, so that both kinds read positive in normal operation. The column ``id`` is the channel current, and ``id_total`` is the whole drain current with junction leakage, GIDL and impact ionization. At the lowest photocurrent an output unit of the mirror carries more than its channel current, mostly through GIDL, and the last table gives by how much.

The capacitances keep PSP's signs, with ``cgg = dQg/dVg`` and ``cgx = -dQg/dVx`` for the other terminals, and they hold the intrinsic charge only. The overlap and fringe capacitances are in ``cgsol`` and ``cgdol``, and the gate-to-bulk overlap is in ``cgbov``. The whole gate capacitance, Cgate in the tables, is ``cgg + cgsol + cgdol + cgbov``. The column ``kappa`` is ``gm / (gm + gmb)``.

The kit's cap_cmim holds 55 mohm in series with its capacitor. The units of the bias capacitor put that resistance on ``vb``, and at the lowest photocurrent the solver's rounding then left a current error of about 3 % in the mirror. The decks raise every such resistor to the value in the settings, which carries no DC current either, and the mirror input then carries the drain current of M1 to within 0.1 %. The testbenches keep the kit's value.

.. include:: generated/operating_points.rst
