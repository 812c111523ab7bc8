.subckt bitcell bl blb wl vrail vss

* pull-down
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ beta ratio 1.5 for read stability
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ beta ratio 1.5 for read stability

* pull-up
xpu_q q qb vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak, easy write, negligible leak
xpu_qb qb q vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak, easy write, negligible leak

* access
xpg_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, l 0.15 leaks least
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, l 0.15 leaks least

.ends bitcell
