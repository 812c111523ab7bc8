Read disturb from charge sharing
================================

Cause
-----

Switching the column mux pulled the floating high bitline from 1.8 V to 1.03 V.

Fix
---

Cross-coupled keepers on the rail pull the high bitline back up, and the data-line wire estimate was cut from
12 to 8 fF.
