Design review
=============

The design review of the MEEPA plan records that the plan was reviewed once, before any design work and against the requirements alone, by three reviewers who had no part in it. A second reading of the plan against the specification added cases S1 to S3, and the design work itself found F1 to F4. The review of the changes after the first cells, which the design review of the plan records as worked on the project's own netlists, added C1 to C3, and the benches at 10 pA found C4. The review of the sign-off, model and corner changes added N1 to N5. Each row gives the failing case, its severity, the fix that the design carries or the reason there is none, and the test or run that covers it. A row whose coverage is a bench or check that does not exist yet names it, and its item stands in ``signoff/pending``.

Sign-off figures in rows R1 to S3 are from ``signoff run signoff/photoreceptor.toml`` on the extracted group, at the commit that added the ``ac`` and ``supply`` testbenches, and the fault figure from the run at the commit that added the fault. Figures in rows C1 to C3 are from the run of the same command at the commit that moved the benches to the R and C extraction, and from ``tclsh studies/element_study.tcl``, unless a row names a later run. Figures in C4 are from ngspice runs of the signoff decks on copies of one extraction, and those in N1 from the order test, as ``doc/testbenches.rst`` describes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - Read as the largest magnitude of the .ac response, the gain is the resonant peak. At tt and 10 pA the plateau was 0.289 V and the peak 0.403 V per e-fold, and at 85 C the peak broke 0.4 V while the plateau met it. The doubled-Cf fault then escaped, and the step gain disagreed with the .ac gain by 40 %.
     - serious
     - ``gain`` is read on the plateau at the angular frequency 0.01 Iph / (Cpd UT), with UT taken at the simulation temperature. The peak is printed apart as ``peak_gain``.
     - ``ac`` bench at every corner (row ``gain``, 0.230 to 0.341 V per e-fold over the seven corners and four photocurrents, with ``peak_gain`` at most 0.005 V above the plateau). The doubled-Cf fault (``tests/faults/divider_small_doubled.patch``) is caught by the gain row, at 0.153 V per e-fold at ff_cold and 1 nA. The step-against-.ac comparison is later work.
   * - R2
     - The step figures counted adaptation as overshoot. With an adaptation time of 100 rise times, a step at 85 C and 10 pA read 0.12 to 0.44 overshoot without any ringing.
     - serious
     - The element must give at least 300 rise times at 10 pA and 85 C with 0.1 V across it, and 1000 where reachable. Vsettle is taken 100 tau_p after the step, in a fixed order of measurement.
     - Element study, ``step`` and ``adaptation`` benches and the tests of the step measurement (later work).
   * - R3
     - Rb and tau_p left out the device capacitance. The gates of the 200 pMOS units on ``vb`` add 1.3 to 1.8 pF beside Cb, so the model's slow pole was about twice too fast. The same capacitance keeps Rb above 1.4 with no drawn Cb.
     - serious
     - The model takes node capacitances and a kappa per device from ngspice operating points, with Rb = (Cb + Cgg on ``vb``) / (8 Cin).
     - ``model.pixel`` and the sizing take Rb so, from the operating points of ``studies/operating_points.tcl`` (``doc/model.rst``, section Sizing). ``tests/test_sizing.py`` compares the model's plateau gain at tt and 1 nA with the ``ac`` bench (0.2583 against 0.2597 V per e-fold). The pole comparison at 10 pA, 1 nA and 10 nA is later work.
   * - R4
     - The 10 to 90 % rise time jumps about sixfold where the first peak stops clearing 90 %. With the first-cut Cb the edge lay inside the corner spread, and the spread at ff and 0 C was 6.7 to 8.6 against a limit of 3.
     - serious
     - Rb is kept at least 20 % clear of the edge at every corner and photocurrent, with Rb and Ro moved 20 % either way. Cb is drawn on the slow side (about 3.6 pF for the group) and the step bench prints ``first_peak``.
     - The sizing over the seven corners with Rb and Ro moved 20 % (``doc/sizing.rst``). The first-cut sizes failed that check at ff, 0 C (spread up to 6.3 in the model), and the pixel now has 28 mirror units of W 1.75 um (at most 1.57). The ``similarity`` and ``step`` benches with ff at 0 C and 10 pA as a named case are later work.
   * - R5
     - M1, M2, the select switches and the column follower had no primitive, so a pixel drawn from the primitives alone could not pass LVS.
     - serious
     - The mirror procedure also draws a plain row of matched units with its own gate, drain and source and a dummy at each end. M1 and M2 are cells ``row_m1`` and ``row_m2`` of that procedure.
     - LVS of ``row_m1`` and ``row_m2`` in the primitives sign-off, which passes, and LVS of the pixel and group drawn from them.
   * - R6
     - The element's capacitance on ``vfb`` sits across Cf and the gate of M1 adds to Ca. With 10 fF units Acl falls 7 % below the drawn ratio.
     - minor
     - Units of about 50 fF (5.6 um square, 6 for Cf and 14 for Ca), so the divider is about 1 pF. The plan's 3 and 7 units of 100 fF were not drawn, because two odd counts cannot both be placed point-symmetric about one centre. The model counts the parasitics on ``vfb``.
     - ``extracted_gain`` bench (row ``extracted_gain_error``, at most 0.05): 0.0027 to 0.0033 over the seven corners in ``signoff sim signoff/photoreceptor.toml extracted_gain --samples 0`` at the commit that added it. The ``ac`` gain of the extracted group over that of the schematic group at tt and 1 nA is 0.9944, against 0.9970 for the Acl ratio (``doc/testbenches.rst``, section Extracted divider ratio).
   * - R7
     - Vsettle was defined through the rise time and the rise time through Vsettle.
     - minor
     - Vsettle at 100 tau_p first, then rise time, overshoot and first peak.
     - Tests of the step measurement (later work).
   * - R8
     - With Acl 3.5 the plateau reaches 0.37 to 0.38 V at ss, 85 C and 10 nA, and the parasitics on ``vfb`` push it past 0.4 V.
     - minor
     - Acl is drawn at 20/6 = 3.33, near 3.3 with the parasitics on ``vfb``.
     - ``ac`` bench at every corner. At the commit that resized the mirror the extracted group reads 0.233 V at ff_cold and 1 nA and 0.347 V at ss_hot and 10 nA. The sizing keeps 0.02 V inside the band in the model.
   * - R9
     - At ff, 85 C and 10 pA the output rests near 0.26 V and a step down takes it to 0.11 V, where the gain of M2 collapses and an nMOS column follower is cut off.
     - minor
     - The step deck prints the lowest output. The column follower is a pMOS source follower.
     - ``step`` bench ``minimum_output`` and the scan bench at ff and 85 C (later work).
   * - R10
     - Row 3 of equation 10 of the reference has -1/Rb where equation 9 gives +vp, which coded as printed puts a real pole at +0.32 for Rb = 3. Equation 17 gives a tau that differs from equation 15 by the factor A0.
     - minor
     - The model follows the derivation from the node equations and records both disagreements.
     - ``tests/test_model.py`` pins both, and three more points where equations 14, 15, 17 and 18 disagree with the derivation (``doc/model.rst``).
   * - R11
     - The default abstol of 1 pA is a tenth of 10 pA, and the default chgtol of 10 fC exceeds the 1.4 fC that a 10 pA step moves on ``pd``.
     - minor
     - Every deck and the sign-off configurations set gmin 1e-15, abstol 1e-15 and chgtol 1e-17.
     - Options of every deck and of ``[spice]``, checked by ``tests/test_benches.py``. The ``ac`` bench runs at 10 pA at every corner.
   * - R12
     - PSP adds 1e-15 S between drain and source of every device, which caps a simulated adaptation time, and run lengths in tau_p make the 10 nA adaptation run 1000 times longer than needed.
     - minor
     - The adaptation bench sets its length from the expected adaptation time and notes the floor with the figure.
     - ``adaptation`` bench (later work).
   * - R13
     - A probe settled in a wrong DC state (``pd`` at -0.15 V, ``vo`` at 0.58 V, 11 uA of supply current) that a check of the outputs alone would pass.
     - minor
     - The operating-point check also bounds ``pd``, ``vb`` and the supply current, and a deck prints no figure when it fails.
     - ``tests/test_benches.py`` runs both decks on a stand-in group with each bound just broken and just held, and with the probe's wrong state. A DC path to a node that the group lacks is not detected by the check (a listed miss of those tests).
   * - R14
     - The element row asked for ten times the zero-volt conductance at 0.2 V, where the back-to-back pair gives only 2.2 to 2.6 times.
     - minor
     - The row ``element_expansion`` reads the incremental conductance at 0.4 V.
     - ``element`` bench of the primitives sign-off (later work).
   * - R15
     - At 85 C the pair conducts 0.7 to 1.4 pS near 0 V, so with a 1 pF divider the adaptation time at 10 pA is about 200 rise times, short of the 1000 of R2.
     - minor
     - The criterion is 300 rise times and 1000 where reachable. The divider is about 1 pF above the transistors, and the element study chooses between a larger divider, less junction area and the fast side of the rise-time edge.
     - Element study, ``adaptation`` bench and ``similarity`` at 85 C and 10 pA (later work).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - S1
     - The overshoot row steps all eight pixels together. One pixel stepped alone while the other seven hold the shared bias is a statically biased second-order loop, and with the first-cut sizes its Q is about 1.55, or 35 % overshoot, while the uniform step hides the ring below Vsettle.
     - serious
     - A 15 fF MIM capacitor (``compensation_pixel``) from ``vo`` to ``pd`` adds to the gate-drain capacitance of M2 and damps the loop of a pixel stepped alone. The project's binding row ``local_overshoot`` steps pixel 0 alone while the other seven stay at 1, 5 and 10 times its photocurrent.
     - ``benches/probes/local_step.sp`` on the schematic at tt, 100 pA and a step of 1.5: overshoot 0.0009, 0.0019 and 0.0016 for surrounds of 1, 5 and 10 times, against 0.015, 0.258 and 0.267 with the capacitor taken out of a copy of the netlist. Other corners and photocurrents were not probed. The ``local_step`` bench runs the row ``local_overshoot`` on the extracted group at every corner. With the element of L 10 um it missed at ff, 85 C and 10 pA for a step down under a brighter surround (0.341 and 0.388), which was the output's return by adaptation and the solver's rounding (C4), not ringing. With the element of L 30 um the row is met, at most 0.155 in ``signoff run signoff/photoreceptor.toml`` at the commit that lengthened the element and 0.185 in ``signoff sim signoff/photoreceptor.toml local_step --samples 0`` on another extraction of the same layout. ``local_overshoot_conditioned`` reads at most 0.083 in the same sign-off run.
   * - S2
     - The select switch joins the weak pixel output straight to the column line. On selection ``vo`` jumps by about 80 mV, two e-folds of level, and overlapping selects short two outputs together.
     - serious
     - Each pixel gets its own pMOS follower input device ahead of an active-low pMOS select, and the column shares one load. The scan bench runs at a stated dwell from 10 pA to 10 nA and compares against ``vo`` taken before selection.
     - ``scan`` bench of ``signoff/readout.toml`` (``benches/scan.sp``): at all seven corners on the extracted column no sample is out of place in either order, and the largest disturbance of a ``vo`` is 0.57 to 0.74 mV, against 1 mV (``signoff run signoff/readout.toml``, at the commit that parked the column). ``signoff run signoff/readout.toml`` runs the bench in ``make test``.
   * - S3
     - An n-well of the element on ``vfb`` leaks into the floating node through its junction to the substrate, which neither the four-terminal model nor the extraction contains. A tenfold leak shortens adaptation at 10 pA to about 20 rise times.
     - serious
     - Fixed in the circuit and the benches. The element's n-well and both sources sit on its middle node, never on a terminal, and every bench places the kit's n-well diode ``ddnwpsub`` under each element's well, sized from the drawn layout. What remains is the adaptation time at 85 C (C3).
     - LVS of ``element_pixel``, which ties the well to the middle node. ``benches/well_diodes.spice`` in the ``ac``, ``supply`` and ``rest`` benches, and ``tests/test_element_well.py`` for the well size.

Found during design
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - F1
     - The kit's cap_cmim has no DC path, and the adaptive element conducts 1e-15 to 1e-12 S, so ``vfb`` has no usable DC path. The .op of the group settles in a wrong state. With the ``supply`` deck run without its DC path on the schematic at 1 nA, every one of the seven corners gave ``pd`` between -0.10 and -0.33 V and 9.7 to 11.7 uA from ``vdd``.
     - serious
     - The testbenches add DC paths (``benches/dc_path.spice``, described in ``doc/testbenches.rst``). The first form, 1 Gohm and 1e20 H from ``vo`` to ``vfb``, was replaced after C1 and after the R and C extraction, on which it found no operating point. No cell carries a path.
     - The operating-point check of every deck, which rejected the wrong state at all seven corners in that run.
   * - F2
     - Magic's ``writeall`` in the run that draws a parent cell rewrote the placed cells on the 10 nm grid and dropped their 5 nm coordinates. The mirror, the element and the two rows then failed V1.c and V1.c1 once the group had been built, while each passed when built alone.
     - serious
     - A layout run writes only the cell that it draws and the kit cells that it generates, never a cell that it read.
     - DRC of both sign-off configurations after a full build (``make -j8 layouts``).
   * - F3
     - The extraction holds no substrate coupling, so a guard ring taken away from the pixel's transistors changes no simulated figure, and neither DRC nor extraction measures the kit's latch-up tie distance (LU.b) or its wide-line spacing.
     - serious
     - The project's own layout check, ``checks/layout_rules.py``, measures LU.b, the wide-line spacing rules and a closed ring of taps on Metal1 around every transistor group, on the GDS of every cell.
     - ``make rules`` in ``make test``, and the fault ``tests/faults/guard_ring_removed.patch`` of ``signoff/photoreceptor.toml``, which takes the taps out of the ptap rings of M1 and M2 and which the closed-ring rule catches. The kit's LVS catches that fault too (an untied substrate under 2 nMOS bodies in the pixel), and the check's LU.b rule reports no substrate tie. Worst LU.b distance 2.615 um, and every wide-line space at or above its limit (report ``build/layout_rules/report.txt``).
   * - F4
     - After a supply ramp from no charge each ``vo`` starts above its adapted level and reaches it through the element alone, over seconds at 10 pA.
     - minor
     - The datasheet and the project overview state it.
     - No bench.


Review of the changes after the first cells
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - C1
     - With the well diode in place, a DC path from ``vo`` forces ``vfb`` to ``vo``, while at rest ``vfb`` sits at the element's middle node and ``vo`` about 0.28 V above it. The forced state read a plateau gain of 0.179 at tt, 85 C and 10 pA, a false fail, and a transient without a step drifted 0.106 V by 100 tau_p.
     - serious
     - The DC path runs from the middle node to ``vfb``, opens 1 ns into a transient and is never seen by .ac. A link from ``vo`` to the middle node, 0.3 pS at 85 C, lets the operating point converge at 0 C and 27 C. With it the plateau gain at tt, 85 C and 10 pA reads 0.331.
     - ``ac`` at every corner with the diodes. The ``rest`` bench (row ``rest_drift``) reads 4.6 to 7.0 mV against 1.3 mV, which is the solver's rounding (C4), and stands open as a tool row. ``rest_conditioned`` (row ``rest_drift_conditioned``) reads 0.13 to 0.43 mV in ``signoff run signoff/photoreceptor.toml`` at the commit that lengthened the element.
   * - C2
     - When the DC solution fails, the failed analysis leaves no vectors, the comparison raises an error, the ``if`` falls through, and the deck printed ``op_check passed`` and a gain.
     - serious
     - The check counts the bounds that passed and passes only when the count equals the number of bounds.
     - ``tests/test_benches.py`` with ``tests/cases/no_operating_point.spice``, whose operating point fails in ngspice, and with a vector left out of the operating point. Neither prints a figure.
   * - C3
     - The well's leakage forward-biases the first device's junction, so the second device alone carries the adaptation. At 85 C with ``vo`` 0.1 V above rest it conducts 4.5 pS at tt and 9.2 pS at ff, and the adaptation time at 10 pA falls short of the 300 rise times of R2.
     - serious
     - Improved, not fixed. Each of the three routes was tried or computed. A longer element: the element is now two devices of L 30 um in two rows, which fits under the divider where the pixel's width holds no L 50 pair, The element study now gives Cf / g of 46, 19 and 99 rise times at tt, ff and ss, 85 C and 10 pA, against 21, 12 and 37 with L 10 um, and the ``adaptation`` bench, now on the stand-in, gives 85, 48 and 154 rise times where it gave 41, 31 and 39 on the extraction as written (rise times from the ``similarity`` bench of the same run, the two-core ``.ci/run`` of a clean clone at commit 2ffcff3). Less junction area: the junction carries 0.044 of the 9.15 pS at ff, 85 C (``doc/element_variants.rst``), so no junction area would change the adaptation by less than 1 %. A larger divider: the adaptation time scales with Cf, so 300 rise times at ff, 85 C would need about ten times the divider's 2109 um2, against the pixel's 3000 um2. The fast side of the rise-time edge was not simulated, because a tenfold shorter rise time at 10 pA lies far outside the sizing's candidates (``doc/sizing.rst``).
     - ``tclsh studies/element_study.tcl``, ``tclsh studies/element_variants.tcl`` and their tests, and the ``adaptation`` bench (stretch row ``adaptation_time``).
   * - C4
     - At 10 pA the transient figures on the extraction are set by ngspice's rounding. ``vfb`` carries femtoamperes, while its wiring holds pieces of 0.02 to 0.04 ohm and each cap_cmim 55 mohm in series, and the rounding leaves about 100 fA on the node. The rest drift read 8.19 mV at tt, 27 C, and a local step at ff, 0 C read an overshoot from 0.09 to 0.19 as the largest time step changed.
     - serious
     - Not fixable in the design, because the small resistances are the extraction's and the kit's. ``measure/conditioned.py`` runs the ``rest`` and ``local_step`` decks on a copy of the extraction whose resistors below 1 ohm are raised to 1 ohm and whose MIM series resistors are raised to 1 kohm. The drift at tt, 27 C then reads 0.135 mV, and the ``ac`` gain at tt and 1 nA moves from 0.257492 to 0.257489. Those floors left part of the rounding (N1), and the copy now raises the wire pieces below 100 ohm to 100 ohm and the MIM series resistors to 10 kohm.
     - Rows ``rest_drift_conditioned`` and ``local_overshoot_conditioned`` in ``signoff/photoreceptor.toml``, and ``tests/test_conditioned.py``. ``rest_drift`` stands in ``signoff/pending`` as a tool row.


Review of the sign-off, model and corner changes
------------------------------------------------

The changes after the read-out (crossed MOS and MIM corners, repeatable figures at 10 pA, the CI budget, the noise bench and the acceptance of the model on the circuit) were read against a clean clone's sign-off run, one extraction in two folders, ``signoff validate`` on a trial limits file and numpy evaluations of the model.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - N1
     - Two extractions of one layout differ in their node names and order, by folder and environment, and each fault runs in a copy in another folder, so the 10 pA figures moved between runs. A clean clone read ``local_overshoot`` 0.2345 at ff_hot, 10 pA, step down, surround 10, a worst point that no document recorded.
     - serious
     - The 10 pA transient rows are judged on the conditioned copy, whose figures must agree within 2 % of each row's limit over two clean clones' extractions and a shuffled copy. With the wire floor at 1 ohm and the MIM series resistors at 1 kohm the copy missed that test (rest drift 0.22 to 0.34 mV at ff_cold, local step rise time 10.0 to 10.7 tau_p), so the floors are now 100 ohm and 10 kohm. The raw rows stay tool rows.
     - ``make order-test`` and ``make stand-in-check`` (``doc/testbenches.rst``, section Order test), with ``tests/test_order_test.py``.
   * - N2
     - The noise transient held only the photodiode's shot noise, while ``.noise`` also holds that of M1, which gives about 1.41 times the rms at tt and 1 nA. On the extraction as written the rounding on ``vfb`` ramps the output by millivolts over the run. The 10 % window was three standard errors of the mean square, not of the rms.
     - serious
     - The trnoise source carries the whole input-referred density of ``.noise``, on the conditioned copy with the trend removed, within three standard errors of the rms.
     - The noise bench, not built yet (stretch row ``noise``).
   * - N3
     - A clean clone's CI took 36 minutes and about 260 CPU minutes on eight cores, so on two cores it would not end within the hour.
     - serious
     - A budget of measured parts, reached by cutting CPU and never by dropping a row, corner, point, sample or fault: the scan deck's step at a fiftieth of the dwell, the scanner power from the charge of the lines, KLU on the conditioned local step, the adaptation search on the stand-in at a twentieth, ``noopiter`` in the ``ac`` deck, and the sign-offs one after another so that no more simulations run than there are cores.
     - The two-core ``.ci/run`` of a clean clone at a047cf9 ended green in 58.5 minutes (testbenches reference, section Budget), past the budget's 55 and within the 60 of the limit; the one before took 74.5 minutes on a slower machine, the run at 20447b7 61.4 minutes and the run at 264a3c5, with the bench ``poles``, 79.3 minutes, both past the limit, with 18 and 38 % more CPU time in the read-out for the same runs. Open.
   * - N4
     - A limits file that holds only the crossed corners is refused, and adding tt judges the tt rows twice. The scan and the conditioned local step were not crossed.
     - minor
     - The crossings lock holds tt and six crossed corners with the rows restricted to the crossed ones, and the project adds ``local_overshoot_conditioned`` there.
     - ``signoff/crossings.toml``, not written yet (``crossings:*`` in ``signoff/pending``).
   * - N5
     - The circuit does not ring on a uniform step, while the model without the compensation capacitor rings with Q near 1.6 at tt and 1 nA, so a pole-by-pole comparison is undefined. ``first_peak`` reads 1 both with no peak and with a peak that clears 90 %. With the mirror's gates alone Rb stays near 2.4, so no bias array fails the overshoot row.
     - serious
     - Cc enters the model first, the fit is compared by a pair's natural frequency and Q and by real poles and the zero, the edge is located by sweeping the bias array, and the step measurement reports a step without a peak apart.
     - The model with Cc, the overlaps of M2 and M3 and the extraction's capacitances meets ``pole_error``, ``step_gain_error`` and ``model_risetime_error`` at every corner at 10 pA, 1 nA and 10 nA, the last with the element as nodes of its own (Small-signal model, section Acceptance on the circuit). ``peaked`` reads a step without a peak apart. The edge sweep and the two uncaught faults stay open in ``signoff/pending``.
