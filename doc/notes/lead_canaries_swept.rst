Lead runs longer than their time-out
====================================

Cause
-----

The first lead bench forced the storage nodes of the canaries together with those of the array, on one rail, in
twelve DC sweeps of 25 points. Under the kit's compatibility mode each forced point of the full array takes about
70 Newton iterations, so a run at tt took 5.3 minutes and the ss runs did not finish within 15. The open forcing
resistors of 1e15 Ohm also drew a few hundred attoamperes from each canary node, which is of the order of the
currents that set the raise at ss and 0 C.

Fix
---

The canaries have a rail of their own and carry no forcing network. Their majority trip is found by a bisection of
eight operating points on that rail from a .nodeset on the bank's ports, while the array is held with every q
forced low. The array is swept at four rails only, the trip plus one step and three rails below the trip, with 16
forced points a sweep.
