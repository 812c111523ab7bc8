StrongARM latch held metastable by long time steps
==================================================

Cause
-----

With gear integration and long steps, ngspice held the canary latches on their metastable point: both outputs
near 0.7 V, microamperes of current, stale outputs. With trapezoidal integration the decisions came out wrong.

Fix
---

The sense bench forces fine time points for 40 ns after each sclk edge, and the whole-circuit benches make
each tick edge a breakpoint.

The forced time points did not make the decisions right, and the latch was redesigned so that its decision is a DC
settling that no time step can change (strongarm_step_decisions.rst). The sense bench no longer forces points.
