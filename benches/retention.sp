Lowkeep retention: whole circuit from power-up through search, hold mode and wake
.param vdd=1.8
.param knob=2 margin=2 dwell=7
.param rrail=1e-3 rq=1e15 rqb=1e15
.include ../cells/lowkeep.spice
.include forcing_top.inc

* supply from zero, so that the controller starts in reset
vsupply vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vground vss 0 0

xtop vdd vss vrail code0 code1 code2 code3 code4 knob0 knob1 knob2 crst sclk sleep active pre_n we sae
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7 lowkeep

* rail and storage-node forcing for the dc sweeps, open during the transient
vrail_force rail_force 0 dc 0.75
rrail_force rail_force vrail {rrail}
vforce_q force_q 0 dc 0
vforce_qb force_qb 0 dc 0
.nodeset v(xtop.q0)=0.65 v(xtop.qb0)=0 v(xtop.q1)=0.65 v(xtop.qb1)=0 v(xtop.q2)=0.65 v(xtop.qb2)=0 v(xtop.q3)=0.65 v(xtop.qb3)=0 v(xtop.q4)=0.65 v(xtop.qb4)=0 v(xtop.q5)=0.65 v(xtop.qb5)=0 v(xtop.q6)=0.65 v(xtop.qb6)=0 v(xtop.q7)=0.65 v(xtop.qb7)=0

* static pins through their source impedance
vknob0 knob0_source 0 {vdd*(floor(knob/1) - 2*floor(knob/2))}
rknob0 knob0_source knob0 1k
vknob1 knob1_source 0 {vdd*(floor(knob/2) - 2*floor(knob/4))}
rknob1 knob1_source knob1 1k
vknob2 knob2_source 0 {vdd*(floor(knob/4) - 2*floor(knob/8))}
rknob2 knob2_source knob2 1k
vmargin0 margin0 0 {vdd*(floor(margin/1) - 2*floor(margin/2))}
vmargin1 margin1 0 {vdd*(floor(margin/2) - 2*floor(margin/4))}
vmargin2 margin2 0 {vdd*(floor(margin/4) - 2*floor(margin/8))}
vdwell0 dwell0 0 {vdd*(floor(dwell/1) - 2*floor(dwell/2))}
vdwell1 dwell1 0 {vdd*(floor(dwell/2) - 2*floor(dwell/4))}
vdwell2 dwell2 0 {vdd*(floor(dwell/4) - 2*floor(dwell/8))}
vdwell3 dwell3 0 {vdd*(floor(dwell/8) - 2*floor(dwell/16))}
vsettle0 settle0 0 dc 0
vsettle1 settle1 0 dc 0
vsettle2 settle2 0 dc 0
vsettle3 settle3 0 dc 0
vsettle4 settle4 0 dc 0
vreset rst_n 0 pwl(0 0 2m 0 2.001m {vdd})

* controller and host, co-simulated on the 1.024 kHz tick
* the start of each tick edge is an analog breakpoint too, because every co-simulated output changes on one,
* and the slow edges keep the solver from restarting at a tiny step after each of them
vtick tick 0 pulse(0 1 488.28125u 100u 100u 388.28125u 976.5625u)
rtick tick 0 1meg
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/retention_host.vvp"]
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model to_wire dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
ainputs [rst_n settle4 settle3 settle2 settle1 settle0 margin2 margin1 margin0 dwell3 dwell2 dwell1 dwell0 flip7 flip6
+ flip5 flip4 flip3 flip2 flip1 flip0 dout]
+ [d_rst_n d_settle4 d_settle3 d_settle2 d_settle1 d_settle0 d_margin2 d_margin1 d_margin0 d_dwell3 d_dwell2
+ d_dwell1 d_dwell0 d_flip7 d_flip6 d_flip5 d_flip4 d_flip3 d_flip2 d_flip1 d_flip0 d_dout] to_logic
ahost [d_rst_n d_settle4 d_settle3 d_settle2 d_settle1 d_settle0 d_margin2 d_margin1 d_margin0 d_dwell3 d_dwell2
+ d_dwell1 d_dwell0 d_flip7 d_flip6 d_flip5 d_flip4 d_flip3 d_flip2 d_flip1 d_flip0 d_dout]
+ [d_clk d_code4 d_code3 d_code2 d_code1 d_code0 d_crst d_sclk d_sleep d_active d_pre_n d_we d_sae
+ d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0
+ d_csel15 d_csel14 d_csel13 d_csel12 d_csel11 d_csel10 d_csel9 d_csel8 d_csel7 d_csel6 d_csel5 d_csel4 d_csel3 d_csel2 d_csel1 d_csel0
+ d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+ d_ret d_ready d_suspect d_done d_settled1 d_settled0 d_first3 d_first2 d_first1 d_first0 d_errors9 d_errors8 d_errors7 d_errors6 d_errors5 d_errors4 d_errors3 d_errors2 d_errors1 d_errors0] host

* controller outputs through the kit's buffers
acontrol [d_code0 d_code1 d_code2 d_code3 d_code4 d_crst d_sclk d_sleep d_active]
+ [c_code0 c_code1 c_code2 c_code3 c_code4 c_crst c_sclk c_sleep c_active] to_wire
xbuffer_code0 c_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 c_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code2 c_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code3 c_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code4 c_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_crst c_crst vss vss vdd vdd crst sky130_fd_sc_hd__buf_2
xbuffer_sclk c_sclk vss vss vdd vdd sclk sky130_fd_sc_hd__buf_2
xbuffer_sleep c_sleep vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2
xbuffer_active c_active vss vss vdd vdd active sky130_fd_sc_hd__buf_2

* host array access through 1 kohm
aaccess [d_pre_n d_we d_sae d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13
+ d_wl14 d_wl15 d_csel0 d_csel1 d_csel2 d_csel3 d_csel4 d_csel5 d_csel6 d_csel7 d_csel8 d_csel9 d_csel10
+ d_csel11 d_csel12 d_csel13 d_csel14 d_csel15 d_din0 d_din1 d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8
+ d_din9 d_din10 d_din11 d_din12 d_din13 d_din14 d_din15]
+ [h_pre_n h_we h_sae h_wl0 h_wl1 h_wl2 h_wl3 h_wl4 h_wl5 h_wl6 h_wl7 h_wl8 h_wl9 h_wl10 h_wl11 h_wl12 h_wl13
+ h_wl14 h_wl15 h_csel0 h_csel1 h_csel2 h_csel3 h_csel4 h_csel5 h_csel6 h_csel7 h_csel8 h_csel9 h_csel10
+ h_csel11 h_csel12 h_csel13 h_csel14 h_csel15 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8
+ h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15] to_wire
raccess_pre_n h_pre_n pre_n 1k
raccess_we h_we we 1k
raccess_sae h_sae sae 1k
raccess_wl0 h_wl0 wl0 1k
raccess_wl1 h_wl1 wl1 1k
raccess_wl2 h_wl2 wl2 1k
raccess_wl3 h_wl3 wl3 1k
raccess_wl4 h_wl4 wl4 1k
raccess_wl5 h_wl5 wl5 1k
raccess_wl6 h_wl6 wl6 1k
raccess_wl7 h_wl7 wl7 1k
raccess_wl8 h_wl8 wl8 1k
raccess_wl9 h_wl9 wl9 1k
raccess_wl10 h_wl10 wl10 1k
raccess_wl11 h_wl11 wl11 1k
raccess_wl12 h_wl12 wl12 1k
raccess_wl13 h_wl13 wl13 1k
raccess_wl14 h_wl14 wl14 1k
raccess_wl15 h_wl15 wl15 1k
raccess_csel0 h_csel0 csel0 1k
raccess_csel1 h_csel1 csel1 1k
raccess_csel2 h_csel2 csel2 1k
raccess_csel3 h_csel3 csel3 1k
raccess_csel4 h_csel4 csel4 1k
raccess_csel5 h_csel5 csel5 1k
raccess_csel6 h_csel6 csel6 1k
raccess_csel7 h_csel7 csel7 1k
raccess_csel8 h_csel8 csel8 1k
raccess_csel9 h_csel9 csel9 1k
raccess_csel10 h_csel10 csel10 1k
raccess_csel11 h_csel11 csel11 1k
raccess_csel12 h_csel12 csel12 1k
raccess_csel13 h_csel13 csel13 1k
raccess_csel14 h_csel14 csel14 1k
raccess_csel15 h_csel15 csel15 1k
raccess_din0 h_din0 din0 1k
raccess_din1 h_din1 din1 1k
raccess_din2 h_din2 din2 1k
raccess_din3 h_din3 din3 1k
raccess_din4 h_din4 din4 1k
raccess_din5 h_din5 din5 1k
raccess_din6 h_din6 din6 1k
raccess_din7 h_din7 din7 1k
raccess_din8 h_din8 din8 1k
raccess_din9 h_din9 din9 1k
raccess_din10 h_din10 din10 1k
raccess_din11 h_din11 din11 1k
raccess_din12 h_din12 din12 1k
raccess_din13 h_din13 din13 1k
raccess_din14 h_din14 din14 1k
raccess_din15 h_din15 din15 1k

* observed host state
aobserve [d_clk d_ret d_ready d_suspect d_done d_settled0 d_settled1 d_first0 d_first1 d_first2 d_first3 d_errors0
+ d_errors1 d_errors2 d_errors3 d_errors4 d_errors5 d_errors6 d_errors7 d_errors8 d_errors9]
+ [o_clk o_ret o_ready o_suspect o_done o_settled0 o_settled1 o_first0 o_first1 o_first2 o_first3 o_errors0
+ o_errors1 o_errors2 o_errors3 o_errors4 o_errors5 o_errors6 o_errors7 o_errors8 o_errors9] to_wire

.control
option klu gmin=1e-18 abstol=1e-18 itl1=1000 itl2=1000

* majority canary trip in dc, in a second ngspice because d_cosim runs one analysis only
* the regulator and the latches are switched off and every array row is held in a write, because each of them
* would otherwise make every DC step take gmin stepping
shell bash $ROOT/benches/trip_search.sh trip.ctl prefix=xtop. off:xregulator=vdd off:xregulator=vrail off:xsense=vdd tie:c_active={vdd} tie:h_pre_n={vdd} tie:h_we={vdd} tie:h_wl0={vdd} tie:h_wl1={vdd} tie:h_wl2={vdd} tie:h_wl3={vdd} tie:h_wl4={vdd} tie:h_wl5={vdd} tie:h_wl6={vdd} tie:h_wl7={vdd} tie:h_wl8={vdd} tie:h_wl9={vdd} tie:h_wl10={vdd} tie:h_wl11={vdd} tie:h_wl12={vdd} tie:h_wl13={vdd} tie:h_wl14={vdd} tie:h_wl15={vdd} tie:h_din0={vdd} tie:h_din2={vdd} tie:h_din4={vdd} tie:h_din6={vdd} tie:h_din8={vdd} tie:h_din10={vdd} tie:h_din12={vdd} tie:h_din14={vdd}
load trip.raw
let trip_rail = trip_result[0]
let supply = trip_result[1]
let margin_code = trip_result[2]
let dwell_code = trip_result[3]
let knob_code = trip_result[4]
* the search stops at the first code whose tap lies below the trip
let trip_code = ceil(120*trip_rail/supply - 17) - 1
if trip_code < 0
  let trip_code = 0
end
let settle_code = trip_code + margin_code
if settle_code > 31
  let settle_code = 31
end
let bit = floor(settle_code/1) - 2*floor(settle_code/2)
let level = bit*supply
alter vsettle0 dc = $&level
let bit = floor(settle_code/2) - 2*floor(settle_code/4)
let level = bit*supply
alter vsettle1 dc = $&level
let bit = floor(settle_code/4) - 2*floor(settle_code/8)
let level = bit*supply
alter vsettle2 dc = $&level
let bit = floor(settle_code/8) - 2*floor(settle_code/16)
let level = bit*supply
alter vsettle3 dc = $&level
let bit = floor(settle_code/16) - 2*floor(settle_code/32)
let level = bit*supply
alter vsettle4 dc = $&level
let trip_mv = 1000*trip_rail
set supply = "$&supply"
set knob = "$&knob_code"
set margin = "$&margin_code"
set dwell = "$&dwell_code"
set trip_mv = "$&trip_mv"
set trip_code = "$&trip_code"
set settle_code = "$&settle_code"

* search from settle + 4, hold mode at the settled code, read back after each
alter rrail_force = 1e12
alter vsupply dc = 0
tran 1m 3.2 0 2m
let supply = $supply
let last = length(time) - 1
let done = v(o_done)[last] gt supply/2
let settled_count = (v(o_settled0)[last] gt supply/2) + 2*(v(o_settled1)[last] gt supply/2)
let first_count = 1*(v(o_first0)[last] gt supply/2) + 2*(v(o_first1)[last] gt supply/2) + 4*(v(o_first2)[last] gt supply/2) + 8*(v(o_first3)[last] gt supply/2)
let error_count = 1*(v(o_errors0)[last] gt supply/2) + 2*(v(o_errors1)[last] gt supply/2) + 4*(v(o_errors2)[last] gt supply/2) + 8*(v(o_errors3)[last] gt supply/2) + 16*(v(o_errors4)[last] gt supply/2) + 32*(v(o_errors5)[last] gt supply/2) + 64*(v(o_errors6)[last] gt supply/2) + 128*(v(o_errors7)[last] gt supply/2) + 256*(v(o_errors8)[last] gt supply/2) + 512*(v(o_errors9)[last] gt supply/2)
let settled = settled_count eq 2

* rail over the first hold, from one tick after READY
meas tran t_ready when v(o_ready)=0.9 rise=1
let t_from = t_ready + 1m
let t_to = t_ready + 6m
meas tran rail avg v(vrail) from=$&t_from to=$&t_to
meas tran code_bit0 find v(code0) at=$&t_from
meas tran code_bit1 find v(code1) at=$&t_from
meas tran code_bit2 find v(code2) at=$&t_from
meas tran code_bit3 find v(code3) at=$&t_from
meas tran code_bit4 find v(code4) at=$&t_from
let settled_code = 1*(code_bit0 gt supply/2) + 2*(code_bit1 gt supply/2) + 4*(code_bit2 gt supply/2) + 8*(code_bit3 gt supply/2) + 16*(code_bit4 gt supply/2)
let rail_mv = 1000*rail

echo "knob = $knob"
echo "margin = $margin"
echo "dwell = $dwell"
echo "trip_mv = $trip_mv"
echo "trip_code = $trip_code"
echo "settle_code = $settle_code"
echo "settled_code = $&settled_code"
echo "first_count = $&first_count"
echo "settled = $&settled"
echo "rail_mv = $&rail_mv"
if done
  echo "errors = $&error_count"
else
  echo "host did not finish both retention periods"
end

echo $&rail > rail.txt
.endc
.end
