.subckt canary bl blb wl q qb vrail vss vknob vdd

* bitcell devices and sizes
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpu_q q qb vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu_qb qb q vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* raised ground under the qb pull-down
* pull-down, footer and feed share one small uncontacted diffusion (foot)
xpd_qb qb q foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.08 pd=1.86 ps=1.0 $ bitcell size, shared source
xfoot foot vknob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.08 as=0.122 pd=0.78 ps=1.42 $ minimum width, l 0.18 leaks least

* the feed is an off nfet from vdd whose current falls e-fold for every vt of raise, so foot settles
* where it meets the footer and the foot junction. without it the junction holds the raise near 20 mv at 0 c.
xfeed vdd vss foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.06 pd=1.42 ps=0.7 $ l 0.5 leaks eight times l 0.15
.ends canary
.subckt canary_bank vdd vss vrail vknob crst q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7

* wordline driver
xcrst_n crstb crst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrst_p crstb crst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwl_n wl crstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwl_p wl crstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ten access gates

* bitline bias in retention
* blb rests at vdd rather than the rail, because the access devices then leak five times more into qb
xpre_bl bl crstb vrail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate at vdd, strong at any rail
xpre_blb blb crst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, off while crst writes

* reset write, bl to vdd and blb to vss
xwr_bl bl crstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, little leakage into bl
xwr_blb blb crst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls eight qb nodes low

* canaries
xcanary0 bl blb wl q0 qb0 vrail vss vknob vdd canary
xcanary1 bl blb wl q1 qb1 vrail vss vknob vdd canary
xcanary2 bl blb wl q2 qb2 vrail vss vknob vdd canary
xcanary3 bl blb wl q3 qb3 vrail vss vknob vdd canary
xcanary4 bl blb wl q4 qb4 vrail vss vknob vdd canary
xcanary5 bl blb wl q5 qb5 vrail vss vknob vdd canary
xcanary6 bl blb wl q6 qb6 vrail vss vknob vdd canary
xcanary7 bl blb wl q7 qb7 vrail vss vknob vdd canary

* end dummies, wordline off
xdummy_left vrail vrail vss dummy_q_left dummy_qb_left vrail vss vknob vdd canary
xdummy_right vrail vrail vss dummy_q_right dummy_qb_right vrail vss vknob vdd canary
.ends canary_bank
