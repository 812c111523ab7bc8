Simulation budget
=================

The whole-circuit transient holds about 2,500 transistors: the 1,536 array cells and 305 periphery devices, the
canary bank and its latches, the regulator, the DAC and the kit's buffers on the controller's outputs. The
controller and the retention host run as XSPICE gates synthesised by Yosys from their RTL (scripts/xspice.ys), the
tick comes from an XSPICE digital source, and the host accesses the array in bursts of a gated access clock, so an
idle tick costs no logic event. The kit's models take about 1 MB of memory for every device instance, so one
ngspice process of the whole circuit holds about 2 GB.

The retention bench is one command (benches/retention.sh) that runs its three analyses one after another in their
own ngspice: the majority trip by a bisection of eight operating points, the transient, and the DC hold margin at
the settled rail. Only one process of the whole circuit is alive at a time, which ended the memory kills of the
earlier sign-off run, where the trip searches ran beside the transients.

Phases
------

The transient stops at each phase boundary and prints ngspice's accepted points and CPU time, so every run of the
bench reports its own cost (phase_NAME_points, phase_NAME_cpu_s). Run `signoff sim signoff/lowkeep.toml retention
--corner tt` (schematic blocks with the drawn canary core extracted, no mismatch), before the controller released
CRST a tick ahead of the rail:

=========== ============= ============= ===========================================================
Phase       Points        CPU (s)       Contents
=========== ============= ============= ===========================================================
power-up    104           9.6           supply ramp, reset, two ticks to ACTIVE
writes      767           52.9          checkerboard into 16 rows, bursts of the access clock
search      2,180         290.7         entry at code 22 and two restarts from code 31 (canaries
                                        flipped in the step across CRST), then dwells of 128 ticks
                                        from code 31 down to the trip at code 16, rewrite, back-off
                                        to code 18 and READY, 2.4 s of ticks in all
hold        230           38.0          eight ticks of settled retention, latches strobed each tick
reads       6,092         519.0         wake, 256 strobes of the sense amplifier
entry       1,273         275.1         inverse written, hold-mode entry at code 18 (did not settle)
=========== ============= ============= ===========================================================

A search point costs about 130 ms of CPU and a read point about 85 ms, at about eight Newton iterations a point. The
whole first period took 15 minutes of CPU, and a run that goes on to the inverse takes 25 to 35 minutes, against the
target of 10 minutes a run at the slowest corner and 300 MB a process. Both targets stand in signoff/pending
(run_cost), as does the 30-minute aim for the whole sign-off run, which took 69 minutes in CI.

Accuracy of the steps
---------------------

ngspice sets no breakpoint at the edges of the XSPICE bridges, so a single step can cross an edge of the controller
and the switching behind it (xspice_event_steps.rst). Gear integration replaced the trapezoidal rule because
trapezoidal steps rang the rail and the canary nodes through the entry (transient_abstol.rst,
regulator_entry_time_step.rst), but steps across CRST still flip the canaries, and the whole-circuit rows stay
pending until the steps there are forced short.

DC searches
-----------

Each DC step of a circuit holding the canary bank takes 40 to 80 Newton iterations at gmin 1e-18 S with the KLU
solver, because the canary footer nodes carry femtoampere currents. The majority trip is therefore found by a
bisection of eight operating points on the forced rail (about 40 s at tt) rather than by a DC sweep (4 to 15
minutes).
