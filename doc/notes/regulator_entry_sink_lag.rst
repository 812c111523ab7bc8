Entry sink that turned off late at 65 pF
========================================

Cause
-----

With 65 pF and the largest sink current (ff, code 31) the rail fell at 200 mV/us, while the sink
comparator's mirror node (nfet_01v8_lvt W 8 um, L 2 um, about 0.4 pF) took microseconds to charge from its
weak-inversion tail. The sink stayed on past its threshold and the rail dipped 8.8 mV below VREF.

Fix
---

The comparator's mirror is W 2 um, L 0.5 um at the same W/L, which cuts its node capacitance sixteenfold. The
dip at ff is 0.3 mV.
