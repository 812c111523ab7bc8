Lowkeep iq: controller current in settled retention, controller as transistors, latches clocked every tick
.param vdd=1.8
.param knob=2 dwell=5
.include settle.inc
.include ../cells/retention_dac.spice
.include ../cells/regulator.spice
.include ../cells/buffer_rest.spice
.include ../cells/canary_bank.spice
.include ../cells/canary_sense.spice
.include ../build/controller/lowkeep_controller.spice

* supply from zero, so that the controller starts in reset
vsupply vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vground vss 0 0

* 1.024 khz tick and the chip pins, through 1 kohm
vclock clock_source 0 pulse(0 {vdd} 488.28125u 10n 10n 488.28125u 976.5625u)
rclock clock_source clock_pin 1k

* the synthesised netlist has no clock tree, so one kit clock buffer drives every flip-flop; on the 10 ns pin edge
* alone the flip-flops sampled at different moments and took each other's new states
xclock_buffer clock_pin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_16
vreset reset_source 0 pwl(0 0 2m 0 2.001m {vdd})
rreset reset_source rst_n 1k
vret ret_source 0 pwl(0 0 8m 0 8.001m {vdd})
rret ret_source ret 1k
rmode mode vdd 1k $ hold mode at the settled code
vstart0 start0_source 0 {vdd*(floor(start/1) - 2*floor(start/2))}
rstart0 start0_source start0 1k
vstart1 start1_source 0 {vdd*(floor(start/2) - 2*floor(start/4))}
rstart1 start1_source start1 1k
vstart2 start2_source 0 {vdd*(floor(start/4) - 2*floor(start/8))}
rstart2 start2_source start2 1k
vstart3 start3_source 0 {vdd*(floor(start/8) - 2*floor(start/16))}
rstart3 start3_source start3 1k
vstart4 start4_source 0 {vdd*(floor(start/16) - 2*floor(start/32))}
rstart4 start4_source start4 1k
rmargin0 margin0 vss 1k
rmargin1 margin1 vdd 1k
rmargin2 margin2 vss 1k
vdwell0 dwell0_source 0 {vdd*(floor(dwell/1) - 2*floor(dwell/2))}
rdwell0 dwell0_source dwell0 1k
vdwell1 dwell1_source 0 {vdd*(floor(dwell/2) - 2*floor(dwell/4))}
rdwell1 dwell1_source dwell1 1k
vdwell2 dwell2_source 0 {vdd*(floor(dwell/4) - 2*floor(dwell/8))}
rdwell2 dwell2_source dwell2 1k
vdwell3 dwell3_source 0 {vdd*(floor(dwell/8) - 2*floor(dwell/16))}
rdwell3 dwell3_source dwell3 1k
vknob0 knob0_source 0 {vdd*(floor(knob/1) - 2*floor(knob/2))}
rknob0 knob0_source knob0 1k
vknob1 knob1_source 0 {vdd*(floor(knob/2) - 2*floor(knob/4))}
rknob1 knob1_source knob1 1k
vknob2 knob2_source 0 {vdd*(floor(knob/4) - 2*floor(knob/8))}
rknob2 knob2_source knob2 1k

* controller and the kit's buffers on the pins it drives
xcontroller vdd vss clk rst_n ret mode start0 start1 start2 start3 start4 margin0 margin1 margin2
+ dwell0 dwell1 dwell2 dwell3 flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7
+ c_code0 c_code1 c_code2 c_code3 c_code4 c_crst c_sclk c_sleep ready active suspect floor lowkeep_controller
xbuffer_code0 c_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 c_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code2 c_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code3 c_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code4 c_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_crst c_crst vss vss vdd vdd crst sky130_fd_sc_hd__buf_2
xbuffer_sclk c_sclk vss vss vdd vdd sclk sky130_fd_sc_hd__buf_2
xbuffer_sleep c_sleep vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2
cready ready vss 5f
cactive active vss 5f
csuspect suspect vss 5f
cfloor floor vss 5f

* analog blocks in retention; the buffer's own leakage is metered and taken out
xdac vdd vss code0 code1 code2 code3 code4 knob0 knob1 knob2 vref vknob retention_dac
xregulator vdd vss vref vrail sleep regulator
vbuffer_meter vrail rail_buffer 0
xrest rail_buffer vss buffer_rest
xcanary vdd vss vrail vknob crst bank.q0 bank.q1 bank.q2 bank.q3 bank.q4 bank.q5 bank.q6 bank.q7 bank.qb0 bank.qb1 bank.qb2 bank.qb3 bank.qb4 bank.qb5 bank.qb6 bank.qb7 canary_bank
xsense vdd vss sclk bank.q0 bank.q1 bank.q2 bank.q3 bank.q4 bank.q5 bank.q6 bank.q7 bank.qb0 bank.qb1 bank.qb2 bank.qb3 bank.qb4 bank.qb5 bank.qb6 bank.qb7 flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7 canary_sense
cwire_vrail vrail vss 2p

.control
option klu method=gear gmin=1e-18
save vdd vrail vref ready suspect i(vsupply) i(vbuffer_meter)
alter vsupply dc = 0
tran 20u 70m 0 200u
meas tran t_ready when v(ready)=0.9 rise=1
let t_from = t_ready + 2m
let t_to = t_ready + 18m
meas tran i_supply avg i(vsupply) from=$&t_from to=$&t_to
meas tran i_buffer avg i(vbuffer_meter) from=$&t_from to=$&t_to
meas tran rail avg v(vrail) from=$&t_from to=$&t_to
meas tran reference avg v(vref) from=$&t_from to=$&t_to
meas tran ready_low min v(ready) from=$&t_from to=$&t_to
meas tran suspect_high max v(suspect) from=$&t_from to=$&t_to
let current_ua = -1e6*i_supply - 1e6*i_buffer
let buffer_ua = 1e6*i_buffer
let rail_mv = 1000*rail
let vref_mv = 1000*reference
echo "rail_mv = $&rail_mv"
echo "vref_mv = $&vref_mv"
echo "buffer_ua = $&buffer_ua"
echo "ready_low_v = $&ready_low"
echo "suspect_high_v = $&suspect_high"
* the current counts only while READY stays high, SUSPECT low and the rail within 20 mV of VREF over the whole
* window; a READY with the header on is no settled retention
meas tran rail_high max v(vrail) from=$&t_from to=$&t_to
meas tran rail_low min v(vrail) from=$&t_from to=$&t_to
let away_high = abs(rail_high - reference)
let away_low = abs(rail_low - reference)
let rail_away_mv = 1000*((away_high gt away_low)*away_high + (away_high le away_low)*away_low)
echo "rail_away_mv = $&rail_away_mv"
if (ready_low gt 0.9) and (suspect_high lt 0.9) and (rail_away_mv lt 20)
  echo "current_ua = $&current_ua"
else
  echo "the controller did not stay settled over the window, so no current is given"
end
.endc
.end
