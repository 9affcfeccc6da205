Read-out
========

Each pixel buffers its output ``vo`` with its own pMOS source follower, whose drain is on ``vss``. An active-low pMOS select joins the follower's source to the column line ``col``, which runs as a rail through every pixel of the group. The column cell ``photoreceptor_column`` places the group and one column load, a pMOS current source from ``vdd`` into ``col`` with its gate on ``col_bias``. While ``sel_n`` of one pixel is low, the load current flows through that pixel's select and follower to ``vss``, and ``col`` sits one source-gate voltage of the follower, plus the small drop of the select, above ``vo``. Every other select is off and its follower's source floats. The gate of the follower is the only load that the read-out puts on ``vo``.

While no pixel is selected the column is parked. A park follower of the pixel's size, with its gate on ``col_park``, drives ``col`` through a park select on ``park_n``, which the scanner asserts low whenever it holds no token (Scanner). With ``col_park`` in the middle of the pixels' outputs, ``col`` idles within about 0.15 V of every level that it reads, so the first select edge of a scan does not take it down from ``vdd``.

All five devices are sg13_hv_pmos drawn with ``meepa::row``, so each sits in an ntap ring on ``vdd`` and its body is ``vdd``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports, in order
   * - ``photoreceptor_pixel``
     - ``pd vo vb col sel_n vdd vss``
   * - ``photoreceptor_group``
     - ``pd0`` to ``pd7``, ``vo0`` to ``vo7``, ``vb col``, ``sel_n0`` to ``sel_n7``, ``vdd vss``
   * - ``photoreceptor_column``
     - ``pd0`` to ``pd7``, ``vo0`` to ``vo7``, ``vb col col_bias col_park``, ``sel_n0`` to ``sel_n7``, ``park_n vdd vss``

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - ``sel_n``, ``sel_n0`` to ``sel_n7``
     - select of one pixel, asserted low (0 V), with ``vdd`` deselecting it
   * - ``col``
     - column line, shared by the eight pixels and the load
   * - ``col_bias``
     - gate of the column load, 2.20 to 2.36 V for 1 uA (below)
   * - ``col_park``
     - gate of the park follower, the middle of the pixels' outputs (the scan bench takes the mean of the eight)
   * - ``park_n``
     - park select, asserted low (0 V) while no ``sel_n`` is low

Sizes
-----

The sizes are in ``design/sizes.tcl``, which ``model.sizing`` writes from its fixed values.

.. list-table::
   :header-rows: 1

   * - device
     - cell
     - W / L (um)
     - reason
   * - follower
     - ``row_follower``
     - 0.3 / 0.4
     - the smallest device of the primitive, for the least gate capacitance on ``vo``: 0.37 fF while selected (Cgs 0.32 fF), 0.12 fF while deselected, at tt and vo = 0.3 V
   * - select
     - ``row_select``
     - 0.3 / 0.4
     - the least junction on ``col``, with a drop of 13 to 92 mV at 1 uA
   * - park follower and park select
     - ``row_follower``, ``row_select``
     - 0.3 / 0.4
     - the pixel's own cells, so that the parked column sits where a pixel at ``col_park`` would put it
   * - column load
     - ``column_load``
     - 2 / 4
     - 1 uA with a drain-source voltage of 0.56 V or more at the highest column level, so the current moves by less than 0.5 % over the range

The load current is 1 uA. ``col_bias`` is the gate voltage of a diode-connected copy of ``column_load`` that carries 1 uA from ``vdd``, which gives 2.20 V (ss_cold) to 2.36 V (ff_hot). That reference belongs to the bench or to the chip's bias and is not part of the column cell. With 1 uA the column slews at 4.2 V per us into 240 fF (below), so the largest step of the column, about 1.25 V, takes 0.3 us.

Transfer
--------

The follower must follow ``vo`` from 0.11 V, the lowest output of the step bench after a step down at ff_hot, to 1.6 V, the highest. Because the follower's body is on ``vdd`` while its source sits 1.5 to 2.7 V above ground, the body effect raises the follower's threshold as ``vo`` falls. Its source-gate voltage grows from 0.94 to 1.12 V at vo = 1.6 V to 1.29 to 1.49 V at vo = 0.11 V, so the column moves by 0.55 to 0.75 V for each volt of ``vo`` (0.71 on average). At tt and vo = 0.3 V the follower's gm is 6.9 uS and its gmb 1.9 uS. The slope stays positive over the whole range at every corner, so the column level is a monotonic function of ``vo``.

The figures below are from ``python3 studies/follower_transfer.py``, which sweeps ``vo`` from 0 to 1.8 V on the schematic cells with the load at 1 uA and ``col_bias`` from its reference, at the corners of the read-out's specification.

.. list-table::
   :header-rows: 1

   * - corner
     - col_bias (V)
     - col at vo = 0.11 / 1.6 V
     - slope min / max
     - source-gate voltage at vo = 0.11 / 1.6 V
     - select drop (mV)
   * - tt
     - 2.273
     - 1.587 / 2.652
     - 0.558 / 0.741
     - 1.397 / 1.036
     - 80 / 17
   * - tt_cold
     - 2.262
     - 1.591 / 2.661
     - 0.561 / 0.743
     - 1.405 / 1.046
     - 76 / 15
   * - tt_hot
     - 2.301
     - 1.577 / 2.631
     - 0.551 / 0.735
     - 1.377 / 1.011
     - 89 / 20
   * - ff_cold
     - 2.320
     - 1.503 / 2.582
     - 0.567 / 0.750
     - 1.319 / 0.969
     - 74 / 13
   * - ff_hot
     - 2.359
     - 1.489 / 2.552
     - 0.556 / 0.742
     - 1.292 / 0.935
     - 87 / 17
   * - ss_cold
     - 2.204
     - 1.677 / 2.739
     - 0.556 / 0.738
     - 1.489 / 1.120
     - 78 / 19
   * - ss_hot
     - 2.242
     - 1.663 / 2.709
     - 0.546 / 0.729
     - 1.461 / 1.085
     - 92 / 23

The load current stays within 1.002 and 0.997 uA over the range at every corner.

Column capacitance
------------------

The column is loaded by its own wire, by the drain junctions of the eight selects, the park select and the load, and by the sampling capacitor of whatever reads it. The extraction of ``photoreceptor_column`` with R and C (``signoff run signoff/readout.toml --only drc,lvs,pex``) holds 132.2 fF of wiring capacitance on ``col``, of which 100.0 fF is to ``vss`` because of the shields over and beside the rail. With the 100 fF sampling capacitance of the scan bench and about 3 fF of junctions and overlaps, the column holds about 235 fF.

.. list-table::
   :header-rows: 1

   * - coupling from ``col``, each pixel
     - extracted (fF)
   * - ``vo``
     - 0.051
   * - ``pd``
     - 0.017
   * - ``vfb``
     - 0.003
   * - follower source
     - 0.91
   * - ``sel_n``
     - 0.89
   * - ``col_bias`` (load only)
     - 3.57

Disturbance of vo
-----------------

A scan may move no ``vo`` by 1 mV or more. The pixel's output sits on about 0.3 pF, but a charge on ``pd`` or ``vfb`` reaches ``vo`` through the pixel's gain, at 10 pA over microseconds, so those nodes must see far less of the column than ``vo`` itself. Three paths remain.

The follower's gate capacitance couples the jump of its source when its pixel is selected, from a level just above ``vo`` to one source-gate voltage above it. This moves the selected pixel's ``vo`` by up to about 0.6 mV at tt. The wiring from the follower's source into ``vo`` adds about 0.2 mV: on an extraction where it held 0.23 fF, a forward scan at tt read 0.82 mV, and 0.61 mV with that wiring taken out of the netlist. The Metal4 link of the source (below) has since brought it to 0.17 fF.

The column couples every swing into every pixel, selected or not, through the wiring above and through each deselected follower's source, which follows ``col`` through the 0.91 fF of its select. Before the column was parked, the first select edge of a scan took ``col`` 1.2 V down from ``vdd`` and moved every ``vo`` by up to 1.4 mV over the following microseconds, and up to 3.9 mV before the shields were completed. Parked, the column moves by at most 0.15 V at an edge, and the pixels that are not selected move by less than 0.04 mV.

The shields are a ``vss`` plate on Metal2 over the ``col`` rail, which runs on Metal1, a ``vss`` line on Metal1 between the rail and the ``pd`` bus, a ``vss`` cover on Metal3 over the plate and over the follower's and the select's straps, and a ``vss`` piece on Metal3 between the follower's gate strap and the Metal4 link of its source. The select's drain comes down to the rail on Metal1, so the plate has no opening. With the rail on Metal2 and only a ``vss`` line beside it, the Metal3 tracks of ``pd``, ``vfb`` and ``vo`` crossed it, and the column coupled 0.078 fF into each ``pd``, 0.048 fF into each ``vfb`` and 0.21 fF into each ``vo``.

Layout
------

The follower and the select sit below the amplifier in the free band under the divider, the follower at y = 4.6 um and the select at 9.3 um, both at x = 4.3 um like the other transistor cells. Their rings join the ``vdd`` track on Metal1. The ``col`` rail is a Metal1 line 0.6 um wide at y = 4.25 um from edge to edge, under the ``vss`` plate from 3.45 to 4.85 um, so that the pixels of the group join both by abutment like the other rails. ``sel_n`` is a Metal2 pin left of the select's gate. The pixel keeps its outline (*MEEPA*, section *Cells*), and the group's area for each pixel stays within its goal (*Photoreceptor datasheet*, table Goals). ``photoreceptor_column`` places the load 1.9 um from its left edge, the park select and the park follower above it, and the group 2 um to the right of the load. The load's and the park select's drains go down to the ``col`` rail, the park follower's drain up to the ``vss`` rail, and the three rings and the load's source onto the ``vdd`` rail. ``col_bias``, ``col_park`` and ``park_n`` are Metal2 pins left of the gates.

Testbenches
-----------

Every deck of the photoreceptor sign-off ties each ``sel_n`` to ``vdd`` and ``col`` to ground. With every select off, the follower draws no current and loads no pixel, and ``col`` needs a DC path of its own for ngspice, which the ground gives. The xschem testbench of the group does the same with ``col`` on ``vss``. The Verilog-A model has the pins ``col`` and ``sel_n`` but leaves them unconnected.

Scan bench
----------

The bench ``scan`` lights the eight pixels of ``photoreceptor_column`` unequally, scans them onto the column with the scanner's cosimulation model and checks that the samples keep the order of the pixels' own outputs. It then reverses the pattern and scans again. ``benches/scan.sp`` is the deck and ``measure/scan_figures.py`` takes the figures from the files that it writes.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - photocurrents of pixels 0 to 7
     - 193 pA, 3.73 nA, 10 pA, 1.39 nA, 26.8 pA, 10 nA, 72.0 pA and 518 pA, eight levels 1000\ :sup:`1/7` apart
   * - the same in the reversed scan
     - pixel k takes the photocurrent of pixel 7 - k
   * - capacitance at every ``pd``
     - ``cpd`` of the corner, 100 fF
   * - sampling capacitance on ``col``
     - 100 fF (``csample``)
   * - ``col_bias``
     - 2.4 V, a load of 463 nA at tt
   * - ``col_park``
     - the mean of the eight ``vo`` at the operating point, 0.98 V (ff_cold) to 1.23 V (ss_hot)
   * - dwell
     - 1 us, one clock period per stage
   * - wait before the scan
     - 1 us (``wait``)
   * - sample
     - ``col`` 10 ns before the clock edge that ends the dwell
   * - largest time step
     - 20 ns, a fiftieth of the dwell (``step_division``)

Each scan is a transient of its own, from its own operating point, so the reversed pattern settles as the first one does. The DC paths and element well diodes are those of the photoreceptor testbenches, in ``benches/column_paths.spice`` because the column holds its pixels one level down. Through the operating point and the first 1.5 us the select gates are held at ``vdd`` and the park select's gate at ground by switches, while the reset clears the scanner, and switches then hand the gates to the scanner, whose ``park_n`` is low by then. The column therefore starts parked. The scan starts at the clock edge 1 us later (3 us), where each pixel's ``vo`` is recorded, ``sel_n0`` falls and ``park_n`` rises about 3 ns after that edge, and every following edge selects the next pixel. The run ends one dwell after the last select opens (12 us). The operating-point check allows 1 uA of supply current for the parked load on top of the pixels' own limit.

At a largest step of a thousandth of the dwell a scan at tt took 565 CPU seconds and at a hundredth 152, with other runs sharing the machine. On one extraction each, the scans at tt read the same counts, settling times of 270.93 and 270.83 ns, disturbances of 0.6833 and 0.6840 mV and scanner powers of 1.1122 and 1.1149 uW, and at ss_cold 389.40 and 388.89 ns, 0.7129 and 0.7167 mV and 1.1122 and 1.1147 uW (``signoff sim signoff/readout.toml scan --corner tt --at step_division=1000`` and ``=100``, with the deck of commit 2ffcff3 and a measure of the supply's current added). Every figure at a hundredth lies within 1 % of the thousandth. On the extraction of a clean clone at commit 77e44f7, replaying each scan's deck with ``step_division`` at 100 and at 50, the scans read the same counts, and settling times of 270.61 and 268.60 ns at tt, 389.07 and 388.89 ns at ss_cold and 215.09 and 213.10 ns at ff_hot, at most 0.92 % apart, disturbances of 0.6838 and 0.6828, 0.7184 and 0.7177, and 0.6520 and 0.6522 mV, and scanner powers of 1.1140 and 1.1135, 1.1142 and 1.1133, and 1.1156 and 1.1124 uW. The tt scan took 172 and 157 CPU seconds, and the ff_hot scan 160 and 130, with five scans sharing the machine. Against the thousandth at tt, the settling time at a fiftieth lies 0.86 % lower, so the deck runs at a fiftieth.

The follower's transfer is read in the same run from a spare follower, select and load of the column's sizes, with its own supply and 100 fF. Its select gate is at ``vss``, and its follower gate steps over the bounds of ``vo`` in the operating-point check (*Testbenches*, section *Operating-point check*) by 0.1 V every 1/3 us. The spare is a schematic copy on the extraction too.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``order_errors``
     - positions where the rank of a pixel's sample differs from the rank of its own ``vo`` taken through the transfer
   * - ``reversed_errors``
     - the same for the reversed scan
   * - ``settling_ns``
     - time from a select edge (``sel_n`` at 1.65 V) until ``col`` stays within 1 mV of the sample, the largest over the 16 edges
   * - ``power_uw``
     - the scanner's supply power over the scan, the larger of the two scans
   * - ``vo_disturbance_mv``
     - the largest change of any ``vo`` during the scan from its value as the scan began, over both scans, which must stay below 1 mV

The scanner's power counts the charge that raises each select line and ``park_n``, here the gate of one select and its wiring, and 100 fF of register load each clock period. It is taken from the charge of each line over each clock edge, which does not depend on the time step (Scanner, section Power). A missing or garbled file, a missing sample, a ``vo`` outside the transfer and a column that is not within 1 mV of its sample by 0.9 of the dwell give no figure.

Note that the order count compares ranks position by position. One sample that moves from the lowest rank to the highest shifts the rank of every other pixel and counts 8, not 1. A reversed pattern read as the forward one counts 8 as well. ``tests/test_scan_figures.py`` holds the first case as an expected failure.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner, R and C extraction
     - ``order_errors``
     - ``reversed_errors``
     - ``settling_ns``
     - ``power_uw``
     - ``vo_disturbance_mv``
   * - tt
     - 0
     - 0
     - 270.2
     - 1.115
     - 0.683
   * - tt_cold
     - 0
     - 0
     - 274.8
     - 1.113
     - 0.741
   * - tt_hot
     - 0
     - 0
     - 261.6
     - 1.110
     - 0.614
   * - ff_cold
     - 0
     - 0
     - 206.3
     - 1.114
     - 0.716
   * - ff_hot
     - 0
     - 0
     - 215.0
     - 1.116
     - 0.653
   * - ss_cold
     - 0
     - 0
     - 389.1
     - 1.115
     - 0.719
   * - ss_hot
     - 0
     - 0
     - 328.1
     - 1.112
     - 0.571

The run was ``signoff run signoff/readout.toml`` in the two-core ``.ci/run`` of a clean clone at commit 2ffcff3, which ended in ``SIGNOFF PASS``. Against the clean clone's run at commit 4bac801, on another extraction and with the largest step at a thousandth of the dwell, the counts are the same, the settling times agree within 0.4 % and the disturbances within 1 %, and the scanner power is read from the charge of the lines (Scanner, section Power), 1.110 to 1.116 uW where the supply's current read 1.547 to 1.680 uW. At tt the samples rise with ``vo`` by 0.75 V per volt, from 2.046 V at 10 pA to 2.217 V at 10 nA, and the largest disturbance is that of a selected pixel. ``scan_order`` and ``scan_reversed`` are met at every corner.

The settling time can be checked by hand at tt. The follower carries the load current of 463 nA with gm + gmb = 5.66 uS, and the select conducts 39 uS, so the column sees 1 / 5.66 uS + 25.6 kohm = 202 kohm. With 235 fF on ``col`` the time constant is 47 ns. The largest step between two pixels at tt is 0.145 V, which settles to 1 mV in ln(145) = 5.0 time constants, 236 ns. The bench reads 204 ns for the falling step of 0.148 V and 271 ns for the rising step of 0.145 V, because the follower conducts more than the load current while ``col`` falls and less while it rises.
