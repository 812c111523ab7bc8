Canary raise held down by the foot junction
===========================================

Cause
-----

The first canary raised its footer node by only 44 mV at tt, because the junction of the foot diffusion sank
as much current as the footer. The trip sat at 0.257 V, at the bottom of the DAC, so the search ran into code
0 and never saw a majority.

Fix
---

BLB is held at VDD in retention, which makes the BLB access device leak about five times more into QB, and a
long feed device from VDD adds an inflow that falls by e for every vT of raise. The trip is 0.41 V at tt with
knob 2.
