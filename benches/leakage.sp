Lowkeep leakage: array, rest of the buffer and canaries at the settled rail against the buffer at full supply
.param vdd=1.8
.param knob=2
.include ../cells/retention_dac.spice
.include ../cells/sram_array.spice
.include ../cells/buffer_rest.spice
.include ../cells/canary_bank.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* rail: the supply until the write is done, then the settled rail (rail_low), set after the dc trip search
vlow rail_low 0 dc 0.65
vramp ramp 0 dc 1 pwl(0 0 200u 0 210u 1)
brail rail_source 0 v = v(vdd)*(1 - v(ramp)) + v(rail_low)*v(ramp)
rrail rail_source rail_meter 1
vrail_meter rail_meter vrail 0
vcanary_meter vrail rail_canary 0
vcanary_supply vdd_canary 0 {vdd}

* dac for the knob tap
rcode0 code0 vss 1k
rcode1 code1 vss 1k
rcode2 code2 vss 1k
rcode3 code3 vss 1k
rcode4 code4 vss 1k
vknob0 knob0_source 0 {vdd*(floor(knob/1) - 2*floor(knob/2))}
rknob0 knob0_source knob0 1k
vknob1 knob1_source 0 {vdd*(floor(knob/2) - 2*floor(knob/4))}
rknob1 knob1_source knob1 1k
vknob2 knob2_source 0 {vdd*(floor(knob/4) - 2*floor(knob/8))}
rknob2 knob2_source knob2 1k
xdac vdd vss code0 code1 code2 code3 code4 knob0 knob1 knob2 vref vknob retention_dac
cref vref vss 200f $ regulator input pair

* array and the rest of the buffer
xarray vdd vss vrail active pre_n we sae
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout sram_array
cdout dout vss 5f
xrest vrail vss buffer_rest

* every row written at once at full supply (column stripes), then retention: active low, precharge on
vwrite write_source 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.01u 0)
rwrite_active write_source active 1k
rwrite_we write_source we 1k
rwrite_wl0 write_source wl0 1k
rwrite_wl1 write_source wl1 1k
rwrite_wl2 write_source wl2 1k
rwrite_wl3 write_source wl3 1k
rwrite_wl4 write_source wl4 1k
rwrite_wl5 write_source wl5 1k
rwrite_wl6 write_source wl6 1k
rwrite_wl7 write_source wl7 1k
rwrite_wl8 write_source wl8 1k
rwrite_wl9 write_source wl9 1k
rwrite_wl10 write_source wl10 1k
rwrite_wl11 write_source wl11 1k
rwrite_wl12 write_source wl12 1k
rwrite_wl13 write_source wl13 1k
rwrite_wl14 write_source wl14 1k
rwrite_wl15 write_source wl15 1k
vpre_n pre_n_source 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.01u 0)
rpre_n pre_n_source pre_n 1k
rdin0 write_source din0 1k
rdin1 vss din1 1k
rdin2 write_source din2 1k
rdin3 vss din3 1k
rdin4 write_source din4 1k
rdin5 vss din5 1k
rdin6 write_source din6 1k
rdin7 vss din7 1k
rdin8 write_source din8 1k
rdin9 vss din9 1k
rdin10 write_source din10 1k
rdin11 vss din11 1k
rdin12 write_source din12 1k
rdin13 vss din13 1k
rdin14 write_source din14 1k
rdin15 vss din15 1k
rsae sae vss 1k
rcsel0 csel0 vss 1k
rcsel1 csel1 vss 1k
rcsel2 csel2 vss 1k
rcsel3 csel3 vss 1k
rcsel4 csel4 vss 1k
rcsel5 csel5 vss 1k
rcsel6 csel6 vss 1k
rcsel7 csel7 vss 1k
rcsel8 csel8 vss 1k
rcsel9 csel9 vss 1k
rcsel10 csel10 vss 1k
rcsel11 csel11 vss 1k
rcsel12 csel12 vss 1k
rcsel13 csel13 vss 1k
rcsel14 csel14 vss 1k
rcsel15 csel15 vss 1k

* canaries, rewritten at full supply at the start
xcanary vdd_canary vss rail_canary vknob crst q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 canary_bank
vcrst crst_source 0 dc 0 pwl(0 0 30u 0 30.01u {vdd} 40u {vdd} 40.01u 0)
rcrst crst_source crst 1k
.nodeset v(q0)=0.65 v(qb0)=0 v(q1)=0.65 v(qb1)=0 v(q2)=0.65 v(qb2)=0 v(q3)=0.65 v(qb3)=0 v(q4)=0.65 v(qb4)=0 v(q5)=0.65 v(qb5)=0 v(q6)=0.65 v(qb6)=0 v(q7)=0.65 v(qb7)=0

.control
option klu gmin=1e-18 abstol=1e-18 itl1=1000 itl2=1000

* majority canary trip in dc with every row held in the write
dc vlow 0.65 0.2 -0.005
let nflip = (v(qb0) gt v(q0)) + (v(qb1) gt v(q1)) + (v(qb2) gt v(q2)) + (v(qb3) gt v(q3)) + (v(qb4) gt v(q4)) + (v(qb5) gt v(q5)) + (v(qb6) gt v(q6)) + (v(qb7) gt v(q7))
if nflip[0] > 0
  echo "error: canaries flipped at the top of the trip sweep"
end
meas dc trip_rail when nflip=4.5 cross=1
let supply = v(vdd)[0]
let trip_code = ceil(120*trip_rail/supply - 17) - 1
let knob_code = 1*(v(knob0)[0] gt supply/2) + 2*(v(knob1)[0] gt supply/2) + 4*(v(knob2)[0] gt supply/2)
* default back-off of two codes
let settle_code = trip_code + 2
if settle_code > 31
  let settle_code = 31
end
if trip_code < 0
  echo "error: the trip lies below code 0"
end
let rail = (17 + settle_code)*supply/120
let trip_mv = 1000*trip_rail
let rail_mv = 1000*rail
set trip_mv = "$&trip_mv"
set settle_code = "$&settle_code"
set rail_mv = "$&rail_mv"
set knob = "$&knob_code"

* leakage from a transient: full supply first, then the settled rail
alter vlow dc = $&rail
alter vramp dc = 0
tran 10u 1.2m 0 10u
meas tran i_full avg i(vrail_meter) from=100u to=190u
meas tran i_canary_full avg i(vcanary_meter) from=100u to=190u
meas tran i_rail avg i(vrail_meter) from=1.0m to=1.2m
meas tran i_canary_rail avg i(vcanary_meter) from=1.0m to=1.2m
meas tran i_canary_supply avg i(vcanary_supply) from=1.0m to=1.2m
let buffer_full = i_full - i_canary_full
let retained = i_rail - i_canary_supply
let ratio_pct = 100*retained/buffer_full
let i_retention_na = 1e9*retained
let i_full_na = 1e9*buffer_full
let i_canary_na = 1e9*(i_canary_rail - i_canary_supply)
echo "knob = $knob"
echo "margin = 2"
echo "trip_mv = $trip_mv"
echo "settle_code = $settle_code"
echo "rail_mv = $rail_mv"
echo "i_full_na = $&i_full_na"
echo "i_retention_na = $&i_retention_na"
echo "i_canary_na = $&i_canary_na"
echo "ratio_pct = $&ratio_pct"
.endc
.end
