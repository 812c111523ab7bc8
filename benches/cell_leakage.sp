cell leakage against rail for three nfet lengths

.include ../cells/bitcell.spice
.param vdd=1.8
.option gmin=1e-18 abstol=1e-20

.subckt cell_length bl blb wl vrail vss length=0.15
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l={length} ad=0.186 as=0.186 pd=1.86 ps=1.86
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l={length} ad=0.186 as=0.186 pd=1.86 ps=1.86
xpu_q q qb vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu_qb qb q vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cell_length

* swept rail, bitlines at the rail, wordline at vss
vrail rail 0 1.8
va015_1 rail r015_1 0
va015_0 rail r015_0 0
va018_1 rail r018_1 0
va018_0 rail r018_0 0
va025_1 rail r025_1 0
va025_0 rail r025_0 0

* product cell
x015_1 r015_1 r015_1 0 r015_1 0 bitcell
x015_0 r015_0 r015_0 0 r015_0 0 bitcell

* longer nfet variants
x018_1 r018_1 r018_1 0 r018_1 0 cell_length length=0.18
x018_0 r018_0 r018_0 0 r018_0 0 cell_length length=0.18
x025_1 r025_1 r025_1 0 r025_1 0 cell_length length=0.25
x025_0 r025_0 r025_0 0 r025_0 0 cell_length length=0.25

.nodeset v(x015_1.q)=1.8 v(x015_1.qb)=0 v(x015_0.q)=0 v(x015_0.qb)=1.8
.nodeset v(x018_1.q)=1.8 v(x018_1.qb)=0 v(x018_0.q)=0 v(x018_0.qb)=1.8
.nodeset v(x025_1.q)=1.8 v(x025_1.qb)=0 v(x025_0.q)=0 v(x025_0.qb)=1.8

.control
save v(rail) i(va015_1) i(va015_0) i(va018_1) i(va018_0) i(va025_1) i(va025_0) v(x015_1.q) v(x015_1.qb) v(x015_0.q) v(x015_0.qb)
set held = 0
set pass = 0

* nominal, then tenfold lower gmin
repeat 2
  dc vrail 1.8 0.3 -0.05
  let sweep = v(rail)
  if abs(sweep[27] - 0.45) > 1e-9 | abs(sweep[0] - 1.8) > 1e-9
    set held = -9
  end
  let i015 = i(va015_1) + i(va015_0)
  let i018 = i(va018_1) + i(va018_0)
  let i025 = i(va025_1) + i(va025_0)
  let split = v(x015_1.q) - v(x015_1.qb)
  let split0 = v(x015_0.qb) - v(x015_0.q)
  let i015_high = i015[0]
  let i015_low = i015[27]
  let i018_high = i018[0]
  let i018_low = i018[27]
  let i025_high = i025[0]
  let i025_low = i025[27]
  let split_q1 = split[30]
  let split_q0 = split0[30]
  let i_q1 = i(va015_1)[27]
  let i_q0 = i(va015_0)[27]
  if split_q1 > 0.15 & split_q0 > 0.15
    let count = $held + 1
    set held = $&count
  end
  let ratio_015 = 100 * i015_low / i015_high
  let ratio_018 = 100 * i018_low / i018_high
  let ratio_025 = 100 * i025_low / i025_high
  if $pass = 0
    set r015 = $&ratio_015
    set r018 = $&ratio_018
    set r025 = $&ratio_025
    let hold_045 = 1e12 * i015_low / 2
    let hold_18 = 1e12 * i015_high / 2
    let skew = 200 * abs(i_q1 - i_q0) / (i_q1 + i_q0)
    set hold_045 = $&hold_045
    set hold_18 = $&hold_18
    set skew = $&skew
  else
    let shift_015 = abs(ratio_015 - $r015) / $r015
    let shift_018 = abs(ratio_018 - $r018) / $r018
    let shift_025 = abs(ratio_025 - $r025) / $r025
    let shift = 100 * vecmax(vecmax(shift_015, shift_018), shift_025)
    set shift = $&shift
  end
  set pass = 1
  option gmin=1e-19 abstol=1e-21
end

* both states must still hold at the lowest rail
if $held = 2
  echo "ratio_pct = $r015"
  echo "i_hold_045_pa = $hold_045"
  echo "i_hold_18_pa = $hold_18"
  echo "ratio_l018_pct = $r018"
  echo "ratio_l025_pct = $r025"
  echo "state_skew_pct = $skew"
  echo "gmin_shift_pct = $shift"
else
  echo "error: a product cell lost its state, or the sweep points moved"
end
.endc

.end
