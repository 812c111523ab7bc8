Co-simulated logic and rejected time points
===========================================

Cause
-----

With the tick from an XSPICE digital source, ngspice no longer placed an analog time point on every tick edge, and
the controller and host in d_cosim were advanced to each tick event inside a time step that ngspice could still
reject. d_cosim cannot step back, so a pilot of the retention deck stopped with "time reversal" errors at its first
tick edge, 0.488 ms into power-up. A fast access clock for the host made them appear at almost every edge.

Fix
---

The controller and the host are synthesised together from their SystemVerilog by Yosys into the simple gates and
flip-flops of XSPICE (scripts/xspice.ys, scripts/xspice_netlist.py), whose events ngspice backs up with the analog
solution. The host is written as synthesisable logic, with row accesses in bursts of a gated access clock.
