Lowkeep iq: majority canary trip in dc, for the code that the iq bench holds
.param vdd=1.8
.param knob=2 margin=2 dwell=5

vsupply vdd 0 {vdd}
vground vss 0 0

* canaries on a forced rail, knob tap from the dac, pins as in the iq bench
vrail_force rail_force 0 dc 0.65
rrail_force rail_force vrail 1e-3
rcode0 code0 vss 1k
rcode1 code1 vss 1k
rcode2 code2 vss 1k
rcode3 code3 vss 1k
rcode4 code4 vss 1k
vknob0 knob0 0 {vdd*(floor(knob/1) - 2*floor(knob/2))}
vknob1 knob1 0 {vdd*(floor(knob/2) - 2*floor(knob/4))}
vknob2 knob2 0 {vdd*(floor(knob/4) - 2*floor(knob/8))}
vmargin0 margin0 0 {vdd*(floor(margin/1) - 2*floor(margin/2))}
vmargin1 margin1 0 {vdd*(floor(margin/2) - 2*floor(margin/4))}
vmargin2 margin2 0 {vdd*(floor(margin/4) - 2*floor(margin/8))}
vdwell0 dwell0 0 {vdd*(floor(dwell/1) - 2*floor(dwell/2))}
vdwell1 dwell1 0 {vdd*(floor(dwell/2) - 2*floor(dwell/4))}
vdwell2 dwell2 0 {vdd*(floor(dwell/4) - 2*floor(dwell/8))}
vdwell3 dwell3 0 {vdd*(floor(dwell/8) - 2*floor(dwell/16))}
xdac vdd vss code0 code1 code2 code3 code4 knob0 knob1 knob2 vref vknob retention_dac
cref vref vss 200f
rcrst crst vss 1k
xcanary vdd vss vrail vknob crst q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 canary_bank
.nodeset v(q0)=0.65 v(qb0)=0 v(q1)=0.65 v(qb1)=0 v(q2)=0.65 v(qb2)=0 v(q3)=0.65 v(qb3)=0 v(q4)=0.65 v(qb4)=0
+ v(q5)=0.65 v(qb5)=0 v(q6)=0.65 v(qb6)=0 v(q7)=0.65 v(qb7)=0
.end
