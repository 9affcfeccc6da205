Small-signal model
==================

The package ``model/`` holds the small-signal model of the self-biased adaptive photoreceptor as the case study on the self-biasing adaptive photoreceptor derives it (sections 2.4, 2.5 and 2.7). It is written in Python with numpy and scipy. Voltages are counted in UT, currents in the photocurrent and time in tau_p, the time constant of the input node ``pd``. Every conductance is divided by the source conductance gms1 of the feedback transistor M1, which is Iph / UT in weak inversion, so tau_p = Cin / gms1.

The third-order model (``model.third_order``) has the nodes ``pd``, ``vo`` and ``vb`` and neglects the adaptive element. The statically biased second-order case is in ``model.second_order``, the fourth-order case with the element's conductance in ``model.fourth_order``, and ``model.pixel`` turns physical device quantities into the normalised parameters. Every parameter is checked when it is given, and a value that is missing, not a real number, not finite or out of its range raises an error.

Parameters
----------

The case study uses one kappa for every device. The model keeps one for each of M1 to M4, because the nMOS and pMOS differ and M2 can leave weak inversion. With the four kappas equal it is the case study's model.

.. list-table::
   :header-rows: 1

   * - symbol
     - meaning
     - from device quantities
     - reference set
   * - A
     - output conductance of ``vo`` as m / A
     - gms2 / go
     - 100
   * - m
     - amplifier current over photocurrent
     - gms2 / gms1
     - 47
   * - Acl
     - divider ratio from the gate of M1 to ``vo``
     - (Cf + Ca) / Cf
     - 9
   * - kappa1
     - feedback transistor M1
     - gm1 / gms1
     - 0.8
   * - kappa2
     - amplifier M2
     - gm2 / gms2
     - 0.8
   * - kappa3
     - mirror output M3
     - gm3 / gms2
     - 0.8
   * - kappa4
     - diode M4, one pixel's share
     - gm4 / (8 gms1)
     - 0.8
   * - Ro
     - output capacitance over Cin, divider in series included
     - (Co + Cf Ca / (Cf + Ca)) / Cin
     - 1
   * - Rb
     - bias capacitance of one pixel over Cin
     - (Cb + Cgg on ``vb``) / (8 Cin)
     - swept from 0.1 to 10
   * - Rc
     - coupling from ``vo`` to ``pd`` over Cin
     - (Cc + Cgd2) / Cin
     - 0

The reference set is the one of equation 13 of the case study, which has no coupling. M3 and M4 enter through their transconductance alone, because their sources and wells sit on ``vdd``. The ratio mirror = kappa3 / kappa4 is the mirror's small-signal gain over its current ratio, and it is 1 for a weak-inversion mirror whose two sides have the same kappa.

Node equations and matrix
-------------------------

Equations 7 to 9 of the case study are Kirchhoff's current law at ``pd``, ``vo`` and ``vb``, with vfb = vo / Acl. The model adds the compensation capacitor Cc and the gate-drain overlap Cgd2 of M2, which both lie between ``pd`` and ``vo``. Cin and Ro already hold them as capacitance to ground, so the coupling Rc adds only the term -s Rc times the other node's voltage. In the model's notation, with s in units of 1 / tau_p:

.. math::

   s\,v_p - s\,R_c v_o &= -v_p - i_{ph} + \frac{\kappa_1}{A_{cl}} v_o \\
   s\,R_o v_o - s\,R_c v_p &= -\frac{m}{A} v_o - m\kappa_2 v_p - m\kappa_3 v_b \\
   s\,R_b v_b &= -\kappa_4 v_b - \frac{\kappa_1}{A_{cl}} v_o + v_p

The current through M1 is (kappa1 vfb - vp) in these units. It charges ``pd`` and is drawn from ``vb``, so vp enters the third equation with a plus sign: a rise of ``pd`` cuts the current of M1, and ``vb`` rises. With the node voltages v = (vp, vo, vb) the equations read s C v = G v + b iph, with the source b = (-1, 0, 0), the capacitance matrix C and the conductance matrix G:

.. math::

   C = \left(\begin{array}{ccc}
   1 & -R_c & 0 \\
   -R_c & R_o & 0 \\
   0 & 0 & R_b
   \end{array}\right), \qquad
   G = \left(\begin{array}{ccc}
   -1 & \kappa_1 / A_{cl} & 0 \\
   -m\kappa_2 & -m / A & -m\kappa_3 \\
   1 & -\kappa_1 / A_{cl} & -\kappa_4
   \end{array}\right)

C is positive definite as long as Rc^2 < Ro, and the parameters are checked for it. The matrix of the homogeneous system is M = C^-1 G (``third_order.matrix``), the poles are its eigenvalues, and the characteristic polynomial is det(sI - M) = det(sC - G) / det C. Without coupling, M is G with each row divided by its capacitance ratio:

.. math::

   M = \left(\begin{array}{ccc}
   -1 & \kappa_1 / A_{cl} & 0 \\
   -m\kappa_2 / R_o & -m / (A R_o) & -m\kappa_3 / R_o \\
   1 / R_b & -\kappa_1 / (A_{cl} R_b) & -\kappa_4 / R_b
   \end{array}\right)

Cramer's rule for vo gives H = N / D with D = det(sC - G):

.. math::

   N(s) &= (m\kappa_2 - R_c s)(R_b s + \kappa_4) + m\kappa_3 \\
   D(s) &= (1 + s)\left(R_o s + \frac{m}{A}\right)(R_b s + \kappa_4) - (1 + s)\frac{m\kappa_1\kappa_3}{A_{cl}}
           + \left(R_c s + \frac{\kappa_1}{A_{cl}}\right) N(s)

``third_order.polynomials`` computes both from C and G and returns them multiplied by Acl / (m kappa4). With Rc = 0 that is

.. math::

   H(s) = \frac{v_o / U_T}{i_{ph} / I_{ph}}
        = \frac{A_{cl}\left(\kappa_2 + \mu + \frac{\kappa_2 R_b}{\kappa_4} s\right)}
               {\kappa_1\left(\kappa_2 + \left(\frac{\kappa_2 R_b}{\kappa_4} - \mu\right) s\right)
                + \frac{A_{cl}}{A}(1 + s)\left(1 + \frac{R_b}{\kappa_4} s\right)\left(1 + \frac{A R_o}{m} s\right)},
   \qquad \mu = \kappa_3 / \kappa_4

which is equation 11 of the case study when the four kappas are equal. Equation 12 is the same function with s tau_p in place of s, and ``third_order.transfer`` takes tau_p for it. ``third_order.matrix_transfer`` solves (sC - G) v = b at each s instead, and the tests check that both agree and that the denominator divided by its leading coefficient is the characteristic polynomial of M.

Above every pole the conductances no longer matter, and the photocurrent divides over the capacitances. ``pd`` then moves by -1 / (s (1 - Rc^2 / Ro)) and Cc carries Rc / Ro of that onto ``vo``, so

.. math::

   s\,H(s) \to -\frac{R_c}{R_o - R_c^2}, \qquad |s| \to \infty

and the output first moves the wrong way. At s = 0 the capacitances drop out, so the plateau does not depend on Rc. The product of the poles is det G / det C, where det G = -m kappa4 (1 / A + kappa1 kappa2 / Acl) holds whatever Rc and det C = Rb (Ro - Rc^2).

Without coupling the numerator has a single zero at

.. math::

   s_z = -\frac{\kappa_2\kappa_4 + \kappa_3}{\kappa_2 R_b} \qquad (-(1 + \kappa)/R_b \text{ with one kappa})

With coupling it has two real zeros. Their product is -m (kappa2 kappa4 + kappa3) / (Rc Rb), so one lies in each half-plane. The one in the left half-plane continues s_z,

.. math::

   s_z = -\frac{2c}{b + \sqrt{b^2 + 4 c R_c R_b / m}}, \qquad
   b = \kappa_2 R_b - \frac{R_c \kappa_4}{m}, \quad c = \kappa_2\kappa_4 + \kappa_3

and the other lies near m kappa2 / Rc, where the current through Cc cancels that of M2. ``third_order.zero`` returns s_z and ``third_order.zeros`` every zero, ordered by magnitude.

For the reference set at Rb = 3 the poles are -0.3974 and -0.6696 ± 1.4524j and the zero is -0.6. With Rc = 0.125 (15 fF on a Cin of 120 fF) the poles are -0.2254, -0.8393 and -5.459, all real, and the zeros are -0.5993 and 301.1.

Plateau gain
------------

At s = 0 the bias follows the light, which is the uniform-light plateau of the MEEPA architecture (section Gain under uniform light). The model gives

.. math::

   G = H(0)\,U_T = \frac{A_{cl} U_T}{\kappa_1}\left(1 + \frac{\mu}{\kappa_2}\right)
       \frac{1}{1 + A_{cl} / (A \kappa_1 \kappa_2)}

in volts per e-fold. The architecture's form, Acl UT (1 + 0.98 / kappa2) / kappa1, is this limit with mu = 0.98 and an infinite A. The model has no loss of its own in the mirror, so the 0.98 is not a constant of the model. It comes out only when gm3 / gm4, per pixel, falls 2 % short of gms2 / gms1, and the model takes it from the operating points. The finite output conductance lowers the plateau further by 1 / (1 + Acl / (A kappa1 kappa2)), which is 12.3 % for the reference set (22.19 against 25.31 in units of UT). With one kappa and an infinite A the plateau is Acl UT (1 + kappa) / kappa^2. The gain of one pixel against a steady group, Acl UT / kappa1 for a large A, is A0 of the statically biased case below, not equation 11 at s = 0.

Statically biased case
----------------------

With M3 biased apart from M4, ``vb`` drops out and m becomes the bias current over the photocurrent (section 2.5 of the case study). The matrix is the upper left block of M, and its transfer function is

.. math::

   H(s) = \frac{A_{cl}/\kappa}{1 + \frac{A_{cl}}{A\kappa^2}(1 + s)\left(1 + \frac{A R_o}{m} s\right)}
        = \frac{A_0}{\tau^2 s^2 + \frac{\tau}{Q} s + 1}

Comparing the coefficients gives

.. math::

   A_0 = \frac{A_{cl} A}{A_{cl}/\kappa + A\kappa}, \qquad
   \tau = \sqrt{\frac{A_0 R_o}{m\kappa}}\,\tau_p, \qquad
   Q = \frac{\sqrt{b\,(1 + A\kappa^2 / A_{cl})}}{1 + b}, \quad b = \frac{A R_o}{m}

and tau is the inverse of the poles' common magnitude. Critical damping, Q = 1/2, holds at two output ratios whose product is (m / A)^2:

.. math::

   R_o = \frac{m}{A_{cl} A}\left(A_{cl} + 2\kappa^2 A \pm 2\kappa\sqrt{A A_{cl} + A^2\kappa^2}\right)

.. list-table::
   :header-rows: 1

   * - figure, reference set with m = 47 as bias ratio
     - value
   * - A0
     - 9.863
   * - tau
     - 0.5122 tau_p
   * - Q
     - 1.328
   * - Ro at Q = 1/2
     - 0.01545 and 14.29

Adaptation
----------

The fourth-order case (section 2.7, equations 19 to 22 of the case study) keeps ``vfb`` as a node and adds the element's conductance ga, normalised by gms1, across the capacitor from ``vo`` to ``vfb``. The case study calls that capacitor Ra and the one from ``vfb`` to ground Rf, so its Ra is the project's Cf / Cin and its Rf is Ca / Cin, and Acl = (Ra + Rf) / Ra. Its Ro is the output's own capacitance, without the divider. The equations take the form s C x = G x with a capacitance matrix C, because Ra couples two nodes, and the state matrix is C^-1 G. ``fourth_order.from_third_order`` builds the case from third-order parameters and Ra.

With ga = 0 the fourth pole sits at s = 0 and the other three and the response are those of the third-order model. For a small ga the adaptation pole lies near -ga (1 + A kappa^2) / (Ra + Rf + Ra A kappa^2), close to -ga / Ra for a large loop gain. Below it the element ties ``vfb`` to ``vo``, and the gain falls to the plateau with Acl = 1, (1 + kappa) / (kappa^2 + 1 / A) in units of UT.

Device quantities
-----------------

``model.pixel.evaluate`` takes keyword arguments in SI units and reads no file. It checks that gm1 / kappa1 does not exceed the photocurrent over UT by more than 10 %, because a larger source conductance cannot occur and points to a unit error.

.. list-table::
   :header-rows: 1

   * - argument
     - quantity
   * - ``gm1``, ``kappa1``
     - M1 gate transconductance and its kappa (gm / gms)
   * - ``gm2``, ``kappa2``
     - M2 gate transconductance and its kappa
   * - ``gm3``
     - M3 transconductance, one pixel (all m units)
   * - ``gm4``
     - conductance of the group's diode M4 seen from ``vb`` (gm + gds), all units together
   * - ``go``
     - output conductance on ``vo``, gds of M2 and M3
   * - ``Cpd``
     - photodiode capacitance
   * - ``Cin_devices``
     - device capacitance on ``pd`` beside the photodiode (gate of M2, source junction of M1), so Cin = Cpd + Cin_devices
   * - ``Co``
     - device capacitance on ``vo``, divider excluded
   * - ``Cb``, ``Cb_devices``
     - drawn bias capacitor of the group and the gates of every unit on ``vb``
   * - ``Cf``, ``Ca``
     - divider from ``vo`` to ``vfb`` and from ``vfb`` to ground, with the parasitics of ``vfb`` added to them
   * - ``photocurrent``, ``temperature``
     - Iph in A and the temperature in degrees Celsius (-60 to 200)
   * - ``pixels``
     - pixels on one bias node, 8
   * - ``Cc_coupling``
     - capacitance from ``vo`` to ``pd``, 0 by default, and also counted in ``Cin_devices`` and ``Co``

It returns the normalised parameters, UT, Cin, tau_p, the three poles, the zero s_z and every zero in rad/s, and the plateau gain in V per e-fold. A ``Cc_coupling`` larger than ``Cin_devices`` or ``Co`` is refused, because those must hold it.

Root locus
----------

``build/venv/bin/python -m model.root_locus`` sweeps Rb over 200 log-spaced points from 0.1 to 10 with the reference set and writes ``doc/root_locus.csv`` and ``doc/root_locus.png``. The table holds Rb, the real and imaginary parts of the three poles (the complex pair first), the zero, the damping of the complex pair and a stability flag. Both files are generated, and a test compares the committed table with a fresh one.

.. figure:: root_locus.png

   Poles, real parts and damping over Rb, made by ``build/venv/bin/python -m model.root_locus``.

.. list-table::
   :header-rows: 1

   * - result
     - Rb
   * - complex pair in the right half-plane
     - 0.1 to 0.9086
   * - stable
     - 0.9086 to 10
   * - damping of the pair below 0.25 (Q above 2)
     - 0.9086 to 1.47
   * - slowest pole changes from the pair to the real pole
     - 2.341
   * - greatest damping of the pair, 0.419
     - 2.93
   * - zero beyond every pole
     - 0.1 to about 0.48

The pair is complex over the whole sweep and its damping never exceeds 0.42, so the fast part of the response rings at every Rb. Above Rb = 3 the damping falls slowly, to 0.393 at Rb = 10, while the real pole moves towards zero and the slow rise grows longer.

The recomputation agrees with section 2.8 of the case study that too small a bias capacitance makes the pole pair unstable, and that the best damping lies at a bias capacitance a few times the input capacitance. It disagrees in these points:

* Section 2.4 calls the reference set unconditionally stable. The recomputed locus is unstable for every Rb below 0.9086.
* The caption of figure 12 places the limit of stability at Rb = 1. The instability sets in lower, at Rb = 0.9086, and at Rb = 1 the pair is stable with a damping of 0.046. The case analysis of section 2.4 calls tau_b = tau_p marginally stable, which matches that small damping.
* The same caption places a sudden swap of the poles at Rb = 1. Nothing changes there in the recomputation. The real pole and the pair change places as the slowest pole at Rb = 2.341.
* The same caption states that the zero is always closer to the origin than one of the poles. Below Rb of about 0.48 it lies beyond every pole (at Rb = 0.1 the zero is at -18 and the real pole at -11.29), which lies inside the unstable range.

Disagreements with the case study
---------------------------------

The model follows the derivation from the node equations wherever the printed equations of the case study disagree with it. Each point is pinned by a test in ``tests/test_model.py``.

.. list-table::
   :header-rows: 1

   * - equation
     - as printed
     - as derived
     - effect
   * - 10, row 3, column 1
     - -1/Rb
     - +1/Rb, from the +vp of equation 9
     - coded as printed, a real pole lies in the right half-plane at every Rb (+0.3227 at Rb = 3, where the derived poles all lie in the left half-plane). Equation 11 follows from the derived matrix.
   * - 17, tau
     - sqrt(Ro / (A0 m kappa)) tau_p
     - sqrt(A0 Ro / (m kappa)) tau_p
     - the printed tau is A0 times too short (0.0519 against 0.5122 for the reference set). The derived tau is the inverse magnitude of the poles.
   * - 17, Q
     - sqrt(A0 kappa Ro) / (1 + A Ro / m)
     - sqrt(b (1 + A kappa^2 / Acl)) / (1 + b)
     - 0.898 printed against 1.328 from the poles for the reference set
   * - 18
     - root term 2 kappa sqrt(Acl / A + kappa / Acl)
     - root term ± 2 kappa sqrt(A Acl + A^2 kappa^2)
     - the printed ratio, Ro = 7.19, gives Q = 0.683, not 1/2
   * - 14 and 15
     - every entry of the matrix and the source with the opposite sign, and a denominator of -1 - (Acl / (A kappa^2)) (1 + s) (1 + A Ro s / m)
     - the upper left block of equation 10 as derived, and +1
     - coded as printed, both poles lie in the right half-plane and the gain is negative, while equation 17 gives a positive A0

Not modelled
------------

The model holds what equations 7 to 9 hold, the coupling Rc of ``vo`` to ``pd`` through Cc and Cgd2, and the coupling Rv of ``vo`` to ``vb`` through the gate-drain overlap of M3. The overlap of M1 (from ``vfb`` to ``vb``) counts to ground on ``vb`` only, and the drain conductance of M1 on ``vb`` and any leakage are left out. The element enters only the model of the section Acceptance on the circuit.

Sizing
------

The sizes of ``design/sizes.tcl`` come from the model in two steps. ``tclsh studies/operating_points.tcl`` (also ``make points``) runs ngspice operating points of the schematic group at the drawn sizes, at the seven corners of the specification and at 10 pA, 1 nA and 10 nA, and writes gm, gmb, gds, the gate capacitances and the terminal voltages of every device of pixel 0 (``doc/operating_points.rst``). ``build/venv/bin/python -m model.sizing`` (``model.sizing``) turns each operating point into the model of one pixel and judges every candidate of mirror ratio, mirror unit width, divider counts and bias array against the specification's rows, each with a margin, and writes the winner to ``design/sizes.tcl`` with ``--write``.

The model takes kappa1 = gm1 / (gm1 + gmb1 + gds1) and kappa2 likewise for M2, the output conductance gds2 + m gds3, the gate capacitance on ``vb`` of the eight M4 and the 8 m M3 units (intrinsic and overlap), on ``pd`` the gate of M2, the gate-source overlap of M1 and the 15 fF compensation capacitor, and on ``vo`` Cc and the gate-drain overlaps of M2 and M3. Cc and the gate-drain overlap of M2 also couple ``vo`` to ``pd`` as Rc, and the gate-drain overlap of M3 couples ``vo`` to ``vb`` as Rv and is counted on ``vb`` as well. The divider and bias capacitors are 1.5 fF/um2 and 0.04 fF/um of edge at the typical MIM section, with the area term 10 % lower at bcs and 10 % higher at wcs, as ngspice measured the divider (``doc/element_study.rst``).

A candidate that differs from the operating points is scaled to first order: each mirror unit carries the photocurrent whatever its width, so its conductances stay and its gate capacitance follows the width, and the conductances of M2 follow its current. The winner is then drawn, its operating points are run again, and ``python -m model.sizing --check`` judges it on its own operating points without scaling. ``tests/test_sizing.py`` repeats that check in every ``make test``. The choice, its figures and the runner-up candidates are in ``doc/sizing.rst``. The whole search takes about 1.5 minutes with ``--workers 7`` and ``OPENBLAS_NUM_THREADS=1``, which keeps each worker's linear algebra on one thread. ``--uncoupled`` leaves the couplings Rc and Rv out of every model, and ``--model`` prints the poles, zeros, Q of the pair, 10-90 % rise time in tau_p and overshoot of the drawn design at every corner and photocurrent instead of judging candidates.

At tt and 1 nA the drawn sizes give Rc = 0.128, from Cc and Cgd2 on a Cin of 140 fF, and Rv = 0.060 from the 28 overlaps of M3. The figures below were printed by ``build/venv/bin/python -m model.sizing --model``, with and without ``--uncoupled``.

.. list-table::
   :header-rows: 1

   * - figure at tt and 1 nA
     - without coupling
     - with coupling
   * - complex pair (1 / tau_p)
     - -0.503 ± 1.502j
     - -1.387 ± 0.995j
   * - Q of the pair
     - 1.57
     - 0.62
   * - real pole (1 / tau_p)
     - -0.138
     - -0.119
   * - zeros (1 / tau_p)
     - -0.274
     - -0.271 and 159.6
   * - 10-90 % rise time (tau_p)
     - 11.6
     - 15.0
   * - first peak below the settled value
     - 0.78
     - none

The coupling moves the pair away from the imaginary axis. Its magnitude grows only from 1.58 to 1.71, while its Q falls from 1.57 to 0.62, in line with the circuit's step, which shows no ringing. The real pole and s_z hardly move, and the second zero lies far above every pole. Over the seven corners and three photocurrents the coupling lowers the pair's Q from between 1.36 and 1.66 to between 0.53 and 0.66, the rise time lies between 13.8 and 18.8 tau_p, and the model shows no overshoot.

With the coupling, ``--check`` gives the drawn design the same least margin, 0.454, set by the gain row, and a rise-time spread of at most 1.32 (ff, 0 C) with Rb and Ro moved by 20 %. The full search then finds several candidates at that least margin, among them mirror units of W 1 um and a ratio of 20, and ranks the drawn one below another on the next margin. The drawn sizes were kept, because the circuit meets every row with them, and ``doc/sizing.rst`` shows the search of the model without the coupling that chose them.

The first-cut sizes (24 mirror units of W 1 um) sat within 20 % of the rise-time edge. Their first peak reached 0.78 to 0.88 of the step at ff, 0 C, so with Rb 20 % lower it cleared 90 % there, and the rise-time spread read up to 6.3. The sizing moved the pixel to 28 mirror units of W 1.75 um, which puts 2.7 pF of gate capacitance on ``vb`` beside the 3.6 pF array and raises Rb at ff, 0 C and 1 nA from 4.1 to 5.3.

Acceptance on the circuit
-------------------------

The bench ``poles`` of the photoreceptor sign-off holds the model against the extracted group at every corner and at 10 pA, 1 nA and 10 nA. Its deck runs .ac with all eight photocurrents modulated together from 1e-3 to 10 times Iph / (Cpd UT), 40 points a decade, with the plateau two decades above the start, and then, from the same light, a transient in which all eight are stepped by 1.05. It runs on the conditioned copy with KLU, because on the extraction as written the rounding on ``vfb`` drifts the output at 10 pA by up to half of that small step. At tt and 1 nA the .ac response is the same on both netlists and with both solvers: the fit of the extraction as written with Sparse and of the conditioned copy with KLU agree within 0.02 % in every pole, Q and the zero.

``measure/pole_fit.py`` fits K (1 + s / wz) / D(s) to the complex response with scipy's least squares, with D(s) either a complex pair and a real pole or three real poles, started from the model's poles, and keeps the form of the smaller rms relative residual. Two real poles within 10 % of each other, or whose split the fit cannot resolve by three standard errors, are reported as a pair. Three factors outside the model are fitted alongside and reported apart: the element's high-pass corner below the band, a real pole of the wiring above it (near 5 MHz at 1 nA, a residual of 12 % in the top decade without it), and a step in the gain near the bottom of the band. The last one comes from the element at 85 C, whose first device carries the well's leakage and ties the middle node to ``vo`` below a few hundred hertz, which raises Cf by the middle node's coupling (1.06 at 1 nA and 10 nA). A fit above 2 % rms residual gives no figure. ``pole_error`` is the largest relative difference of the pair's natural frequency and Q, the real pole and the zero from the model's.

The model is that of the sizing with the capacitances of the extraction added to it (``measure/wiring.py``): the wires of pixel 0 from ``pd`` and ``vo`` to ground, from ``pd`` to ``vo`` (8.4 fF, added to Rc) and from ``vb`` to ``vo`` (47 fF for each pixel, added to Rv), the wires of ``vb`` to ground (77 fF for each pixel), and the divider as extracted. Under uniform light every pixel's nodes move together, so a wire to another pixel's ``vo`` counts as one to this pixel's. Without these the model's poles and zero differ from the circuit's by 27 to 39 %, mostly through the coupling of ``vb`` to ``vo``, whose swing against ``vb`` multiplies its 55 fF on the bias node. ``step_gain_error`` compares the gain of the step by 1.05, read 100 tau_p after it, with ``plateau_gain`` at the plateau frequency of the ``ac`` bench from the same operating point.

``model_risetime_error`` compares the 10-90 % rise time of that step with the model's, read at the same time after the step. For it the model (``model.element``) keeps ``vfb`` and the element's middle node as nodes, with the extracted capacitances among ``vo``, ``vfb``, the middle node and ground, and each device of the element as the conductance gm + gds of the operating point. At 0 C and 27 C the element conducts femtosiemens and the model is the third-order one. At 85 C and 10 pA the step rises while the element's first device already follows it, and the third-order model reads the rise time up to 25 % too long.

The figures below were printed by ``signoff sim signoff/photoreceptor.toml poles`` at the commit that added the bench. Every fit returned the pair form. The column devices only gives ``pole_error`` against the model without the extraction's capacitances, and the last column the rise-time error of the third-order model. Each row's limit (0.2, 0.05 and 0.2) holds at every point.

.. list-table::
   :header-rows: 1

   * - corner
     - Iph
     - pole_error
     - devices only
     - step_gain_error
     - model_risetime_error
     - third order without element
   * - tt
     - 10pA
     - 0.031
     - 0.289
     - 0.021
     - 0.038
     - 0.048
   * - tt
     - 1nA
     - 0.031
     - 0.287
     - 0.010
     - 0.072
     - 0.081
   * - tt
     - 10nA
     - 0.027
     - 0.284
     - 0.016
     - 0.062
     - 0.087
   * - tt_cold
     - 10pA
     - 0.032
     - 0.288
     - 0.015
     - 0.054
     - 0.062
   * - tt_cold
     - 1nA
     - 0.031
     - 0.286
     - 0.010
     - 0.073
     - 0.081
   * - tt_cold
     - 10nA
     - 0.026
     - 0.283
     - 0.016
     - 0.062
     - 0.088
   * - tt_hot
     - 10pA
     - 0.041
     - 0.296
     - 0.012
     - 0.081
     - 0.206
   * - tt_hot
     - 1nA
     - 0.033
     - 0.288
     - 0.000
     - 0.134
     - 0.156
   * - tt_hot
     - 10nA
     - 0.034
     - 0.286
     - 0.013
     - 0.070
     - 0.097
   * - ff_cold
     - 10pA
     - 0.036
     - 0.308
     - 0.015
     - 0.056
     - 0.062
   * - ff_cold
     - 1nA
     - 0.040
     - 0.297
     - 0.009
     - 0.085
     - 0.091
   * - ff_cold
     - 10nA
     - 0.036
     - 0.294
     - 0.015
     - 0.073
     - 0.094
   * - ff_hot
     - 10pA
     - 0.125
     - 0.389
     - 0.034
     - 0.010
     - 0.246
   * - ff_hot
     - 1nA
     - 0.042
     - 0.299
     - 0.002
     - 0.142
     - 0.170
   * - ff_hot
     - 10nA
     - 0.042
     - 0.297
     - 0.012
     - 0.081
     - 0.103
   * - ss_cold
     - 10pA
     - 0.029
     - 0.279
     - 0.017
     - 0.042
     - 0.053
   * - ss_cold
     - 1nA
     - 0.027
     - 0.277
     - 0.011
     - 0.062
     - 0.072
   * - ss_cold
     - 10nA
     - 0.026
     - 0.274
     - 0.017
     - 0.051
     - 0.084
   * - ss_hot
     - 10pA
     - 0.035
     - 0.278
     - 0.001
     - 0.067
     - 0.151
   * - ss_hot
     - 1nA
     - 0.030
     - 0.279
     - 0.002
     - 0.122
     - 0.142
   * - ss_hot
     - 10nA
     - 0.028
     - 0.277
     - 0.014
     - 0.060
     - 0.091

At tt and 1 nA the bias pole of the fit lies at 3.83 kHz. By hand it is the conductance of the eight diode-connected M4 over all the capacitance on ``vb`` (the 3.56 pF array, the gates of M4 and of the 224 M3 units with their overlaps, and the wires, 7.32 pF), 4.32 kHz, 13 % above. Counting the 55 fF that each pixel couples from ``vb`` to ``vo`` with the plateau's ratio of the two swings (6.5) instead gives 3.07 kHz, 20 % below, so the swing of ``vo`` against ``vb`` at the pole lies below that of the plateau. ``tests/test_poles_bench.py`` holds the first form to 20 %.

Rise-time edge on the circuit
-----------------------------

The edge was looked for on the extracted group. The bias array was drawn at 3.56 pF (as drawn), 2.40, 1.80, 1.20, 0.73 and 0.30 pF and left out, at 28 mirror units, and the mirror at 28, 20, 14, 10 and 7 units with the drawn array. Each variant is a layout of its own, built in a copy of the project with its sizes changed (the variant without an array with a patch of its own, because the generator draws no array of zero units), and ran the ``similarity`` and ``step`` testbenches at ff_cold and ss_hot for the array and at ss_cold for the mirror, the corner where the halved mirror comes closest to its row. The model was evaluated at the same points. The runs were ``build/venv/bin/python studies/rise_time_edge.py run`` for each variant and ``build/venv/bin/python studies/rise_time_edge.py report --points build/operating_points/operating_points.csv``, which wrote the tables below and ``studies/results/rise_time_edge.csv``. A point counts as past the edge if a first peak stays below 90 % where the drawn design's does not, or if a corner's spread exceeds twice the drawn one. The circuit's peaks of 1.001 to 1.03 at 10 pA are small tops at the end of one smooth rise.

No edge lies in either sweep on the circuit. The rise-time spread moves from 1.33 to 1.39 as the array is removed, and at ff_cold the rise time at 1 nA falls from 21 to 13 tau_p without a jump. No step of any variant has a first peak below 90 % of the step. The model with Cc and the overlaps as couplings shows no edge either, and its step has no peak down to Cb = 0, where Rb is 2.5 to 2.9. Without the couplings the model has the edge that the sizing kept its margin from, between 1.90 and 1.88 pF at ff_cold and between 1.22 and 1.20 pF at ss_hot, at Rb 3.3 to 3.9 over the three photocurrents. The edge is a property of the uncoupled model, and Cc removes it from the circuit and from the model alike. The sizing's margin of 20 % in Rb from the edge is therefore a margin of the whole bias array on the circuit: with no array at all the spread stays at 1.39 against 3.0.

The model of this study leaves out the extraction's capacitances, so its 10-90 % rise time is 26 to 42 % shorter than the circuit's with the drawn array and 50 to 63 % shorter without an array. The model of the section Acceptance on the circuit, which holds them, reads the drawn group's rise time within 14 %.

Neither pending fault can be caught by its row on this design. With no bias array the overshoot reads at most 0.030 against 0.2 and the spread 1.39 against 3.0. With the mirror at 14 units the spread reads 1.73 at ss_cold against 3.0, and 1.24 to 1.37 at the other six corners, and no ratio from 7 to 28 reads more. The step was not run at ff_hot in the bias sweep, where the fault's own run read its largest overshoot (0.032). The 1.73 at 14 units comes from the 10 pA run, whose rise time is 30 % shorter than at 100 pA, and a second extraction of the drawn layout moved its spread from 1.3248 to 1.3294.

.. include:: generated/rise_time_edge.rst

