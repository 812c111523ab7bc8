d_cosim port order
==================

Cause
-----

A first deck listed the bits of each bus LSB first. d_cosim maps an Icarus module's ports in declaration order
with every vector MSB first, so DWELL and MARGIN arrived reversed and the controller waited 256 ticks for a
dwell of one.

Fix
---

The retention deck lists every bus MSB first, and a short test deck was used to check the order.

The logic no longer runs in d_cosim (cosim_rejected_steps.rst). scripts/xspice_netlist.py names every port bit
of the gate netlist (code0 for the LSB), and the deck connects them by name.
