Canary lobe gone at a low rail
==============================

Cause
-----

In the sign-off run, 23 of the 40 lead runs stopped with "the two sweeps do not overlap across the diagonal".
Some of them were at ss, where the runs had timed out. At a rail of 0.10 V a canary's raised ground lies above the
rail, so its QB cannot fall below the rail even with Q forced a quarter of the rail above it. Its q = 1 curve then
never crosses the diagonal, and butterfly.py refused the cell.

Fix
---

butterfly.analyse takes a predicate of the cells whose lobe may have gone. For those cells the side that a curve
does not reach is searched over the whole window with the curve held at its last value, which gives a negative
margin. lead.py allows it for the canaries only. An array cell in that state is still an error.
