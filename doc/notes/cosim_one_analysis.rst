d_cosim runs one analysis per process
=====================================

Cause
-----

The retention bench first ran its DC trip search and then its transient in one ngspice. The transient stopped
with "This VVP simulation has already run and can not be reused": the Icarus library behind d_cosim is started
once per process, so a second analysis cannot use it.

Fix
---

The DC sweeps of the retention bench run in a second ngspice on a deck derived from the run's own deck by
benches/dc_deck.py. The derived deck keeps every device in its place, so the mismatch draws are the same, and
holds the pins that the co-simulator drove at fixed levels. The transient loads the trip from that run's raw
file.

The logic no longer runs in d_cosim (cosim_rejected_steps.rst). The DC searches still run in their own ngspice, one
after the transient's, because two processes that each hold the whole circuit would double the memory of a run.
