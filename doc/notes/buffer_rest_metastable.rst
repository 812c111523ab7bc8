buffer_rest on its metastable point
===================================

Cause
-----

The rest of the buffer is one cell whose devices carry m = 65,280, so it is exactly symmetric. An operating
point or a rail ramp left it on its metastable point, drawing 0.21 A at 1.8 V. A .nodeset inside the
subcircuit helped only the operating point.

Fix
---

The gates of the q-side inverter go to the rail, where qb sits in the held state, so every copy holds q = 0 in
any analysis. Its rail current matches a held cell within 0.5% from 0.2 to 1.8 V at tt, ss and ff.
