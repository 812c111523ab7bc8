* analog top level; the controller and the array's host drive its logic pins
.subckt lowkeep vdd vss vrail code0 code1 code2 code3 code4 knob0 knob1 knob2 crst sclk sleep active pre_n we sae
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7

.include retention_dac.spice
.include regulator.spice
.include sram_array.spice
.include buffer_rest.spice
.include canary_bank.spice
.include canary_sense.spice

xdac vdd vss code0 code1 code2 code3 code4 knob0 knob1 knob2 vref vknob retention_dac
xregulator vdd vss vref vrail sleep regulator

xarray vdd vss vrail active pre_n we sae
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout sram_array
xrest vrail vss buffer_rest

xcanary vdd vss vrail vknob crst q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 canary_bank
xsense vdd vss sclk q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7 canary_sense

* wire loads
cwire_vref vref vss 40f $ dac to ota, about 200 um of metal 2
cwire_vknob vknob vss 60f $ string tap to eight footers
cwire_vrail vrail vss 2p $ rail grid over the buffer
.ends lowkeep
