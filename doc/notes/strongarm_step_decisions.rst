StrongARM decisions made by the integrator
==========================================

Cause
-----

The latch regenerates in tens of picoseconds, while a whole-circuit deck steps through the strobe edge in
nanoseconds. In the iq bench at tt the points on the third strobe in a row lay 2.8 ns apart across the whole
sclk edge. At the point after the edge both latch outputs stood at 1.5 V, and the next trapezoidal step put every
latch into the flipped state, although each input pair saw about 0.27 V in favour of the held state. The bistable
latch holds whichever state the integrator lands in, so the input only mattered if the time steps resolved the
race. The present sense bench, run at tt on the former latch, counts 46 wrong decisions of inputs
20 mV or more apart (4 to 12 in each of its five runs, gear and trapezoidal, maximum steps from 10 us to 1 ms),
and the latches draw 7.7 uA.

Fix
---

The tail switch feeds a tail current of two bias units, and each output carries a diode-connected NMOS equal to
its cross-coupled NMOS. Both input devices then conduct while sclk is high, the state with the higher-current
side at a diode drop and the other output near 0 V is the only DC solution once the inputs are a few millivolts
apart, and the decision settles in microseconds rather than being a race. The outputs pull down a set-reset latch
whose pull-ups carry one bias unit. The sense bench runs with no forced time points.
