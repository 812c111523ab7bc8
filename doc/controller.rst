Controller
==========

Design
------

The controller is synchronous logic on the always-on supply, clocked by CLK, a 1.024 kHz tick (the radio's
32.768 kHz crystal divided by 32). It is written in SystemVerilog (rtl/lowkeep_controller.sv) and synthesised by
Yosys to sky130_fd_sc_hd (scripts/synth.ys). In the whole-circuit testbench it runs as RTL in d_cosim with the
kit's buffers on its outputs. In the iq testbench it runs as transistors, from the synthesised netlist that
scripts/netlist_spice.py converts to a subcircuit of the kit's standard cells.

RET is synchronised by two flip-flops. A rising RET starts an entry: ACTIVE falls, CRST is asserted for one tick
with the header on (SLEEP low), which rewrites every canary to Q = 1 at full supply, and CODE is loaded with START.
CRST falls one tick before SLEEP rises, so the canaries are released at full supply and the rail falls only after
their wordline has closed (canary_blb_release.rst). SLEEP then rises and the rail falls to the DAC output. After a dwell of 2^DWELL ticks the canary latches are strobed
(SCLK is high during the low half of the last tick) and the flipped canaries are counted at the next rising edge.

In search mode (MODE = 0) a count below five marks the search as having seen the rail above the trip and steps
CODE down by one, stopping at 0. A count of five or more is a trip only if the same search has seen a count below
five. CODE then steps up by MARGIN (saturating at 31), the canaries are rewritten with the header on, the rail
returns to the settled code, and after one more dwell the count becomes the monitor's reference and READY rises.
A first count of five or more means that the rail started below the trip: the search restarts from code 31 with
fresh canaries.

In hold mode (MODE = 1) the controller counts once after the entry dwell at START. Five or more flipped falls back
to a search from code 31, and otherwise READY rises with that count as the reference. START may be reused in hold mode
only at an unchanged supply and temperature, because the DAC taps are ratiometric and the cells' retention voltage
moves with temperature.

While READY is high the latches are strobed every tick. A count above the reference steps CODE up by one and
becomes the new reference. The third such step, or all eight canaries flipped, starts a new search with fresh
canaries. When RET falls the header turns on and READY falls at once, without waiting for a tick, and ACTIVE rises
on the third rising CLK edge after RET falls, two to three ticks later.
Reset (RST_N low) turns the header on and holds ACTIVE low.

SUSPECT is set by a first count of five or more (in either mode) and by all eight canaries flipping while READY is
high. It stays set until the next entry, so that the host can tell, after waking the array, that the buffer may
have sat below the retention voltage of its weakest cells.

Ports
-----

=========== ========= ================================================================
Port        Direction Function
=========== ========= ================================================================
clk         input     1.024 kHz always-on tick
rst_n       input     asynchronous reset, active low
ret         input     retention request
mode        input     0 search, 1 hold at START
start[4:0]  input     first code of an entry
margin[2:0] input     back-off in codes after a trip (default 2)
dwell[3:0]  input     dwell of 2^DWELL ticks at each code and after each rewrite
flip[7:0]   input     canary latch outputs, 1 for a flipped canary
code[4:0]   output    retention DAC code
crst        output    canary rewrite, high for one tick with the header on
sclk        output    canary latch strobe
sleep       output    header off (retention) while high
ready       output    rail settled and monitored
floor       output    settled from code 0 without a trip, beside READY
active      output    array may be accessed at full supply
suspect     output    data may have been lost since the last entry
=========== ========= ================================================================

Verification
------------

tests/controller_tb.sv drives the controller against a behavioural canary model (canary I flips while the rail
sits below its trip code and is rewritten by CRST) and checks: the reset state, a search from four codes above the
settle point, the dwell length, START three and four codes below the trip in both modes (SUSPECT set), all eight
canaries flipped at the first count, one extra flip after READY (CODE steps up by exactly one and holds for 50
ticks), hold mode with two canaries tripping above START, every canary tripping within the final step (CODE holds
for 50 ticks), three monitor steps, all eight flipping while settled, and a wake during a search. Every output is
checked for unknown values at every tick after reset, and SLEEP must never rise in the tick in which CRST falls. The testbench runs in `make logic-test` and as the logic
bench of the sign-off configuration, which prints failures and unknown_outputs.

The synthesised netlist has 338 cells, 41 of them flip-flops (count of build/controller/lowkeep_controller.spice from
scripts/synth.ys at the typical Liberty corner). The controller is placed and routed by the kit's stock OpenROAD
flow with its own synthesis, which gives 491 cells on 12,100 um2 with positive slack at the slow and fast corners
(see the page Controller flow).

Supply current in retention
---------------------------

The iq testbench (benches/iq.sh) measures the current that the whole retention system draws from the 1.8 V
supply in settled retention at tt and 27 C, with the controller as transistors. The controller is the synthesised
netlist converted by scripts/netlist_spice.py, with one sky130_fd_sc_hd__clkbuf_16 on CLK in place of a clock
tree. The kit's cell netlists carry no junction areas, and the converter adds an estimated wire load of 1.72 fF
for every cell input on a net (10 um of met1 at the OpenROAD flow's 0.172 fF/um for sky130hd), so the clock net
carries 72 fF. The DAC, the regulator and buffer_rest are schematics, and the canary bank and its latches are
extracted from their layout.

A DC search of the canaries on a forced rail (benches/iq_trip.sp) first finds the majority trip, and the settle
code is the trip code plus MARGIN. The transient starts from a zero supply with RST_N low, releases it at 1 ms and
raises RET at 3 ms in hold mode with START at the settle code. CLK is a 1.024 kHz PWL with 10 ns edges through
1 kOhm, and every other pin is driven through 1 kOhm. The clock edges carry breakpoints every 0.5 ns over their
middle half, because longer steps across the switching of the clock buffer let the flip-flops lose their state
(see the note "Controller state lost in time steps across the clock edge").

The current is averaged over 16 whole ticks, starting two ticks after READY rises, and each block's supply has its
own meter. The buffer's own leakage, which the follower supplies, is metered and taken out. The testbench prints
current_ua only for a settled window: READY high and SUSPECT low throughout, READY at the edge that the RTL gives
(5 + 2^DWELL ticks after RET), CODE at START at both ends of the window, the rail within 20 mV of VREF, and the
generated clock period and edge.

The table gives the run of the sign-off tool's bench iq at tt (DWELL 5, MARGIN 2, KNOB 2).

=============================================== ======================
Figure                                          Value
=============================================== ======================
Majority trip                                   490.92 mV (code 16)
START (settle code)                             18
READY edge after RET (RTL: 5 + 2^DWELL)         37 (37)
Rail, VREF                                      519.85 mV, 520.00 mV
Largest distance of the rail from VREF          0.16 mV
DAC string                                      0.250 uA
Regulator (OTA, bias and bleed)                 0.544 uA
Canary latches                                  0.036 uA
Canary bank                                     0.0003 uA
Controller, clock buffer and output buffers     0.0016 uA
Total (current_ua), against at most 1.5 uA      0.831 uA
Buffer leakage, taken out                       0.0026 uA
=============================================== ======================

The transient takes 11,589 time points, 940 s of CPU and 2.5 GB, and the whole bench 16 minutes, beside
other simulations on the same machine.
