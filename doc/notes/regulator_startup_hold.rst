Regulator start-up slowed by the entry hold
===========================================

Cause
-----

The hold timer's capacitor started at 0 V at power-up, so a start-up with SLEEP high began with a hold. The
OTA drove the gate to the replica's full-load point, the rail overshot to 0.72 V against 0.643 V at ss and
code 31, and it settled only after 777 us.

Fix
---

The timer and ramp capacitors are tied to VDD, so both nodes follow the supply ramp and a power-up with SLEEP
high starts with the OTA on the rail. Start-up at ss and code 31 settles in about 500 us.
