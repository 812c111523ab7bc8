canary_bank trip, raise, flip time and reset write, read through canary_sense
.include ../cells/canary_bank.spice
.include ../cells/canary_sense.spice
.include ../cells/bitcell.spice
.param vdd=1.8
.param knob=2
* the dc sweeps need up to a few hundred newton steps a point at 0 c, and a point that runs out
* of steps is solved again from scratch, which loses the held state
.option gmin=1e-20 abstol=1e-21 method=gear itl1=1000 itl2=1000

vdd0 vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* rail through the follower output impedance, buffer load on the rail
vrail_src rail_src 0 dc 0.6 pwl(0 0.6)
rrail rail_src vrail 1k
crail vrail 0 100p

* one nominal bitcell on its own rail, for the retention voltage
vcell_src cell_src 0 dc 0.8
rcell cell_src cell_rail 1k
xcell cell_rail cell_rail 0 cell_rail 0 bitcell

* knob tap from the string
vknob_src knob_src 0 {knob*0.015*vdd/1.8}
rknob knob_src vknob 1meg

* crst from a controller buffer
vcrst_src crst_src 0 pwl(0 0)
rcrst crst_src crst 1k
ccrst crst 0 5f

* sclk through a kit-device buffer
vclock clock_src 0 pwl(0 0)
rclock clock_src clock_in 1k
xclock_n1 clock_mid clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclock_p1 clock_mid clock_in vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclock_n2 sclk clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclock_p2 sclk clock_mid vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* flipped start for the reset test
* junction-free kit devices pull every q low before crst, then sit at -0.3 v so that they leak nothing
vforce force 0 pwl(0 -0.3)
xforce0 q0 force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
xforce1 q1 force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
xforce2 q2 force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
xforce3 q3 force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
xforce4 q4 force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
xforce5 q5 force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
xforce6 q6 force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
xforce7 q7 force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0

xbank vdd 0 vrail vknob crst q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 canary_bank
xsense vdd 0 sclk q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7 canary_sense

* controller input load
cflip0 flip0 0 2f
cflip1 flip1 0 2f
cflip2 flip2 0 2f
cflip3 flip3 0 2f
cflip4 flip4 0 2f
cflip5 flip5 0 2f
cflip6 flip6 0 2f
cflip7 flip7 0 2f

* forced time points through the one decision of the reset test
vsteps steps 0 pwl(0 0 30u 0 30.00025u 1m 30.0005u 0 30.00075u 1m 30.001u 0 30.00125u 1m 30.0015u 0 30.00175u 1m
+ 30.002u 0 30.0025u 1m 30.003u 0 30.0035u 1m 30.004u 0 30.005u 1m 30.006u 0 30.007u 1m 30.008u 0 30.009u 1m
+ 30.01u 0 30.012u 1m 30.014u 0 30.016u 1m 30.018u 0 30.02u 1m 30.025u 0 30.03u 1m 30.04u 0)
rsteps steps 0 1meg

.nodeset v(q0)=0.6 v(q1)=0.6 v(q2)=0.6 v(q3)=0.6 v(q4)=0.6 v(q5)=0.6 v(q6)=0.6 v(q7)=0.6
+ v(qb0)=0 v(qb1)=0 v(qb2)=0 v(qb3)=0 v(qb4)=0 v(qb5)=0 v(qb6)=0 v(qb7)=0 v(xcell.q)=0.8 v(xcell.qb)=0

.save v(q0) v(qb0) v(xbank.xcanary0.foot) v(xcell.q) v(xcell.qb) v(knob_src) v(vdd)
.save v(flip0) v(flip1) v(flip2) v(flip3) v(flip4) v(flip5) v(flip6) v(flip7)
.save @m.xbank.xcanary0.xpg_qb.msky130_fd_pr__nfet_01v8[id] @m.xbank.xcanary0.xpu_qb.msky130_fd_pr__pfet_01v8[id]
.save @m.xbank.xcanary0.xfoot.msky130_fd_pr__nfet_01v8[id] @m.xbank.xcanary0.xfeed.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

* canary rail swept down from a held state, cell rail held
* a state counts as lost once q - qb falls below 5 mv, the same rule for canary and cell
dc vrail_src 0.6 0.05 -0.001
let full = v(vdd)[0]
let knob = floor(v(knob_src)[0]/(0.015*full/1.8)+0.5)
let margin = v(q0)-v(qb0)
meas dc trip when margin=0.005 fall=last > /dev/null
meas dc raise find v(xbank.xcanary0.foot) at=0.6 > /dev/null
meas dc i_access find @m.xbank.xcanary0.xpg_qb.msky130_fd_pr__nfet_01v8[id] at=0.6 > /dev/null
meas dc i_pmos find @m.xbank.xcanary0.xpu_qb.msky130_fd_pr__pfet_01v8[id] at=0.6 > /dev/null
meas dc i_footer find @m.xbank.xcanary0.xfoot.msky130_fd_pr__nfet_01v8[id] at=0.6 > /dev/null
meas dc i_feed find @m.xbank.xcanary0.xfeed.msky130_fd_pr__nfet_01v8[id] at=0.6 > /dev/null
let raise_mv = 1000*raise
let i_access_fa = 1e15*i_access
let i_pmos_fa = 1e15*i_pmos
let i_footer_fa = 1e15*i_footer
let i_feed_fa = 1e15*i_feed
let trip_mv = 1000*trip
set full = $&full
set raise = $&raise
let half = trip-0.0075*full/1.8
let step = trip-0.015*full/1.8
set half = $&half
set step = $&step
echo "raise_mv = $&raise_mv"
echo "i_access_fa = $&i_access_fa"
echo "i_pmos_fa = $&i_pmos_fa"
echo "i_footer_fa = $&i_footer_fa"
echo "i_feed_fa = $&i_feed_fa"
echo "trip_mv = $&trip_mv"
set trip_value = $&trip_mv
set knob_value = $&knob

* cell rail swept down, canary rail held at 0.8 v
alter vrail_src dc=0.8
dc vcell_src 0.8 0.02 -0.001
let cell_margin = v(xcell.q)-v(xcell.qb)
meas dc retention when cell_margin=0.005 fall=last > /dev/null
let cell_drv_mv = 1000*retention
let trip_lead_mv = $trip_value-cell_drv_mv
echo "cell_drv_mv = $&cell_drv_mv"
echo "trip_lead_mv = $&trip_lead_mv"

* flip time half a step and one step below the trip, from the dc state at 0.6 v
* abstol goes back up for the transients, which fail to converge at 30 us with 1e-21
option abstol=1e-18
alter @vrail_src[pwl] = [ 0 0.6 10u 0.6 11u $half ]
tran 10u 2 0 20m
meas tran flip_half when v(q0)=v(qb0) fall=1 > /dev/null
let flip_half_ms = 1000*(flip_half-11u)
echo "flip_half_ms = $&flip_half_ms"

alter @vrail_src[pwl] = [ 0 0.6 10u 0.6 11u $step ]
tran 10u 2 0 20m
meas tran flip_step when v(q0)=v(qb0) fall=1 > /dev/null
let flip_step_ms = 1000*(flip_step-11u)
echo "flip_step_ms = $&flip_step_ms"

* reset write at full supply after a flipped start, one read, then the rail falls to 0.6 v
alter @vforce[pwl] = [ 0 $full 2u $full 3u -0.3 ]
alter @vrail_src[pwl] = [ 0 $full 40u $full 50u 0.6 ]
alter @vcrst_src[pwl] = [ 0 0 10u 0 10.002u $full 12u $full 12.002u 0 ]
alter @vclock[pwl] = [ 0 0 30u 0 30.002u $full 38u $full 38.002u 0 ]
tran 0.1u 1 0 20m
meas tran read0 find v(flip0) at=36u > /dev/null
meas tran read1 find v(flip1) at=36u > /dev/null
meas tran read2 find v(flip2) at=36u > /dev/null
meas tran read3 find v(flip3) at=36u > /dev/null
meas tran read4 find v(flip4) at=36u > /dev/null
meas tran read5 find v(flip5) at=36u > /dev/null
meas tran read6 find v(flip6) at=36u > /dev/null
meas tran read7 find v(flip7) at=36u > /dev/null
let crst_unflipped = (read0 lt $full/2) + (read1 lt $full/2) + (read2 lt $full/2) + (read3 lt $full/2) + (read4 lt $full/2) + (read5 lt $full/2) + (read6 lt $full/2) + (read7 lt $full/2)
echo "crst_unflipped = $&crst_unflipped"

* raise settled once the footer node stays within 10% of its dc value
let distance = abs(v(xbank.xcanary0.foot)-$raise)/$raise
meas tran built when distance=0.1 cross=last > /dev/null
let raise_build_ms = 1000*(built-50u)
echo "raise_build_ms = $&raise_build_ms"
echo "knob = $knob_value"
.endc
.end
