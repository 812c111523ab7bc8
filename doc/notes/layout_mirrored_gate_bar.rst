Mirrored comparator half kept the q side's gate track
=====================================================

Cause
-----

The qb half of each comparator is drawn as the mirror of the q half, with its nets renamed (set for reset, hold
for hold_b). The poly bar that joins the gates of its cross-coupled pair was placed on the track named for the q
half, so both bars sat on the reset track. LVS found the gates of the qb half's cross pair on reset instead of
set.

Fix
---

Each bar takes the track of its own half's gate net.
