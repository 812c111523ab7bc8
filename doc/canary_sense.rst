canary_sense
============

Design
------

canary_sense contains one comparator per canary (canary_compare) and a clock inverter and a bias shared by all
eight. A rising sclk starts a comparison of qI with qbI. flipI goes to 1 when the canary has flipped
(v(qI) < v(qbI)) and to 0 otherwise, and it holds that value until the next sclk pulse decides again.

Every input is buffered by a pfet_01v8 source follower (0.42/0.5 um) biased by one bias unit from a long PMOS
mirror. The follower output carries a 40 fF cap_mim_m3_1, so kickback from the latch is absorbed there and only
a small part returns to the canary node through the follower's gate capacitance. The followers are always on,
because switching a follower on and off would move its source and couple that step into the canary node. The
follower shifts the input up by 0.7 to 0.8 V at tt.

The bias is a stack of three diode-connected long devices (one PMOS and two NMOS, 0.42/8 um) from vdd to vss,
with 100 fF from pbias to vdd. It needs no resistor and no start-up circuit. One bias unit is the current of that
stack (about 1.4 nA at tt), and every current of the block is a whole number of units.

The latch is a PMOS-input StrongARM on a tail current. The tail PMOS switch is driven by clkb and feeds two
bias units into a pfet_01v8_lvt input pair (0.42/1 um). Each output (set, reset) carries a diode-connected NMOS
equal to the cross-coupled NMOS (0.42/1 um). Both input devices therefore conduct while sclk is high. The output
on the side with more current settles at a diode drop (about 0.4 V) and pulls the other output to near 0 V, and
for inputs more than a few millivolts apart this is the only DC solution of the latch. The decision is a settling
of nanoampere currents over microseconds, not a regenerative race, so it does not depend on the time steps of the
simulator (see the note on StrongARM decisions made by the integrator). The four clear devices hold the latch at
vss while sclk is low.

set and reset each pull down one side of a set-reset latch through four copies of the diode device. The latch
inverters take their pull-up current from one bias unit each, which the low-swing outputs overcome with a margin
of four or more, and an inverter drives flipI from the latch. While sclk is low both outputs are at vss and the
latch holds. Inputs inside the few millivolts where neither output rises also leave it unchanged.

Ports
-----

============== ========= =================================================
Port           Direction Function
============== ========= =================================================
vdd, vss       supply    always-on supply, ground
sclk           input     comparison clock, logic at vdd, high about 0.49 ms
q0 to q7       input     canary Q nodes, 0 to 0.8 V
qb0 to qb7     input     canary QB nodes, 0 to 0.8 V
flip0 to flip7 output    1 when canary I has flipped, logic at vdd
============== ========= =================================================

Figures
-------

The sense bench (benches/sense.sp) runs at the settings of the whole-circuit decks: sclk at 1.024 kHz from a
1 ns edge through a sky130_fd_sc_hd__buf_2, `option klu gmin=1e-18 abstol=1e-18`, and no forced time points. It
runs five transients of 100 ms, with gear at maximum steps of 10 us, 100 us and 1 ms and with trapezoidal
integration at 10 us and 1 ms, and reads every latched output of 102 strobes just before sclk falls and just
before the next strobe. Every flipI drives a sky130_fd_sc_hd__inv_1.

Comparators 0 and 1 see a held and a flipped canary at rails of 0.25 V and 0.7 V, and comparators 2 and 3 see
inputs 20 mV apart at common modes of 0.125 V and 0.35 V. These four inputs swap at every strobe, from sources
through 100 MOhm. Comparators 4 to 7 see a held canary at 0.25 V, a flipped one at 0.7 V, and inputs
3 mV apart either way at 0.125 V and 0.35 V, each node driven through 1 TOhm, so that a kick stays for
milliseconds as on a canary. Their set-reset latches start in the wrong state. The supply current comes from a
sixth transient with every input static. The driven nodes carry no canary capacitance, so the bench's kick_mv is
larger than on a canary. The kick with the drawn bank attached is the figure of the core bench (canary_core.rst).

================ ======== ========================================================================
Figure           Unit     Meaning
================ ======== ========================================================================
errors           count    wrong outputs of comparators 0 to 5 over all five runs (2 x 102 x 6 x 5)
near_wrong       count    wrong outputs of comparators 6 and 7 (3 mV) over all five runs
kick_mv          mV       largest excursion of a 1 TOhm input node from its source level
inl_na           nA       mean current from vdd over ten sclk periods, eight comparators, static inputs
t_decide_us      us       sclk at half supply to flipI at half supply, comparators 0 to 3, 51st strobe
================ ======== ========================================================================

All figures come from the schematic, each from `signoff sim signoff/lowkeep.toml sense --corner C`.

====== ====== ========== ======= ====== ===========
Corner errors near_wrong kick_mv inl_na t_decide_us
====== ====== ========== ======= ====== ===========
tt     0      0          0.70    36.2   4.8
ss     0      0          0.18    2.9    56.5
ff     0      0          1.83    439.9  0.54
sf     0      0          1.10    120.8  1.46
fs     0      0          0.78    127.6  2.85
====== ====== ========== ======= ====== ===========

The kickback limit is 5 mV and the current budget of the eight latches with their followers and bias is about
50 nA at tt. The bench takes about 2.5 minutes and 230 MB at every corner. The bias stack follows the supply and
the process, so the current rises to 440 nA at ff (1.98 V, 70 C) and falls to 2.9 nA at ss, where the decision
still takes less than an eighth of the 488 us that sclk stays high.
