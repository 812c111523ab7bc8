.control
option klu gmin=1e-18 abstol=1e-18 itl1=1000 itl2=1000
dc vrail_force 0.65 0.2 -0.005
let nflip = (v({prefix}qb0) gt v({prefix}q0)) + (v({prefix}qb1) gt v({prefix}q1)) + (v({prefix}qb2) gt v({prefix}q2)) + (v({prefix}qb3) gt v({prefix}q3)) + (v({prefix}qb4) gt v({prefix}q4)) + (v({prefix}qb5) gt v({prefix}q5)) + (v({prefix}qb6) gt v({prefix}q6)) + (v({prefix}qb7) gt v({prefix}q7))
let nflip_top = nflip[0]
print nflip_top
if nflip_top > 0
  echo "error: canaries flipped at the top of the trip sweep"
end
meas dc trip_rail when nflip=4.5 cross=1
let supply = v(vdd)[0]
let trip_result = vector(5)
let trip_result[0] = trip_rail
let trip_result[1] = supply
let trip_result[2] = 1*(v(margin0)[0] gt supply/2) + 2*(v(margin1)[0] gt supply/2) + 4*(v(margin2)[0] gt supply/2)
let trip_result[3] = 1*(v(dwell0)[0] gt supply/2) + 2*(v(dwell1)[0] gt supply/2) + 4*(v(dwell2)[0] gt supply/2) + 8*(v(dwell3)[0] gt supply/2)
let trip_result[4] = 1*(v(knob0)[0] gt supply/2) + 2*(v(knob1)[0] gt supply/2) + 4*(v(knob2)[0] gt supply/2)
write trip.raw trip_result
.endc
