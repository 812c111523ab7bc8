Regulator landing that stalled above its target
===============================================

Cause
-----

The hand-over from the replica to the rail waited for a landing comparator that tripped about 75 mV above
VREF. The held gate could land the rail higher than that (807 mV against a VREF of 720 mV after a restart in
the iq bench at tt), and then the comparator never tripped, the OTA kept regulating the replica and the rail
stayed high.

Fix
---

The hold ends on a timer started by SLEEP (one bias unit into 12 pF, 250 to 400 us), whatever the rail does,
and the OTA's input then moves to the rail. A comparator now only enables an entry sink that brings the rail
down to some 25 mV above VREF within the hold, so its offset can cost current but never the rail's level.
