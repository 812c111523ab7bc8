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
