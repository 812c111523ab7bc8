Dummy canary nets named by position
===================================

Cause
-----

The extracted netlist of canary_bank named the inner nets of the two end dummies by position (net_0_29_2_82 and
the like) instead of the schematic's names (dummy_q_left and the others). The two dummies are interchangeable, so
the match has no single name to give each of these nets. A deck that sets a node of a dummy, as the canary benches
do, would set nothing, because ngspice ignores a .nodeset on an unknown node with no more than a warning.

Fix
---

The layout labels the q, qb and foot nets of both dummies in the top cell, without pins, which names them in the
extraction.
