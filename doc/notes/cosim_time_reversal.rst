Co-simulated outputs between analog breakpoints
===============================================

Cause
-----

With the tick generated inside the Verilog, every controller output changed at a time that the analog solver
did not know in advance. The solver stepped past it, was pulled back to the output's time and retried from
before it, while the Icarus side could not step back. ngspice printed "time reversal" errors at almost every
tick.

Fix
---

Every co-simulated output now changes on a tick edge, the host included, and a pulse source in the deck makes
every tick edge an analog breakpoint. Its edges last 1 ns, because 1 ps edges beside the bridges' own edges
made the time step collapse.

A tick from an XSPICE digital source later brought the errors back, and the logic was moved out of d_cosim
(cosim_rejected_steps.rst).
