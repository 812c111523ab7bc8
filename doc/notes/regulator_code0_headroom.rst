Regulator first stage without gain at code 0
============================================

Cause
-----

With VREF at 0.25 V the pfet_01v8_lvt pair's tail sat only 0.13 V above its gate at fs and 70 C, below the
0.3 to 0.5 V of the nfet_01v8 mirror, so the pair ran in triode. The loop gain at 1 Hz fell to 13 dB at tt
and the rail stayed 71 to 87 mV above code 0 at fs. An nfet_01v8_lvt mirror alone, in a scratch copy of the
stability bench at fs and code 0, still left 0.08 V across the pair and 34 dB.

Fix
---

The mirror is nfet_01v8_lvt at W/L 4 (below 0.35 V at every corner), and the pair devices are narrower
(W 1 um, L 4 um) with their body at VDD. The body effect lifts the tail most at low common mode, where it is
needed, and leaves 0.33 V on the tail source at ss and code 31. The loop gain at 1 Hz is now 66 to 69 dB at
codes 0 and 31 at every corner.
