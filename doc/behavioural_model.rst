Behavioural model
=================

The Verilog-A module ``photoreceptor_pixel`` in ``views/photoreceptor_pixel.va`` describes the large-signal behaviour of one pixel under the uniform light of its group, at tt, 27 C and 3.3 V. It has the pins of the subcircuit and can replace a pixel instance in a netlist. ``make osdi`` compiles it with OpenVAF to ``build/osdi/photoreceptor_pixel.osdi``, which ngspice loads with an ``osdi`` line in ``.spiceinit`` or ``pre_osdi`` in a control block::

   Npixel pd vo vb col sel_n vdd vss meepa_pixel
   .model meepa_pixel photoreceptor_pixel

The photocurrent is the current drawn out of ``pd``, as by the testbenches' current source from ``pd`` to ground.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - what the model presents
   * - ``pd``
     - an ideal source from ``vb`` that holds ``pd`` at the gate level of M2 for the adapted photocurrent, and delivers the photocurrent
   * - ``vo``
     - an ideal voltage source against ``vss``
   * - ``vb``
     - the diode M4, which feeds ``vb`` from ``vdd`` with the current reference exp((V(vdd) - V(vb) - bias_drop) / bias_slope)
   * - ``col``, ``sel_n``
     - nothing, because the model holds no read-out, so each needs a DC path in the netlist
   * - ``vdd``
     - the current of M4 and the amplifier current, amplifier_ratio times the current of the bias stage
   * - ``vss``
     - the reference of ``vo`` and ``pd``

Eight models on one ``vb`` share the bias like the group, so ``vb`` settles at the drop of M4 for the mean photocurrent. The output does not depend on ``vb``.

Operation
---------

The model holds three states in e-folds of current over ``reference`` (1 nA). The fast stage stands for the input loop of ``pd``, M1 and M2, the bias stage for ``vb`` with its share of the bias capacitor, and the adapted state for the adaptive element:

.. math::

   \frac{dy_f}{dt} = \frac{I_{ph} - I_{ref} e^{y_f}}{Q_f}, \qquad
   \frac{dy_b}{dt} = \frac{I_{ref} e^{y_f} - I_{ref} e^{y_b}}{Q_b}, \qquad
   \frac{da}{dt} = \frac{y_b - a}{\tau_a}

.. math::

   v_o = V_o(a) + G(a)\left(s(a)\,(y_f - a) + (1 - s(a))\,(y_b - a)\right)

Each stage is the log-domain form of a node that a current difference charges through a device in weak inversion. Its time constant is the charge Q over the stage's own current, so the rise time scales with 1 / Iph, and a step down, which ends at the lower current, settles more slowly than a step up, as in the pixel. At rest the three states equal ln(Iph / Iref) and ``vo`` is the adapted level V_o, which rises logarithmically with the photocurrent (0.0795 V per e-fold on average from 10 pA to 10 nA). After a step ``vo`` moves by the plateau gain G times ln(contrast) within the rise time, a share s of it in the fast stage, and then returns to the adapted level of the new photocurrent with the adaptation time tau_a.

Every parameter that depends on the light is given at 10 pA, 100 pA, 1 nA and 10 nA and is interpolated linearly in ln Iph at the adapted state, so it holds still during a step. Beyond 10 pA and 10 nA the levels of ``vo`` and ``pd`` are extended along their end segments, and the other parameters keep their end values.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - 10 pA
     - 100 pA
     - 1 nA
     - 10 nA
     - source
   * - ``vo_*`` (V)
     - 0.652279
     - 0.834797
     - 1.01466
     - 1.20117
     - ``vo0`` at the operating point of the ``step`` bench at tt
   * - ``pd_*`` (V)
     - 0.310172
     - 0.390917
     - 0.4716
     - 0.55856
     - ``pd0`` at the same operating point
   * - ``gain_*`` (V per e-fold)
     - 0.264248
     - 0.258812
     - 0.25749
     - 0.28456
     - row ``gain`` at tt
   * - ``fast_share_*``
     - 0.516869
     - 0.516869
     - 0.448212
     - 0.543668
     - fit
   * - ``fast_charge_*`` (fC)
     - 9.555
     - 9.555
     - 7.726
     - 12.948
     - fit
   * - ``bias_charge_*`` (fC)
     - 45.61
     - 45.61
     - 43.15
     - 60.01
     - fit

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - ``reference``
     - 1 nA
     - scale of the states
   * - ``adaptation_time``
     - 81 s
     - Cf / ga, the adaptation pole of the small-signal model for a large loop gain (Small-signal model, section Adaptation), with Cf = 304.2 fF from the ``extracted_gain`` bench at tt and ga = 3.76 fS, the two element devices in series at tt and 1 nA (Operating points)
   * - ``bias_drop``
     - 0.51769 V
     - ``vdd`` less ``vb`` at the operating point of the ``step`` bench at tt and 1 nA
   * - ``bias_slope``
     - 0.04086 V per e-fold
     - ``vb`` at 10 pA and 10 nA at the same operating points
   * - ``amplifier_ratio``
     - 28.18
     - row ``supply_current`` at tt, 29.18 nA per pixel at 1 nA, less the photocurrent
   * - ``least_current``
     - 1 fA
     - smallest photocurrent that the states follow, against the logarithm of zero

The figures are from the run of ``signoff run signoff/photoreceptor.toml`` whose results the project overview quotes. ``build/venv/bin/python studies/pixel_model_fit.py`` reads them from that run's folder and prints the parameters of the first table, with bias_drop and bias_slope. It fits the fast share and the two charges at each of 100 pA, 1 nA and 10 nA to the waveforms of pixel 0 of the ``step`` bench at tt, up by 1.5 and down by 1/1.5 together. The fit minimises the difference of the normalised waveforms at 101 points from the step to 100 tau_p, together with the two rise times at three times the weight. It reproduces those rise times within 2.8 % and the waveforms within 1.6 % of the step (rms). At 10 pA the values of 100 pA are kept, because the waveforms at 10 pA carry the solver's rounding on ``vfb`` (Testbenches, section Rest drift and solver rounding), and in weak inversion every time constant of the loop scales with 1 / Iph.

The fitted values agree with the small-signal model in size. The bias charge at 1 nA, 43.2 fC, compares with Cb UT / kappa4 = 31 fC for one pixel's share of the bias capacitor and of the mirror gates (0.795 pF) and the kappa of M4 (0.655). The fast gain at 1 nA, 0.115 V per e-fold, compares with Acl UT / kappa1 = 0.109 V per e-fold, the gain A0 of the statically biased case with the extracted Acl and the kappa of M1.

The ``adaptation`` bench reads 0.73 to 1.22 s at tt, which Testbenches (section Benches) attributes to the solver's rounding on ``vfb`` rather than the element. The model takes the small-signal estimate. On the extraction conditioned for the solver, the same bench at tt and 1 nA (run through ``measure/conditioned.py``) found no return within its longest run of 28 s. 14 s after a step up by 1.5 the output stood 0.15 V above its level 100 tau_p after the step, away from the adapted level, which matches the drift that Testbenches (section DC paths) expects of a transient that starts from the level that the DC path sets at 27 C.

Comparison with the extracted group
-----------------------------------

The bench ``model_step`` runs the deck ``benches/model_step.sp`` through ``measure/conditioned.py`` on the group extracted with R and C and conditioned for the solver, with the compiled model loaded by its ``.spiceinit``. The deck places one model beside the group, with its own supply and photodiode, and steps all eight photocurrents of the group and that of the model together, by 1.5 and by 1/1.5 at 10 pA, 1 nA and 10 nA. ``measure/model_comparison.py`` measures ``vo0`` and the model's output with the step measurement of the ``step`` bench and prints the largest relative difference from the group over the six steps as ``gain_error`` and ``risetime_error``. The rows ``behavioural_gain_error`` and ``behavioural_risetime_error`` hold them to at most 0.10 at tt only, because the model holds the parameters of tt alone.

Figures of ``signoff sim signoff/photoreceptor.toml model_step --corner tt --samples 0``:

.. list-table::
   :header-rows: 1

   * - photocurrent
     - step
     - step gain, group (V per e-fold)
     - step gain, model
     - rise time, group (tau_p)
     - rise time, model
   * - 10 pA
     - up
     - 0.2671
     - 0.2642
     - 23.14
     - 23.07
   * - 10 pA
     - down
     - 0.2648
     - 0.2613
     - 40.38
     - 39.55
   * - 1 nA
     - up
     - 0.2609
     - 0.2575
     - 22.89
     - 22.91
   * - 1 nA
     - down
     - 0.2578
     - 0.2549
     - 39.69
     - 39.99
   * - 10 nA
     - up
     - 0.2961
     - 0.2842
     - 29.67
     - 29.48
   * - 10 nA
     - down
     - 0.2792
     - 0.2770
     - 45.43
     - 46.68

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - worst step
   * - ``behavioural_gain_error``
     - at most 0.10
     - 0.0402
     - 10 nA, up
   * - ``behavioural_risetime_error``
     - at most 0.10
     - 0.0274
     - 10 nA, down

A second run of the same command, on a fresh extraction, moved the group's figures at 10 pA by up to 0.3 % and the two errors in the fifth digit.

The largest gain difference is at 10 nA, where the group's step up reads 4 % above its plateau gain (0.2961 against 0.2846 V per e-fold) and its step down 2 % below it. The model's swing is linear in ln Iph and leaves that asymmetry out. The adapted output level of the model lies within 1.2 mV of the group's operating point at the three photocurrents.

Validity
--------

The model is valid for one pixel whose group is lit uniformly, at tt, 27 C and a 3.3 V supply, with photocurrents from 10 pA to 10 nA, a photodiode of 0.1 pF and steps of about 1.5 times up or down. Within those limits, with the settled value read 100 tau_p after the step as in the testbenches, it follows the extracted group's step gain within 4.0 % and its rise time within 3.5 % in the run that the project overview quotes. The rise-time figure holds for that reading alone, because both outputs still rise after 100 tau_p and the model's by more, so a later reading gives the model a longer rise time against the group's.

It leaves out:

* the dependence on process corner, temperature and supply, because every parameter is taken at tt, 27 C and 3.3 V (the plateau gain spans 0.231 to 0.343 V per e-fold over the seven corners)
* noise and mismatch
* the adaptation as the element gives it, whose time depends strongly on temperature and on the well's leakage (0.3 ms to 1.4 s at 85 C in the ``adaptation`` bench), and the element's expansion for large steps
* the bias sharing of the group: the bias follows the pixel's own photocurrent, so a pixel stepped alone under a steady surround, which responds as a statically biased loop with a lower gain (``local_gain`` 0.128 V per e-fold at tt and 1 nA) and can ring, is not modelled
* the dependence of the output on ``vb``, which the model takes from its own photocurrent
* the photodiode capacitance, because ``pd`` is held by an ideal source: with 0.2 pF the ``step`` deck on the conditioned group at tt and 1 nA (run through ``measure/conditioned.py``) rose in 9.96 tau_p, while the model keeps its absolute rise time and reads 11.5 tau_p
* the movement of ``pd`` during a step, and the loading of ``vo``, which the model drives without output resistance
* leakage, such as the element well's junction and the GIDL of the mirror output units, which at 10 pA and ff_hot adds up to 36 % to the current of an output unit (Operating points)
* the large-signal asymmetry of the step gain at 10 nA, where M2 moves towards moderate inversion (gm / Id of 23.4 against 28.0 per volt at 1 nA, Operating points)
