NOR set-reset latch gave hysteresis
===================================

Cause
-----

The state-dependent input capacitance of a NOR latch on the StrongARM outputs shifted 5 mV decisions.

Fix
---

An inverter on each StrongARM output isolates a NAND latch.
