regulator start-up from a zero rail and entry from full supply
.param vdd=1.8
.param iful=0.31u
.include ../cells/retention_dac.spice
.include ../cells/regulator.spice
.include ../cells/buffer_rest.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramp over 10 us
vdd0 vdd 0 pwl(0 0 10u {vdd})

* code 31 and code 0 through 1 kohm, knob 0
vone one 0 pwl(0 0 10u {vdd})
rone one hi 1k
rzero lo 0 1k

* start-up, sleep high from power-up
rsl0 one sl0 1k
xbs0 sl0 0 0 vdd vdd sleep0 sky130_fd_sc_hd__buf_2
xd31 vdd 0 hi hi hi hi hi lo lo lo ref31 kn31 retention_dac
xr31 vdd 0 ref31 rail31 sleep0 regulator
xb31 rail31 0 buffer_rest
xd0 vdd 0 lo lo lo lo lo lo lo lo ref0 kn0 retention_dac
xr0 vdd 0 ref0 rail0 sleep0 regulator
xb0 rail0 0 buffer_rest

* entry from full supply at codes 31 and 0, sleep rises at 1.5 ms, bleed only and full load
vsl1 sl1 0 pwl(0 0 1.5m 0 1.501m {vdd})
rsl1 sl1 sl1r 1k
xbs1 sl1r 0 0 vdd vdd sleep1 sky130_fd_sc_hd__buf_2
xde vdd 0 hi hi hi hi hi lo lo lo refe kne retention_dac
xre vdd 0 refe raile sleep1 regulator
xbe raile 0 buffer_rest
xdf vdd 0 hi hi hi hi hi lo lo lo reff knf retention_dac
xrf vdd 0 reff railf sleep1 regulator
xbf railf 0 buffer_rest
* ff 70 c buffer leakage at the rail, added to the corner's own
iful railf 0 {iful}
xdg vdd 0 lo lo lo lo lo lo lo lo refg kng retention_dac
xrg vdd 0 refg railg sleep1 regulator
xbg railg 0 buffer_rest
xdh vdd 0 lo lo lo lo lo lo lo lo refh knh retention_dac
xrh vdd 0 refh railh sleep1 regulator
xbh railh 0 buffer_rest
ifulh railh 0 {iful}

.control
set num_threads=1
save rail31 ref31 rail0 ref0 raile refe railf reff railg refg railh refh
tran 1u 3m

let err31 = abs(v(rail31) - v(ref31))
let err0 = abs(v(rail0) - v(ref0))
meas tran t31 when err31=5m cross=last
meas tran t0 when err0=5m cross=last
let settle_us = (t31 - 10u) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
let settle_us = (t0 - 10u) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"

meas tran pp31 pp v(rail31) from=2.5m to=3m
meas tran pp0 pp v(rail0) from=2.5m to=3m
let ripple_mv = pp31 * 1000
echo "ripple_mv = $&ripple_mv"
let ripple_mv = pp0 * 1000
echo "ripple_mv = $&ripple_mv"

meas tran tge find v(refe) at=3m
meas tran mine min v(raile) from=1.5m to=3m
meas tran tgf find v(reff) at=3m
meas tran minf min v(railf) from=1.5m to=3m
meas tran tgg find v(refg) at=3m
meas tran ming min v(railg) from=1.5m to=3m
meas tran tgh find v(refh) at=3m
meas tran minh min v(railh) from=1.5m to=3m
let entry_dip_mv = (tge - mine) * 1000
echo "entry_dip_mv = $&entry_dip_mv"
let entry_dip_mv = (tgf - minf) * 1000
echo "entry_dip_mv = $&entry_dip_mv"
let entry_dip_mv = (tgg - ming) * 1000
echo "entry_dip_mv = $&entry_dip_mv"
let entry_dip_mv = (tgh - minh) * 1000
echo "entry_dip_mv = $&entry_dip_mv"

* rail error one tick after the sleep edge
meas tran ree find v(raile) at=2.5m
meas tran rfe find v(refe) at=2.5m
meas tran rff find v(railf) at=2.5m
meas tran rfr find v(reff) at=2.5m
meas tran rgg find v(railg) at=2.5m
meas tran rgr find v(refg) at=2.5m
meas tran rhh find v(railh) at=2.5m
meas tran rhr find v(refh) at=2.5m
let entry_error_mv = (ree - rfe) * 1000
echo "entry_error_mv = $&entry_error_mv"
let entry_error_mv = (rff - rfr) * 1000
echo "entry_error_mv = $&entry_error_mv"
let entry_error_mv = (rgg - rgr) * 1000
echo "entry_error_mv = $&entry_error_mv"
let entry_error_mv = (rhh - rhr) * 1000
echo "entry_error_mv = $&entry_error_mv"
.endc
.end
