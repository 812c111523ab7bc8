Regulator hand-over before the rail had arrived
===============================================

Cause
-----

With a timed hold the rail must reach its target before the OTA is moved to it. At 550 pF and bleed only the
rail falls from VDD at under 1 mV/us, so at code 0 it was still at 0.47 V when the hold ended (startup bench
entry case at tt). The OTA then drove the gate down and the rail dipped 165 mV below VREF.

Fix
---

An entry sink, on while SLEEP is high and the rail is more than some 25 mV above VREF, pulls 4 to 13 uA from
the rail. The rail then arrives within about 300 us at every corner and load, before the hold ends.
