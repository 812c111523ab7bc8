canary_core: kickback of the strobed comparators on held canaries, and their decisions
.include ../cells/canary_bank.spice
.include ../cells/canary_sense.spice
.param vdd=1.8
.param knob=2
.param period=976.5625u

vdd0 vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

* rail through the follower output impedance with the buffer load, knob tap through the string
vrail_src rail_src 0 0.6
rrail rail_src vrail 1k
crail vrail 0 100p
vknob_src knob_src 0 {knob*0.015*vdd/1.8}
rknob knob_src vknob 120k
cknob vknob 0 60f

* crst held low and sclk at 1.024 khz, each from a kit buffer
vcrst_in crst_in 0 0
xcrst crst_in 0 0 vdd_logic vdd_logic crst sky130_fd_sc_hd__buf_2
vclock clock_in 0 pulse(0 {vdd} 0.5m 1n 1n 488.28125u {period})
xclock clock_in 0 0 vdd_logic vdd_logic sclk sky130_fd_sc_hd__buf_2

xbank vdd 0 vrail vknob crst q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 canary_bank
xsense vdd 0 sclk q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7 canary_sense

* controller inputs
xload0 flip0 0 0 vdd_logic vdd_logic load0 sky130_fd_sc_hd__inv_1
xload1 flip1 0 0 vdd_logic vdd_logic load1 sky130_fd_sc_hd__inv_1
xload2 flip2 0 0 vdd_logic vdd_logic load2 sky130_fd_sc_hd__inv_1
xload3 flip3 0 0 vdd_logic vdd_logic load3 sky130_fd_sc_hd__inv_1
xload4 flip4 0 0 vdd_logic vdd_logic load4 sky130_fd_sc_hd__inv_1
xload5 flip5 0 0 vdd_logic vdd_logic load5 sky130_fd_sc_hd__inv_1
xload6 flip6 0 0 vdd_logic vdd_logic load6 sky130_fd_sc_hd__inv_1
xload7 flip7 0 0 vdd_logic vdd_logic load7 sky130_fd_sc_hd__inv_1

* every canary written (q = 1), the dummies in the state that the raise does not weaken
.nodeset v(q0)=0.6 v(q1)=0.6 v(q2)=0.6 v(q3)=0.6 v(q4)=0.6 v(q5)=0.6 v(q6)=0.6 v(q7)=0.6
+ v(qb0)=0.1 v(qb1)=0.1 v(qb2)=0.1 v(qb3)=0.1 v(qb4)=0.1 v(qb5)=0.1 v(qb6)=0.1 v(qb7)=0.1
+ v(xbank.dummy_q_left)=0 v(xbank.dummy_qb_left)=0.6 v(xbank.dummy_q_right)=0 v(xbank.dummy_qb_right)=0.6

.control
set num_threads=1
option klu gmin=1e-18 abstol=1e-18 method=gear
save vdd sclk flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7
+ q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7

let period = 976.5625u
let strobes = 12
tran 10u 12.3m 0 10u

* every latched output before sclk falls and before the next strobe must read held (flip low)
let low = 0.3*v(vdd)[0]
let errors = 0
let k = 0
while k < strobes
  let t_read = 0.5m + k*period + 480u
  let t_held = 0.5m + (k + 1)*period - 5u
  foreach j 0 1 2 3 4 5 6 7
    foreach t_sample $&t_read $&t_held
      let sample = -1
      meas tran sample find v(flip$j) at=$t_sample > /dev/null
      let errors = errors + ((sample lt -0.1) or (sample gt low))
    end
  end
  let k = k + 1
end

* largest excursion of a canary node from its level just before the first strobe
let kick = 0
foreach name q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
  let base = -10
  let top = 10
  let bottom = -10
  meas tran base find v($name) at=0.45m > /dev/null
  meas tran top max v($name) from=0.45m to=12.3m > /dev/null
  meas tran bottom min v($name) from=0.45m to=12.3m > /dev/null
  let kick = max(kick, max(top - base, base - bottom))
end
let kick_mv = 1000*kick
echo "errors = $&errors"
echo "kick_mv = $&kick_mv"
.endc
.end
