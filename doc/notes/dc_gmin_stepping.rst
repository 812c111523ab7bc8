DC sweeps that stepped by gmin stepping
=======================================

Cause
-----

The first DC trip search of the whole circuit needed gmin stepping at every point and took more than 10
minutes. Four causes were found: the regulator's high-gain loops with the rail forced, array cells without
mismatch sitting on their metastable point, 512 .nodeset lines that made every matrix load about fifteen times
slower, and ngspice's default iteration limit, after which a point is solved again from scratch and may lose a
held state.

Fix
---

The derived DC decks switch the regulator and the canary latches off by tying their supply ports to 0 V, hold
every array row in a write (trip search) or force every storage node (hold margin), use no array .nodeset, and
set itl1 and itl2 to 1000 with the KLU solver.
