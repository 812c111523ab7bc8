.control
option klu gmin=1e-18 abstol=1e-18 itl1=1000 itl2=1000
.include forcing_top_write.inc
set wr_singlescale
set wr_vecnames

alterparam rq=1
reset
alter vrail_force dc = {rail}
dc vforce_q 0 {rail} 0.005
wrdata vtc_q.txt $recorded_qb

alterparam rq=1e15
alterparam rqb=1
reset
alter vrail_force dc = {rail}
dc vforce_qb 0 {rail} 0.005
wrdata vtc_qb.txt $recorded_q
.endc
