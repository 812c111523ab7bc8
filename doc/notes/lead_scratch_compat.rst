Scratch decks without the kit's compatibility mode
==================================================

Cause
-----

Scratch decks of the lead bench, run with ngspice alone, gave other mismatch draws than the same deck run by
signoff and needed about a fifth of the Newton iterations a forced point. signoff's start-up file sets
ngbehavior=hsa, under which ngspice reads the kit's model files differently, and a scratch deck without it
simulates other devices.

Fix
---

Scratch decks are run with SPICE_USERINIT_DIR pointing at a copy of signoff's start-up file (from
build/signoff/NAME/spice/.spiceinit), and every timing of the lead bench is taken from signoff's own runs.
