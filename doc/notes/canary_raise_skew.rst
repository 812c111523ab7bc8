Canary raise that did not follow the skewed corners
===================================================

Cause
-----

The first bank raised each foot by NMOS leakage alone (the BLB access device and a long off feed) against an
nfet_01v8 footer. A ratio of NMOS leakages does not move between sf and fs, while the cell's retention voltage
does (287 mV nominal at sf, 79 mV at fs), and at 70 C the foot junction sank more than the footer. The majority
trip fell below code 0 at fs, and a canary one step below its trip took 67 ms to flip at tt because the raise was
made of femtoamperes.

Fix
---

Every foot now sits on an nfet_01v8_lvt footer with about a thousand times the current, fed by an lvt device
whose gate is a shared bias node (root). Root is built from a PMOS leakage in two stages whose second one halves
the logarithm, so the raise moves by about half of the PMOS to NMOS skew. The nominal majority trip lies between
491 and 527 mV at the five corners with knob 2.
