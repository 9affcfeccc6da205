Sizing
======

The sizing chooses the mirror, the divider and the bias capacitor of the pixel from the operating points that ``tclsh studies/operating_points.tcl`` writes. It evaluates the third-order model of every candidate at each corner and photocurrent of its settings, and keeps the candidate whose least margin to the specification's rows is greatest. Each row is judged with the margin of the settings inside its limit, and the rise-time spread with Rb and Ro moved either way as well. A margin is counted in units of its own allowance, so 0 is a row met with exactly its margin. The step figures come from ``model.step``, the measurement that the step bench shares, with the settled value 100 tau_p after the step.

The run ``build/venv/bin/python -m model.sizing --workers 2 --write design/sizes.tcl --document doc/generated/sizing.rst`` writes the chosen sizes to ``design/sizes.tcl`` and the tables below.

.. include:: generated/sizing.rst
