regulator loop gain from the closed-loop response to vref, bleed only and full load
.param vdd=1.8
.param iful=0.31u
.include ../cells/retention_dac.spice
.include ../cells/regulator.spice
.include ../cells/buffer_rest.spice

vdd0 vdd 0 {vdd}
rone vdd hi 1k
rzero lo 0 1k
rsl vdd sleep 1k

* vref and vrail drive the two sides of the input pair, so the loop gain is t / (1 - t) with t = vrail / vref
xdb vdd 0 lo lo lo lo hi lo lo lo dacb knb retention_dac
vinb dacb refb dc 0 ac 1
xrb vdd 0 refb railb sleep regulator
xbb railb 0 buffer_rest

xdf vdd 0 lo lo lo lo hi lo lo lo dacf knf retention_dac
vinf dacf reff dc 0 ac 1
xrf vdd 0 reff railf sleep regulator
xbf railf 0 buffer_rest
* ff 70 c buffer leakage at the rail, added to the corner's own
iful railf 0 {iful}

.control
set num_threads=1
save railb refb railf reff xrb.landed xrf.landed
op
print v(railb) v(railf)

* a regulator left holding in the operating point senses its replica, not the rail
let landb = v(xrb.landed)
let landf = v(xrf.landed)
if landb < 0.8 or landf < 0.8
  echo "operating point left a regulator holding"
  quit 1
end
ac dec 40 1 100meg

let lb = (v(railb) / v(refb)) / (1 - v(railb) / v(refb))
let lf = (v(railf) / v(reff)) / (1 - v(railf) / v(reff))
let magb = db(lb)
let magf = db(lf)
let phb = 180 / pi * cph(lb)
let phf = 180 / pi * cph(lf)
meas ac ugfb when magb=0 fall=1
meas ac ugff when magf=0 fall=1
meas ac phub find phb when magb=0 fall=1
meas ac phuf find phf when magf=0 fall=1
let pm_b = 180 + phub
let pm_f = 180 + phuf
echo "pm_deg = $&pm_b"
echo "pm_deg = $&pm_f"
let pm_min_deg = pm_b
if pm_f < pm_b
  let pm_min_deg = pm_f
end
echo "pm_min_deg = $&pm_min_deg"
let ugf_khz = ugfb / 1000
echo "ugf_khz = $&ugf_khz"
let ugf_khz = ugff / 1000
echo "ugf_khz = $&ugf_khz"
.endc
.end
