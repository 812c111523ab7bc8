Regulator
=========

Design
------

The regulator holds VRAIL at VREF in retention. A two-stage Miller OTA compares VRAIL with VREF and drives the gate of an nfet_01v8_lvt source follower (W 40 um, L 0.5 um) from VDD to VRAIL. The follower only sources current. A fixed bleed of 350 nA always loads the rail, so the rail can fall when the buffer leaks little. A pfet_01v8 header (W 200 um, L 0.5 um) ties VRAIL to VDD while SLEEP is low. Its long channel keeps the off-state leakage far below the bleed.

The bias is a weak-inversion beta multiplier with a unit current of 25 nA (ratio 8, 2.9 MOhm of res_high_po). Every current in the block is a multiple of this unit. A capacitor lifts the start-up node with the supply ramp and pulls the PMOS diode down until the core conducts. A weak pull-up restarts a core that has stopped.

The OTA has a 50 nA pfet_01v8_lvt input pair. The second stage runs at 50 nA and can sink up to 150 nA, which is more than its own pull-up plus the whole first-stage tail, so a large input step cannot carry the gate along with the first-stage output. The second-stage input devices are 1.4 units wide, which puts the first-stage output at the level of the mirror node. This matters at code 0, where the input pair has little drain headroom and a difference between the two nodes becomes an input offset. Compensation uses 16 pF of cap_mim_m3_1 in series with 2 MOhm of res_high_po.

Gate floor
----------

A replica follower (W 3 um) shares the gate and carries one unit, 5% below the bleed density of the main follower. A small amplifier compares the replica source with VREF and steers up to 200 nA into the gate only when the replica falls below VREF. The floor lets the rail rise from zero within the start-up limit, because the gate does not wait for the slew of the OTA.

Entry hold
----------

When SLEEP is low the regulator holds. The OTA senses the replica source instead of VRAIL, and the replica carries six units, so the gate is regulated at a point above its full-load working point while the header holds the rail at VDD. When SLEEP rises the rail falls on the bleed and the buffer leakage, and the OTA stays at its working point because it still senses the replica. The follower catches the rail at or above its target at every load.

A comparator with an 8:1 input ratio ends the hold when VRAIL comes within about 75 mV of VREF (70 to 86 mV over the corners). This trip point lies above the level where the held gate lands the rail at bleed only (26 to 52 mV above VREF), so the hold always ends. The comparator sets a latch that SLEEP low resets. The latch removes the extra replica load, turns the comparator off and disconnects the replica from the OTA input. A 0.2 pF capacitor then holds the OTA input, and one unit charging 1 pF opens the switch from VRAIL slowly over some tens of microseconds. The OTA therefore sees the rail arrive gradually, and the rail approaches its target from above. No signal from the controller times the hand-over.

In retention the comparator, the ramp and the extra replica load draw no current. The supply current of the regulator in retention at tt is 633 nA, of which the bleed takes 356 nA.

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

The stability bench takes the loop gain as T / (1 - T), where T is the closed-loop response of VRAIL to an AC source in series with VREF. This holds because VREF and VRAIL drive the two sides of the same input pair once the hold has ended. The bench checks the latch in the operating point and prints no figure if a regulator is left holding. It runs at code 16 with buffer_rest on the rail, once with bleed only and once with an added sink of 0.31 uA. That sink is the leakage of buffer_rest at 0.72 V, ff and 70 C, in its held state.

The startup bench ramps VDD from 0 V in 10 us with SLEEP high, at codes 31 and 0. Its entry cases start with the header on and raise SLEEP at 1.5 ms, at codes 31 and 0, each with bleed only and with the added sink. SLEEP is driven through sky130_fd_sc_hd__buf_2, and every VREF comes from a retention_dac instance. The entry figures are the lowest VRAIL − VREF after the sleep edge (entry_dip_mv, positive below the target) and VRAIL − VREF 1 ms after the edge (entry_error_mv). The dip must stay within 5 mV.

Figures
-------

All figures come from the schematic, in the stability and startup benches run through signoff at each corner.

================ ============= ============= ============= ============= =============== ========================
Figure           tt            ss            ff            sf            fs              Case
================ ============= ============= ============= ============= =============== ========================
pm_min_deg       90.9          91.1          93.5          97.7          93.9            stability, both loads
ugf_khz          3.7 to 3.8    2.9 to 3.0    4.9 to 5.0    4.0 to 4.1    3.5 to 3.9      stability, both loads
settle_us        462           536           322           367           424             startup, code 31
settle_us        269           382           188           348           243             startup, code 0
ripple_mv        < 0.001       < 0.001       < 0.001       < 0.001       < 0.001         startup, both codes
entry_dip_mv     0.1           0.1           0.1           0.1           0.2             startup, code 31
entry_dip_mv     0.5           0.2           2.4           0.1           −86.9           startup, code 0
entry_error_mv   −0.5 to 0.4   −0.2 to 0.2   −2.4 to 1.9   −0.1          −0.2            startup, code 31 and 0
entry_error_mv                                                           70.9 to 86.9    startup, code 0
================ ============= ============= ============= ============= =============== ========================

The entry rows give the larger of the bleed-only and full-load cases. At ff and code 0 the dip of 2.4 mV is the static offset of the OTA there. A negative dip means that the rail never went below its final target.

With 360 pF added to the rail (460 pF in all) at code 31, the entry dip stays below 4 mV at tt and ss and the rail is within 5 mV about 1 ms after the sleep edge. These runs used scratch decks and are not part of a bench.

Open points
-----------

At fs and code 0 the OTA input pair has no headroom. The tail sits at about 0.45 V and the NMOS mirror at about 0.52 V, so the pair does not steer and the OTA has no gain. Start-up still meets its limit there because the floor holds the rail. The entry case does not, because the held OTA cannot regulate the replica and the comparator, built the same way, never trips. The rail then stays 71 to 87 mV above its target. An nfet_01v8_lvt mirror of W 4 um and L 1 um lowers the mirror node to 0.32 V and brings the offset at fs and code 0 to 3.4 mV in an operating point, but it has not been run in the benches.

In the transient benches buffer_rest starts from a zero rail with both storage nodes equal and can stay near its metastable point, where it draws far more than its held leakage. The benches therefore load the rail somewhat more than a held buffer would.

Without buffer_rest on the rail the loop oscillates. Stability has been shown only with the capacitance of buffer_rest (about 100 pF).
