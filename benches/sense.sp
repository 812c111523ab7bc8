canary_sense decisions, kickback and supply current
.include ../cells/canary_sense.spice
.param vdd=1.8
.option abstol=1e-14 method=gear

vdd0 vdd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}

* sclk at 1.024 khz through a kit-device buffer
vclock clock_src 0 pulse(0 {vdd} 0.1m 2n 2n 0.488m 0.9765625m)
rclock clock_src clock_in 1k
xclock_n1 clock_mid clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclock_p1 clock_mid clock_in vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclock_n2 sclk clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclock_p2 sclk clock_mid vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* forced time points through every decision
* at long steps gear holds a strongarm on its metastable point, so 0.25 ns points cover 40 ns after each rising edge and 5 ns points the next microsecond
vsteps steps 0 pwl(
+ 0 0 100u 0 100.00025u 1m 100.00050u 0m 100.00075u 1m 100.00100u 0m 100.00125u 1m 100.00150u 0m
+ 100.00175u 1m 100.00200u 0m 100.00225u 1m 100.00250u 0m 100.00275u 1m 100.00300u 0m 100.00325u 1m 100.00350u 0m
+ 100.00375u 1m 100.00400u 0m 100.00425u 1m 100.00450u 0m 100.00475u 1m 100.00500u 0m 100.00525u 1m 100.00550u 0m
+ 100.00575u 1m 100.00600u 0m 100.00625u 1m 100.00650u 0m 100.00675u 1m 100.00700u 0m 100.00725u 1m 100.00750u 0m
+ 100.00775u 1m 100.00800u 0m 100.00825u 1m 100.00850u 0m 100.00875u 1m 100.00900u 0m 100.00925u 1m 100.00950u 0m
+ 100.00975u 1m 100.01000u 0m 100.01025u 1m 100.01050u 0m 100.01075u 1m 100.01100u 0m 100.01125u 1m 100.01150u 0m
+ 100.01175u 1m 100.01200u 0m 100.01225u 1m 100.01250u 0m 100.01275u 1m 100.01300u 0m 100.01325u 1m 100.01350u 0m
+ 100.01375u 1m 100.01400u 0m 100.01425u 1m 100.01450u 0m 100.01475u 1m 100.01500u 0m 100.01525u 1m 100.01550u 0m
+ 100.01575u 1m 100.01600u 0m 100.01625u 1m 100.01650u 0m 100.01675u 1m 100.01700u 0m 100.01725u 1m 100.01750u 0m
+ 100.01775u 1m 100.01800u 0m 100.01825u 1m 100.01850u 0m 100.01875u 1m 100.01900u 0m 100.01925u 1m 100.01950u 0m
+ 100.01975u 1m 100.02000u 0m 100.02025u 1m 100.02050u 0m 100.02075u 1m 100.02100u 0m 100.02125u 1m 100.02150u 0m
+ 100.02175u 1m 100.02200u 0m 100.02225u 1m 100.02250u 0m 100.02275u 1m 100.02300u 0m 100.02325u 1m 100.02350u 0m
+ 100.02375u 1m 100.02400u 0m 100.02425u 1m 100.02450u 0m 100.02475u 1m 100.02500u 0m 100.02525u 1m 100.02550u 0m
+ 100.02575u 1m 100.02600u 0m 100.02625u 1m 100.02650u 0m 100.02675u 1m 100.02700u 0m 100.02725u 1m 100.02750u 0m
+ 100.02775u 1m 100.02800u 0m 100.02825u 1m 100.02850u 0m 100.02875u 1m 100.02900u 0m 100.02925u 1m 100.02950u 0m
+ 100.02975u 1m 100.03000u 0m 100.03025u 1m 100.03050u 0m 100.03075u 1m 100.03100u 0m 100.03125u 1m 100.03150u 0m
+ 100.03175u 1m 100.03200u 0m 100.03225u 1m 100.03250u 0m 100.03275u 1m 100.03300u 0m 100.03325u 1m 100.03350u 0m
+ 100.03375u 1m 100.03400u 0m 100.03425u 1m 100.03450u 0m 100.03475u 1m 100.03500u 0m 100.03525u 1m 100.03550u 0m
+ 100.03575u 1m 100.03600u 0m 100.03625u 1m 100.03650u 0m 100.03675u 1m 100.03700u 0m 100.03725u 1m 100.03750u 0m
+ 100.03775u 1m 100.03800u 0m 100.03825u 1m 100.03850u 0m 100.03875u 1m 100.03900u 0m 100.03925u 1m 100.03950u 0m
+ 100.03975u 1m 100.04000u 0m 100.045u 1m 100.050u 0m 100.055u 1m 100.060u 0m 100.065u 1m 100.070u 0m
+ 100.075u 1m 100.080u 0m 100.085u 1m 100.090u 0m 100.095u 1m 100.100u 0m 100.105u 1m 100.110u 0m
+ 100.115u 1m 100.120u 0m 100.125u 1m 100.130u 0m 100.135u 1m 100.140u 0m 100.145u 1m 100.150u 0m
+ 100.155u 1m 100.160u 0m 100.165u 1m 100.170u 0m 100.175u 1m 100.180u 0m 100.185u 1m 100.190u 0m
+ 100.195u 1m 100.200u 0m 100.205u 1m 100.210u 0m 100.215u 1m 100.220u 0m 100.225u 1m 100.230u 0m
+ 100.235u 1m 100.240u 0m 100.245u 1m 100.250u 0m 100.255u 1m 100.260u 0m 100.265u 1m 100.270u 0m
+ 100.275u 1m 100.280u 0m 100.285u 1m 100.290u 0m 100.295u 1m 100.300u 0m 100.305u 1m 100.310u 0m
+ 100.315u 1m 100.320u 0m 100.325u 1m 100.330u 0m 100.335u 1m 100.340u 0m 100.345u 1m 100.350u 0m
+ 100.355u 1m 100.360u 0m 100.365u 1m 100.370u 0m 100.375u 1m 100.380u 0m 100.385u 1m 100.390u 0m
+ 100.395u 1m 100.400u 0m 100.405u 1m 100.410u 0m 100.415u 1m 100.420u 0m 100.425u 1m 100.430u 0m
+ 100.435u 1m 100.440u 0m 100.445u 1m 100.450u 0m 100.455u 1m 100.460u 0m 100.465u 1m 100.470u 0m
+ 100.475u 1m 100.480u 0m 100.485u 1m 100.490u 0m 100.495u 1m 100.500u 0m 100.505u 1m 100.510u 0m
+ 100.515u 1m 100.520u 0m 100.525u 1m 100.530u 0m 100.535u 1m 100.540u 0m 100.545u 1m 100.550u 0m
+ 100.555u 1m 100.560u 0m 100.565u 1m 100.570u 0m 100.575u 1m 100.580u 0m 100.585u 1m 100.590u 0m
+ 100.595u 1m 100.600u 0m 100.605u 1m 100.610u 0m 100.615u 1m 100.620u 0m 100.625u 1m 100.630u 0m
+ 100.635u 1m 100.640u 0m 100.645u 1m 100.650u 0m 100.655u 1m 100.660u 0m 100.665u 1m 100.670u 0m
+ 100.675u 1m 100.680u 0m 100.685u 1m 100.690u 0m 100.695u 1m 100.700u 0m 100.705u 1m 100.710u 0m
+ 100.715u 1m 100.720u 0m 100.725u 1m 100.730u 0m 100.735u 1m 100.740u 0m 100.745u 1m 100.750u 0m
+ 100.755u 1m 100.760u 0m 100.765u 1m 100.770u 0m 100.775u 1m 100.780u 0m 100.785u 1m 100.790u 0m
+ 100.795u 1m 100.800u 0m 100.805u 1m 100.810u 0m 100.815u 1m 100.820u 0m 100.825u 1m 100.830u 0m
+ 100.835u 1m 100.840u 0m 100.845u 1m 100.850u 0m 100.855u 1m 100.860u 0m 100.865u 1m 100.870u 0m
+ 100.875u 1m 100.880u 0m 100.885u 1m 100.890u 0m 100.895u 1m 100.900u 0m 100.905u 1m 100.910u 0m
+ 100.915u 1m 100.920u 0m 100.925u 1m 100.930u 0m 100.935u 1m 100.940u 0m 100.945u 1m 100.950u 0m
+ 100.955u 1m 100.960u 0m 100.965u 1m 100.970u 0m 100.975u 1m 100.980u 0m 100.985u 1m 100.990u 0m
+ 100.995u 1m 101.000u 0m 101.1u 0 976.5625u 0
+ ) r=0
rsteps steps 0 1meg

* inputs, each a canary-like node of 1 gohm and 1 ff
.subckt node_source out level=0
vlevel src 0 {level}
rsource src out 1g
csource out 0 1f
.ends node_source
xs_q0 q0 node_source level=0.255
xs_qb0 qb0 node_source level=0.25
xs_q1 q1 node_source level=0.25
xs_qb1 qb1 node_source level=0.255
xs_q2 q2 node_source level=0.705
xs_qb2 qb2 node_source level=0.7
xs_q3 q3 node_source level=0.7
xs_qb3 qb3 node_source level=0.705
xs_q4 q4 node_source level=0.45
xs_qb4 qb4 node_source level=0.02
xs_q5 q5 node_source level=0.02
xs_qb5 qb5 node_source level=0.45
xs_q6 q6 node_source level=0.475
xs_qb6 qb6 node_source level=0.48
xs_q7 q7 node_source level=0.48
xs_qb7 qb7 node_source level=0.475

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

.control
set num_threads=1
save vdd sclk flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7 i(vdd0)
+ q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ xsense.xcompare0.reset xsense.xcompare1.set xsense.xcompare2.reset xsense.xcompare3.set
tran 0.5u 4.1m

* decisions held after the second to fifth rising edges
let errors = 0
meas tran flip0_at find v(flip0) at=1.30m > /dev/null
let errors = errors + (flip0_at gt 0.3)
meas tran flip1_at find v(flip1) at=1.30m > /dev/null
let errors = errors + (flip1_at lt 1.3)
meas tran flip2_at find v(flip2) at=1.30m > /dev/null
let errors = errors + (flip2_at gt 0.3)
meas tran flip3_at find v(flip3) at=1.30m > /dev/null
let errors = errors + (flip3_at lt 1.3)
meas tran flip4_at find v(flip4) at=1.30m > /dev/null
let errors = errors + (flip4_at gt 0.3)
meas tran flip5_at find v(flip5) at=1.30m > /dev/null
let errors = errors + (flip5_at lt 1.3)
meas tran flip6_at find v(flip6) at=1.30m > /dev/null
let errors = errors + (flip6_at lt 1.3)
meas tran flip7_at find v(flip7) at=1.30m > /dev/null
let errors = errors + (flip7_at gt 0.3)
meas tran flip0_at find v(flip0) at=2.28m > /dev/null
let errors = errors + (flip0_at gt 0.3)
meas tran flip1_at find v(flip1) at=2.28m > /dev/null
let errors = errors + (flip1_at lt 1.3)
meas tran flip2_at find v(flip2) at=2.28m > /dev/null
let errors = errors + (flip2_at gt 0.3)
meas tran flip3_at find v(flip3) at=2.28m > /dev/null
let errors = errors + (flip3_at lt 1.3)
meas tran flip4_at find v(flip4) at=2.28m > /dev/null
let errors = errors + (flip4_at gt 0.3)
meas tran flip5_at find v(flip5) at=2.28m > /dev/null
let errors = errors + (flip5_at lt 1.3)
meas tran flip6_at find v(flip6) at=2.28m > /dev/null
let errors = errors + (flip6_at lt 1.3)
meas tran flip7_at find v(flip7) at=2.28m > /dev/null
let errors = errors + (flip7_at gt 0.3)
meas tran flip0_at find v(flip0) at=3.25m > /dev/null
let errors = errors + (flip0_at gt 0.3)
meas tran flip1_at find v(flip1) at=3.25m > /dev/null
let errors = errors + (flip1_at lt 1.3)
meas tran flip2_at find v(flip2) at=3.25m > /dev/null
let errors = errors + (flip2_at gt 0.3)
meas tran flip3_at find v(flip3) at=3.25m > /dev/null
let errors = errors + (flip3_at lt 1.3)
meas tran flip4_at find v(flip4) at=3.25m > /dev/null
let errors = errors + (flip4_at gt 0.3)
meas tran flip5_at find v(flip5) at=3.25m > /dev/null
let errors = errors + (flip5_at lt 1.3)
meas tran flip6_at find v(flip6) at=3.25m > /dev/null
let errors = errors + (flip6_at lt 1.3)
meas tran flip7_at find v(flip7) at=3.25m > /dev/null
let errors = errors + (flip7_at gt 0.3)
meas tran flip0_at find v(flip0) at=4.05m > /dev/null
let errors = errors + (flip0_at gt 0.3)
meas tran flip1_at find v(flip1) at=4.05m > /dev/null
let errors = errors + (flip1_at lt 1.3)
meas tran flip2_at find v(flip2) at=4.05m > /dev/null
let errors = errors + (flip2_at gt 0.3)
meas tran flip3_at find v(flip3) at=4.05m > /dev/null
let errors = errors + (flip3_at lt 1.3)
meas tran flip4_at find v(flip4) at=4.05m > /dev/null
let errors = errors + (flip4_at gt 0.3)
meas tran flip5_at find v(flip5) at=4.05m > /dev/null
let errors = errors + (flip5_at lt 1.3)
meas tran flip6_at find v(flip6) at=4.05m > /dev/null
let errors = errors + (flip6_at lt 1.3)
meas tran flip7_at find v(flip7) at=4.05m > /dev/null
let errors = errors + (flip7_at gt 0.3)

* kickback against the source level, after the first rising edge
let kick = 0
meas tran top_q0 max v(q0) from=0.05m to=4.1m > /dev/null
meas tran bottom_q0 min v(q0) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_q0 - 0.255, 0.255 - bottom_q0))
meas tran top_qb0 max v(qb0) from=0.05m to=4.1m > /dev/null
meas tran bottom_qb0 min v(qb0) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_qb0 - 0.25, 0.25 - bottom_qb0))
meas tran top_q1 max v(q1) from=0.05m to=4.1m > /dev/null
meas tran bottom_q1 min v(q1) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_q1 - 0.25, 0.25 - bottom_q1))
meas tran top_qb1 max v(qb1) from=0.05m to=4.1m > /dev/null
meas tran bottom_qb1 min v(qb1) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_qb1 - 0.255, 0.255 - bottom_qb1))
meas tran top_q2 max v(q2) from=0.05m to=4.1m > /dev/null
meas tran bottom_q2 min v(q2) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_q2 - 0.705, 0.705 - bottom_q2))
meas tran top_qb2 max v(qb2) from=0.05m to=4.1m > /dev/null
meas tran bottom_qb2 min v(qb2) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_qb2 - 0.7, 0.7 - bottom_qb2))
meas tran top_q3 max v(q3) from=0.05m to=4.1m > /dev/null
meas tran bottom_q3 min v(q3) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_q3 - 0.7, 0.7 - bottom_q3))
meas tran top_qb3 max v(qb3) from=0.05m to=4.1m > /dev/null
meas tran bottom_qb3 min v(qb3) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_qb3 - 0.705, 0.705 - bottom_qb3))
meas tran top_q4 max v(q4) from=0.05m to=4.1m > /dev/null
meas tran bottom_q4 min v(q4) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_q4 - 0.45, 0.45 - bottom_q4))
meas tran top_qb4 max v(qb4) from=0.05m to=4.1m > /dev/null
meas tran bottom_qb4 min v(qb4) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_qb4 - 0.02, 0.02 - bottom_qb4))
meas tran top_q5 max v(q5) from=0.05m to=4.1m > /dev/null
meas tran bottom_q5 min v(q5) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_q5 - 0.02, 0.02 - bottom_q5))
meas tran top_qb5 max v(qb5) from=0.05m to=4.1m > /dev/null
meas tran bottom_qb5 min v(qb5) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_qb5 - 0.45, 0.45 - bottom_qb5))
meas tran top_q6 max v(q6) from=0.05m to=4.1m > /dev/null
meas tran bottom_q6 min v(q6) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_q6 - 0.475, 0.475 - bottom_q6))
meas tran top_qb6 max v(qb6) from=0.05m to=4.1m > /dev/null
meas tran bottom_qb6 min v(qb6) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_qb6 - 0.48, 0.48 - bottom_qb6))
meas tran top_q7 max v(q7) from=0.05m to=4.1m > /dev/null
meas tran bottom_q7 min v(q7) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_q7 - 0.48, 0.48 - bottom_q7))
meas tran top_qb7 max v(qb7) from=0.05m to=4.1m > /dev/null
meas tran bottom_qb7 min v(qb7) from=0.05m to=4.1m > /dev/null
let kick = max(kick, max(top_qb7 - 0.475, 0.475 - bottom_qb7))

* sclk leaving ground to the latch output at half supply
* at ss the latch decides before sclk reaches half supply
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
meas tran decide0 trig v(sclk) val=$&tenth td=2.05m rise=1 targ v(xsense.xcompare0.reset) val=$&half td=2.05m rise=1 > /dev/null
meas tran decide1 trig v(sclk) val=$&tenth td=2.05m rise=1 targ v(xsense.xcompare1.set) val=$&half td=2.05m rise=1 > /dev/null
meas tran decide2 trig v(sclk) val=$&tenth td=2.05m rise=1 targ v(xsense.xcompare2.reset) val=$&half td=2.05m rise=1 > /dev/null
meas tran decide3 trig v(sclk) val=$&tenth td=2.05m rise=1 targ v(xsense.xcompare3.set) val=$&half td=2.05m rise=1 > /dev/null
let decide = max(max(decide0, decide1), max(decide2, decide3))

* supply over three whole sclk periods
meas tran supply avg i(vdd0) from=1.0m to=3.9296875m > /dev/null

let kick_mv = 1000*kick
let inl_na = -1e9*supply
let t_decide_us = 1e6*decide
echo "errors = $&errors"
echo "kick_mv = $&kick_mv"
echo "inl_na = $&inl_na"
echo "t_decide_us = $&t_decide_us"
.endc
.end
