.control
option klu gmin=1e-18 abstol=1e-18 itl1=1000 itl2=1000
.include forcing_top_write.inc
set wr_singlescale
set wr_vecnames

alterparam rq=1
reset
option klu gmin=1e-18 abstol=1e-18 itl1=1000 itl2=1000
alter vrail_force dc = {rail}
let low = -0.25*{rail}
let high = 1.25*{rail}
let increment = {rail}/40
set low = "$&low"
set high = "$&high"
set increment = "$&increment"
dc vforce_q $low $high $increment
wrdata vtc_q.txt $recorded_qb

alterparam rq=1e15
alterparam rqb=1
reset
option klu gmin=1e-18 abstol=1e-18 itl1=1000 itl2=1000
alter vrail_force dc = {rail}
dc vforce_qb $low $high $increment
wrdata vtc_qb.txt $recorded_q
.endc
