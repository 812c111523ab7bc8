Time steps across the controller's edges
========================================

Cause
-----

In the whole-circuit decks the controller and the host run as XSPICE gates, and dac_bridge elements with 1 ns edges
turn their outputs into analog signals. ngspice sets no breakpoint at those edges, and the truncation-error control
(trtol raised to 7 for the XSPICE devices) accepts steps that cross a whole edge and the switching of the kit buffer
and the circuit behind it. A deck of one dac_bridge driving an inverter (W 0.42 um, L 8 um) into 1 pF took its first
step after the event 2.6 us long, past the whole 140 ns fall of the output. In the retention deck at tt the canary
bank's CRST edge was crossed in one step of 0.14 to 3.5 ns, and every canary, a bistable whose own transition takes
some 10 ps at full supply, came out of that step in the flipped state: Q = 0 V and QB at the rail. The same
happened with trtol at 1, with CRST released at full supply a tick before the rail falls, with the BLB pull-up gated
by the wordline, with the bitline drivers switched by the wordline, and with CRSTB slowed to 140 ns by a long
inverter into 1 pF, where the solver still crossed CRSTB's fall in 0.3 ns. In runs where the step happened to be
short the canaries held, so the whole-circuit result depends on where the solver places its steps.

The transistor-level controller of the iq bench showed a related fault: with CLK from the pin's 10 ns edge straight
onto 41 flip-flops, its state ran wild (codes that START never gave, ACTIVE pulsing in retention). A gate-level
Icarus simulation of the same synthesised netlist with the kit's cell models runs the entry correctly (READY at
43.5 ms). A kit clock buffer on CLK, standing in for the clock tree, let READY rise, but CODE still wandered and the
rail stood at VDD while READY was high.

Fix
---

Not found yet. The iq bench now refuses a current unless the rail stays within 20 mV of VREF over its window, so an
unsettled state cannot give a figure. The whole-circuit rows stay in signoff/pending. The next steps are forced
time points at the controller's edges (breakpoints that the bridges do not set), and a check of the kit's
flip-flops in ngspice at the steps that the iq transient takes.
