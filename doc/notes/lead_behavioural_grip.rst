Behavioural grips on the storage nodes
======================================

Cause
-----

In scratch decks run without the kit's compatibility mode (see lead_scratch_compat), a faster retention search was
tried in which behavioural current sources (I = g (V(node) - V(aim))) wrote every cell and were released within one
DC sweep, so that the rail could then be followed down to the first cell that loses its state. With KLU the first
operating point reported a singular matrix at the rail node whenever the rail came through its 1 Ohm resistor, and
fell into gmin stepping for minutes whenever grips of more than 1 mS were on both the array and the canaries. Where
the sweep did run, the first cell that lost its state made the next point fail, and the operating point that
ngspice then solved from scratch threw a third of the array into the other state at once. A behavioural source that
forced the node at a share of the rail had the same effect on the operating point.

Fix
---

The lead bench keeps resistive forcing, switched by alter lines between analyses, and finds the retention voltage
where the worst hold margin crosses zero. The first lost state of such a sweep lay in the same 10 mV step as that
crossing at tt, so the continuation can check the margins, but it is not used in the bench.
