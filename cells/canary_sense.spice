* one canary comparator: input followers, pmos-input strongarm latch, nor sr latch
.subckt canary_compare vdd vss clkb pbias q qb flip

* input followers
xsrc_q in_q pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the bias stack
xsrc_qb in_qb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the bias stack
xfol_q vss q in_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate load on the canary
xfol_qb vss qb in_qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate load on the canary
xhold_q in_q vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 ff absorbs the latch kick
xhold_qb in_qb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 ff absorbs the latch kick

* strongarm latch
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin_q side_q in_q tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt for headroom, shortest lvt bin
xin_qb side_qb in_qb tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt for headroom, shortest lvt bin
xcross_pq set reset side_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcross_pqb reset set side_qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcross_nq set reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcross_nqb reset set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clear while sclk is low
xclr_sq side_q clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclr_sqb side_qb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclr_set set clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclr_reset reset clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverters keep the sr latch load off the strongarm
* a nor latch loaded set and reset by its own state and gave a few millivolts of hysteresis
xset_n set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xset_p set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nand sr latch, flip set when q is below qb
xnand1_pa flip set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand1_pb flip flip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand1_na flip set_b nand1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand1_nb nand1_mid flip_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand2_pa flip_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand2_pb flip_b flip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand2_na flip_b reset_b nand2_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand2_nb nand2_mid flip vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends canary_compare

.subckt canary_sense vdd vss sclk q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7

* clock inverter
xclk_n clkb sclk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ eight tails and 32 clears
xclk_p clkb sclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.0 ps=4.0

* follower bias, three diodes in series
* a stack of long diodes sets a few nanoamperes without a resistor, and it needs no start-up
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1.4 na at tt
xbias_n1 pbias pbias bias_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_n2 bias_mid bias_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

xcompare0 vdd vss clkb pbias q0 qb0 flip0 canary_compare
xcompare1 vdd vss clkb pbias q1 qb1 flip1 canary_compare
xcompare2 vdd vss clkb pbias q2 qb2 flip2 canary_compare
xcompare3 vdd vss clkb pbias q3 qb3 flip3 canary_compare
xcompare4 vdd vss clkb pbias q4 qb4 flip4 canary_compare
xcompare5 vdd vss clkb pbias q5 qb5 flip5 canary_compare
xcompare6 vdd vss clkb pbias q6 qb6 flip6 canary_compare
xcompare7 vdd vss clkb pbias q7 qb7 flip7 canary_compare
.ends canary_sense
