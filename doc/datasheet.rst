Lowkeep datasheet
=================

Description
-----------

Lowkeep is a standby-supply controller with retention SRAM for a duty-cycled sensor radio on SKY130. Between
packets it lowers the rail of the 8 kB packet buffer (VRAIL) to just above the data retention voltage (DRV) of the
buffer's weakest cell, and it finds that level at run time. Eight canary cells, built like the array cells but with
a raised ground under the pull-down of one side, flip at a higher rail than any array cell. A controller in
standard cells steps a 5-bit retention DAC down until five or more canaries have flipped, backs off by MARGIN codes,
and a regulator holds VRAIL at the DAC output. The rail then sits a lead above the worst cell of the present die,
supply and temperature, with no trim.

Every circuit uses SKY130 1.8 V devices on one always-on supply of 1.62 to 1.98 V, from 0 to 70 C.

.. figure:: canary_core.png

   The drawn canary core: canary_bank (eight canaries and two end dummies in one row) and canary_sense (eight
   StrongARM latches).

Blocks
------

============= ==========================================================================================
Block         Function
============= ==========================================================================================
retention_dac res_high_po string of 120 units (7.2 MOhm) from VDD, 5-bit tree for VREF (code k at
              0.25 + 0.015 k V at 1.8 V) and 3-bit tree for the canary knob tap VKNOB
regulator     two-stage Miller OTA (pfet_01v8_lvt input pair, cap_mim_m3_1 compensation with nulling
              resistor) driving an nfet_01v8_lvt source follower onto VRAIL, with a fixed bleed, a replica
              follower that holds the gate at its working point through power-up and entry, and the PMOS header
              that ties VRAIL to VDD in active mode
canary_bank   eight 6T canaries with bit cell sizes, each with an NMOS footer under the QB-side pull-down whose
              gate sits at VKNOB, a raise fed through a bias built from PMOS leakage, CRST bitline drivers that rewrite Q = 1 at
              full supply, and a dummy at each end
canary_sense  one PMOS-input StrongARM latch per canary comparing Q with QB through source-follower buffers that
              keep its kickback off the canary nodes, with a set-reset latch on each output (FLIP)
sram_array    16 x 16 array of 6T cells (nfet_01v8 and pfet_01v8) on VRAIL, with precharge, write drivers and a
              sense amplifier on VDD
buffer_rest   the other 65,280 cells of the 8 kB buffer as one multiplied cell instance on VRAIL
controller    synchronous logic in sky130_fd_sc_hd on VDD, clocked by a 1.024 kHz tick
============= ==========================================================================================

Pins
----

================================================ ========= ===============================================================
Pin                                              Direction Function
================================================ ========= ===============================================================
VDD, VSS                                         supply    1.62 to 1.98 V always-on supply, ground
VRAIL                                            output    buffer supply rail
CLK                                              input     1.024 kHz always-on tick (32.768 kHz crystal divided by 32)
RST_N                                            input     controller reset, active low; the header is on during reset
RET                                              input     retention request, synchronised by two flip-flops
MODE                                             input     0 search, 1 hold at START
START[4:0]                                       input     first code of an entry (31 for a full search)
MARGIN[2:0]                                      input     back-off in codes after a trip
DWELL[3:0]                                       input     dwell of 2^DWELL ticks at each code and after each rewrite
KNOB[2:0]                                        input     canary footer tap
READY                                            output    rail settled and monitored
FLOOR                                            output    settled from code 0 without a trip
ACTIVE                                           output    rail at full supply, array may be accessed
SUSPECT                                          output    a first count of five or more, or all eight canaries flipped
                                                           while settled, since the last entry
CODE[4:0]                                        output    present DAC code
WL[15:0], CSEL[15:0], PRE_N, WE, DIN[15:0], SAE  input     access to the 16 x 16 array at full supply, gated by ACTIVE
DOUT                                             output    sense amplifier output
================================================ ========= ===============================================================

Operation
---------

In active mode (RET low) the header holds VRAIL at VDD and the buffer is read and written at full supply. A rising
RET starts an entry. The controller asserts CRST for one tick with the header on, which rewrites every canary to
Q = 1 at full supply, loads CODE with START, and turns the header off one tick after CRST falls. The replica
follower holds the main follower's gate at its working point, so the rail falls onto the DAC output without an
undershoot, and the OTA takes over from the replica after the entry dwell.

In search mode (MODE = 0) the canary latches are strobed at the end of every dwell and the flipped canaries are
counted. With fewer than five flipped, CODE steps down by one. Five or more flipped is accepted as the trip only
if an earlier count in the same search saw fewer than five. CODE then steps up by MARGIN, the canaries are
rewritten with the header on, and after one more dwell READY rises and the count becomes the monitor's reference.
A count below five at code 0 is taken as a trip there: CODE steps up by MARGIN and FLOOR rises beside READY. A first
count of five or more means that the rail started below the trip, so the search restarts from code 31 with fresh
canaries and SUSPECT is set.

In hold mode (MODE = 1) the controller goes straight to START and counts once after the entry dwell. Five or more
flipped falls back to a search from code 31, and otherwise READY rises. START is reused only at an unchanged
supply and temperature, because the DAC taps are ratiometric and the cells' DRV moves with temperature.

While READY is high the latches are strobed every tick. A count above the reference steps CODE up by one, and the
third such step, or all eight canaries flipped, starts a new search. A falling RET turns the header on at once and
drops READY, and ACTIVE rises on the third rising CLK edge after RET falls, two to three ticks later.

Programmed settings
-------------------

======= ========== ===========================================================================================
Setting Value used Reason
======= ========== ===========================================================================================
KNOB    2          puts the majority trip at 490.9 mV at tt; one knob step moves it by 20 to 28 mV (canary
                   bench deck at tt, ss and ff, schematic, Curves)
MARGIN  2          back-off of 30 mV at 1.8 V, which covers the rail's error and a drift between counts
DWELL   7          125 ms; at ss and 0 C a canary one step below its trip flips after 62 ms, half a step below
                   after 90 ms, and the raise builds in 3.5 ms (canary bench at ss, schematic)
MODE    0          full search on every entry
START   31         a full search; the retention bench starts four codes above its DC settle point to save run time
======= ========== ===========================================================================================

Every figure below was taken at KNOB 2 and MARGIN 2. The iq bench runs with DWELL 5, which changes no figure of
settled retention.

Results
-------

Each figure comes from ``signoff sim signoff/lowkeep.toml BENCH --corner CORNER`` or from
``signoff run signoff/canary_core.toml``. The source column says which netlist each run simulated. The limits are
the specification's. Rows not met and parts not built are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 14 22

   * - Row
     - Limit
     - Figure
     - Corners
     - Run, source
   * - Whole circuit at tt: checkerboard and inverse read back after retention
     - 0 errors
     - 0 errors, settled at code 18 (519.8 mV)
     - tt
     - retention; schematic blocks, extracted canary core
   * - Retention with mismatch: settles and reads back
     - settles, 0 errors
     - not met: 9 of 10 settled, ff sample 2 read back 3 errors, fs sample 1 did not finish in 45 minutes; without
       mismatch ss read back 144 errors and ff did not settle
     - five corners, two samples each (sign-off run of commit 14c610f), ss and ff without mismatch
     - retention; schematic blocks, extracted canary core
   * - Settled rail
     - at most 600 mV (stretch 450 mV)
     - 443.9 to 534.5 mV in 9 of 10 runs, none from fs sample 1
     - five corners, two samples each (commit 14c610f)
     - retention; schematic blocks, extracted canary core
   * - Smallest DC hold margin of the 256 array cells at the settled rail
     - at least 20 mV
     - 50.6 mV (sf sample 2) in 9 of 10 runs, none from fs sample 1
     - five corners, two samples each (commit 14c610f)
     - retention; schematic blocks, extracted canary core
   * - Canary lead over the worst of 256 mismatched cells
     - at least 25 mV
     - 156 to 215 mV (tt), 185 mV and up (ss), 150 to 224 mV (ff), 43.7 to 118 mV (sf), 260 mV and up (fs)
     - five corners, eight samples each
     - lead; schematic array, extracted canaries
   * - Leakage of array and canaries at the settled rail, share of the array at 1.8 V
     - at most 40 % (stretch 20 %)
     - 23.4 % (rail 544.5 mV, code 16)
     - ff, 70 C
     - leakage; schematic array, extracted canaries
   * - Regulator phase margin, bleed only to full load
     - at least 50 deg
     - 78.5 deg worst (fs), 80.4 deg at tt
     - five corners
     - stability; schematic
   * - Start-up settling within 5 mV of the DAC target from a zero rail
     - at most 1000 us
     - 521 us worst (ss, code 31)
     - five corners
     - startup; schematic regulator
   * - Start-up ripple over the last 0.5 ms
     - at most 1 mV
     - below 1 uV
     - five corners
     - startup; schematic regulator
   * - Controller current in settled retention
     - at most 1.5 uA
     - 0.831 uA at code 18
     - tt, 27 C
     - iq; schematic blocks, synthesised controller with estimated wire loads, extracted canary core
   * - Controller testbench failures and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - no process corner
     - logic; RTL in Icarus
   * - Settled rail of the real-number model against the transistors
     - within 1 DAC step
     - 0.005 LSB at tt, ss, ff and sf; not measured at fs, where the transistor search's first count set SUSPECT
     - five corners
     - model; model from block runs against the transistor search (schematic blocks, extracted canary core)
   * - Controller slack at the slow and fast Liberty corners, 5 % derate, routed
     - at least 0 ns
     - 0.1646 ns (slow), 0.0438 ns (fast), both the hold of SCLK
     - no process corner
     - flow; routed layout with OpenRCX parasitics
   * - Routing and DRC violations of the routed controller
     - 0
     - 0
     - no process corner
     - flow; routed layout

The retention runs at ss and ff take the corner's own supply since the fix in the note "Retention and iq decks at
1.8 V at every corner". Before it every corner ran at 1.8 V, and the sign-off run of commit b76e7ac then settled all
ten mismatch samples with no read-back error, at 448.0 to 534.5 mV and with hold margins of 50.6 mV and above. At fs and in one ss sample of the lead bench no cell lost a state on the sweep grid,
so the lead there is a lower bound.

Search time
-----------

A full search from code 31 with DWELL 7 takes one dwell of 125 ms for each code above the trip, plus the entry,
the rewrite after the trip and the last dwell. The times below are the model's, from the entry to READY, with the
parameters that the model bench measured at each corner (``signoff sim signoff/lowkeep.toml model --corner C``,
no mismatch).

====== ============= ============ ===============
Corner Settled code  Settled rail Search time
====== ============= ============ ===============
tt     18            519.8 mV     2.13 s
ss     23            535.3 mV     1.51 s
ff     17            555.2 mV     2.26 s
sf     19            534.7 mV     2.01 s
fs     19            534.7 mV     2.01 s
====== ============= ============ ===============

.. figure:: search_rail.png

   Rail during a search from code 31 at tt (model, with the model bench's parameters at tt, ``make plots``).

Current budget
--------------

Settled retention at tt and 27 C, code 18, latches strobed at 1.024 kHz (iq bench, schematic blocks, synthesised
controller with estimated wire loads, extracted canary core). The buffer's own leakage, which the follower
supplies, is not part of the figure.

============================================ ===========
Consumer                                     Current (uA)
============================================ ===========
DAC string                                   0.250
Regulator (OTA, bias and bleed)              0.544
Canary latches                               0.036
Canary bank                                  0.0003
Controller, clock buffer and output buffers  0.0016
Total                                        0.831
============================================ ===========

Area
----

The canary core is drawn (layout/canary_core.py), and its areas are the bounding boxes of the two cells. The
controller is placed and routed by the kit's stock OpenROAD flow (page Controller flow). The other analog blocks are not drawn. Their figures are the drawn area of their devices alone (gates W x L, poly resistors
and MIM capacitors), from ``scripts/device_area.py`` on the schematics in cells/, a lower bound on their layout.

============= ============================= ========================================================
Block         Area (um2)                    Source
============= ============================= ========================================================
canary_bank   2283.1                        layout, bounding box
canary_sense  4832.0                        layout, bounding box
retention_dac 2604 of devices               schematic (5.8 gates, 2598.7 resistors)
regulator     17619 of devices              schematic (370.0 gates, 1715.0 resistors, 15534.0 MIM)
sram_array    219 of devices                schematic (gates, 256 cells and periphery)
buffer_rest   48177 of devices              schematic (gates of 65,280 cells)
controller    12100 die, 3834 of cells       routed by the stock OpenROAD flow (flow bench), 491 cells
============= ============================= ========================================================

.. figure:: controller_layout.png

   The routed controller, 110 by 110 um (flow bench, final GDS).

Changes from the 90 nm design
-----------------------------

The published architecture ran at 90 nm with a subthreshold controller. Lowkeep keeps its canary feedback and
changes the following.

* SKY130 1.8 V devices only, on one always-on supply of 1.62 to 1.98 V. The kit's core devices are 1.8 V devices,
  and a single supply leaves no second rail to generate or sequence.
* Longer bit cell channels. The pull-ups are 0.5 um long to lower the cells' leakage and their DRV, while the
  NMOS devices stay at 0.15 um because nfet_01v8 leaks least there (the reverse short-channel effect: 0.13 pA at
  tt 70 C against 1.3 pA at 0.25 um, one off device with 0.45 V across it, DC run of the device models).
* A standard-cell controller on the always-on supply instead of a subthreshold controller. sky130_fd_sc_hd cells
  at 1.8 V and a 1.024 kHz tick take about 2 nA, far below the budget, and the logic goes through the kit's stock
  synthesis and flow.
* The canary knob is a raised canary ground: an NMOS footer under one pull-down, its gate at a tap of the DAC
  string, instead of a weakened canary supply. The raise is vT times the logarithm of a ratio of NMOS currents,
  so one knob step moves the trip by about one and a half DAC steps at every corner, and a bias built from PMOS
  leakage moves the raise with the PMOS to NMOS balance that moves the cells' DRV between the skewed corners.
* A regulator with a replica follower that holds the follower's gate at its working point, because a
  weak-inversion OTA at this current slews far too slowly to catch a falling rail at entry.
* A floor settle at code 0, because at fs the cells' DRV lies below the DAC's lowest tap.

Curves
------

.. figure:: canary_trip_knob.png

   Majority trip of the canary bank against KNOB at tt, ss and ff, without mismatch (``scripts/plots.py``,
   canary bench deck in plain ngspice, schematic).

.. figure:: leakage_share.png

   Leakage of one bit cell in both states against its rail as a share of its leakage at 1.8 V, at ff, tt and ss
   (``scripts/plots.py``, schematic).

.. figure:: loop_gain.png

   Regulator loop gain at codes 0, 16 and 31 with the bleed as its only load, tt (``scripts/plots.py``,
   stability bench deck in plain ngspice, schematic).
