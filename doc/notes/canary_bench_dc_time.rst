Canary bench DC sweeps too slow
===============================

Cause
-----

The canary bench's two DC sweeps took 5.5 minutes at tt. Each point of the canary sweep needed about 200 Newton
iterations, part of them spent on the two end dummies, which started in the weakened state and folded during the
sweep, and the cell sweep ran 781 points over a range where nothing happens.

Fix
---

The end dummies start in the state that the raise does not weaken, the canary rail is swept from 0.62 to 0.25 V
and the cell rail from 0.45 to 0.05 V in 2 mV steps, and the latches' supply is off during the sweeps. The bench
takes 1.4 minutes at tt and about 5 minutes at ss.
