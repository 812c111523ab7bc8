Bit cell and buffer
===================

Design
------

The buffer cell is a 6T cell of nfet_01v8 and pfet_01v8 devices. Its storage
nodes are ``q`` (bitline side) and ``qb`` (complement side). Every NMOS body
is tied to ``vss`` and every PMOS body to ``vrail``, so the whole cell follows
the retention rail.

The NMOS length sets the figure that matters most here, the share of the
buffer's 1.8 V leakage that remains at the retention rail. At the fast corner
and 70 C the cell current is dominated by NMOS subthreshold leakage, and drain
induced barrier lowering (DIBL) is what makes that current fall with the rail.
The shortest length has the strongest DIBL and, because of the reverse
short-channel effect, also the lowest off current at the typical corner, so
the pull-down and access devices use L = 0.15 um. The pull-up devices are
0.5 um long. At that length their leakage is far below that of the NMOS
devices at every corner, and the weak pull-up makes writing easy.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Reason
   * - xpd_q, xpd_qb
     - nfet_01v8
     - 0.64 / 0.15
     - beta ratio 1.5 over the access devices for read stability
   * - xpu_q, xpu_qb
     - pfet_01v8
     - 0.42 / 0.5
     - weak for writing, leakage below that of the NMOS devices
   * - xpg_q, xpg_qb
     - nfet_01v8
     - 0.42 / 0.15
     - minimum width, shortest length for the lowest leakage ratio

Junction areas and perimeters assume a 0.29 um diffusion extension.

.. list-table:: Ports of ``bitcell``
   :header-rows: 1

   * - Port
     - Function
   * - bl, blb
     - bitline and complement bitline
   * - wl
     - wordline
   * - vrail
     - cell supply and PMOS body
   * - vss
     - ground and NMOS body

Rest of the buffer
------------------

``buffer_rest`` (ports ``vrail``, ``vss``) stands for the 65,280 cells outside
the 16 x 16 array. It holds the six devices of one cell, each with
m = 65280, with the wordline at ``vss`` and both bitlines at ``vrail``, as the
precharge leaves them in retention.

All copies share one exactly symmetric cell. A closed latch can then settle
at its metastable point, in an operating point or during a rail ramp, and at
this multiplicity it draws about 0.2 A at 1.8 V. A ``.nodeset`` inside the
subcircuit fixes the operating point but not a ramp from a zero rail, where
the implicit integrator holds the unstable point once the time step exceeds
the cell's regeneration time. The latch is therefore opened: the gates of the
``q`` inverter are tied to ``vrail``, which is where ``qb`` rests in the held
state. Every copy holds ``q`` = 0, and no analysis can find another state. The
rail current of the opened cell agrees with that of the held cell within
0.5 % from 0.2 to 1.8 V at tt, ss and ff. Half of the real cells hold the
other state, which draws the same current because the cell is symmetric.

Leakage against rail
--------------------

The ``cell_leakage`` bench sweeps the rail of single cells from 1.8 V to
0.3 V with both bitlines at the rail and the wordline at ``vss``, in both
states, for the product cell and for variants with 0.18 um and 0.25 um NMOS
devices. The ratio is the rail current at 0.45 V over that at 1.8 V, for the
two states together. Both states must still hold at 0.3 V, otherwise the bench
prints no figures.

Leakage near the retention voltage is in the attoampere range at the slow
corner, far below the current that the default ``gmin`` of 1e-12 S passes. The
bench runs at ``gmin`` = 1e-18 S and ``abstol`` = 1e-20 A, repeats the sweep
at a tenfold lower ``gmin`` and prints the largest change of a ratio as
``gmin_shift_pct``.

.. list-table:: Results, bench cell_leakage, schematic
   :header-rows: 1

   * - Corner
     - ratio_pct (L 0.15)
     - ratio_l018_pct
     - ratio_l025_pct
     - i_hold_045_pa
     - i_hold_18_pa
     - gmin_shift_pct
   * - tt
     - 6.16
     - 5.10
     - 18.9
     - 0.0353
     - 0.573
     - 0.014
   * - ss
     - 0.154
     - 0.220
     - 1.61
     - 0.00084
     - 0.546
     - 0.57
   * - ff
     - 21.7
     - 28.4
     - 41.7
     - 3.13
     - 14.4
     - 0.0002
   * - sf
     - 25.0
     - 27.7
     - 44.4
     - 5.36
     - 21.5
     - 0.0003
   * - fs
     - 43.1
     - 44.5
     - 47.1
     - 0.515
     - 1.20
     - 0.0002

The leakage limit is judged at the fast corner, where L = 0.15 um gives the
lowest ratio. Note that at the fs corner the fast PMOS leaks more than the
slow NMOS, and the ratio rises to 43 % because a 0.5 um PMOS has little DIBL.

Hold margin and retention voltage
---------------------------------

``benches/butterfly.py`` computes the DC hold static noise margin (SNM) of
many cells from forced-node transfer curves. A bench forces every cell's
``q`` to a swept voltage and records every ``qb``, then forces every ``qb``
and records every ``q``, and writes each sweep with ``wrdata`` (variables
``wr_singlescale`` and ``wr_vecnames`` set). A file therefore contains a
header of names and one row per sweep point, with the forced voltage in the
first column and one recorded node per cell in the others. Columns are paired
by cell name, for example ``v(xtop.xarray.xcell_3_5.qb)`` in the q sweep with
``v(xtop.xarray.xcell_3_5.q)`` in the qb sweep. The script is called as::

   butterfly.py RAIL Q_FILE QB_FILE [RAIL Q_FILE QB_FILE ...]

For each lobe the butterfly is rotated by 45 degrees, and the side of the
largest inscribed square is the largest gap between the two curves along the
diagonal, divided by the square root of two. The q = 1 lobe is searched on
the ``q`` > ``qb`` side of the diagonal and the q = 0 lobe on the other side,
in both cases within 80 % of the half-diagonal and at the highest local peak
of the gap. A vanished lobe then gives a negative value, the distance by which
the curves would have to move to open it again, so that the margin can be
interpolated through zero.

.. list-table:: Figures of butterfly.py
   :header-rows: 1

   * - Figure
     - Meaning
   * - hold_margin_mv
     - smallest SNM over cells and states at the first rail
   * - snm_q1_worst_mv, snm_q0_worst_mv
     - smallest SNM of each state at the first rail
   * - worst_state, worst_row, worst_column
     - the state and the array position of the smallest SNM
   * - hold_margin_NNNmv_mv
     - smallest SNM at each further rail of NNN mV
   * - drv_worst_mv
     - highest data retention voltage over cells and states
   * - drv_q1_worst_mv, drv_q0_worst_mv
     - highest retention voltage of each state, where one was found
   * - drv_worst_row, drv_worst_column
     - array position of the highest retention voltage

The retention voltage of a state is the rail at which its SNM crosses zero,
interpolated linearly between the two rails that bracket the crossing. A
state with a positive margin at every rail has its retention voltage below
the range given and is left out. The script exits non-zero with a message
for a missing, empty or garbled file, for files that do not list the same
cells, for a state with no margin at any rail, and for a run in which no
state crosses zero. The tests in ``tests/test_butterfly.py`` use step
inverters with hand-computed squares.

Lead bench
----------

The ``lead`` bench (``benches/lead.sp`` with ``benches/lead.py``) compares the majority canary trip with the
worst data retention voltage (DRV) of the 256 array cells, for one mismatch sample at one corner. The canary bank
and the array have rails of their own, so that a canary that loses its state cannot throw an array cell.

The majority trip is found by a bisection of eight operating points on the canary rail between 0.05 V and 0.9 V.
Each operating point starts from a ``.nodeset`` of every canary in its q = 1 state on the bank's ports, and the
trip is the rail at which five or more of the eight canaries have flipped, to within 1.7 mV. Meanwhile the array
is held with every ``q`` forced to 0 V, which makes its part of each operating point trivial. A trip at either end
of the search is an error.

The array's hold margins are then taken from forced-node sweeps, as described above, with the canaries held at
0.9 V. The rails are the trip plus one DAC step (the supply over 120), where the smallest margin is printed as
``hold_margin_mv``, and the trip less 80, 160 and 260 mV (not below 0.1 V and 0.05 V for the last two). The forced
node runs from -0.05 to 1.05 times the rail in steps of a fourteenth of the rail. Every sweep starts with the
forced node high (see doc/notes/lead_low_rail_op.rst). All rails of one side are swept before the forcing network
switches to the other side, because a switch alters 512 resistors. The DRV of each cell and state is the rail at
which its margin crosses zero, interpolated between the bracketing rails, and ``drv_worst_mv`` is the highest of
them.

.. list-table:: Figures of the lead bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - knob
     - knob setting of the canaries, read from the knob pins
   * - majority_trip_mv
     - rail at which five of the eight canaries have flipped
   * - drv_worst_mv, drv_q1_worst_mv, drv_q0_worst_mv
     - highest DRV over all cells and states, and over each state
   * - drv_worst_row, drv_worst_column, drv_worst_state
     - array position and state of the highest DRV
   * - hold_rail_mv, hold_margin_mv
     - the trip plus one step, and the smallest margin of any cell there
   * - lead_mv, lead_steps
     - majority trip less the worst DRV, in millivolts and in DAC steps

The bench runs at ``gmin`` = 1e-18 S and ``abstol`` = 1e-18 A. Under the kit's compatibility mode
(``ngbehavior=hsa``, which signoff sets) each forced point of the full array takes about 70 Newton iterations,
five times as many as without it, so the number of rails and points is kept small. Every cell must have a positive
margin at the highest rail, otherwise ``lead.py`` exits with an error. Where no cell loses a state on the grid, every
retention voltage lies below the lowest rail, which is then printed as ``drv_worst_mv`` with ``drv_below_grid`` = 1,
so that ``lead_mv`` is a lower bound (ss sample 8 of the lead run at ss: trip 506.5 mV, lowest rail 246.5 mV, lead
at least 260 mV).

Run time through signoff, eight samples at once beside other runs on eight cores: 4.6 minutes at tt and 14.5
minutes at ss, where one sample (ss sample 2) spent about 11 minutes, most of it in repeated gmin stepping of its
sweeps at the lowest rail (0.19 V). The target of 5 minutes a run at the slowest corner is not met at ss.
