regulator start-up from a zero rail, entry from full supply and dac steps in retention
.param vdd=1.8
.param iful=0.31u
.param ibuffer=1.05u
.include ../cells/retention_dac.spice
.include ../cells/regulator.spice
.include ../cells/buffer_rest.spice
.include ../cells/sram_array.spice
.include ../cells/canary_bank.spice
.include ../cells/canary_sense.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramp over 10 us
vdd0 vdd 0 pwl(0 0 10u {vdd})

* codes 31, 16 and 0 through 1 kohm, knob 0
* the regulators of one group share a dac, which loads its vref with several input pairs
vone one 0 pwl(0 0 10u {vdd})
rone one hi 1k
rzero lo 0 1k

* start-up, sleep high from power-up, buffer alone and buffer with 300 pf
rsl0 one sl0 1k
xbs0 sl0 0 0 vdd vdd sleep0 sky130_fd_sc_hd__buf_2
xdu31 vdd 0 hi hi hi hi hi lo lo lo refu31 knu31 retention_dac
xdu0 vdd 0 lo lo lo lo lo lo lo lo refu0 knu0 retention_dac
xr31 vdd 0 refu31 rail31 sleep0 regulator
xb31 rail31 0 buffer_rest
xr0 vdd 0 refu0 rail0 sleep0 regulator
xb0 rail0 0 buffer_rest
xr31l vdd 0 refu31 rail31l sleep0 regulator
xb31l rail31l 0 buffer_rest
xc31l rail31l 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
xr0l vdd 0 refu0 rail0l sleep0 regulator
xb0l rail0l 0 buffer_rest
xc0l rail0l 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500

* entry after a long active period at 1.5 ms and after a one-tick active period at 3.977 ms
vsl1 sl1 0 pwl(0 0 1.5m 0 1.501m {vdd} 3m {vdd} 3.001m 0 3.9766m 0 3.9776m {vdd})
rsl1 sl1 sl1r 1k
xbs1 sl1r 0 0 vdd vdd sleep1 sky130_fd_sc_hd__buf_2
xd31 vdd 0 hi hi hi hi hi lo lo lo ref31 kn31 retention_dac
xd16 vdd 0 lo lo lo lo hi lo lo lo ref16 kn16 retention_dac
xd0 vdd 0 lo lo lo lo lo lo lo lo ref0 kn0 retention_dac

* entry loads
* small: 65 pf alone, the low end of the buffer's capacitance, with the whole buffer's leakage as a sink at full load
* large: the buffer with 300 pf more, 450 to 550 pf, with the ff 70 c buffer leakage added at full load
xe31bs vdd 0 ref31 e31bs sleep1 regulator
xc31bs e31bs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
xe31bl vdd 0 ref31 e31bl sleep1 regulator
xb31bl e31bl 0 buffer_rest
xc31bl e31bl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
xe31fs vdd 0 ref31 e31fs sleep1 regulator
xc31fs e31fs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
i31fs e31fs 0 {ibuffer}
xe31fl vdd 0 ref31 e31fl sleep1 regulator
xb31fl e31fl 0 buffer_rest
xc31fl e31fl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
i31fl e31fl 0 {iful}

* entry into the top-level rail load at code 16, knob 2, with the controller's sequence
* code 31 in active mode, the start code and crst two ticks before the first sleep edge and crst falling one tick
* before it, as the controller does; the one-tick active period has crst high for its first half
vtc tc 0 pwl(0 {vdd} 0.0468m {vdd} 0.0478m 0)
rtc tc tcr 1k
xbtc0 tcr 0 0 vdd vdd tcode0 sky130_fd_sc_hd__buf_2
xbtc1 tcr 0 0 vdd vdd tcode1 sky130_fd_sc_hd__buf_2
xbtc2 tcr 0 0 vdd vdd tcode2 sky130_fd_sc_hd__buf_2
xbtc3 tcr 0 0 vdd vdd tcode3 sky130_fd_sc_hd__buf_2
vtr tr 0 pwl(0 0 0.0468m 0 0.0478m {vdd} 0.5234m {vdd} 0.5244m 0 3m 0 3.001m {vdd} 3.4883m {vdd} 3.4893m 0)
rtr tr trr 1k
xbtr trr 0 0 vdd vdd tcrst sky130_fd_sc_hd__buf_2
xdtop vdd 0 tcode0 tcode1 tcode2 tcode3 hi lo hi lo reftop kntop retention_dac
xetop vdd 0 reftop etop sleep1 regulator

* array in retention (active low: word lines low, bit lines precharged to the rail), rest of the buffer,
* canaries with their latches idle, and the wire loads of the top level
xatop vdd 0 etop lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ tdout sram_array
xbtop etop 0 buffer_rest
xctop vdd 0 etop kntop tcrst tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tqb0 tqb1 tqb2 tqb3 tqb4 tqb5 tqb6 tqb7 canary_bank
xstop vdd 0 lo tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tqb0 tqb1 tqb2 tqb3 tqb4 tqb5 tqb6 tqb7
+ tflip0 tflip1 tflip2 tflip3 tflip4 tflip5 tflip6 tflip7 canary_sense
xtflip0 tflip0 0 0 vdd vdd tsink0 sky130_fd_sc_hd__inv_1
xtflip1 tflip1 0 0 vdd vdd tsink1 sky130_fd_sc_hd__inv_1
xtflip2 tflip2 0 0 vdd vdd tsink2 sky130_fd_sc_hd__inv_1
xtflip3 tflip3 0 0 vdd vdd tsink3 sky130_fd_sc_hd__inv_1
xtflip4 tflip4 0 0 vdd vdd tsink4 sky130_fd_sc_hd__inv_1
xtflip5 tflip5 0 0 vdd vdd tsink5 sky130_fd_sc_hd__inv_1
xtflip6 tflip6 0 0 vdd vdd tsink6 sky130_fd_sc_hd__inv_1
xtflip7 tflip7 0 0 vdd vdd tsink7 sky130_fd_sc_hd__inv_1
cwire_reftop reftop 0 40f
cwire_kntop kntop 0 60f
cwire_etop etop 0 2p

* code 16 large bleed-only case metered for the regulator's own supply current
vmeter vdd vdd16 0
vbuffer_meter e16bl e16blb 0
xe16bs vdd 0 ref16 e16bs sleep1 regulator
xc16bs e16bs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
xe16bl vdd16 0 ref16 e16bl sleep1 regulator
xb16bl e16blb 0 buffer_rest
xc16bl e16bl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
xe16fs vdd 0 ref16 e16fs sleep1 regulator
xc16fs e16fs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
i16fs e16fs 0 {ibuffer}
xe16fl vdd 0 ref16 e16fl sleep1 regulator
xb16fl e16fl 0 buffer_rest
xc16fl e16fl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
i16fl e16fl 0 {iful}

xe0bs vdd 0 ref0 e0bs sleep1 regulator
xc0bs e0bs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
xe0bl vdd 0 ref0 e0bl sleep1 regulator
xb0bl e0bl 0 buffer_rest
xc0bl e0bl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
xe0fs vdd 0 ref0 e0fs sleep1 regulator
xc0fs e0fs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
i0fs e0fs 0 {ibuffer}
xe0fl vdd 0 ref0 e0fl sleep1 regulator
xb0fl e0fl 0 buffer_rest
xc0fl e0fl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
i0fl e0fl 0 {iful}

* dac step in retention, code 16 to 17 at 1.5 ms and back at 2.5 ms, sleep high from power-up
vstep step 0 pwl(0 0 1.5m 0 1.501m {vdd} 2.5m {vdd} 2.501m 0)
rstep step stepr 1k
xds vdd 0 stepr lo lo lo hi lo lo lo refs kns retention_dac
xsbs vdd 0 refs sbs sleep0 regulator
xcbs sbs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
xsfs vdd 0 refs sfs sleep0 regulator
xcfs sfs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
isfs sfs 0 {ibuffer}
xsbl vdd 0 refs sbl sleep0 regulator
xbbl sbl 0 buffer_rest
xcbl sbl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500

.control
set num_threads=1

* klu halves the run with the array on a rail, and its figures agree with the default solver's within 5 uV
option klu
save rail31 rail0 rail31l rail0l refu31 refu0 ref31 ref16 ref0 refs sbs sfs sbl
+ e31bs e31bl e31fs e31fl e16bs e16bl e16fs e16fl e0bs e0bl e0fs e0fl
+ vmeter#branch vbuffer_meter#branch reftop etop
tran 1u 5.2m

* start-up settling and ripple
let error31 = abs(v(rail31) - v(refu31))
let error0 = abs(v(rail0) - v(refu0))
let error31l = abs(v(rail31l) - v(refu31))
let error0l = abs(v(rail0l) - v(refu0))
meas tran t31 when error31=5m cross=last
meas tran t0 when error0=5m cross=last
meas tran t31l when error31l=5m cross=last
meas tran t0l when error0l=5m cross=last
foreach settle $&t31 $&t0 $&t31l $&t0l
  let settle_us = ($settle - 10u) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
meas tran pp31 pp v(rail31) from=2.5m to=3m
meas tran pp0 pp v(rail0) from=2.5m to=3m
meas tran pp31l pp v(rail31l) from=2.5m to=3m
meas tran pp0l pp v(rail0l) from=2.5m to=3m
foreach ripple $&pp31 $&pp0 $&pp31l $&pp0l
  let ripple_mv = $ripple * 1000
  echo "ripple_mv = $&ripple_mv"
end

* entry error 1 ms after each sleep edge and dip below vref until the next edge
foreach code 31 16 0
  foreach case bs bl fs fl
    meas tran target1 find v(ref$code) at=2.5m
    meas tran rail1 find v(e$code$case) at=2.5m
    meas tran low1 min v(e$code$case) from=1.5m to=3m
    meas tran target2 find v(ref$code) at=4.9766m
    meas tran rail2 find v(e$code$case) at=4.9766m
    meas tran low2 min v(e$code$case) from=3.9766m to=5.2m
    let entry_error_mv = (rail1 - target1) * 1000
    echo "entry_error_mv = $&entry_error_mv"
    let entry_error_mv = (rail2 - target2) * 1000
    echo "entry_error_mv = $&entry_error_mv"
    let entry_dip_mv = (target1 - low1) * 1000
    echo "entry_dip_mv = $&entry_dip_mv"
    let entry_dip_mv = (target2 - low2) * 1000
    echo "entry_dip_mv = $&entry_dip_mv"
  end
end

* the same for the top-level load
meas tran target1 find v(reftop) at=2.5m
meas tran rail1 find v(etop) at=2.5m
meas tran low1 min v(etop) from=1.5m to=3m
meas tran target2 find v(reftop) at=4.9766m
meas tran rail2 find v(etop) at=4.9766m
meas tran low2 min v(etop) from=3.9766m to=5.2m
let entry_error_mv = (rail1 - target1) * 1000
echo "entry_error_mv = $&entry_error_mv"
let entry_error_mv = (rail2 - target2) * 1000
echo "entry_error_mv = $&entry_error_mv"
let entry_dip_mv = (target1 - low1) * 1000
echo "entry_dip_mv = $&entry_dip_mv"
let entry_dip_mv = (target2 - low2) * 1000
echo "entry_dip_mv = $&entry_dip_mv"

* regulator supply in settled retention, the buffer's own leakage taken out
meas tran supply avg vmeter#branch from=2.3m to=2.5m
meas tran buffer avg vbuffer_meter#branch from=2.3m to=2.5m
let supply_na = (supply - buffer) * 1e9
echo "supply_na = $&supply_na"

* dac step of one code up and back down
meas tran upper find v(refs) at=2.45m
meas tran lower find v(refs) at=3.45m
foreach case sbs sfs sbl
  meas tran peak max v($case) from=1.5m to=2.5m
  meas tran trough min v($case) from=2.5m to=3.5m
  meas tran settled find v($case) at=3.45m
  let step_overshoot_mv = (peak - upper) * 1000
  echo "step_overshoot_mv = $&step_overshoot_mv"
  let step_dip_mv = (lower - trough) * 1000
  echo "step_dip_mv = $&step_dip_mv"
  let step_error_mv = (settled - lower) * 1000
  echo "step_error_mv = $&step_error_mv"
end
.endc
.end
