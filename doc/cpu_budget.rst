Simulation budget
=================

The whole-circuit transient holds about 2,500 transistors: the 1,536 array cells and 305 periphery devices, the
canary bank and its latches, the regulator, the DAC and the kit's buffers on the controller's outputs. The
controller and the host run in d_cosim (Icarus), so idle ticks cost no logic time points. Every co-simulated output
changes on a tick edge, and each edge is an analog breakpoint.

Pilot
-----

The pilot is the retention deck with its transient cut at 0.15 s, run at tt from the run folder of a retention
run (power-up, reset, the checkerboard written into 16 rows, and the entry into retention). ngspice reported:

=============================== =========
Figure                          Value
=============================== =========
accepted time points            3,235
rejected time points            61
Newton iterations               9,234
transient analysis time         92.6 s
time per accepted point         28.6 ms
=============================== =========

A tick with no output change costs about a dozen time points (the breakpoints at both ends of each slow tick
edge). A strobe of the sense amplifier costs a few tens, because the latch decides in nanoseconds. Two patterns
of 256 single-column strobes, one precharge and one wordline pulse per row, take about 1,100 tick edges.

DC searches
-----------

Each DC step of a circuit holding the canary bank takes 40 to 80 Newton iterations at gmin 1e-18 S with the KLU
solver, because the canary footer nodes carry femtoampere currents. The majority trip is therefore found by a
bisection of eight operating points on the forced rail (42 s at tt) rather than by a DC sweep (4 to 15 minutes).
The lead bench sweeps the storage nodes of every cell and canary at six rails, about 5 minutes a run at tt.

Sign-off run
------------

Each whole-circuit run is held to 20 minutes and each lead run to 15. The whole-circuit run at tt needs more than
40 minutes of transient on its own. In the sign-off run of CI (53 minutes on 8 cores, with `.ci/run` on a clean
clone), the eight whole-circuit runs that start together each held about 2 GB while their DC trip searches, second
ngspice processes of about 2 GB, ran beside them, and the kernel killed the searches for lack of memory. The lead
runs at ss did not finish their storage-node sweeps within 15 minutes. The rows that rest on these runs stand in
signoff/pending. The next steps are the trip search inside the transient's own process, a canary latch that
decides correctly at the solver's time steps, and fewer time points per strobe.
