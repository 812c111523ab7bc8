Canary flip time set by the maximum time step
=============================================

Cause
-----

At ss and 0 C the canary bench's flip transients ran with a 20 ms maximum step against flips of 50 to 90 ms.
The flip time one step below the trip came out as 44 ms at gmin 1e-20 S and 47 ms at 1e-21 S, and half a step
below as 69 and 50 ms, which looked like a gmin dependence.

Fix
---

The maximum step is 1 ms. Both gmin values then give 90 and 62 ms, and steps of 0.25 and 0.1 ms give 92 and
60 ms.
