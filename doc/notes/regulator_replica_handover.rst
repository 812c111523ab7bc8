Replica hand-over could not settle within 1 ms
==============================================

Cause
-----

The plan's first cut held the follower's gate with a replica that the OTA regulated until SENSE moved the OTA
input to the rail after the entry dwell. At ss, 0 C, code 31, bleed only and sense rising one tick after
sleep, the rail sat 8.4 mV off its target at 0.5 and 0.9 ms and settled only after 1035 us, because the
replica does not speed up the OTA's slew and the hand-over waits for the controller.

Fix
---

The OTA senses the rail in retention, and a gate floor amplifier holds the follower's gate near its bleed-only
working point. SENSE was removed from the controller.

The gate floor amplifier that replaced it was later removed with the landing comparator
(regulator_landing_stall.rst).
