.control
option klu gmin=1e-18 abstol=1e-18 itl1=1000 itl2=1000

* bisection on the forced rail, each point an operating point from the canaries' written state
set low = 0.2
set high = 0.65
alter vrail_force dc = $high
op
let flipped = (v({prefix}qb0) gt v({prefix}q0)) + (v({prefix}qb1) gt v({prefix}q1)) + (v({prefix}qb2) gt v({prefix}q2)) + (v({prefix}qb3) gt v({prefix}q3)) + (v({prefix}qb4) gt v({prefix}q4)) + (v({prefix}qb5) gt v({prefix}q5)) + (v({prefix}qb6) gt v({prefix}q6)) + (v({prefix}qb7) gt v({prefix}q7))
if flipped > 4.5
  echo "error: five or more canaries flipped at the top of the trip search"
end
alter vrail_force dc = $low
op
let flipped = (v({prefix}qb0) gt v({prefix}q0)) + (v({prefix}qb1) gt v({prefix}q1)) + (v({prefix}qb2) gt v({prefix}q2)) + (v({prefix}qb3) gt v({prefix}q3)) + (v({prefix}qb4) gt v({prefix}q4)) + (v({prefix}qb5) gt v({prefix}q5)) + (v({prefix}qb6) gt v({prefix}q6)) + (v({prefix}qb7) gt v({prefix}q7))
if flipped < 4.5
  echo "error: fewer than five canaries flipped at the bottom of the trip search"
end
repeat 8
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vrail_force dc = $middle
  op
  let flipped = (v({prefix}qb0) gt v({prefix}q0)) + (v({prefix}qb1) gt v({prefix}q1)) + (v({prefix}qb2) gt v({prefix}q2)) + (v({prefix}qb3) gt v({prefix}q3)) + (v({prefix}qb4) gt v({prefix}q4)) + (v({prefix}qb5) gt v({prefix}q5)) + (v({prefix}qb6) gt v({prefix}q6)) + (v({prefix}qb7) gt v({prefix}q7))
  if flipped > 4.5
    set low = $middle
  else
    set high = $middle
  end
end
let trip_rail = ($low + $high)/2
echo "trip_rail = $&trip_rail"
let supply = v(vdd)
let margin_code = 1*(v(margin0) gt supply/2) + 2*(v(margin1) gt supply/2) + 4*(v(margin2) gt supply/2)
let dwell_code = 1*(v(dwell0) gt supply/2) + 2*(v(dwell1) gt supply/2) + 4*(v(dwell2) gt supply/2) + 8*(v(dwell3) gt supply/2)
let knob_code = 1*(v(knob0) gt supply/2) + 2*(v(knob1) gt supply/2) + 4*(v(knob2) gt supply/2)
echo "$&trip_rail $&supply $&margin_code $&dwell_code $&knob_code" > trip.txt
.endc
