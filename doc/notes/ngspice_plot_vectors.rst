Control vectors lost after the next analysis
============================================

Cause
-----

The canary bench stopped with "no such variable" at every corner. A vector made with let belongs to the plot
that was current when it was made, so after the next dc or tran the bench could not see it. In
$trip_value-cell_drv_mv ngspice also read the minus sign as part of the variable's name.

Fix
---

Values that later analyses need are copied into variables with set name = $&vector and used as $name,
with spaces around every operator.
