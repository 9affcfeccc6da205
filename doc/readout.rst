Read-out
========

Each pixel buffers its output ``vo`` with its own pMOS source follower, whose drain is on ``vss``. An active-low pMOS select joins the follower's source to the column line ``col``, which runs as a rail through every pixel of the group. The column cell ``photoreceptor_column`` places the group and one column load, a pMOS current source from ``vdd`` into ``col`` with its gate on ``col_bias``. While ``sel_n`` of one pixel is low, the load current flows through that pixel's select and follower to ``vss``, and ``col`` sits one source-gate voltage of the follower, plus the small drop of the select, above ``vo``. Every other select is off and its follower's source floats. The gate of the follower is the only load that the read-out puts on ``vo``.

All three devices are sg13_hv_pmos drawn with ``meepa::row``, so each sits in an ntap ring on ``vdd`` and its body is ``vdd``.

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
     - ``pd0`` to ``pd7``, ``vo0`` to ``vo7``, ``vb col col_bias``, ``sel_n0`` to ``sel_n7``, ``vdd vss``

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
   * - column load
     - ``column_load``
     - 2 / 4
     - 1 uA with a drain-source voltage of 0.56 V or more at the highest column level, so the current moves by less than 0.5 % over the range

The load current is 1 uA. ``col_bias`` is the gate voltage of a diode-connected copy of ``column_load`` that carries 1 uA from ``vdd``, which gives 2.20 V (ss_cold) to 2.36 V (ff_hot). That reference belongs to the bench or to the chip's bias and is not part of the column cell. With 1 uA the column slews at 4.2 V per us into 240 fF (below), so the largest step of the column, about 1.25 V, takes 0.3 us.

Transfer
--------

The follower must follow ``vo`` from 0.11 V, the lowest output of the step bench after a step down at ff_hot, to 1.6 V, the highest. Because the follower's body is on ``vdd`` while its source sits 1.5 to 2.7 V above ground, the body effect raises the follower's threshold as ``vo`` falls. Its source-gate voltage grows from 0.94 to 1.12 V at vo = 1.6 V to 1.29 to 1.49 V at vo = 0.11 V, so the column moves by 0.55 to 0.75 V for each volt of ``vo`` (0.71 on average). At tt and vo = 0.3 V the follower's gm is 6.9 uS and its gmb 1.9 uS. The slope stays positive over the whole range at every corner, so the column level is a monotonic function of ``vo``.

The figures below are from ``python3 benches/follower_transfer.py``, which sweeps ``vo`` from 0 to 1.8 V on the schematic cells with the load at 1 uA and ``col_bias`` from its reference, at the corners of the read-out's specification.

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

The column is loaded by its own wire, by the drain junctions of the eight selects and of the load, and by the sampling capacitor of whatever reads it. The extraction of ``photoreceptor_column`` with R and C (``signoff run signoff/readout.toml --only drc,lvs,pex``) holds 138.4 fF of wiring capacitance on ``col``, about 16 fF for each pixel, of which 107.6 fF is to ``vss`` because of the shields below. At tt an AC measurement of the extracted column gives 138.7 fF with the load off and 142.3 fF with the load biased, at col = 2 V, so the junctions add less than 1 fF. The scan bench is to place a sampling capacitance of 100 fF on ``col``, which brings the column to about 240 fF.

.. list-table::
   :header-rows: 1

   * - coupling from ``col``, each pixel
     - extracted (fF)
   * - ``vo``
     - 0.213
   * - ``pd``
     - 0.078
   * - ``vfb``
     - 0.048
   * - follower source
     - 0.95
   * - ``sel_n``
     - 0.89
   * - ``col_bias`` (load only)
     - 3.47

Disturbance of vo
-----------------

A scan may move no ``vo`` by 1 mV or more, against about 0.3 pF on ``vo``. Two paths couple into ``vo``.

The follower's gate capacitance couples the jump of its source when its pixel is selected. With select edges of 50 ns, two pixels at 0.11 and 1.6 V selected in turn on a column of 240 fF moved the second pixel's ``vo`` by at most 0.93 mV (ff_hot, column falling from 2.55 to 1.49 V), and by 0.55 mV with edges of 200 ns. These figures are from a transient run by hand on the schematic cells with each ``vo`` held through 1 Gohm and 0.3 pF, which also settled the column to 1 mV within 0.41 us of the select edge at every corner. The scanner must therefore drive ``sel_n`` with edges of 50 ns or slower, and a dwell of 1 us per pixel leaves more than twice the settling time.

The wiring couples every swing of the column into every ``vo`` of the column, selected or not, by 0.21 fF, which is 0.7 mV for a column step of 1 V into 0.3 pF. A step over the whole range (1.25 V) therefore takes up most of the budget on its own. Two shields keep this coupling down: a ``vss`` line on Metal2 between the ``pd`` bus and the ``col`` rail, and a ``vss`` cover on Metal3 between the rail and the divider's Metal4 fingers and the compensation capacitor above it. Without them the rail coupled 4.2 fF into each ``pd`` and 0.49 fF into each ``vo``. What remains is the crossing of the ``vo`` wires over the rail and the gaps of the cover.

Layout
------

The follower and the select sit below the amplifier in the free band under the divider, the follower at y = 4.6 um and the select at 9.3 um, both at x = 4.3 um like the other transistor cells. Their rings join the ``vdd`` track on Metal1. The ``col`` rail is a Metal2 line 0.6 um wide at y = 4.25 um from edge to edge, so that the pixels of the group join it by abutment like the other rails, and the ``vss`` shield line at 3.55 um runs from edge to edge as well. ``sel_n`` is a Metal2 pin left of the select's gate. The pixel keeps its outline of 47.8 by 53.97 um (2579.8 um2), and the group keeps 2934.3 um2 for each pixel. ``photoreceptor_column`` places the load 1.9 um from its left edge and the group 2 um to the right of it, takes the load's drain onto the ``col`` rail and its source and ring onto the ``vdd`` rail, and brings ``col_bias`` out left of the load's gate.

Testbenches
-----------

Every deck of the photoreceptor sign-off ties each ``sel_n`` to ``vdd`` and ``col`` to ground. With every select off, the follower draws no current and loads no pixel, and ``col`` needs a DC path of its own for ngspice, which the ground gives. The xschem testbench of the group does the same with ``col`` on ``vss``. The Verilog-A model has the pins ``col`` and ``sel_n`` but leaves them unconnected.

Scan bench
----------

The bench ``scan`` lights the eight pixels of ``photoreceptor_column`` unequally, scans them onto the column with the scanner's cosimulation model and checks that the samples keep the order of the pixels' own outputs. It then reverses the pattern and scans again. ``benches/scan.sp`` is the deck and ``benches/scan_figures.py`` takes the figures from the files that it writes.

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
   * - dwell
     - 1 us, one clock period per stage
   * - wait before the scan
     - 2 us (``wait``)
   * - sample
     - ``col`` 10 ns before the clock edge that ends the dwell
   * - largest time step
     - 1 ns

Each scan is a transient of its own, from its own operating point, so the reversed pattern settles as the first one does. The DC paths and element well diodes are those of the photoreceptor testbenches, in ``benches/column_paths.spice`` because the column holds its pixels one level down. Through the operating point and the first 9.5 us the select gates are held at ``vdd`` by switches, while a first token passes through the scanner, and switches then hand the gates to the scanner. The scan starts at the first clock edge 2 us later (12 us), where each pixel's ``vo`` is recorded, ``sel_n0`` falls about 3 ns after that edge, and every following edge selects the next pixel. The run ends one dwell after the last select opens (21 us).

The follower's transfer is read in the same run from a spare follower, select and load of the column's sizes, with its own supply and 100 fF. Its select gate is at ``vss``, and its follower gate steps from 0.2 to 3.1 V, the bounds of the operating-point check, by 0.1 V every 0.5 us. The spare is a schematic copy on the extraction too.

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

The scanner's power counts the charge that raises each select line, here the gate of one pixel's select and its wiring, and 100 fF of register load each clock period (Scanner, section Power). A missing or garbled file, a missing sample, a ``vo`` outside the transfer and a column that is not within 1 mV of its sample by 0.9 of the dwell give no figure.

Note that the order count compares ranks position by position. One sample that moves from the lowest rank to the highest shifts the rank of every other pixel and counts 8, not 1. A reversed pattern read as the forward one counts 8 as well. ``tests/test_scan_figures.py`` holds the first case as an expected failure.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - netlist at tt
     - ``order_errors``
     - ``reversed_errors``
     - ``settling_ns``
     - ``power_uw``
     - ``vo_disturbance_mv``
   * - schematic
     - 0
     - 0
     - 114.9
     - 1.226
     - 1.447
   * - R and C extraction
     - no figure (5)
     - no figure (5)
     - no figure
     - no figure (1.792)
     - no figure (164.6)

The runs were ``signoff sim signoff/readout.toml scan --corner tt --samples 0 --schematic`` and the same without ``--schematic``. On the schematic the samples rise with ``vo`` by 0.75 V per volt, from 2.046 V at 10 pA to 2.216 V at 10 nA. The largest disturbance is that of the first pixel selected, whose select edge takes ``col`` down from ``vdd`` by 1.2 V, and every later edge moves a ``vo`` by 0.42 mV at most. The first edge of a scan also sets the settling time.

On the extraction the post script gave no figure, because ``col`` was not within 1 mV of its sample by 0.9 of the first dwell. The figures in parentheses were taken from the same files by the functions of the script. ``col`` couples 4.2 fF to each ``pd`` in the extraction, and its first fall of 1.16 V pushes every ``pd`` down, so every ``vo`` rises by 50 to 164 mV over the following microseconds, at 10 pA the most. The samples then follow the moving outputs and five of eight are out of place in each scan. The coupling must be removed from the layout before the rows can be met.

The settling time can be checked by hand at tt. The follower carries the load current of 463 nA with gm + gmb = 5.66 uS, and the select conducts 39 uS, so the column sees 1 / 5.66 uS + 25.6 kohm = 202 kohm. ``col`` holds 103 fF of wiring in the extraction, 100 fF of ``csample`` and about 3 fF of drain junctions and overlaps, 206 fF in all, or 103 fF on the schematic. The time constant is 21 ns on the schematic and 42 ns on the extraction, and a linear step of 1.2 V settles to 1 mV in ln(1200) = 7.1 time constants, 147 ns and 295 ns. The schematic reads 114.9 ns, below the linear figure, because the follower conducts far more than the load current while ``col`` falls.
