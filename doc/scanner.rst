Scanner
=======

The scanner selects the eight pixels of a group one after another for readout. It is a one-hot shift register of eight stages, described in ``rtl/scanner.v`` as the module ``scanner``, and each stage drives one active-low select line. A ninth output, ``park_n``, is low while no stage holds the token. A token enters only at stage 0 on a start, which clears the other stages at the same edge, so the register never holds more than one token.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clock``
     - input
     - every rising edge samples ``start`` and moves the token
   * - ``reset``
     - input
     - asynchronous and active high, clears every stage
   * - ``start``
     - input
     - active high, loads the token into stage 0 on a rising edge of ``clock``
   * - ``select_n[7:0]``
     - output
     - ``select_n[k]`` is low while stage k holds the token
   * - ``park_n``
     - output
     - low while no stage holds the token

Operation
---------

After reset no stage holds the token and every select line is high. A rising clock edge with ``start`` high loads the token into stage 0 and clears every other stage. Each following rising edge moves the token one stage on, so ``select_n[k]`` is low for exactly one clock period, k periods after the start. The edge after stage 7 shifts the token out, and all select lines stay high until the next start. While a scan is under way exactly one select line is low.

``park_n`` is the OR of the eight stages. It is low after reset and between scans, rises with the falling edge of ``select_n[0]`` and falls again with the rising edge of ``select_n[7]``. The column read-out uses it to park the column line on a reference follower while no pixel is selected. The column then waits at the reference level instead of ``vdd``, and the first select edge of a scan does not have to pull it down from the supply.

A start during a scan restarts it from stage 0. With ``start`` held high over several edges the token stays in stage 0, and it moves on from the first edge after ``start`` falls. Reset clears the register at once, without a clock edge, and it wins over ``start``.

Testbench
---------

``rtl/scanner_tb.v`` is a self-checking testbench for Icarus Verilog. It checks the select lines and ``park_n`` after reset, through a whole scan one clock at a time, after a start at stage 4, with ``start`` held over two edges, after a reset raised between two edges at stage 5, and with reset and start together. It prints ``scanner_tb PASS``, or ``scanner_tb FAIL`` with the count of errors and ends with ``$fatal``, so ``vvp`` exits with a non-zero status. ``make scanner`` compiles and runs it, and ``make test`` depends on that target.

``tests/test_scanner.py`` runs the same testbench with ``iverilog`` and ``vvp`` and fails when either tool is missing. It then applies each of the following faults to a copy of the RTL, whose first line marks the copy as a deliberate test bug, and expects the testbench to fail.

.. list-table::
   :header-rows: 1

   * - fault
     - change to the copy
   * - ``skips_stage_3``
     - the token moves from stage 2 to stage 4
   * - ``start_keeps_token``
     - a start loads stage 0 and shifts the old token on
   * - ``reset_waits_for_clock``
     - the reset is synchronous
   * - ``token_wraps_around``
     - the token returns from stage 7 to stage 0
   * - ``park_misses_stage_7``
     - ``park_n`` ignores stage 7
   * - ``park_inverted``
     - ``park_n`` is high while idle

Cosimulation model
------------------

``make`` and ``make test`` build the scanner as a shared library for the XSPICE model ``d_cosim`` with the builder script that ngspice installs, which runs Verilator and compiles ngspice's Verilator shim with the generated model. The command, run in ``build/scanner`` with the full paths of both sources, is::

   ngspice vlnggen -- --build-jobs 2 --top-module scanner_cosim rtl/scanner.v rtl/scanner_cosim.v

The result is ``build/scanner/scanner.so``, named after the first source, with the Verilator output in ``build/scanner/scanner_obj_dir`` and the log in ``build/scanner/vlnggen.log``. The build uses Verilator's default flags with ``-fpic`` and ``-Os``. The script exits with status 0 even when Verilator fails, so the Makefile removes the old library first and checks that a new one was written.

The top of the library is ``scanner_cosim``, which instantiates ``scanner``, presents its selects active high as ``select[7:0]`` and passes ``park_n`` through unchanged. The subcircuit inverts the selects back. The shim lists the outputs in the order of declaration with a vector's most significant bit first, so the outputs of the ``d_cosim`` instance are ``select[7]`` to ``select[0]`` followed by ``park_n``.

``d_cosim`` starts every output at 0 before the model has reported anything, and the shim keeps the last state that it reported from one run to the next, in the same ngspice session. Every output of the library is 0 while the register is idle, and both of these starting states are therefore the idle state. Every select line is high and ``park_n`` is low in the operating point whatever the level of ``reset``, and a second transient in the same session scans like the first. Note that the shim reports an output only when it changes. An output that idled at 1 would stay at 0 through the idle part of a second transient, which is why ``park_n`` is not inverted like the selects.

``benches/scanner.spice`` holds the subcircuit ``scanner`` and its models, for a testbench to include::

   .include scanner.spice
   Vscanner scanner_vdd 0 {vdd}
   Xscanner clock reset start sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 park_n scanner_vdd scanner

.. list-table::
   :header-rows: 1

   * - node
     - function
   * - ``clock``, ``reset``, ``start``
     - analog inputs at 0 and 3.3 V, read by ``adc_bridge`` instances with one threshold at 1.65 V and a delay of 1 ns
   * - ``sel_n0`` to ``sel_n7``
     - analog outputs at 0 and 3.3 V, ``sel_n0`` for stage 0, each driven by an ideal buffer
   * - ``park_n``
     - analog output at 0 and 3.3 V, driven like a select line
   * - ``vdd``
     - the supply that the model draws its current from, at 3.3 V

The only parameter is ``clock_cap`` (100 fF), the register's switched capacitance, which is charged from ``vdd`` once a clock period.

The library path is given as ``$ROOT/build/scanner/scanner.so``. The sign-off replaces ``$ROOT`` with the project's root in every deck and include that it reads, and a run by hand must make the same substitution. ngspice keeps the case of this quoted path.

A select line crosses 1.65 V 2.4 ns after its clock edge does (1 ns in the input bridge, 1 ns in ``d_cosim`` and the rest in the output stage). Each output is a ``dac_bridge`` ramp of 0.5 ns smoothed by an RC of 0.5 ns in front of the buffer, which gives rise and fall times of 1.1 ns from 10 to 90 %, whatever the load. The RC keeps the solver's step small over the edge. Without it, trapezoidal integration leaves the current of an ideal ramp into a capacitor ringing about zero after the ramp, and that ringing would be counted as supply charge.

``park_n`` has the same output stage behind a non-inverting ``dac_bridge``. It crosses 1.65 V 2.7 ns after its clock edge, 0.3 ns after the select edge that starts or ends the scan. At the end of a scan the column line is therefore held by neither the last pixel nor the reference follower for about 0.3 ns in the model.

Power
-----

``d_cosim`` has no supply pin, so the subcircuit draws a supply current from ``vdd`` that stands for a CMOS driver. It is the sum of the currents that raise each select line, ``park_n`` and the ``clock_cap`` node, while falling edges return their charge to ground. The power read from the ``vdd`` source therefore counts two things:

* C V\ :sup:`2` per rising edge of a select line or ``park_n``, where C is the load that the testbench places on the line,
* ``clock_cap`` V\ :sup:`2` per clock period for the register.

It does not count short-circuit current, leakage, the load of the inputs on the clock, reset and start drivers, or the register's own output drivers. The 100 fF of ``clock_cap`` is an allowance of about six inverter inputs per stage, each an sg13_hv_nmos of W 0.3 um and an sg13_hv_pmos of W 0.6 um with 2.1 fF at tt, and it is not taken from a drawn scanner. The figure is an estimate until the scanner exists as a transistor netlist.

The current of the ``vdd`` source is a good measure only where the lines are plain capacitors. On the extracted column each select line drives its gate through the wiring's R and C, and after an edge the current in the line's source rings about zero from one time step to the next, at about 1 uA in a scan at tt. ``max(i, 0)`` in the supply keeps the positive half of that ringing, which in the scan bench counted 2.3e-13 C on ``sel_n0`` against the 6.5 fC that its rise takes, and read 1.63 to 1.71 uW at tt over two time steps on two extractions, where the charge of the lines gives 1.11 uW. The scan bench therefore takes the power from the charge of each line instead. It integrates the current of each line's source from a quarter dwell before each clock edge of the scan to a quarter dwell after it, where the line rises or falls once at most, counts the windows with a positive charge and multiplies their sum by ``vdd`` over the length of the scan. The ringing cancels in each window, so the figure does not depend on the step. ``benches/scanner_cosim.sp`` prints this measure as ``line_power_uw`` beside ``power_uw``.

``benches/scanner_cosim.sp`` runs one scan at a clock period of 100 ns into 50 fF on each select line and on ``park_n``. It prints the stage whose select line is low in the middle of each period (-1 for none and 8 for more than one) and whether ``park_n`` is low there, the time of each falling select edge, both edges of ``park_n`` and ``power_uw`` over nine clock edges. The window holds one rising edge of each select line and of ``park_n``. The expected supply charge is 9 x 100 fF x 3.3 V plus 9 x 50 fF x 3.3 V, 4.455 pC, and the deck reads 4.461 pC (16.36 uW). ``line_power_uw`` agrees with the same hand calculation within 1 % at a largest step of 0.1, 0.5 and 2 ns. With the gate of an sg13_hv_nmos of W 20 um and L 0.45 um on each line in place of the capacitors, the select charge at the deck's step is 1.8 % above the charge with the step limited to 10 ps, where the trapezoidal and Gear methods agree.

``tests/test_scanner_cosim.py`` builds the library in a temporary folder with the same command, and runs the deck with ngspice in a folder that holds the kit's ``.spiceinit`` with ``set num_threads=1``, with ``PDK=ihp-sg13g2``. It checks that every select line swings between 0 and 3.3 V, falls once within 5 ns of its clock edge, in order from stage 0, stays low for one period, and that no two are low at once. ``park_n`` must be low in the operating point, rise once within 5 ns of the edge that starts the scan, fall once within 5 ns of the edge that shifts the token out of stage 7, and be low in settled time exactly when no select line is low. The tests also check the supply charge at 50 fF and 500 fF a line, all select lines high and ``park_n`` low after a reset raised during a scan, a scan with ``reset`` low from time 0, a second transient after a first one that ended with stage 3 selected, another after a first one that ended idle, and that the same checks fail on libraries built from a copy that skips stage 3 and from a copy whose ``park_n`` ignores stage 7.

Limits
------

A simulation can hold only one instance of the subcircuit. A second instance of the same ``d_cosim`` model ends ngspice with a segmentation fault. A second model on the same library with another ``irreversible`` value runs, but both instances then share the shim's output state, which is static in the library, and the scan goes wrong. A copy of the library under another name with its own model and ``irreversible`` value scans correctly. The case stands as an expected failure in ``tests/test_scanner_cosim.py``.
