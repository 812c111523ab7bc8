retention dac: code and knob sweep, string current, settling
.param vdd=1.8
.param tstep=20u
.include ../cells/retention_dac.spice

vdd0 vdd 0 {vdd}
vdac vdd vdac 0

xdac vdac 0 c0 c1 c2 c3 c4 k0 k1 k2 vref vknob retention_dac

* next stages: ota input pair gate on vref, eight footer gates on vknob
xloadref vref 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xloadknob vknob 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* binary count of the code, one step per tstep, then a full-scale step 31 to 0
vc0 s0 0 pulse(0 {vdd} {tstep} 1n 1n {tstep-1n} {2*tstep})
vc1 s1 0 pulse(0 {vdd} {2*tstep} 1n 1n {2*tstep-1n} {4*tstep})
vc2 s2 0 pulse(0 {vdd} {4*tstep} 1n 1n {4*tstep-1n} {8*tstep})
vc3 s3 0 pulse(0 {vdd} {8*tstep} 1n 1n {8*tstep-1n} {16*tstep})
vc4 s4 0 pulse(0 {vdd} {16*tstep} 1n 1n {16*tstep-1n} {32*tstep})
rc0 s0 c0 1k
rc1 s1 c1 1k
rc2 s2 c2 1k
rc3 s3 c3 1k
rc4 s4 c4 1k

* knob count, four code steps each
vk0 t0 0 pulse(0 {vdd} {4*tstep} 1n 1n {4*tstep-1n} {8*tstep})
vk1 t1 0 pulse(0 {vdd} {8*tstep} 1n 1n {8*tstep-1n} {16*tstep})
vk2 t2 0 pulse(0 {vdd} {16*tstep} 1n 1n {16*tstep-1n} {32*tstep})
rk0 t0 k0 1k
rk1 t1 k1 1k
rk2 t2 k2 1k

.control
set num_threads=1
save vref vknob vdac#branch
tran 50n 660u

let tstep = 20u
let code = 0
let vout = vector(32)
while code < 32
  let tsample = (code + 1) * tstep - 1u
  meas tran vcode find v(vref) at=$&tsample
  let vout[code] = vcode
  let code = code + 1
end

let knob = 0
let kout = vector(8)
while knob < 8
  let tsample = (knob + 1) * 4 * tstep - 1u
  meas tran vtap find v(vknob) at=$&tsample
  let kout[knob] = vtap
  let knob = knob + 1
end

let vref0_mv = vout[0] * 1000
let vref31_mv = vout[31] * 1000
let step_mv = (vout[31] - vout[0]) / 31 * 1000
let dnl_max_lsb = 0
let code = 0
while code < 31
  let dnl = abs((vout[code + 1] - vout[code]) * 1000 / step_mv - 1)
  if dnl > dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  let code = code + 1
end
echo "vref0_mv = $&vref0_mv"
echo "vref31_mv = $&vref31_mv"
echo "step_mv = $&step_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"

let knob = 0
while knob < 8
  let tap_mv = kout[knob] * 1000
  echo "vknob{$&knob}_mv = $&tap_mv"
  let knob = knob + 1
end

meas tran idac avg vdac#branch from=5u to=19u
let istring_na = idac * 1e9
echo "istring_na = $&istring_na"

* settling of the full-scale step from code 31 to code 0 to within 1 mv
let tedge = 32 * tstep
let tlate = 33 * tstep - 0.5u
meas tran vfinal find v(vref) at=$&tlate
let vband = vfinal + 1m
meas tran tsettle when v(vref)=$&vband fall=last
let settle_us = (tsettle - tedge) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
