canary_sense decisions, kickback and supply current at the whole-circuit time-step settings
.include ../cells/canary_sense.spice
.param vdd=1.8
.param period=976.5625u

vdd0 vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

* sclk at 1.024 khz as in the whole circuit, a 1 ns edge into the kit buffer
vclock clock_in 0 pulse(0 {vdd} 0.1m 1n 1n 488.28125u {period})
xclock clock_in 0 0 vdd_logic vdd_logic sclk sky130_fd_sc_hd__buf_2

* toggled inputs change level in the middle of every low half of sclk, through 100 mohm
.subckt toggled_node out first=0 second=0
vlevel src 0 pulse({first} {second} 0.8m 1u 1u {period-1u} {2*period})
rsource src out 100meg
.ends toggled_node

* static canary-like inputs, held through 1 tohm so that a kick stays for milliseconds
.subckt canary_node out level=0
vlevel src 0 {level}
rsource src out 1e12
.ends canary_node

* held and flipped canaries at rails of 0.25 and 0.7 V, swapped at every strobe
xq0 q0 toggled_node first=0.25 second=0
xqb0 qb0 toggled_node first=0 second=0.25
xq1 q1 toggled_node first=0 second=0.7
xqb1 qb1 toggled_node first=0.7 second=0

* 20 mV apart at the common modes where a canary passes its balance point, sign swapped at every strobe
xq2 q2 toggled_node first=0.135 second=0.115
xqb2 qb2 toggled_node first=0.115 second=0.135
xq3 q3 toggled_node first=0.34 second=0.36
xqb3 qb3 toggled_node first=0.36 second=0.34

* static held and flipped canaries
xq4 q4 canary_node level=0.25
xqb4 qb4 canary_node level=0
xq5 q5 canary_node level=0
xqb5 qb5 canary_node level=0.7

* near balance, 3 mV either way
xq6 q6 canary_node level=0.1265
xqb6 qb6 canary_node level=0.1235
xq7 q7 canary_node level=0.3485
xqb7 qb7 canary_node level=0.3515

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

* static latches start in the wrong state, so that the first strobe must change them
.ic v(xsense.xcompare4.hold_b)=0 v(xsense.xcompare5.hold)=0 v(xsense.xcompare6.hold_b)=0 v(xsense.xcompare7.hold)=0

.control
set num_threads=1
option klu gmin=1e-18 abstol=1e-18
save vdd sclk flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7 i(vdd0) q4 qb4 q5 qb5 q6 qb6 q7 qb7

compose expected values 0 1 0 1 0 1 0 1
compose swapped values 1 1 1 1 0 0 0 0
compose level values 0.25 0 0 0.7 0.1265 0.1235 0.3485 0.3515
let period = 976.5625u
let strobes = 102
let errors = 0
let near_wrong = 0
let kick = 0
let high = 0
let low = 0
let run_errors = 0
let inl_na = -1
let supply = -1
let t_decide_us = -1

* whole-circuit settings first, then trapezoidal integration and other maximum steps
compose method_list values 0 0 0 1 1
compose step_list values 10u 100u 1m 10u 1m
let run = 0
while run < 5
  let tmax = step_list[run]
  if method_list[run] eq 0
    option method=gear
  else
    option method=trap
  end
  tran $&tmax 100m 0 $&tmax
  let high = 0.7*v(vdd)[0]
  let low = 0.3*v(vdd)[0]

  * latched output just before sclk falls and just before the next strobe
  let run_errors = 0
  let k = 0
  while k < strobes
    let parity = k - 2*floor(k/2)
    let t_read = 0.1m + k*period + 480u
    let t_held = 0.1m + (k + 1)*period - 5u
    foreach j 0 1 2 3 4 5 6 7
      let wanted = abs(expected[$j] - swapped[$j]*parity)
      foreach t_sample $&t_read $&t_held
        let sample = -1
        meas tran sample find v(flip$j) at=$t_sample > /dev/null
        let wrong = (sample lt -0.1) or ((wanted eq 0) and (sample gt low)) or ((wanted eq 1) and (sample lt high))
        if $j lt 6
          let run_errors = run_errors + wrong
        else
          let near_wrong = near_wrong + wrong
        end
      end
    end
    let k = k + 1
  end
  let method = method_list[run]
  echo "run $&run method $&method step $&tmax wrong $&run_errors"
  let errors = errors + run_errors

  * kickback on the static canary-like nodes
  let node = 0
  foreach name q4 qb4 q5 qb5 q6 qb6 q7 qb7
    let top = 10
    let bottom = -10
    meas tran top max v($name) from=0.05m to=100m > /dev/null
    meas tran bottom min v($name) from=0.05m to=100m > /dev/null
    let kick = max(kick, max(top - level[node], level[node] - bottom))
    let node = node + 1
  end

  * sclk at half supply to flip at half supply at the 51st strobe, from the first run
  if run eq 0
    let half = v(vdd)[0]/2
    let decide = 0
    foreach j 0 1 2 3
      let edge = 0
      let decided = 1
      meas tran edge when v(sclk)=$&half rise=51 > /dev/null
      meas tran decided when v(flip$j)=$&half cross=1 td=48.9m > /dev/null
      let delay = decided - edge
      let decide = max(decide, delay)
    end
    let t_decide_us = 1e6*decide
  end
  let run = run + 1
end

* supply current with every canary static, as in settled retention
option method=gear
alter @v.xq0.vlevel[pulse] = [ 0.25 0.25 0.8m 1u 1u 975.5625u 1953.125u ]
alter @v.xqb0.vlevel[pulse] = [ 0 0 0.8m 1u 1u 975.5625u 1953.125u ]
alter @v.xq1.vlevel[pulse] = [ 0 0 0.8m 1u 1u 975.5625u 1953.125u ]
alter @v.xqb1.vlevel[pulse] = [ 0.7 0.7 0.8m 1u 1u 975.5625u 1953.125u ]
alter @v.xq2.vlevel[pulse] = [ 0.135 0.135 0.8m 1u 1u 975.5625u 1953.125u ]
alter @v.xqb2.vlevel[pulse] = [ 0.115 0.115 0.8m 1u 1u 975.5625u 1953.125u ]
alter @v.xq3.vlevel[pulse] = [ 0.34 0.34 0.8m 1u 1u 975.5625u 1953.125u ]
alter @v.xqb3.vlevel[pulse] = [ 0.36 0.36 0.8m 1u 1u 975.5625u 1953.125u ]
tran 10u 12m 0 10u
meas tran supply avg i(vdd0) from=1.0765625m to=10.8421875m > /dev/null
let inl_na = -1e9*supply

let kick_mv = 1000*kick
echo "errors = $&errors"
echo "near_wrong = $&near_wrong"
echo "kick_mv = $&kick_mv"
echo "inl_na = $&inl_na"
echo "t_decide_us = $&t_decide_us"
.endc
.end
