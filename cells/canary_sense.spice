* one canary comparator: input followers, pmos-input strongarm latch on a tail current, set-reset latch
* the tail current and the diode loads make the decided state the only dc solution while sclk is high,
* so the outcome does not depend on how the simulator steps through the decision
.subckt canary_compare vdd vss clkb pbias q qb flip

* input followers
xsrc_q in_q pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one bias unit
xsrc_qb in_qb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one bias unit
xfol_q vss q in_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate load on the canary
xfol_qb vss qb in_qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate load on the canary
xhold_q in_q vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 ff absorbs the latch kick
xhold_qb in_qb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 ff absorbs the latch kick

* tail current, switched by sclk
xtail_source tail_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 $ two bias units
xtail tail clkb tail_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* strongarm latch
xin_q side_q in_q tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt for headroom, l 1 for output resistance
xin_qb side_qb in_qb tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt for headroom, l 1 for output resistance
xcross_pq set reset side_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcross_pqb reset set side_qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcross_nq set reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal to the diode, no hysteresis
xcross_nqb reset set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal to the diode, no hysteresis

* diode loads keep both input devices conducting, so the input pair decides at dc
xdiode_q set set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode_qb reset reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clear while sclk is low
xclr_sq side_q clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclr_sqb side_qb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclr_set set clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclr_reset reset clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set-reset latch, flip set when q is below qb
* set and reset swing only to a diode drop (about 0.4 V), so they pull down a latch whose pull-ups carry one bias unit
xstore_set hold_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 $ four times the diode against one unit
xstore_reset hold reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 $ four times the diode against one unit
xhold_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_p hold hold_b hold_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_source hold_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one bias unit
xhold_b_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_b_p hold_b hold hold_b_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_b_source hold_b_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one bias unit

* output inverter
xout_n flip hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout_p flip hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends canary_compare

.subckt canary_sense vdd vss sclk q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7

* clock inverter
xclk_n clkb sclk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ eight tails and 32 clears
xclk_p clkb sclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.0 ps=4.0

* bias, three diodes in series
* a stack of long diodes sets about a nanoampere without a resistor, and it needs no start-up
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1.4 na at tt, the bias unit
xbias_n1 pbias pbias bias_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_n2 bias_mid bias_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdecouple pbias vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff holds pbias while eight tails switch

xcompare0 vdd vss clkb pbias q0 qb0 flip0 canary_compare
xcompare1 vdd vss clkb pbias q1 qb1 flip1 canary_compare
xcompare2 vdd vss clkb pbias q2 qb2 flip2 canary_compare
xcompare3 vdd vss clkb pbias q3 qb3 flip3 canary_compare
xcompare4 vdd vss clkb pbias q4 qb4 flip4 canary_compare
xcompare5 vdd vss clkb pbias q5 qb5 flip5 canary_compare
xcompare6 vdd vss clkb pbias q6 qb6 flip6 canary_compare
xcompare7 vdd vss clkb pbias q7 qb7 flip7 canary_compare
.ends canary_sense
