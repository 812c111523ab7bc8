Canaries rewritten the wrong way at the end of CRST
===================================================

Cause
-----

The whole-circuit run at tt (schematic, no mismatch) read all eight canaries flipped at the first count after
entry, at 0.58 V, 90 mV above the majority trip, and again after every restart from code 31. The canary nodes
show the cause: at the falling edge of CRST every canary went from Q = 1.8 V, QB = 0 V to Q = 0 V, QB = 1.53 V
within one time step of 90 ps. The pull-up of BLB to VDD had its gate on CRST, so it turned on at the same edge as
the wordline began to fall, two inverter delays before the access gates were off. For that moment BLB at VDD
wrote a 1 into QB. In a run with fine steps through the edge BLB reached 1.55 V while the wordline was at 40 mV,
so the canaries held by a narrow margin, and a coarser step through the same edge lost it.

Fix
---

The BLB pull-up takes its gate from the wordline itself, so BLB can rise only once the access gates are off. The
canary bench's reset case now releases CRST at the moment the rail starts to fall, as the controller does at
entry, and reads the canaries at 0.6 V.

With the drawn canaries the same failure came back in the whole-circuit run at tt: ngspice crossed the falling edge
of CRST and the rising edge of SLEEP, which came on the same tick, in one step of 0.67 ns, in which the rail fell by
0.2 V (a slope that the regulator and the 550 pF rail cannot make) and every canary landed in its flipped state.
The controller now lets CRST fall one tick before SLEEP rises, so the canaries are released at full supply and the
rail falls a tick later. The controller testbench checks that SLEEP never rises in the tick in which CRST falls, and
the canary bench releases CRST at full supply before the rail falls, as the controller does.
