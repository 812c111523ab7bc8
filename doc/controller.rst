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
when the synchroniser has seen RET low (two ticks). Reset (RST_N low) turns the header on and holds ACTIVE low.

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

The synthesised netlist has 321 cells, 41 of them flip-flops (Yosys statistics of scripts/synth.ys at the
typical Liberty corner). It has not yet been through the OpenROAD flow.
