One rail for canaries and cells in the lead bench
=================================================

Cause
-----

The first continuation sweep of the lead bench put the canaries and the array on one rail. When the canaries'
states folded, the solver's jump threw every array cell without mismatch onto its metastable solution, so all
256 cells appeared to lose their data at the canary trip. A write released in one DC step had a similar effect
on the first held point.

Fix
---

The canaries and the array have separate rails, and one is swept while the other is held at the top. The write
is released over six points before the held states are followed down.
