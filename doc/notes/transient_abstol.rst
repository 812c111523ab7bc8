abstol in the whole-circuit transient
=====================================

Cause
-----

With abstol at 1e-18 A, a pilot of the whole analog top level needed 83 Newton iterations a time point and stopped
1.1 ms in with "timestep too small" at an SCLK edge. At 1e-15 A a read pilot of one row ran more than seven times
longer than at the default of 1e-12 A, because every device current had to settle to a femtoampere at each sense
strobe. gmin, not abstol, is what puts a conductance across the junctions and sets the leakage.

Fix
---

The whole-circuit transient keeps gmin at 1e-18 S and the default abstol. Node voltages still converge to vntol
(1 uV), and the bench prints the settled code of the transient beside the DC trip's settle code, so that a
canary whose flip the transient got wrong shows as a difference. The DC searches of the same bench, which decide
the trip and the hold margins, keep abstol at 1e-18 A.
