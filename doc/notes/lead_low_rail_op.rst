Operating point with the forced node low
========================================

Cause
-----

Each forced-node sweep starts with an operating point from scratch. At ss and 0 C, with qb forced just below
ground at a rail of 0.25 V or 0.14 V, the free q node is pulled up by femtoamperes, and the operating point
failed dynamic gmin stepping, true gmin stepping and source stepping. ngspice then ended in a transient operating
point that took five to seven minutes.

Fix
---

Every sweep of the lead bench starts with the forced node at the top of its range and steps down, so that the
free node is pulled low by an NMOS device that is on.
