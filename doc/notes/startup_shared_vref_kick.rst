Start-up figures moved by entry cases on a shared VREF
======================================================

Cause
-----

The startup bench fed several regulators from one retention_dac instance. The entry comparators' tails were
switched by SLEEP, and at each sleep edge they kicked the shared VREF by 7 to 21 mV, so the start-up cases
left their 5 mV band at 3.977 ms and settle_us read 3967.

Fix
---

The start-up cases have their own DACs. The comparator stays biased in active mode and a switch on the sink
diode holds the sink off instead, so a sleep edge no longer moves VREF.
