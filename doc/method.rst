Characterisation method
=======================

Each cell is characterised at one corner from the kit's own transistor netlist.
The cell's subckt is copied as it is from the kit's sg13g2_stdcell.spice to
build/netlist/<corner>/<cell>.sp, and that file is both written into our decks
and named by signoff/fresh.toml, so the characteriser and ``signoff`` simulate
the same devices. The device models come from cornerMOSlv.lib (mos_tt, mos_ss
or mos_ff), and each worker runs with the kit's .spiceinit beside it.

The header of the shipped library of the corner gives the units, the delay
thresholds (50%), the slew thresholds (20% and 80%), slew_derate_from_library
and the nominal conditions. The shipped cell gives its pins, function, area and
index grid. No table value is taken from the shipped file.

Arcs
----

For each output and input, every assignment of the other inputs under which the
output follows the input is a side state, with its own sense. States that
agree within 1% or 2 ps, whichever is larger, at every point of a probe share
one timing group, whose ``when`` and ``sdf_cond`` are the OR of their
conditions. The probe is the smallest, middle and largest slew and load of the
starting grid, nine points. The group is written with the tables of its
slowest member (the greatest delays summed over the probe), because ``signoff``
holds a ``when`` that allows several states to the slowest of them, and only
that member runs the full grid. A group without ``when`` follows them and
holds, point by point, the slowest of the groups (``non_unate`` where the
senses differ). An arc whose states all share one group is written as that
group alone.

Which states share a group is settled once over every corner that is built,
by ``make groups`` (``erta groups``), and kept in config/groups.toml. Every
library of a cell then writes the same ``when`` list, each ``when`` with its
minterms in one order (the side inputs' levels read as a binary number).
OpenSTA pairs timing groups across corner libraries by ``when`` and
``sdf_cond`` and keeps the first library's arc, with only Warning 1111, where
a group has no partner (design review, DR13). Each run still probes every
member, and a member that has left the tolerance stops its cell with an error
naming the group, after which the groups are settled again. A cell that the
file does not name writes a group for each state. The probe, the groups, each
group's slowest member and its largest spread go into the cell's summary,
build/cells/<corner>/<cell>.json, and the Liberty comment gives the number of
shared groups and the largest spread.

Settled over the six shipped corners, sg13g2_mux4_1 writes 13 groups for its
64 states: each data input one group of eight, S1 two of eight and S0 seven
groups of two or three. sg13g2_a221oi_1 writes 20 for its 21 (C1 when
!A1&A2&B1&!B2 and A1&!A2&!B1&B2 share one). No other cell of the
specification has states that agree at every corner. The largest spread
inside a group is 0.93 of the bound, on S0 of sg13g2_mux4_1 (run of
``make groups`` run with the code of commit d104cea).

.. list-table::
   :header-rows: 1

   * - cell
     - side states
   * - sg13g2_inv_1
     - 1
   * - sg13g2_buf_8
     - 1
   * - sg13g2_xnor2_1
     - 4
   * - sg13g2_o21ai_1
     - 5
   * - sg13g2_nand2_1, sg13g2_nor2_1
     - 2 each
   * - sg13g2_ebufn_2
     - 1 combinational, 2 enable, 2 disable
   * - sg13g2_a221oi_1
     - 21
   * - sg13g2_mux4_1
     - 64

A three-state output (``three_state : "TE_B"`` on Z of sg13g2_ebufn_2) gets
its combinational arc only in the states where the driver is on, then one
three_state_enable and one three_state_disable group on the enable pin. Each of
those two groups takes its rise table from the state where A is 1 and its fall
table from the state where A is 0 for enable, and the other way round for
disable (rise is 0 to Z, fall is 1 to Z).

The enable rise of sg13g2_ebufn_2 (TE_B falling with A high, Z from 0 V) is
left out of every library by config/left_out.toml and stands on
signoff/pending. Our bench starts from the DC operating point with Z held at
0 V, where net2 (between XP2 and XP3) has settled to about 0.2 V.
``signoff`` starts its run from a floating Z pulled to 0 V for about 1.7 ns,
which leaves net2 near 0.38 V, so at slow slews its delay comes out 5 to 15 ps
faster than ours. Its own deck with Z held for 10 us agrees with our table
within 0.3% (79.52 ps against 79.71 ps at fast_1p32V_m40C, 1574 ps and
23.36 fF, run with the code of commit 381f6c1). The edge is left out at every
corner, because OpenSTA warns where one corner's library lacks an edge that
another has. tests/test_tristate.py checks our start state and compares our
bench at slew 2196 ps and 7.5 fF (slow_1p08V_125C, where ``signoff`` missed)
with a 10 us hold: 238.54 ps against 238.54 ps, where a 1.7 ns hold gives
221.86 ps.

Testbench and measurement
-------------------------

The arc testbench (erta/decks/arc.sp) holds the side inputs at their rails,
drives the switching input with a straight ramp whose 20% to 80% time is the
slew index, and loads the output with a capacitor equal to the load index.
Every input edge is a transient of its own that starts from the DC operating
point of its start vector, as a cell that has sat in that state sees it and as
``signoff`` simulates it, so a grid point takes two transients. An edge that
followed its opposite edge in the same transient inherited the inner nodes'
history: on sg13g2_o21ai_1 B1 to Y rise (A1&!A2, 174 ps, 3.8 fF) the node
between the A1 and A2 pull-ups was still at 0.38 V after 1.3 ns against 0.20 V
at DC, and the slew read 82.53 ps where ``signoff`` read 85.07 ps. The deck is
loaded once per job, and each grid point is set with ``alter`` on the ramp and
the capacitor before its ``tran``. Plots are destroyed after each point and the
circuit is removed after each job.

A transient with an output edge ends where the output has come within 1% of
VDD of its rail: a ``stop when`` condition on v(out) makes ngspice end the
analysis at the first time point past that level. The fixed window of earlier
builds (0.5 ns, twice the ramp and 20 ns times the share of the largest load)
spent 62% (sg13g2_a221oi_1) to 76% (sg13g2_mux4_1) of its simulated time after
the output had settled, and ngspice's CPU is proportional to the time points.
That window is now only the limit of the transient, and an output that has not
settled by then is rerun with the window doubled, at most twice. The condition
asks for the band on both sides of the rail, because on a coarse first step an
output can overshoot its rail. ngspice sometimes reports the pause after a met
condition as "Too many iterations without convergence". Two runs reran each
such transient without the condition: the CI sample with the code of commit
c7f7c73 (11 cases, the disable bench on its fixed window) and sg13g2_ebufn_2
with the disable bench stopped too (11 cases, all on the disable bench). Every
stopped plot was identical, point for point, to the start of the unstopped one.
So the line counts as the pause when it follows a met condition, and it is an
error anywhere else.

Delay runs from the input's threshold to the output's threshold, and slew is
the output's 20% to 80% time divided by the derate. Crossings are interpolated
linearly between time points. Negative delays are kept.

Input capacitance is the load that a driving stage sees while it switches the
pin. The charge is drawn from the input source from the start of the ramp
until v(in) has come within 0.01% of VDD of its end rail, for rise and fall
separately. A ramp that never gets there is an error. Each side state that
moves the pin is run at each slew of the starting grid twice, with the output
at the middle load and at the first load, and the figure is the mean of the two
charges divided by VDD, averaged over every such state. States in which the pin
leaves the output still are read at the first load alone, where the load draws
no charge. rise_capacitance and fall_capacitance hold the figure at the middle
slew, and the cell's summary (build/cells/<corner>/<cell>.json) holds it at
every slew with its least and greatest.

The two loads bracket what a receiver does in a path. At the middle load its
output moves only after the input has ramped, so the charge is about what the
input draws up to the receiver's threshold, and that sets the driving stage's
50% delay. At the first load the output swings within the ramp, and the Miller
charge of the input stage comes too. In a path that charge arrives in the last
part of the driven net's edge and lengthens its 20% to 80% time, which the next
stage is looked up with. One capacitance per edge cannot hold both, so we take
the mean. On sg13g2_inv_1 A at slow_1p08V_125C the library holds 3.172 fF
(rise) and 3.131 fF (fall) (``make`` with the code of commit e79a96c), where the
middle load alone gave 2.791 fF and 2.714 fF (``make`` at commit 40c0586) and the
charge over the whole swing 3.546 fF and 3.545 fF (``erta characterise --corner
slow_1p08V_125C --cells sg13g2_inv_1 --workers 2`` with the code of commit
e2f4b78). The kit gives 2.759 fF and 2.646 fF. OpenSTA's switching power, which
it takes from pin capacitance, then leaves out about 11% of that input's charge.

We write no rise_capacitance_range or fall_capacitance_range, because OpenSTA
loads a max-delay path with the range's greatest value, the figure at the
slowest slew, which is about the charge over the whole swing.

The enable bench holds Z by an initial condition at the rail opposite to where
A sends it, lets TE_B fall, and measures delay and slew as for a combinational
arc. The bench fails when Z waits more than 10 mV off that rail before the edge.
The disable bench drives Z to the level A gives and lets TE_B rise. A 10 kohm
pull to the other rail is switched on as TE_B crosses its threshold, and the
disable delay runs from that time until Z has moved 10% of VDD from the level
it is at then. At fast slews and light loads the edge of TE_B lifts Z a little
past its rail first, and the 10% is counted from there. The pull is switched on
at the threshold, not left on, because with a permanent pull the delay turned
negative at slow slews and could not be interpolated within 2 ps near zero. At
heavy loads the disable delay is mostly the pull's own time, R C ln(10/9),
which is what a 10% criterion under a resistive pull measures (643 ps at
0.605 pF, against 654 ps and 651 ps in the rise and fall tables at 96.6 ps).

The disable transition describes how fast the cell lets go, not the pull. The
same bench holds a second copy of the cell with the same A and TE_B, whose Z a
voltage source holds at the other rail, as the next driver on a bus would hold
it. The transition is the time that the current this copy drives into its held
output takes to fall from 80% to 20% of its value before the edge (the slew
thresholds), divided by the slew derate. It does not depend on the load, like
the kit's disable tables. On sg13g2_ebufn_2 at slow_1p08V_125C it runs from
19.1 ps (rise) and 24.7 ps (fall) at the fastest slew to 218 ps and 1190 ps at
the slowest. The fall follows the slow ramp of TE_B itself, which drives the
gate of the pull-up XP2, while the pull-down is switched off through the
inverter on TE_B. OpenSTA gives Z the worst slew of every arc into it, the
disable arcs included, when TE_B is tied by case analysis on a port (not when
it is a constant net), and reads a tied pin at a slew of 0. A transition taken
under the pull would be the pull's own 20% to 80% time, R C ln 4 (8.45 ns at
0.605 pF with Z's own 5 fF), and every stage after Z would read it. The transient
ends once Z has moved 20% of VDD and the held copy's current is below 10%.
These figures come from ``erta characterise --corner slow_1p08V_125C --cells
sg13g2_ebufn_2`` with the code of commit 4d7ff5a and ``python -m
erta.checks.release`` on its library.

Z's capacitance is measured with TE_B high by driving Z from a ramp
source, for rise and fall. It is the charge over the whole swing, because no
stage switches on that net while the driver is off. The first load index of
the cell, 0.001 pF plus Z's rise capacitance, is the kit's, but our index is the
testbench capacitor, where the kit's is the total net capacitance. OpenSTA adds
Z's own capacitance to the load it looks a table up at, so it reads a stage
through Z high: +3.3% to +18.4% on sg13g2_ebufn_2 A to Z at 10 fF and 20 fF of
external load (Design review, DR2). The kit's convention stands on the pending
list as spec:liberty:three-state-index.

The largest time step is a twentieth of the output edge's 20% to 80% time,
between 2 ps and 20 ps. The input needs no resolving, because its threshold time
is computed from the ramp. The edge is predicted from the points of the same
bench that have already run: along the load axis of the nearest slew that has
run, interpolated between two loads or carried on from the two nearest ones.
A point whose edge asks for less than half the step that ran is run again with
that step, because smaller changes of the step moved delays by at most 0.07%
and slews by 0.32% (measured at review). With no neighbour the largest step
runs first. A point that stops with "Timestep too small" is rerun once with
gear and once with 1.5 times the step. After that the point is an error that
names the deck and the point, and the cell is left out of the library and
listed with the reason in build/cells/<corner>/<cell>.miss.

Power
-----

Leakage is the supply power at the DC operating point of every input vector,
written as one leakage_power group per vector with its ``when`` and a
cell_leakage_power that is their mean (equal state probabilities). Internal
energy of an output arc is the energy drawn from VDD from the start of the
input ramp until the output has settled, less the leakage of the vector the
edge ends in times that time, and less the load's C V\ :sup:`2` on the rising
edge, because OpenSTA counts that as switching power. The leakage comes from a
DC operating point of the bench with the input at its end level, once per job.
It must not come from the supply current at the end of the transient, because
1% from the rail the driver still delivers its tail current: 2.4 uA for
sg13g2_inv_1 at 300 fF against 135 pW of leakage, which made the internal rise
energy about -19 fJ (design review, DR14). The output has still the last 1%
of its swing to go, and the supply charge for it is read from the output's
tail: the charge per volt from 10% of VDD off the rail to settling, times the
volts left. On a rising output with a heavy load that is C (VDD - V\ :sub:`end`). The settling time is interpolated
between time points, and the input ramp is cut into 16 straight segments so
that ngspice resolves it at any step. On sg13g2_inv_1 at 18.6 ps and 300 fF the
fall energy then read -0.43999 fJ at a 2 ps step and -0.43998 fJ at 10 ps and
20 ps, against -0.44084 fJ over a window twenty times longer (single points run
with the testbench of commit 524a01f; with one segment a 20 ps step had moved
it by 2%). tests/test_window.py holds sg13g2_inv_1 and sg13g2_buf_8 at 2.4 pF
within 2% of the long window and within 1% between a 2 ps and a 10 ps step. An arc with several timing groups gets
one internal_power group for each, with its ``when`` and the energy of its
slowest member, and one without ``when`` that holds the mean over the side
states, each group's slowest member counted once for every member, because the
states can differ by a factor of two (sg13g2_xnor2_1 B to Y: 12.59 fJ for rise
plus fall when A and 6.26 fJ when !A at 18.6 ps and 1 fF in the CI sample
library of commit b6c7e95).

An input that can toggle without moving any output gets internal_power on its
own pin, over slew alone at the first load, from benches in those states. Each
of its two edges is a transient of its own that starts from the DC operating
point of its start vector, as a cell that has sat in that state sees it and as
``signoff`` simulates it. Its rising edge can read negative, because the gate's
coupling returns charge to VDD, and its falling edge draws it again. Its output
does not move, so its transient runs the whole fixed window, and the leakage
taken off is that of its end vector. A rule that waits for the supply current
to settle does not serve here: in sg13g2_a221oi_1 with A1 and A2 high and B2
and C1 low, net1 and net3 drain for microseconds after B1 rises (640.8 ps), the
supply's excess over leakage is still 54 nW (9% of its peak) 0.1 ns after the
ramp and 0.26 nW after 200 ns, and the energy moves from -0.60 fJ to -0.20 fJ
over that time (one ngspice transient of 200 ns with the testbench of commit
a73cda2).

An inner node that floats in the start vector takes the level that the
operating point gives it, which assumes that leakage has settled it. In
sg13g2_a221oi_1 with A1, A2 and B1 high, B2 low and C1 high, the pull-up node
between P0, P3 and P1, P4 floats, and off leakage charges it to 1.05 V at
slow_1p08V_125C within about 10 us (runs at the review of commit 4e023eb).
When C1 falls, the node dumps its charge
into Y through P2, and the n-well, which is tied to VDD, delivers charge for
the whole fall. A bench that reached the state by its own earlier edge found
the node discharged, and the full run of commit 500ac57 measured -0.04 fJ for
rise plus fall where ``signoff`` measured 1.69 fJ (Results, Full run). A cell
that toggles C1 faster than leakage settles the node draws less than the table
says, so the table is the upper figure.

Second routes for energy
------------------------

The own checks work each edge's energy from DC operating points and AC runs,
with no transient. Every node of the cell, inner nodes included, is held by a
DC source at its level, and an AC term at 1 MHz on one source gives, in the
imaginary part of each source's current over 2 pi f, the charge that source
delivers per volt on that node. The model's charges are functions of the node
voltages, so the charge over an edge depends only on its start and end states,
and we integrate along straight stretches between them. Over one edge VDD delivers the change of
the charge on its own side of every capacitance that ends on VDD or the n-well,
the charge of the nodes it feeds through an on PMOS (those that rise by more
than 10% of VDD or end within 10% of VDD), and the short-circuit charge. The
short-circuit charge is the supply current of a DC sweep of the input, less the
line between its end values, averaged over the swing and multiplied by the
input's ramp. The input's coupling to VDD is drawn on its fall and given back
on its rise.

For an input that leaves the outputs still (``python -m erta.checks.quiet``
with the cell, pin, state and floating nodes), the pin moves first with the
floating nodes held at the operating point of the start vector. The nodes keep
their charge while it moves, and then drain through the channel that the end
vector opens. A PMOS that passes a low level slows as the node nears one
threshold above the node it dumps into. In weak inversion the node is left,
after a time t, where its own time constant C/g equals t, with g from a DC
sweep of the node and C from the AC runs. We take t from the input's threshold
crossing to the end of the bench's window, because the table's energy ends
there. Every slew of the table is compared, each edge within a factor of 1.5.
The state takes the pin's internal_power group whose ``when`` holds in it, or
the group without ``when`` where none does.

For an output arc (``python -m erta.checks.power --arcs cell:pin:output``),
every node starts and ends at the DC operating point of its vector. Each
internal_power group with a ``when`` is compared with the figure of every side
state at which its ``when`` holds, so a group that several states share must
fit each of them, and the group without ``when`` is compared with the mean over
the states. Rise and fall are each compared within 1.5 at the fastest slew and
the middle load of the group without ``when``, where the input reaches its rail
before the output has moved much. Every table is read at that point on its own
grid, between points as OpenSTA interpolates, and a grid that does not reach
the point fails the check. A node passed a level
through a device near threshold (net3 and net4 of sg13g2_xnor2_1 with B low)
stops short of it within the window, so the figure reads a little high on that
edge.

The energy check (``python -m erta.checks.energy``) needs no simulation. Once
the load's C V\ :sup:`2` is taken out, internal energy hardly moves with the
load, so each slew row of every output rise_power and fall_power table must
rise or fall by less than 0.1 VDD\ :sup:`2` per unit of load from its first
load to its last. A load's C V\ :sup:`2` booked on the wrong edge gives about
1.

Grid refinement
---------------

Every written table (the timing group of a side-state group, or an arc's
group without ``when``) has a grid of its own, and Liberty lets each table
carry its own index_1 and index_2. Every grid starts from the cell's shipped
slews and from the shipped loads with the first interval cut at an eighth, a
quarter and a half, because every cell of the full run of commit b653228
added those loads (1 to 23.4 fF at slow_1p08V_125C, 1 to 187.2 fF for
sg13g2_buf_8). We
simulate every grid point and the centre of every grid cell. A centre whose
value misses the bilinear interpolation of its four corners by more than 2.5%
or 1 ps, whichever is larger, marks its grid cell. For each marked cell the
four edge midpoints are simulated too, and the midpoint value is added to the
axis along which interpolation misses (to the worse axis when neither misses
alone). At most two values join an axis in one round, the starting values
always stay, and an axis holds at most 12 values. Refinement stops after three
rounds, a budget of cost. A table that then still misses 5% or 2 ps between
points goes on for up to three more rounds, with up to 20 values an axis,
because the enable rise of sg13g2_ebufn_2 needed 13 to 15 load values at five
corners. A table whose centres still miss 5% or 2 ps after the last round
leaves its cell out, listed. An edge that config/left_out.toml leaves out of
the library is neither refined nor judged.

A table that needs points gets them alone, so one bending arc no longer
multiplies every state of the cell. A group's slowest member runs the points
of its own table and of its arc's default table. Templates are named by
shape (erta_<cell>_delay_<slews>x<loads>), one for each shape in the cell.

Both bounds, the limits and the loop are in erta/characterise/refinement.py.
The centre test is the first entry of a list of criteria, each of which gives
the share of its own bound at every grid-cell centre, so the ageing flow can
add a derate criterion without touching the loop.

Simulation and cache
--------------------

Each cell at each corner is a make target of its own, so several
characterisations can run at once. Each of them starts its own workers in a
folder of its own under build/run/, and the workers are separate processes,
each with its own run folder, one thread, and libngspice loaded once through
our own ctypes binding. The cache is shared, and an entry is written to a
temporary file and renamed. Results
are cached per point under build/cache/ by the SHA-256 of the filled deck (with
the netlist in it), the point, the measurement thresholds, the digests of the
code that runs and measures a point (erta/characterise/job.py, measure.py,
deck.py and the arc and leakage templates), the ngspice version with the digest
of the loaded library, and the digests of the kit's model, OSDI and .spiceinit
files. Any change to that code therefore simulates every point again.
