canary_sense
============

Design
------

canary_sense contains one comparator per canary (canary_compare) and a clock inverter and a follower bias shared by all eight. A rising sclk starts a comparison of qI with qbI. flipI goes to 1 when the canary has flipped (v(qI) < v(qbI)) and to 0 otherwise, and it holds that value until the result of the next sclk pulse.

Every input is buffered by a pfet_01v8 source follower (0.42/0.5 um) biased at about 1.4 nA (tt) from a long PMOS mirror. The follower output carries a 40 fF cap_mim_m3_1, so kickback from the latch is absorbed there and only a small part returns to the canary node through the follower's gate-source overlap. The followers are always on, because switching a follower on and off would move its source and couple that step into the canary node. The follower shifts the input up by about 0.7 V at tt, which keeps the latch's input pair out of the bottom of the range.

The bias is a stack of three diode-connected long devices (one PMOS and two NMOS, 0.42/8 um) from vdd to vss. It needs no resistor and no start-up circuit. Its current follows the supply and the process, from about 0.1 nA at ss to about 15 nA at ff per branch.

The latch is a PMOS-input StrongARM. The input pair is pfet_01v8_lvt 0.42/0.35 um (the shortest lvt length with a model). The tail PMOS and the four clear devices are driven by clkb, so the latch is cleared to vss while sclk is low and compares while sclk is high. Once decided it draws no static current. Its outputs (set, reset) drive two inverters, and these drive a NAND set-reset latch that holds flipI while the StrongARM is cleared.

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

The sense bench (benches/sense.sp) drives every input from a source through 1 GOhm with 1 fF to ground and clocks sclk at 1.024 kHz through two inverters of kit devices. Comparators 0 to 3 see differences of +5 mV and -5 mV at common modes of 0.25 V and 0.7 V. Comparators 4 and 5 see a held and a flipped canary, and 6 and 7 see ±5 mV at 0.48 V. Outputs are checked after the second to fifth sclk edges. All figures come from the schematic.

============= ========= ========= ========================================================
Figure        tt        ss        Meaning
============= ========= ========= ========================================================
errors        0         0         wrong or undecided outputs in 32 checks
kick_mv       2.10      0.46      largest excursion of an input node from its source level
inl_na        25.1      2.35      mean current from vdd over three sclk periods, eight comparators
t_decide_us   0.0045    0.27      sclk at 10% of vdd to the latch output at half supply
============= ========= ========= ========================================================

The slowest decision is at a common mode of 0.7 V at ss, where the input pair has about 0.3 V of gate drive.

Simulation note
---------------

With gear integration and long time steps ngspice can hold a StrongARM on its metastable point, with both outputs near 0.7 V and microamperes flowing. The stuck latch then draws static current and leaves the set-reset latch at its old value. With trapezoidal integration the same decisions came out wrong. Every bench that clocks these latches must force time points through each decision. The sense bench uses a repeating piecewise-linear source with 0.25 ns points for 40 ns after each rising edge and 5 ns points for the next microsecond.
