Shared canary bias moved every canary together
==============================================

Cause
-----

The raise bias was first built from four minimum devices of each kind. The nfet_01v8 0.42/0.15 um device has a
threshold spread of about 35 mV, and every canary shares the bias, so over eight mismatch samples the root node
moved from 110 to 173 mV at tt and the majority trip from 353 to 463 mV (seeded decks of the bank, schematic).
Wider bias devices fell into other model bins, whose leakage no longer balanced the corners (the nominal trip at
ss dropped from 477 to 301 mV).

Fix
---

Each bias device is 32 minimum units in parallel, which keeps the tuned bins and averages their mismatch. Over
eight samples the majority trip at tt now spans 64 mV instead of 110 mV (411 to 475 mV, with the feed widened
from 2 to 4 um since, which raises every trip by about 40 mV).
