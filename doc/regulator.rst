Regulator
=========

Design
------

The regulator holds VRAIL at VREF in retention. A two-stage Miller OTA compares VRAIL with VREF and drives the gate of an nfet_01v8_lvt source follower (W 40 um, L 0.5 um) from VDD to VRAIL. The follower only sources current. A fixed bleed of 350 nA always loads the rail, so the rail can fall when the buffer leaks little. A pfet_01v8 header (W 200 um, L 0.5 um) ties VRAIL to VDD while SLEEP is low. Its off-state leakage is below 40 pA at every corner.

The bias is a weak-inversion beta multiplier with a unit current of 25 nA (ratio 8, 2.9 MOhm of res_high_po). Every current in the block is a multiple of this unit. A capacitor lifts the start-up node with the supply ramp and pulls the PMOS diode down until the core conducts. A weak pull-up restarts a core that has stopped.

The OTA has a 50 nA pfet_01v8_lvt input pair (W 1 um, L 4 um) with its body at VDD, on an nfet_01v8_lvt mirror (W 8 um, L 2 um). The input common mode runs from 0.225 V (code 0 at 1.62 V) to 0.79 V (code 31 at 1.98 V). At code 0 the pair's source sits only a little above its gate, so the mirror must stay low and the pair's threshold high. The lvt mirror stays below 0.35 V at every corner, and the body effect raises the pair's threshold most at low common mode, which keeps about 0.4 V across the pair at code 0 and fs and leaves 0.33 V for the tail at code 31 and ss. The second stage runs at 50 nA, and its input device has the mirror's current density, so the first-stage output rests at the mirror level and the systematic offset stays below 0.3 mV. Compensation uses 16 pF of cap_mim_m3_1 in series with 2 MOhm of res_high_po.

In settled retention at tt the bleed draws 353 nA and the OTA, bias and entry comparator 190 nA (operating point of a scratch deck with current meters in the bleed and the entry sink, code 16).

Entry and hand-over
-------------------

While SLEEP is low the regulator holds. The OTA senses the source of a replica follower (W 3 um) that shares the gate and carries six bias units, so the gate is regulated above its working point at full load while the header holds the rail at VDD. The OTA stays in its linear range, so no integrator winds up.

When SLEEP rises the header turns off and a timer starts (one bias unit into 12 pF). While it runs the OTA still senses the replica, the gate stays where it was, and the follower catches the falling rail at or above VREF at every load. The hold ends 250 to 400 us after the sleep edge, whatever the rail does. The replica's switch then opens, a 0.2 pF capacitor holds the OTA input, and a second ramp (one unit into 2.5 pF) opens the switch from VRAIL gradually over the next 60 to 120 us. The OTA sees the rail arrive slowly from above and takes it down to VREF, and the replica's load is switched off. No signal from the controller and no comparison of the rail times the hand-over, so it cannot stall.

During the hold the rail rests where the follower's current at the held gate falls to the bleed, the buffer's leakage and the partly conducting entry sink. With bleed only this is 28 to 54 mV above VREF at every corner (scratch deck of the regulator alone, codes 0, 16 and 31, 65 to 550 pF), and 48 mV with the top-level load at tt and code 16. A transient must resolve the hold and the hand-over with gear integration or with steps of a few microseconds, because trapezoidal steps of 30 to 120 us ring on the rail and on the canary nodes and can flip the canaries (regulator_entry_time_step.rst).

The bleed alone discharges 550 pF from VDD too slowly for the hold, so an entry sink speeds the fall. A comparator on the rail and VREF, with a 2:1 mirror, feeds a diode whose mirror of about 750 sinks 4 to 13 uA from the rail while it is more than some 25 mV above VREF. The rail then arrives within about 300 us at every corner and load, about 100 us before the hold ends at ss. An offset of this comparator can only cost current, because the OTA and follower hold the rail against any sink the comparator leaves on. The comparator stays biased in active mode, and a switch on the sink diode holds the sink off while SLEEP is low, so sleep edges do not disturb VREF.

The timer and ramp capacitors are tied to VDD. At power-up with SLEEP high both nodes follow the supply, there is no hold, and the OTA drives the gate up from the rail at its slew rate. At power-up with SLEEP low the timer is held at 0 V, and the replica loop settles within the active period. A one-tick active period (0.977 ms) resets the timer and the ramp within microseconds and regains the replica's working point.

In retention the replica load, the timer, the ramp and the sink draw no current.

Ports
-----

===== ========= ===============================================
Port  Direction Function
===== ========= ===============================================
vdd   supply    always-on supply
vss   supply    ground
vref  input     target from the retention DAC, gate load only
vrail output    buffer supply rail
sleep input     high in retention (header off), logic at vdd
===== ========= ===============================================

Benches
-------

The stability bench takes the loop gain as T / (1 - T), where T is the closed-loop response of VRAIL to an AC source in series with VREF. This holds because VREF and VRAIL drive the two sides of the same input pair once the hold has ended, and the bench stops with an error if the operating point has left any regulator holding. It runs codes 0, 16 and 31, each with six loads: buffer_rest alone, buffer_rest with 300 pF of cap_mim_m3_1 (450 to 550 pF in all), and 65 pF alone, each with bleed only and at full load. Full load adds 0.31 uA to buffer_rest (its leakage at 0.72 V, ff and 70 C) or, with 65 pF alone, 1.05 uA for the whole buffer's leakage (0.74 uA at sf plus 0.31 uA). It prints pm_deg and ugf_khz for each case, pm_min_deg, and loop_gain_1hz_db at codes 0 and 31 with buffer_rest alone and bleed only. The three codes share one retention_dac each, which leaves each T exact.

The startup bench ramps VDD from 0 V in 10 us. Its start-up cases have SLEEP high from power-up, at codes 31 and 0, with buffer_rest alone and with 300 pF more, and print settle_us and ripple_mv (peak-to-peak over 2.5 to 3 ms). Its entry cases start with the header on, raise SLEEP at 1.5 ms after a long active period, lower it at 3 ms and raise it again one tick later at 3.977 ms. They run at codes 31, 16 and 0, with 65 pF alone and with buffer_rest and 300 pF, each with bleed only and at full load, and print entry_error_mv (VRAIL − VREF 1 ms after each sleep edge) and entry_dip_mv (VREF 1 ms after the edge less the lowest VRAIL until the next edge, positive below the target). The order is code 31, 16, 0, and within a code 65 pF bleed only, large bleed only, 65 pF full load, large full load, each with the long entry first. Three more regulators step their DAC from code 16 to 17 at 1.5 ms and back at 2.5 ms (65 pF bleed only, 65 pF full load, large bleed only) and print step_overshoot_mv (highest VRAIL above the new target), step_dip_mv (new target less the lowest VRAIL) and step_error_mv. One more entry case carries the rail load of the top level at code 16 and knob 2, with its own retention_dac. The sram_array is in retention (ACTIVE low, so word lines are low and bit lines are precharged to the rail), and buffer_rest, the canary bank, its latches with SCLK low and FLIP on kit inverters, and the top level's wire loads (2 pF on the rail) complete the load. Its code and CRST follow the controller through kit buffers, with code 31 in active mode, the start code and CRST raised two ticks before the first sleep edge and CRST falling one tick before it. In the one-tick active period CRST is high for the first half of the tick. Its entry_error_mv and entry_dip_mv follow those of code 0. The code 16 large bleed-only entry case is metered and prints supply_na, the regulator's own supply current in settled retention with the buffer's leakage taken out. SLEEP is driven through sky130_fd_sc_hd__buf_2, and each group of cases shares its retention_dac instances, so each VREF carries the input pairs of up to four regulators.

Through signoff the startup bench takes 4 min 37 s (ss) to 5 min 1 s (sf) and 3.0 GB, most of it for the array of the top-level case, and the stability bench about 40 s and 0.85 GB.

Figures
-------

All figures come from the schematic, in the stability and startup benches run through signoff at each corner. The startup figures were rerun with the top-level entry case, and the stability figures are those of the same regulator netlist (pm_min_deg 80.4 again at tt).

=================== =============== =============== =============== =============== =============== ========================
Figure              tt              ss              ff              sf              fs              Case
=================== =============== =============== =============== =============== =============== ========================
pm_min_deg          80.4            80.9            82.9            87.8            78.5            stability, code 0, large, bleed
pm_deg              80.4 to 115.2   80.9 to 114.2   82.9 to 116.1   87.8 to 116.3   78.5 to 115.6   stability, all 18 cases
ugf_khz             3.05 to 3.94    2.47 to 3.09    4.06 to 5.16    3.27 to 4.07    3.00 to 3.93    stability, all 18 cases
loop_gain_1hz_db    67.4            66.5            68.0            66.9            67.6            stability, code 0
loop_gain_1hz_db    68.0            66.9            68.7            67.8            67.9            stability, code 31
settle_us           421             521             332             414             395             startup, code 31
settle_us           237             334             174             237             217             startup, code 0
settle_us           395             493             315             396             368             startup, code 31, large
settle_us           217             407             157             212             199             startup, code 0, large
ripple_mv           < 0.001         < 0.001         < 0.001         < 0.001         < 0.001         startup, all four
entry_error_mv      −0.21 to −0.07  −0.18 to 0.05   −0.25 to −0.09  −0.23 to −0.08  −0.22 to −0.08  startup, all 26 entries
entry_dip_mv        0.84            0.75            0.31            0.23            1.24            startup, worst of 26
entry_error_mv      −0.15           −0.05           −0.18           −0.16           −0.16           startup, top-level load, both entries
entry_dip_mv        0.15            0.13            0.18            0.16            0.16            startup, top-level load, worst of two
step_overshoot_mv   none            none            none            none            none            startup, all three
step_dip_mv         0.18            0.15            0.19            0.17            0.20            startup, worst of three
supply_na           543             450             700             601             608             startup, code 16
=================== =============== =============== =============== =============== =============== ========================

At every corner but sf the worst entry dip is at code 0 with the large capacitance and bleed only. There the OTA takes the rail down from its landing level at the bleed's slow rate. The entry dips and the step dips include the static offset of 0.1 to 0.25 mV. After a DAC step up the rail approaches its new target from below without crossing it.

Two crossings of the supply and temperature ranges were run with the startup bench outside signoff, in scratch copies with the corner's models. At ss and 0 C with 1.98 V, settle_us is at most 577, entry_error_mv lies between −0.17 and 0.41 and entry_dip_mv is at most 0.55. At ff and 70 C with 1.62 V, settle_us is at most 302, entry_error_mv lies between −0.22 and −0.08 and entry_dip_mv is at most 0.58.

The header's leakage into the rail with SLEEP high was taken from a scratch operating point of the header device alone, rail at 0.225 and 0.79 V, gmin 1e-15 S and abstol 1e-16 A. It is at most 35 pA (ff, rail at 0.225 V), which moves by less than 1% at a tenfold lower gmin and is far below half the bleed.

Open points
-----------

The regulators' mismatch has not been simulated. The entry comparator's threshold of some 25 mV above VREF must stay positive, or the sink stays partly on in retention and costs current.

The benches share each retention_dac among several regulators, which loads VREF more than the single regulator of the top level does.

buffer_rest has 150 to 250 pF of its own in these models, more than the low end of the plan's range of 65 to 460 pF. The 65 pF cases therefore use a cap_mim_m3_1 alone, with a current sink in place of the buffer's leakage at full load.

entry_error_mv, entry_dip_mv, loop_gain_1hz_db and the step figures are printed but are not rows of the sign-off configuration.
