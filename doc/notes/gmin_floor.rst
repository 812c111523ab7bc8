gmin above the devices' leakage
===============================

Cause
-----

At ss and 0 C a held cell draws about 1 fA at 0.45 V and the canary's currents are near 1e-18 A, so figures
moved by 19% between gmin 1e-16 and 1e-17 and the canary raise was made by gmin.

Fix
---

Benches that measure leakage, retention voltage or flip time set gmin between 1e-18 and 1e-21 and abstol
between 1e-18 and 1e-21 (transients stay at 1e-18, because smaller values stop them with a time step too
small), and each block bench records its figures at a tenfold lower gmin.
