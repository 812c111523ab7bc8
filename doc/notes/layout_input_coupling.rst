Canary node routed through the latch channel
============================================

Cause
-----

The first canary_sense layout brought each canary node from its pin on the top edge down a met1 riser at the
outer edge of the comparator to the input follower's gate in the middle channel, beside the clkb, hold and hold_b
tracks. The extraction gave the node 0.10 fF to clkb, 0.16 fF each to hold and hold_b and 0.21 fF to pbias, and
the bench core read a kickback of 28.5 mV at tt on the extracted netlists against 0.41 mV on the schematic.
Deleting every capacitor between a canary node and a signal net from the extracted netlist brought it to 0.2 mV.
An earlier form of the same riser ran 0.6 um from the neighbouring comparator's qb riser, with 1.26 fF between
two canaries.

Fix
---

The input followers stand in a row of their own on the top edge, with the pins directly above their gates, so the
canary node inside canary_sense is only the follower gate and its pin (0.32 fF of wiring, none of it to a
switching net). The kickback at tt is now 0.31 mV on the extracted netlists.
