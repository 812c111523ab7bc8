canary_core layout
==================

Design
------

canary_core is the drawn part of Lowkeep: canary_bank and canary_sense, each a cell of its own. Both are drawn by
layout/canary_core.py with klayout.db, and ``make layout`` writes build/gds/canary_bank.gds and
build/gds/canary_sense.gds. Every device is drawn by hand from the kit's rules (diffusion, poly, licon, li, mcon,
met1 to met4, capm, implants, nwell, lvtn and taps) with the width and length of its schematic. Device sizes are
kept at the top of the script.

Each device has a diffusion of its own with contacted sources and drains 0.29 um long, so the extracted junction
areas and perimeters are those of the schematic (0.122 um2 and 1.42 um for a 0.42 um device). The source of xpd_qb
on the foot node was first given as 0.08 um2 and 1.0 um, which cannot be contacted, and the schematic now carries the
drawn 0.186 um2 and 1.86 um.

Wiring follows one scheme throughout. Gates face one side of a device row and sources and drains the other, each
reaching a met2 track of its net in the channel beside the row through a met1 stub and a via. Nets that span
several channels are joined by met1 risers. MIM capacitors sit on met3 and met4 away from the devices, with their
top plates led out on met4.

.. image:: canary_core.png

The picture comes from ``layout/canary_core.py build/gds --png doc/canary_core.png``. It shows canary_bank above
canary_sense, whose placement in the top level is not drawn.

canary_bank
~~~~~~~~~~~

The ten canaries (a dummy, canaries 0 to 7 and a dummy) stand in one row at a pitch of 5.8 um, all in the same
orientation. Each canary has its six cell devices in two columns, the q side on the left and the qb side on the
right, with the access row on top, the pull-up row in the middle and the pull-down row below. The pull-up and
pull-down of each side share one poly gate, and one contact per side in the channel between them joins the cross
coupling. The feed and the footer, both lvt, stand in a column of their own to the right of the cell. The q and qb
lines run straight down on met1 to the pins on the bottom edge. The bitlines, wordline, rail, knob tap, supplies and
root run across the row on met2. The dummies have their bitlines on vrail and their wordline on vss, so every
canary sees the same neighbours.

The CRST inverters, the wordline driver and the four bitline devices stand at the right end of the row. Above the
row lies the raise bias: 32 root diodes, 32 lift devices and 32 mirror diodes in three rows at a pitch of 1.8 um,
and the 32 long sources in eight rows of four. The 10 by 10 um hold capacitor of root stands beside the sources.

canary_sense
~~~~~~~~~~~~

The eight comparators stand in one row at a pitch of 21.4 um. Each is mirror-symmetric about its centre line, the
q side on the left and the qb side on the right, with these rows from the top edge:

* the input followers, with the q and qb pins directly above their gates;
* the two 4.5 by 4.5 um hold capacitors;
* three rows of long devices: the follower sources, the two halves of the tail source and the sources of the
  set-reset latch, all with their gates on pbias;
* the PMOS row: the input pair either side of the tail switch, the cross-coupled PMOS and the latch pull-ups;
* the middle channel with every gate, where the cross pair, the latch inverters and the output inverter each have
  one poly gate through both rows;
* the NMOS row with the clear devices, the cross-coupled NMOS, the latch pull-downs and the diode;
* the four store devices of each side.

The output inverter stands at the outer end of the q side, its PMOS in the PMOS row and its NMOS in the NMOS row.

The canary node inside canary_sense is only the follower gate and its pin, away from every switching net. The
diode stack of pbias, the clock inverter and the 7 by 7 um decoupling capacitor stand at the left end.

Pins
----

Every port is labelled as a pin on metal in the top cell of its block.

============== ===================================== ===================================
Pin            canary_bank                           canary_sense
============== ===================================== ===================================
vdd, vss       met2, left edge                       met2, left edge
vrail, vknob   met2, left edge                       none
crst, sclk     crst on met2 at the right end         sclk on met2, left edge
q0-7, qb0-7    met1, bottom edge                     met1, top edge
flip0-7        none                                  met1, bottom edge
============== ===================================== ===================================

The dummies' inner nets carry labels without pins (dummy_q_left, dummy_qb_left, xdummy_left_foot and the same on
the right). The two dummies are interchangeable, and without the labels the extraction named these nets by
position, where a deck cannot reach them.

Matching
--------

The table gives the wiring capacitance of the matched nets, taken from the C-only extraction of the sign-off run
below. The figures are the same for every canary and for every comparator, to 0.01 fF.

=================================== ============== ===============================================
Nets                                Wiring (fF)    Note
=================================== ============== ===============================================
q, qb in canary_bank                2.37, 2.38     each of canaries 0 to 7
foot in canary_bank                 2.17           each of canaries 0 to 7
q, qb in canary_sense               0.32, 0.32     follower gate to pin
in_q, in_qb                         8.56, 8.44     follower source, hold capacitor, input pair gate
side_q, side_qb                     1.06, 1.06     input pair drains
set, reset                          7.76, 7.69     StrongARM outputs
hold_b, hold                        7.16, 6.19     hold_b also drives the output inverter
hold_b_top, hold_top                1.61, 1.59     latch pull-up sources
=================================== ============== ===============================================

Results
-------

All figures below come from ``signoff run signoff/canary_core.toml``, which ended in SIGNOFF PASS, except the
schematic column of the kickback table.

=========================================== ================== ==================
Check                                       canary_bank        canary_sense
=========================================== ================== ==================
DRC, the kit's KLayout deck and Magic       0 errors           0 errors
LVS, Magic and netgen                       match              match
Area (bounding box)                         2283.1 um2         4832.0 um2
Size                                        70.6 x 32.3 um     186.4 x 25.9 um
Wiring capacitance, C-only extraction       360.7 fF           813.8 fF
Devices                                     216 and one MIM    285 and 17 MIM
=========================================== ================== ==================

The bench core (benches/canary_core.sp) holds the bank at a rail of 0.6 V with knob 2 and CRST low, strobes the
comparators twelve times at 1.024 kHz through a kit buffer, and loads every flip output with a kit inverter. It
reports the largest excursion of any canary node from its level before the first strobe (kick_mv) and the wrong
outputs read before sclk falls and before the next strobe (errors). The row kickback holds kick_mv to 5 mV, the
kickback budget of canary_sense.

====== ================== ================== ==================
Corner kick_mv, extracted kick_mv, schematic errors, extracted
====== ================== ================== ==================
tt     0.31               0.41               0
ss     0.11               0.11               0
ff     0.79               2.35               0
sf     0.33               1.11               0
fs     0.45               0.72               0
====== ================== ================== ==================

The schematic column comes from ``signoff sim signoff/canary_core.toml core --schematic`` at each corner, where the
outputs were also read without an error. The extracted netlists add 8.5 fF of wiring to in_q and in_qb and 2.7 fF
to every canary node, which the schematic lacks. A run takes 15 to 21 seconds and about 400 MB.

Planted fault
-------------

tests/faults/canary_bitline_swap.patch lands the q-side access device of every canary on the blb track. The
configuration's fault entry rebuilds the layout with ``make layout``, and LVS of canary_bank fails on the split
bitlines.

Limitations
-----------

The route between the two blocks belongs to the top level and is not drawn. The benches that simulate the
extracted netlists therefore carry no wire on the canary nodes between bank and comparators.
