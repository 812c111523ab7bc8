.subckt buffer_rest vrail vss

* The q inverter takes its gates from vrail, where qb rests in the held state, instead of from qb.
* Every copy shares one exactly symmetric cell, and a closed latch can settle at its metastable
* point in an operating point or a rail ramp, which at this multiplicity draws amperes.

* pull-down
xpd_q q vrail vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 m=65280 $ bitcell size
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 m=65280 $ bitcell size

* pull-up
xpu_q q vrail vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=65280 $ bitcell size
xpu_qb qb q vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=65280 $ bitcell size

* access, bitlines precharged to the rail
xpg_q vrail vss q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=65280 $ bitcell size
xpg_qb vrail vss qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=65280 $ bitcell size

.ends buffer_rest
