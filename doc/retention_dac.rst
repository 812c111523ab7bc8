Retention DAC
=============

Design
------

The retention DAC is a string of 120 equal res_high_po units (w 0.35 um, l 59.4 um, about 60 kOhm each) from VDD to VSS. It draws about 250 nA at 1.8 V. Tap k lies k units above VSS, so every output is ratiometric to the supply.

VREF is taken from taps 17 to 48 through a five-level binary tree of nfet_01v8 switches (CODE0 selects at the leaves, CODE4 at the output). VREF therefore runs from 0.255 V at code 0 to 0.72 V at code 31 in steps of 15 mV at 1.8 V. VKNOB is taken from taps 0 to 7 through a three-level tree selected by KNOB[2:0], which gives 0 to 105 mV at 1.8 V. The knob taps sit at the bottom of the string, where a supply change of 10% moves them least.

Each code and knob bit is inverted by a minimum inverter on VDD to drive the complementary switch. The switches are minimum size because both outputs drive gates only (the regulator's input pair and the canary footers). The highest tap impedance is about 1.7 MOhm, so the output settles within a few microseconds.

Ports
-----

======= ========= =================================================
Port    Direction Function
======= ========= =================================================
vdd     supply    always-on supply, top of the string
vss     supply    ground, bottom of the string
code0-4 input     DAC code, code0 is the LSB, logic at vdd
knob0-2 input     canary footer tap, knob0 is the LSB, logic at vdd
vref    output    tap 17 + code, to the regulator
vknob   output    tap knob, to the canary footer gates
======= ========= =================================================

Figures
-------

All figures come from the schematic, bench dac. The bench drives every bit through 1 kOhm with 1 ns edges and loads VREF with 200 fF and VKNOB with 32 fF of cap_mim_m3_1.

=============== ======= ======= ======= ===================================
Figure          tt      ss      ff      Note
=============== ======= ======= ======= ===================================
vref0_mv        254.96  229.46  280.45  code 0
vref31_mv       719.91  647.91  791.91  code 31
step_mv         15.00   13.50   16.50   mean step
dnl_max_lsb     0.008   0.022   0.003   worst of the 31 steps
vknob0_mv       0.00    0.00    0.00    knob 0
vknob7_mv       104.98  94.48   115.48  knob 7, equal steps between
istring_na      249.8   206.7   304.2   current from vdd, inverters included
settle_us       1.8     2.1     1.4     code 31 to 0, to within 1 mV
=============== ======= ======= ======= ===================================

The sf and fs corners have not been run.
