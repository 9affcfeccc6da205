Testbenches
===========

Every testbench instantiates ``photoreceptor_group`` and models each photodiode as a current source of ``{iph}`` with the corner's ``cpd`` beside it at the input pin. The sign-off runs the decks on the group extracted with R and C (``parasitics = "rc"``). Besides the photodiodes, each deck adds two things that the extracted netlist cannot hold: the junction of each element's n-well to the substrate, and a DC path for the feedback node. Neither is part of a cell.

Every deck also ties each ``sel_n`` to ``vdd`` and ``col`` to ground. No pixel is then selected, so the followers draw no current and load no pixel, and the ground is the DC path that ngspice needs on ``col``.

Element well junction
---------------------

The adaptive element's two sg13_hv_pmos share one n-well, which sits on the element's internal middle node. The PSP model's bulk terminal is that well, but the model holds no junction from the well to the substrate, and Magic's extraction draws no device for it either. Without it the middle node carries no leakage, and at 85 C the simulated element behaves as if its well were ideal.

The kit has no diode model named for a plain n-well. Its diode library does hold ``ddnwpsub``, the junction of an n-well to the p-substrate that forms the outer side of its isolation box, with area and perimeter terms and the kit's temperature law. That is the same junction as the one under the element's well, so each deck places one ``ddnwpsub`` from every middle node to ``vss`` (``benches/well_diodes.spice``). Its width and length are those of the drawn well, which ``layout/sizes.tcl`` measures on the drawn ``element_pixel`` and writes to ``build/benches/element_well.spice`` for the decks and to ``build/layout/sizes.tcl`` with the pixel's sizes. ``tests/test_element_well.py`` and ``tests/test_layout_sizes.py`` check both files against the n-well of the drawn cell. The model was fitted to isolation boxes, whose well also holds a buried n-layer, so the leakage it gives for a plain well is an estimate.

At 85 C the well's leakage flows from ``vo`` through the forward-biased drain junction of the element's first device, so ``vo`` rests about 0.28 V above the middle node, and ``vfb`` rests at the middle node. The second device alone carries the adaptation. ``doc/element_study.rst`` gives the rest state and the conductance at every corner.

DC paths
--------

The feedback node ``vfb`` is joined to the rest of the pixel only by the MIM divider and by the element, which conducts 1e-15 S when cold. On the R and C extraction ngspice then finds no operating point of its own. Gmin stepping and source stepping fail, and the transient fallback ends in wrong states that the operating-point check rejects. ``benches/dc_path.spice`` therefore adds two paths to each pixel.

.. list-table::
   :header-rows: 1

   * - path
     - between
     - DC conductance
   * - feedback path
     - middle node and ``vfb``
     - 1 nS
   * - link
     - ``vo`` and middle node
     - 1e-10 S at 27 C, tenfold less every 23 K (1.5 nS at 0 C, 0.3 pS at 85 C)

Each path is a resistor whose AC resistance is 1e30 ohm, so an ``.ac`` analysis never sees it, in series with a switch that is closed during the operating point and opens 1 ns into a transient. The feedback path runs from the middle node and never from ``vo``, because when the well leaks ``vfb`` rests at the middle node, and a path from ``vo`` forced a wrong state (a plateau gain of 0.179 at tt, 85 C and 10 pA). At rest the element carries no current through its second device, so the feedback path carries none either.

The feedback path alone did not converge on the extraction at 0 C and 27 C, because there the element leaves the level of ``vo`` against the middle node set by femtoamperes. The link sets that level. At 85 C it stays about 300 times below the conductance of the forward-biased junction that carries the well's leakage (about 3 pA), so there the operating point is the rest state of the element. At 0 C and 27 C it is not: the element alone rests with its middle node 0.11 to 0.5 V below ``vo`` (``doc/element_study.rst``), while the link holds the middle node near ``vo``. The plateau gain hardly depends on that level, but a transient that starts from it drifts (below).

These values come from operating points of the extracted group outside the sign-off. With a weaker link, 1e-11 S at 27 C, one of the 40 mismatch samples at tt and 1 nA fell back to the transient operating point, and with 1e-12 S twelve of the 28 operating points (seven corners, four photocurrents) did. An inductor of 1e20 H in series with the feedback path in place of the switch fell back at each of the four corners tried.

Operating-point check
---------------------

Every deck includes ``benches/op_check.spice``, which runs ``.op`` first and prints no figure unless every bound below held. The bounds of ``vo`` are its parameters ``vo_lowest`` and ``vo_highest``, which the check, its messages and the scan's staircase read. It counts the bounds that passed and compares the count with the number of bounds, because in ngspice a comparison on a vector that a failed analysis did not leave raises an error, and the ``if`` around it then falls through.

.. list-table::
   :header-rows: 1

   * - bound
     - value
   * - every ``vo``
     - 0.2 to 3.1 V
   * - every ``pd``
     - 0.05 to 1.5 V
   * - ``vb``
     - below ``vdd``
   * - supply current
     - above 0, below 2 (1 + m) times the total photocurrent of the group (``group_iph``, which the local step deck sets for its surround)
   * - element well width and length
     - above 0 and below 1 mm

``tests/test_benches.py`` runs the decks on a stand-in group with each bound just held and just broken, on a group whose operating point fails in ngspice (``tests/cases/no_operating_point.spice``), with a vector left out of the operating point, and with a missing, zero or garbled well size.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - figures
   * - ``ac``
     - .op and .ac, all eight photocurrents modulated together
     - ``gain`` on the plateau at 0.01 Iph / (Cpd UT), ``peak_gain``, ``local_gain`` with pixel 0 modulated alone
   * - ``supply``
     - .op
     - ``current_na``, the supply current per pixel
   * - ``rest``
     - .op, then a transient of 100 tau_p without a step
     - ``drift_mv``, the largest change of any ``vo`` from its operating point
   * - ``step``
     - .op, then a transient with all eight photocurrents stepped by ``{contrast}`` at 10 tau_p, to 110 tau_p
     - ``overshoot``, ``first_peak``, ``peaked``, ``step_gain`` and ``rise_time_tau`` of pixel 0, ``minimum_output`` of all eight
   * - ``similarity``
     - four such transients at 10 pA, 100 pA, 1 nA and 10 nA
     - ``risetime_spread``, the largest over the smallest product of rise time and photocurrent, and ``rise_time_tau_<I>`` and ``risetime_product_fc_<I>`` at each current
   * - ``local_step``
     - the step transient with pixel 0 stepped alone, while the other seven stay at ``{others}`` times its photocurrent
     - the step figures of pixel 0, for the project's row ``local_overshoot``
   * - ``rest_conditioned``, ``local_step_conditioned``
     - the ``rest`` and ``local_step`` decks on the extraction conditioned for the solver, by ``measure/conditioned.py``
     - the figures of those decks, for the rows ``rest_drift_conditioned`` and ``local_overshoot_conditioned``
   * - ``model_step``
     - the group and the Verilog-A model of one pixel side by side on the conditioned extraction at tt, steps by 1.5 and 1 / 1.5 at 10 pA, 1 nA and 10 nA
     - ``gain_error`` and ``risetime_error``, the largest relative difference of the model's step gain and rise time from the group's, for the rows ``behavioural_gain_error`` and ``behavioural_risetime_error`` (``doc/behavioural_model.rst``)
   * - ``adaptation``
     - .op, then the step transient on the stand-in, run again ten times longer until the output has settled
     - ``time_constant_s``, the time in which the output returns by 1 / e from its value 100 tau_p after the step, and ``settled_run_s``, the length of the run that settled, or ``unsettled_run_s``, the longest run, where none did
   * - ``poles``
     - .op and .ac from 1e-3 to 10 times Iph / (Cpd UT), all eight photocurrents modulated together, then from the same light a transient with all eight stepped by 1.05, on the conditioned copy with KLU
     - ``pole_error``, the largest relative difference of the small-signal model's poles and zero from a fit of the response, ``step_gain_error`` of the small step against ``plateau_gain``, and ``model_risetime_error`` of the model's rise time against the small step's (Small-signal model, section Acceptance on the circuit)
   * - ``extracted_gain``
     - no simulation, the capacitances of the extraction with the MIM card of the corner
     - ``extracted_gain_error``, the largest relative difference of Acl from the drawn ratio over the eight pixels, and ``acl_0`` to ``acl_7`` and ``drawn_acl``

The step figures are taken in a fixed order from the waveform that the deck writes, by ``measure/step_figures.py`` with the measurement of ``model.step``, which the sizing uses as well. The settled value is the output 100 tau_p after the step. The rise time runs from 10 to 90 % of the settled value less the initial one, the overshoot is the peak above the settled value over that swing, and ``step_gain`` is the swing over ln(contrast). The first peak is the highest point of the output after its 10 % crossing before it first falls back by a thousandth of the swing, and ``peaked`` is 1 for such a peak. A step that rises without one reads ``peaked`` 0 and ``first_peak`` 1, so a peak that clears 90 % and no peak at all read apart. A step down is measured on the inverted waveform. A file that is missing, empty or garbled gives no figure.

The adaptation time does not follow the light, because the element's conductance is set by the temperature and the well's leakage. The bench therefore starts with a run of ten settling times of the step (the step at 10 tau_p and 100 tau_p after it) and lengthens it tenfold until the output over the second half of the run moves by less than 5 % of its return, a return of more than 0.1 mV. For an exponential return that takes a run of 5.9 time constants. The search ends with the first run of at least 1000 s, which is 1e5 settling times at 10 pA and 1e8 at 10 nA. Each run of the search has its largest time step at a twentieth of its length, and the first length at which one settles is run again with a thousandth, which gives the figure only if its own output has settled as well. Otherwise the search goes on. Each run that has not settled says in the log how far the output moved against its return, and a point where none settled prints ``unsettled_run_s`` instead of a time constant.

The bench runs on the stand-in, like ``rest_conditioned``. On the extraction as written the rounding on ``vfb`` (see Rest drift and solver rounding) returned the output faster than the element does at 0 C and 27 C, and its last time point jumped by up to 15 mV from its neighbours, which decided whether a run counted as settled. There the old bench read 4 us to 4 s, and one of its runs at ss_hot, 10 pA took more than 20 minutes. On the stand-in the time constant follows the corner and hardly the light:

.. list-table::
   :header-rows: 1

   * - corner
     - 10 pA (s)
     - 1 nA (s)
     - 10 nA (s)
   * - tt
     - 38.4
     - 36.2
     - 35.8
   * - tt_cold
     - 163
     - 151
     - 149
   * - tt_hot
     - 0.589
     - 0.563
     - 0.522
   * - ff_cold
     - 101
     - 82.7
     - 82.8
   * - ff_hot
     - 0.274
     - 0.245
     - 0.226
   * - ss_cold
     - 186
     - 195
     - 200
   * - ss_hot
     - 1.25
     - 1.21
     - 1.13

The figures are from ``signoff sim signoff/photoreceptor.toml adaptation --samples 0`` at commit 2ffcff3, under ``setarch -R``, with the search's runs at a hundredth of their length, and the one at ss_hot and 10 nA from the deck with the search at a twentieth, on the extraction of a clean clone at commit 77e44f7. There the output first returns 6.8 mV within 0.33 ms and then 99 mV over about a second. At a hundredth the search's run of 3.3 ms counted that first return as settled, moving 4.8 % of it over its second half, just under the 5 %, and the figure was 0.33 ms; at a twentieth the same run moves 5.4 % of it, and the search goes on to the main return, which settles at 33 s. The other 20 figures are the same to every printed digit at a twentieth and at a hundredth on that extraction. PSP adds 1e-15 S between drain and source of each device, so with the element's two devices in series a simulated time constant cannot exceed about Cf / 0.5 fS, near 600 s for the 0.29 pF of Cf, and the cold figures lie within a factor of four of that bound. KLU in place of Sparse moved the cold figures by up to 20 % on the same netlist (ss_cold, 10 pA, 186 against 232 s) and the hot ones by less than 0.1 %, so the bench keeps Sparse.

The primitives have benches of their own in ``signoff/primitives.toml``: ``mirror`` (ratio error with both drains at one voltage), ``divider`` (the extracted division ratio by .ac against the drawn counts), ``element`` (the incremental conductance at 0.4 V over that at 0 V, in both directions, by .ac) and ``biascap`` (the capacitance of the extracted array).

Extracted divider ratio
-----------------------

The bench ``extracted_gain`` (``measure/extracted_gain.py``) compares the closed-loop gain Acl of each pixel's divider in the R and C extraction with the drawn ratio (divider_small + divider_large) / divider_small of ``design/sizes.tcl``, 20/6 today. It runs no simulation. Every cap_cmim unit takes the capacitance of the kit's ``cmim_core`` card with its area and edge terms and its temperature coefficients, read from the MIM section that the header's ``.lib`` line of ``cornerCAP.lib`` names (``cap_typ`` at tt, ``cap_bcs`` at ff and ``cap_wcs`` at ss). The plain capacitors of the extraction keep their values, as in ngspice, and the pieces of one net that the R extraction split (``NET__...``) are joined.

For pixel N, Cf is the capacitance from ``xpixelN_vfb`` to ``voN``, which is the small units and the parasitic capacitance between the two nets. Ca is the large units from ``vfb`` to ``vss``, and Cp is the rest of the capacitance on ``vfb``. A unit with both plates on one net is a dummy of the ring and is not counted. The element's middle node is the only other inner net of a pixel, and it floats at the frequency of the plateau. It is therefore eliminated from the network, so that the part of its coupling that it passes on to ``vo`` counts in Cf and the rest counts in Cp. Every pin other than ``voN`` is taken as AC ground. Then

.. math::

   A_{cl} = \frac{C_f + C_a + C_p}{C_f}

and ``extracted_gain_error`` is the largest of :math:`|A_{cl} - 20/6| / (20/6)` over the eight pixels, which the row ``extracted_gain_error`` holds to at most 0.05. A netlist that is missing, empty or garbled, a netlist without cap_cmim, a pixel without Cf or Ca and a unit from ``vfb`` to any net other than ``voN`` or ``vss`` give no figure. On the schematic netlist, whose hierarchy the bench flattens, Acl is the drawn ratio.

The parasitic capacitance on ``vfb`` of pixel 0 is 59.3 fF:

.. list-table::
   :header-rows: 1

   * - other net
     - capacitance (fF)
   * - ``vss``
     - 29.0
   * - element middle node
     - 16.2
   * - ``vo0``
     - 9.1
   * - ``vb``
     - 2.3
   * - ``pd0``
     - 2.2
   * - ``vdd``
     - 0.5

The middle node couples 17.3 fF to ``vo0`` and 4.0 fF to ``vss``, ``vdd`` and ``vb``, so 7.5 fF of its 16.2 fF reach Cf and 1.7 fF reach Cp. Capacitance towards ``vo`` raises Cf, and it weighs Acl - 1 times as much as the same capacitance to ground, so the parasitics nearly cancel. Counted whole as load, the 59.3 fF would give Acl = 3.540, 6.2 % above the drawn ratio, while ngspice shows the divider unchanged (below).

The bench on the extraction at every corner (``signoff sim signoff/photoreceptor.toml extracted_gain --samples 0``) gave the same figures for all eight pixels to five digits:

.. list-table::
   :header-rows: 1

   * - corners
     - MIM section
     - Cf (fF)
     - Ca (fF)
     - Cp (fF)
     - Acl
     - ``extracted_gain_error``
   * - tt, tt_cold, tt_hot
     - ``cap_typ``
     - 304.2 to 304.3
     - 671.0 to 671.2
     - 35.7
     - 3.3234
     - 0.00298
   * - ff_cold, ff_hot
     - ``cap_bcs``
     - 276.0 to 276.1
     - 605.2 to 605.4
     - 35.7
     - 3.3224
     - 0.00328
   * - ss_cold, ss_hot
     - ``cap_wcs``
     - 332.4 to 332.5
     - 736.9 to 737.1
     - 35.7
     - 3.3243
     - 0.00272

The edge term of the card does not scale with the section, and neither do the parasitics, so the figure differs slightly between sections.

The bench was checked against the ``ac`` bench at tt and 1 nA, run once on the extraction and once on the schematic (``signoff sim signoff/photoreceptor.toml ac --corner tt --at iph=1n --samples 0``, and the same with ``--schematic``). The plateau gain read 0.257491 and 0.258932 V per e-fold, a ratio of 0.99443. The bench on the netlists of those two runs gave Acl = 3.32341 and 3.33333, a ratio of 0.99702, so the two ratios agree within 0.26 %. A copy of the same deck that printed the magnitude of v(vo) / v(vfb) of every pixel at the plateau frequency gave 3.3507 on the extraction and 3.3485 on the schematic, a ratio of 1.0007. The devices on ``vfb`` (the gate of M1 and the element) raise both by about 0.5 % over the capacitors alone. Against that ratio the bench reads the extraction 0.4 % low. The netlist holds neither the well diode nor the device capacitance on the middle node, which in ngspice hold that node at 0.41 of ``vo`` against 0.59 in the bench's network, and the bench takes ``pd`` and ``vb`` as AC ground although they move by 13 and 15 % of ``vo``. The remaining 0.6 % of the gain ratio lies outside the divider.

Rest drift and solver rounding
------------------------------

The ``rest`` bench checks that the operating point is the rest state. Its row ``rest_drift`` allows 1.3 mV, about 1 % of a step by 1.5. On the extraction as signoff writes it, the outputs drift by several millivolts over 100 tau_p at 10 pA, so the row is not met.

The drift is ngspice's rounding, not the circuit. ``vfb`` has a DC conductance below 1 nS, while the pieces of its wiring in the R and C extraction are 0.02 to 0.04 ohm and each cap_cmim of the kit holds 55 mohm in series with its capacitor. Conductances of 20 to 50 S beside a node that carries femtoamperes leave about 100 fA of rounding current on it, which Cf integrates. At tt, 27 C and 10 pA the operating point put 99 fA through the 1 nS feedback path although no device feeds ``vfb``, and the same deck on copies of one extraction gave:

=================================================== ==========
extraction                                          drift (mV)
=================================================== ==========
as written                                          8.19
wire pieces below 1 ohm raised to 1 ohm             0.79
MIM series resistors raised to 1 kohm               3.34
both                                                0.135
=================================================== ==========

Changes of the circuit and of the solver leave the row unmet. The element of L 30 um gave 7.3 mV against 7.3 mV at ff, 0 C. A reltol of 1e-5 gave 8.1 against 8.2 mV at tt, and 1e-6 lost the operating point at ff, 0 C. A largest step of tau_p and the KLU solver gave 1.7 and 2.2 mV against 4.9 mV at tt, 85 C, at the first-cut sizes. The schematic group drifts as well (3.0 mV at tt, 85 C), because its divider holds the same MIM resistors.

``measure/conditioned.py`` therefore runs a deck again on a copy of the extraction, the stand-in, with every resistor below 100 ohm raised to 100 ohm and the series resistor of every cap_cmim raised to 10 kohm. It builds the deck as signoff does, with the probe names of the hierarchy mapped onto the extraction's flat net names, and refuses a probe that the netlist lacks. The bench ``rest_conditioned`` gives the row ``rest_drift_conditioned``, which stands in for ``rest_drift`` in ``signoff/pending``, and ``local_step_conditioned`` gives ``local_overshoot_conditioned``. The highest corner that the floors put in is 10 kohm with a 0.89 pF unit of the bias array, near 18 MHz, far above every pole of the pixel. Floors of 1 ohm and 1 kohm leave part of the rounding in place (section Order test).

Order test
----------

Magic's resistance extraction names and orders the pieces of a net by memory address, so two extractions of one layout differ in their node names and in the order of their cards, and the solver's rounding follows that order. ``measure/order_test.py`` (``make order-test``) clones the committed project twice, once into ``build/order_test/clone`` and once into a folder whose path is 24 characters longer, builds the layouts in each and extracts the group with ``signoff extract``. It adds a third netlist, the first with the element cards of every subcircuit shuffled by a fixed seed, and checks that the shuffle changed nothing but the order by comparing the sorted cards. It then runs the 10 pA points of ``rest``, ``step`` and ``local_step`` on the stand-in of each netlist and on each netlist as written, with the corner files, options and parameters that signoff writes for its decks (``measure/corner_runs.py``, whose header a test compares with one that signoff wrote). On the netlist of a ``signoff sim signoff/photoreceptor.toml rest_conditioned --corner ff_cold --samples 0`` run, with the floors then at 1 ohm and 1 kohm, the script's runner read the same drift as signoff, 0.28566 mV.

.. list-table::
   :header-rows: 1

   * - deck
     - corners
     - points at 10 pA
   * - ``rest``
     - ss_cold (the worst of ``rest_drift_conditioned``), ff_cold
     - one
   * - ``step``
     - ff_hot (the worst of ``overshoot``), ff_cold
     - contrast 1.5 and 1 / 1.5
   * - ``local_step``
     - ff_hot (the worst of ``local_overshoot_conditioned``), ff_cold
     - contrast 1.5 and 1 / 1.5, surround 1, 5 and 10 times

ff_cold is the worst corner of both raw rows. A figure of the stand-in must agree over the three netlists within 2 % of its row's limit: the drift within 0.026 mV (``rest_drift``), the overshoot within 0.004 (``overshoot`` and ``local_overshoot``), the step gain within 0.008 V per e-fold (the upper limit of ``gain``) and the rise time within 2 % of its value, because at the limit of ``similarity`` a 2 % change of one rise time moves the spread by 2 % of that limit. The first peak and the lowest output have no row and are recorded. The script exits with 1 when a stand-in figure misses and with 2 when a netlist is missing or is not the group, when a run fails or when a figure cannot be read, and writes its report to ``build/order_test/report.txt``. Its tests are in ``tests/test_order_test.py``.

The largest spread of each figure over the three netlists, with the stand-in's floors at 1 ohm and 1 kohm and at 100 ohm and 10 kohm, and on the netlists as written:

.. list-table::
   :header-rows: 1

   * - figure
     - allowed
     - stand-in, 1 ohm, 1 kohm
     - stand-in, 100 ohm, 10 kohm
     - as written
   * - drift (mV)
     - 0.026
     - 0.121, ff_cold (0.222 to 0.343)
     - 0.0021, ss_cold (0.0750 to 0.0772)
     - 6.26, ff_cold (3.46 to 9.73); 0.53 to 4.17 at ss_cold
   * - overshoot
     - 0.004
     - 0.0069, ``local_step`` ff_cold, 1 / 1.5, surround 10
     - 0.00006, the same point
     - 0.18, the same point (0.005 to 0.187)
   * - step gain (V per e-fold)
     - 0.008
     - 0.0008
     - 0.000007
     - 0.017
   * - rise time (relative)
     - 0.02
     - 0.068, ``local_step`` ff_cold, 1.5, surround 1 (10.00 to 10.68 tau_p)
     - 0.0006, the same point (10.011 to 10.018 tau_p)
     - 17.8, ``local_step`` ff_cold, 1.5, surround 10 (1.77 to 33.2 tau_p)

The first column is from ``build/venv/bin/python -m measure.order_test`` on clones of the commit before the order test (12 of 54 stand-in figures missed), and the other two from ``make order-test`` at the commit that added it, on two new clones (no stand-in figure missed). The worst stand-in figures of that run are 0.0772 mV of drift at ss_cold and an overshoot of 0.0840 for ``local_step`` at ff_hot, 1.5, surround 10. On the netlists as written the figures of both runs together span 0.53 to 7.01 mV of drift at ss_cold and 3.46 to 9.73 mV at ff_cold, and an overshoot of 0.004 to 0.312 for the local step at ff_cold, 1 / 1.5, surround 10, past the limit of ``local_overshoot`` on two of the six netlists. One clone read 0.53 mV at ss_cold, which meets ``rest_drift`` by chance. The clones of one run agree with each other more closely than with the shuffled copy, because the memory order of one build changes little with the folder, while the shuffle reorders every card.

The locked rows ``overshoot`` and ``similarity`` run on the extraction as written, and their 10 pA points carry the same rounding. In the order test the uniform step at ff_cold and 10 pA read a rise time of 20.8 to 30.4 tau_p on the six raw netlists against 21.11 tau_p on every stand-in, and ``similarity`` has read a worst spread of 1.51 to 1.73 in sign-off runs of one layout. Both rows meet their limits by a wide margin on every extraction seen, so they have no stand-in, but their 10 pA figures are not repeatable to the order test's tolerance.

The stand-in against the extraction
-----------------------------------

``measure/stand_in_check.py`` (``make stand-in-check``) runs three comparisons on signoff's extraction of the group, and its report goes to ``build/stand_in_check/report.txt``.

At 1 nA and 10 nA, where the rounding is negligible, the stand-in and the extraction as written must give the same figures within 1 %, at tt, ff_cold and ss_hot, for the plateau gain of ``ac`` and the step gain and rise time of ``step`` (steps by 1.5 and 1 / 1.5). The overshoot there is 0 to 0.005, so it is held within 1 % of its limit, 0.002. At 10 pA, raising both floors tenfold (1 kohm and 100 kohm) must move no stand-in figure of ``rest`` and ``local_step`` by more than 2 % of its row's limit, at every corner and point of those rows, with the tolerances of the order test.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - largest difference
     - allowed
     - at
   * - stand-in against extraction, 1 nA and 10 nA
     - plateau gain
     - 0.14 %
     - 1 %
     - ff_cold, 10 nA (0.25751 against 0.25714)
   * -
     - step gain
     - 0.17 %
     - 1 %
     - ff_cold, 10 nA, 1.5
   * -
     - rise time
     - 0.30 %
     - 1 %
     - ss_hot, 1 nA, 1.5 (22.417 against 22.484 tau_p)
   * -
     - overshoot
     - 0.0003
     - 0.002
     - ss_hot, 1 nA, 1.5
   * - floors tenfold, 10 pA
     - drift
     - 0.0072 mV
     - 0.026 mV
     - ss_hot (0.0582 against 0.0509 mV)
   * -
     - overshoot
     - 0.00008
     - 0.004
     - ``local_step`` ff_cold, 1 / 1.5, surround 10
   * -
     - step gain
     - 0.00002
     - 0.008
     -
   * -
     - rise time
     - 0.11 %
     - 2 %
     - ``local_step`` ss_hot, 1.5, surround 1

The run was ``build/venv/bin/python -m measure.stand_in_check build/order_test/clone.spice``, with no figure outside its tolerance. With floors of 1 ohm and 1 kohm the same check finds 22 figures past their tolerance: the drift at five corners (at ss_cold from 0.465 to 0.097 mV) and 17 local step figures at ff_cold, ss_cold and ss_hot, which is the rounding that the order test found.

The third comparison is the lone step of ``local_step`` by 1.5 at 1 nA, at tt and ss_hot, with the largest time step cut from tau_p / 4 to tau_p / 8 and tau_p / 16 (deck parameter ``step_division``). At tau_p / 4 the stand-in's rise time can read 1.6 and 2.3 % below the raw one there.

.. list-table::
   :header-rows: 1

   * - corner
     - largest step
     - stand-in rise time (tau_p)
     - raw rise time (tau_p)
   * - tt
     - tau_p / 4, / 8, / 16
     - 10.7551, 10.7516, 10.7517
     - 10.8031, 10.9617, 10.7925
   * - ss_hot
     - tau_p / 4, / 8, / 16
     - 8.5529, 8.5486, 8.5484
     - 8.8082, 8.9465, 8.9962

The stand-in's rise time moves by at most 0.05 % as the time step is cut fourfold, which is its numerical resolution, while the raw one moves by 1.6 to 2.1 % and does not converge. The difference is therefore the rounding that still reaches the raw netlist at 1 nA in the local step, not the time step of the decks.

Own extraction
--------------

A project-own R and C extraction could replace both the extraction that signoff writes and the stand-in, if it met ``rest_drift`` and ``local_overshoot`` at every corner, held the order test and agreed with signoff's extraction within 1 % at 1 nA and 10 nA. ``layout/extract.tcl`` (``make extracted``) writes it to ``build/extracted/own/CELL.spice`` for the pixel, the group and the column.

.. list-table::
   :header-rows: 1

   * - step
     - setting
     - reason
   * - ``flatten -dotoplabels``
     - one flat cell with the top cell's labels
     - the hierarchical extraction split the pixel into per-cell networks with 84 extraction errors
   * - ``extract all``
     - Magic's defaults, with ``extract path`` in ``build/extracted/own/CELL``
     - as signoff's own extraction, and no ``.ext`` file beside the cells in ``build/mag``
   * - ``extresist``
     - ``threshold 0``, ``tolerance 1e-6``, ``simplify on``
     - every net gets its network, and Magic's own reduction is used (4239 resistors in the group, as with ``simplify off``)
   * - capacitance
     - each net keeps the capacitors of the plain extraction, its substrate part spread over its pieces
     - ``extresist`` replaces a net's substrate capacitance with a second copy of its coupling, and ``ext2spice`` drops the coupling of the nets that it split (6.07 pF in the group against 3.26 pF without the step)
   * - ``ext2spice``
     - ``format ngspice``, ``hierarchy off``, ``subcircuit top on``, ``cthresh 0``, ``extresist on``
     -
   * - wire pieces
     - every R card below 1 ohm raised to 1 ohm, an unreadable one stops the script
     - the floor of 1 ohm of the stand-in's first form
   * - MOS cards
     - ``pre_layout=0`` added, every other kit card left as written
     - the extraction holds the layout's parasitics, and signoff does the same on its own extraction
   * - ports
     - the schematic's order
     - signoff matches the ports by name and order

signoff accepts the group's netlist as ``extracted``: it matches the schematic and holds 3262 fF of wiring against the 3198 fF that Magic finds in signoff's extraction. 1229 of its 4239 resistors are raised, the smallest was 0.0023 ohm and the largest is 73 kohm. Two extractions in folders of different path length differ in 5720 of 7396 lines, all in the numbering of the pieces, and once each piece is named by its net only two capacitors differ, in their last digit.

The evaluation ends there, with the stand-in kept, for two reasons.

1. The kit's MIM holds its 55 mohm series resistor in every extraction that leaves the kit's models alone, and that resistor alone keeps the rounding on ``vfb`` above the row. On signoff's extractions with every wire piece below 1 ohm raised to 1 ohm and the MIM as it is, the drift at 10 pA read 1.79 to 1.89 mV at tt_cold and 1.58 to 1.62 mV at ss_cold against 1.3 mV, and it missed the order test at four corners (spread 0.097 mV at tt_cold) and the local step's rise time at tt_cold (3.1 %). ``local_overshoot`` was met there, at most 0.082, and held the order test. The run was ``measure/order_test.py --netlist clone=build/order_test/clone.spice --netlist longer_path=build/order_test/longer_path.spice --only wires --every-point`` at the commit that added the order test.
2. The flat extraction names the inner nets of the pixel after Magic's geometry (``w_860_5600#`` for the well of the element), not after the schematic, so the benches' DC paths and well diodes, which reach ``xpixelN.vfb`` and ``xpixelN.xelement.middle``, find no net. ngspice then makes new nodes of those names, which the decks do not detect (the listed miss in ``tests/test_benches.py``), so a run on this netlist simulates a pixel without its DC paths and well diodes. Its ``ac`` gain at tt and 1 nA, 0.2514 against 0.2570 on signoff's extraction, and a scan of the column with 5.8 mV of ``vo`` disturbance and two reversed samples out of place are figures of that broken bench and not of the layout. Naming the nets as the schematic does needs the correspondence of an LVS run, which signoff's own extraction already carries.

Budget
------

``.ci/run`` prints the wall and CPU time of each part (venv, layouts, own checks, unit tests, each sign-off configuration and the tests after them) as it ends, and a table of them at the end. The CPU time is user and system time of the part and of every child that it waited for, from bash's ``time`` (``.ci/timed``). Each configuration runs with ``-j`` at the cores that the process may use, so under ``taskset -c 0,1`` every ``-j`` and ``nproc`` see two. The unit tests run in two halves beside the primitives sign-off, and numpy and scipy keep to one thread each (``OPENBLAS_NUM_THREADS=1``), because at eight cores their thread pools had doubled the unit tests' CPU time. The read-out and photoreceptor sign-offs then run one after the other, so that no more simulations run than there are cores. One step run of the extraction (tt, 1 nA) on cores 0 and 1 took 8.1 CPU seconds alone, 8.1 to 10.4 s each with two at once and 12.1 to 17.1 s each with four at once, in three trials within ten minutes. The configurations side by side, each at ``-j`` of every core, had up to six simulations on two cores while the read-out ran.

The levers below were each measured on one netlist, and a setting was taken only where the sign-off's figures stayed within 0.1 %. Two extractions of the same layout differ in the order of their cards, so every comparison of a solver or a step was run twice on one extraction, under ``setarch -R`` and in one folder, which gives the same netlist (the same MD5 sum in each pair of runs).

.. list-table::
   :header-rows: 1

   * - lever
     - measurement
     - taken
   * - scan deck's largest step, a hundredth of the dwell in place of a thousandth
     - every scan figure within 1 % at tt and ss_cold (Read-out, section Scan bench), and the power measured from the charge of each line, which does not depend on the step
     - yes
   * - KLU in place of Sparse, ``local_step_conditioned``
     - all 126 points: overshoot within 6.6e-5 (0.084003 against 0.083958 at the worst point), step gain within 0.026 %, rise time within 0.19 %, at 684 against 1369 CPU seconds
     - yes, the row's figure holding; two printed rise times at 10 pA with a surround of 1 moved by 0.18 and 0.19 %, which no row reads
   * - KLU, the benches on the extraction as written
     - at tt, ff_cold and ss_hot and 10 pA and 1 nA, rise time up to 47 %, step gain up to 8 %, drift up to 54 %, ``peak_gain`` 3 %
     - no, these figures carry the solver's rounding on ``vfb`` (Rest drift and solver rounding)
   * - KLU, ``rest_conditioned`` and ``adaptation``
     - drift 0.0722 against 0.0687 mV, time constant up to 20 % at the cold corners
     - no
   * - ``noopiter``, which skips the direct Newton attempt of each operating point
     - ``ac`` within 0.035 % at every point and sample (``gain_spread`` 0.00058850 against 0.00058804, 0.078 %) and ``supply`` within 0.003 %, with 21 % less CPU for the two; the transient benches at 10 pA up to 2.5 % on the extraction as written and 10 % on ``rest_conditioned``
     - for ``ac`` alone, in its deck
   * - ``local_step_conditioned`` at a largest step of tau_p / 2 in place of tau_p / 4
     - rise time up to 3.9 % and overshoot up to 0.0012 over the 126 points, at 431 against 658 CPU seconds
     - no
   * - ``adaptation`` on the stand-in, with coarse runs for the search
     - 1236 CPU seconds for its 21 points with other runs sharing the machine, where the bench on the extraction as written took 2539 s of summed run time in the clean clone's run at commit 4bac801
     - yes, with the figures of the section Benches
   * - the sign-offs one after another, each at ``-j`` of every core, in place of side by side
     - the step run above at 8.1 to 10.4 CPU seconds with two runs on two cores against 12.1 to 17.1 s with four; in the two-core run at b59de5c the read-out took 1181 CPU seconds against 1315 and 1402 side by side
     - yes
   * - ``adaptation``'s search runs at a twentieth of their length in place of a hundredth
     - 20 of the 21 figures the same to every printed digit on one extraction; ss_hot, 10 nA moved from 0.33 ms to 1.13 s, where a first return of 6.8 mV had counted as settled at a hundredth (section Benches); 6 to 17 % less CPU at three points
     - yes
   * - one coarse run of the longest length for the whole search, read at each length
     - the same 20 figures and ss_hot, 10 nA at 1.13 s, but 28.4 against 24.4 CPU seconds at ff_hot, 10 pA and 68 against 65 at ss_cold, 10 nA, because ngspice's own step control puts as many points into the one long run as into the short ones together
     - no
   * - the scan deck's largest step at a fiftieth of the dwell in place of a hundredth
     - every scan figure within 0.92 % at tt, ss_cold and ff_hot (Read-out, section Scan bench), 9 to 19 % less CPU
     - yes
   * - the step decks without the check's ``op``, the check reading the transient's first point
     - the transient then starts without the ``op`` before it: at tt, 10 pA a step run gave the same waveform to every digit, but the rest run's transient found no operating point (dynamic gmin, true gmin and source stepping failed) and ngspice's transient fallback left ``vfb`` at 0.015 V and the supply at 256 nA against the check's 4.6 nA
     - no, the ``op`` before a transient is the start that the transient needs
   * - ``similarity`` without its four ``op`` runs, the check reading each transient's first point
     - its transients start afresh after each ``reset`` either way, but a stand-in group without an operating point at one photocurrent passed all four checks, because ngspice's transient fallback gives the transient a start that is no operating point
     - no, the check would pass a start that the ``op`` refuses
   * - KLU at 1 nA and 10 nA, the benches on the extraction as written
     - ``step`` at ss_hot, 10 nA within 0.006 %; at tt, 1 nA step gain 0.04 % and rise time 0.13 % apart, and ``local_step`` at tt, 1 nA, surround 10, step gain 0.10 % and rise time 0.46 % apart, at 55 to 58 % of the CPU
     - no, past 0.1 % at 1 nA

Clean clones with an empty HOME gave these part times under ``taskset -c 0,1 bash .ci/run``. Each run ended green, with the photoreceptor and primitives configurations open on their pending rows and the read-out at ``SIGNOFF PASS``. At 2ffcff3 the configurations ran side by side. At b59de5c they ran one after the other, and at a047cf9 the adaptation search ran at a twentieth and the scan at a fiftieth as well. 20447b7 runs the same benches as a047cf9, and 264a3c5 adds the bench ``poles`` (21 runs) and runs the unit tests in two halves with numpy on one thread. The unit tests and the primitives ran side by side in the last four, so their wall times overlap. During the run at a047cf9 other work used cores 2 to 7 for about half of the time, during the run at 20447b7 for about three minutes, with one simulation at a time, and during the run at 264a3c5 not at all. The whole run's CPU time is the sum of the parts.

.. list-table::
   :header-rows: 1

   * - part
     - 2ffcff3, wall (s)
     - CPU (s)
     - b59de5c, wall (s)
     - CPU (s)
     - a047cf9, wall (s)
     - CPU (s)
     - 20447b7, wall (s)
     - CPU (s)
     - 264a3c5, wall (s)
     - CPU (s)
   * - venv
     - 17
     - 16
     - 18
     - 18
     - 20
     - 18
     - 20
     - 19
     - 23
     - 22
   * - layouts
     - 6
     - 12
     - 11
     - 14
     - 11
     - 14
     - 11
     - 14
     - 12
     - 17
   * - own checks
     - 3
     - 5
     - 7
     - 7
     - 7
     - 6
     - 6
     - 6
     - 10
     - 10
   * - unit tests
     - 101
     - 133
     - 120
     - 140
     - 125
     - 142
     - 139
     - 176
     - 127
     - 186
   * - signoff primitives
     - 73
     - 49
     - 42
     - 45
     - 48
     - 48
     - 43
     - 47
     - 61
     - 57
   * - signoff readout
     - 1360
     - 1315
     - 650
     - 1181
     - 448
     - 781
     - 524
     - 924
     - 599
     - 1075
   * - signoff photoreceptor
     - 3519
     - 5442
     - 3662
     - 6829
     - 2891
     - 5491
     - 2983
     - 5674
     - 3977
     - 7605
   * - tests after the sign-offs
     - 5
     - 4
     - 4
     - 4
     - 5
     - 5
     - 3
     - 4
     - 7
     - 5
   * - whole run
     - 3652
     - 6978
     - 4472
     - 8238
     - 3507
     - 6505
     - 3686
     - 6864
     - 4755
     - 8977

The same step run of the extraction (tt, 1 nA, alone on one core) took 11.1 CPU seconds before the run at b59de5c, 15.7 s during it, and 11.9 s just before the run at a047cf9. The machine's speed thus varies by about 40 % within hours, as much as the levers above together, and the part times of two runs compare only roughly. The eight-core run at 77e44f7, with the configurations side by side, ended green in 1340 s.

The budget is not met. The two-core run at a047cf9 took 58.5 minutes against the 55 that the budget allows, the one before it 74.5 minutes on a slower machine, the run at 20447b7 61.4 minutes, past the 60 minutes of ``.ci/run``'s limit, with the read-out's CPU time 18 % above that of the run at a047cf9 for the same runs, and the run at 264a3c5 79.3 minutes, with the read-out's CPU time 38 % above it for the same runs. The eight-core run at fb3dd4e took 27.8 minutes while a study ran four simulations on cores 2 to 5. Running one sign-off at a time took the read-out from 1315 to 1181 CPU seconds on two cores. The scan step then took it to 781 s, and the adaptation search took the adaptation's summed run time from 1288 to 793 s, while the unchanged ``step`` bench went from 755 to 684 s, so about a tenth of each fall is the machine's. The photoreceptor's CPU is now spent in runs that the allowed levers do not reach: ``local_step`` (126 runs of about 13 s), the fault ``bias_capacitor_small``, which runs all 56 points of ``step`` and, with four faults on two cores, gets one core while the other idles for its last five minutes, ``step`` (56 runs), ``similarity`` and its fault, and ``local_step_conditioned``. Their figures on the extraction as written carry the solver's rounding on ``vfb``, so KLU, a longer step or a different start of the operating point moves them by more than 0.1 % (table above). Each run's own cost is that of ngspice on the extraction: 432 PSP transistors and 6396 resistors, 5340 of them on the supply nets, at about 2 iterations of 5 to 7 ms for each of about 500 time points.

Operating points at 10 pA
-------------------------

The kit's cap_cmim holds 55 mohm in series with its capacitor. In a deck outside the sign-off at 10 pA, the four units of the bias array on ``vb`` moved the current of M4 by 2 to 2.5 % against that of M1, through rounding in the solver, and raising those resistors to 1 kohm removed the error. ``studies/operating_points.tcl`` raises them before its operating points for that reason. The sign-off benches keep the kit's value, so their figures at 10 pA carry an error of that size in the bias current. It did not cause the rest drift, which stayed at 5.9 mV at tt, 85 C and 4.3 mV at tt, 27 C with the resistors raised.

The figures at 10 pA also move by up to about 10 % between two extractions of the same layout, whose netlists hold the same elements in another order. At tt the rise time read 23.3 tau_p in one and 24.5 tau_p in the other, and at ff, 85 C the overshoot 0.107 against 0.110. The rows at 10 pA keep margins well beyond that.
