Regulator entry dip
===================

Cause
-----

When SLEEP rose, the rail fell from VDD while the OTA, seeing the rail far above VREF, wound its first stage
up. Unwinding through the 16 pF Miller capacitor dragged the gate down as the rail arrived, and the rail
dipped 41 to 94 mV below its target.

Fix
---

While SLEEP is low, and after it rises until a landing comparator sees the rail within about 80 mV of VREF,
the OTA senses the replica follower. The rail switch into the OTA input then opens slowly, so the OTA never
sees a step and the rail settles from above.

The landing comparator could stall the hand-over, and it was replaced by a timed hold and an entry sink
(regulator_landing_stall.rst).
