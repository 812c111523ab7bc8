canary_bank
===========

Design
------

The bank contains eight canary cells in one row, with a dummy canary at each end whose wordline is held at vss. Every canary is the array bitcell with the same six devices and sizes. The source of the QB pull-down is moved onto its own node (foot), which sits on an nfet_01v8 footer to vss with its gate at the knob tap (vknob). The raised foot weakens exactly the written state (Q = 1, QB = 0), so every canary fails toward Q = 0.

Foot settles where the current flowing into it equals what the footer and the junction of the foot diffusion sink. The inflow comes from off NMOS devices whose source is foot or QB, so it falls by e for every vT of raise. Two such sources feed foot. The BLB access device leaks into QB and through the pull-down, and in retention BLB is held at vdd instead of the rail, because the drain bias raises that leakage about fivefold. A feed device (nfet_01v8, 0.42/0.5 um, drain at vdd, gate at vss) leaks straight into foot. Its length is chosen for the reverse short-channel effect, which makes it leak about eight times as much as a 0.15 um device.

The footer sink grows by about a factor of 1.5 per knob step, so a higher knob lowers the raise and the trip. At the slow NMOS corners (ss and fs) the foot junction sinks far more than the footer, and the knob then has little effect (see Limitations). The knob is 2 (vknob = 30 mV at 1.8 V), which leaves room to trim in both directions.

CRST is buffered by two inverters on vdd. While CRST is high the wordline is at vdd, BL is pulled to vdd by a long PMOS and BLB to vss by an NMOS, which writes Q = 1 into every canary, including one that has flipped. While CRST is low an NMOS pass device gated at vdd holds BL at vrail, a long PMOS holds BLB at vdd, and the wordline is low. The eight canaries share one bitline pair.

.. list-table:: Devices of one canary
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Reason
   * - xpd_q, xpd_qb, xpu_q, xpu_qb, xpg_q, xpg_qb
     - bitcell devices
     - as in bitcell
     - the canary must track the array
   * - xfoot
     - nfet_01v8
     - 0.42 / 0.18
     - minimum width, lowest off current among the lengths tried
   * - xfeed
     - nfet_01v8
     - 0.42 / 0.5
     - inflow into foot above the foot junction leakage at 0 C

Ports
-----

============== ========= ===================================================
Port           Direction Function
============== ========= ===================================================
vdd, vss       supply    always-on supply, ground
vrail          supply    retention rail, canary cells and BL precharge
vknob          input     footer gate, knob tap of the retention DAC
crst           input     reset write at full supply, logic at vdd
q0 to q7       output    Q storage nodes, to canary_sense
qb0 to qb7     output    QB storage nodes, to canary_sense
============== ========= ===================================================

The footer node of canary I is xcanaryI.foot inside the bank.

Figures
-------

The canary bench (benches/canary.sp) simulates the bank with canary_sense on its outputs, vknob from a source through 1 MOhm, and the rail from a source through 1 kOhm with 100 pF of buffer load. A nominal bitcell on its own rail source gives the retention voltage. Both the canary rail and the cell rail are swept down in DC from a held state, and a state counts as lost once q − qb falls below 5 mV. The canary fails by a jump, while the symmetric cell loses its state where the two stable points merge, so the same rule serves both.

The DC sweeps run with gmin 1e-20 S, abstol 1e-21 A and itl1 = itl2 = 1000, and the transients with abstol 1e-18 A. A single-canary deck gave the same trip and retention voltage at gmin 1e-20 S and 1e-21 S at tt, and within 4 mV of cell retention voltage at ss.

.. list-table:: Bench canary, schematic, knob 2, tt (1.8 V, 27 C)
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - raise_mv
     - 114.2
     - foot at a rail of 0.6 V
   * - i_access_fa, i_pmos_fa
     - 0.61, 0.14
     - BLB access device and QB pull-up into QB at 0.6 V
   * - i_footer_fa, i_feed_fa
     - 1.34, 2.29
     - footer and feed currents at 0.6 V
   * - trip_mv
     - 408.6
     - DC rail at which the canary loses Q = 1
   * - cell_drv_mv
     - 153.1
     - DC retention voltage of one nominal bitcell
   * - trip_lead_mv
     - 255.5
     - trip_mv minus cell_drv_mv
   * - flip_half_ms
     - 161
     - flip after the rail steps from 0.6 V to the trip minus half a DAC step
   * - flip_step_ms
     - 67
     - flip after the rail steps to the trip minus one DAC step
   * - raise_build_ms
     - 24
     - from the rail reaching 0.6 V after CRST until foot stays within 10 %
   * - crst_unflipped
     - 8
     - canaries read unflipped through the latches after CRST from Q = 0

The bench has been run at tt only. Its run at ss (DC sweeps at 0 C with the eight latches in the circuit) needed more than ten minutes for the first sweep and has no recorded figures yet. The table below comes from a deck with one canary and one bitcell and the same sweep rule.

.. list-table:: DC trip of one canary and retention voltage of one bitcell, knob 2, schematic, single-canary deck
   :header-rows: 1

   * - Corner
     - Trip (mV)
     - Cell retention voltage (mV)
     - Lead (mV)
   * - tt, 1.8 V, 27 C
     - 405.6
     - 153.1
     - 252.5
   * - ss, 1.62 V, 0 C
     - 457.6
     - 143.1
     - 314.6
   * - ff, 1.98 V, 70 C
     - 336.6
     - 166.1
     - 170.6
   * - sf, 1.8 V, 70 C
     - 497.7
     - 287.0
     - 210.6
   * - fs, 1.8 V, 70 C
     - 159.7
     - 79.3
     - 80.4

The settled rail lies at most two DAC steps above the trip, which gives at most 0.53 V at sf.

Limitations
-----------

At 70 C the foot junction leaks more than the footer and the feed at the slow NMOS corner, so the raise at fs is only about 58 mV and the lead over the nominal cell is 80 mV. The knob moves the trip by 10 to 20 mV per step at tt and sf, but by about 1 mV per step at ss and fs. Whether the majority trip leads the worst of 256 mismatched array cells is decided by the lead bench. The sf, ff and fs corners have not been run in the canary bench itself.
