Entry dip and canary flips from long trapezoidal time steps
===========================================================

Cause
-----

A pilot of the whole-circuit deck at tt (knob 2, START code 16, VREF 0.490 V) held the rail at 0.536 to 0.539 V
after SLEEP rose, then let it fall to 0.361 V about 450 us after the edge. Every canary read flipped at the first
count, so the controller restarted from code 31. The deck runs the trapezoidal rule with a maximum step of 2 ms and
xtrtol=7, and it took steps of 30 to 120 us through the hold. At those steps the solution rang on the rail and on
the canary storage nodes, whose Q swung around the rail by up to 39 mV, more at each step. One step of 123 us
across the hand-over set every Q to 0 and left the rail at 0.452 V, and from that state the rail fell at the
bleed's rate.

The same deck, run to 0.1035 s with a time point every 2 us from 0.1020 to 0.1032 s, with method=gear at its own
step settings, or with xtrtol=1, gives a lowest rail of 0.4896 to 0.4898 V (VREF 0.4899 V), and no canary flips.
Gear took 1394 time points and 108 s, against 1409 and 105 s for the trapezoidal run.

The rail level during the hold is by design. The replica puts the gate at its working point for 50 nA/um, about 2
uA in the follower at VREF, and the rail rises until the follower's current falls to the bleed, the buffer's
leakage and the partly conducting entry sink. A scratch deck of the regulator alone with bleed only hands over from
28 to 54 mV above VREF at every corner, at codes 0, 16 and 31 and from 65 to 550 pF, and the top-level load at tt
hands over from 48 mV, so the startup bench's entries and the whole circuit start the hand-over from the same
level.

Fix
---

The regulator is unchanged. The startup bench has an entry case into the top-level rail load, with the sram_array
in retention, buffer_rest, the canary bank and its latches, the wire loads and the controller's code and CRST
sequence, at its 1 us steps. A transient of the whole circuit must pass the entry with gear integration or with
steps of a few microseconds.
