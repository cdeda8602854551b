Ageing
======

We age a cell by editing its netlist, not its models. Each transistor gets a
threshold shift from the BTI model, scaled by how often the transistor is under
stress, and the shift is applied as a DC source in series with its gate. The
aged netlist is written to build/netlist/<corner>_<age>/<cell>.sp, and from
there the characteriser and ``signoff`` both simulate it as they would a fresh
one. The inputs, the stress probabilities, the transform, its second route,
its device-type check, the aged libraries and their derates are built. So are
the training runs, the derate fit (``erta fit``), the scale operation (``erta
scale``) and the scale check, which CI runs on sg13g2_buf_8 and sg13g2_o21ai_1
(section Training runs). The check of every cell in ``make full``, the
studies, the 150 C option and the aged release are not built yet and stand on
signoff/pending.

Inputs
------

The shift follows Eq. 1 of the BTI paper ("Impacts of NBTI/PBTI on
performance of domino logic circuits with high-k metal-gate devices",
Section 2)::

    dVth(t) = dVmax (1 - exp(-(t/tau)^beta))

NBTI acts on PMOS and PBTI on NMOS, each with its own dVmax, tau and beta. The
kit has no ageing data, so the values in config/ageing.toml are assumptions of
an illustrative size and not a fit to SG13G2 devices. The file says so in its
``note``, and the assumptions block (``assumptions()`` in
erta/ageing/parameters.py) prints the note, the equation, the temperature and
every parameter at the top of each aged netlist. The aged libraries, the
derate files and their report print the same block.

.. list-table::
   :header-rows: 1

   * - mechanism
     - device
     - dVmax (V)
     - tau (s)
     - beta
     - dVth at 1y, 3y, 10y (mV)
   * - NBTI
     - PMOS
     - 0.06
     - 1e8
     - 0.25
     - 31.6, 37.6, 44.2
   * - PBTI
     - NMOS
     - 0.03
     - 3e8
     - 0.3
     - 12.0, 15.2, 19.1

The values stand for 125 C. An age is written in whole years (``10y``, with a
year of 365.25 days) or in seconds (``1e8s``), and the file lists the ages
that are built by default (1y, 3y and 10y). At age 0 the shift is exactly 0.

The file is read strictly. A missing or unknown key, a value that is not a
finite number, a negative dVmax, a tau or beta that is not above 0, and an age
label we cannot read are each refused with the file and the key named. A dVmax
of exactly 0 is allowed, because the device-type check of the transform will
switch one mechanism off that way.

config/probabilities.toml gives the signal probability p = P(pin = 1) of the
pins of each cell. A pin that is not named takes 0.5, the duty cycle of one
half that the BTI paper argues for in Section 3. On a three-state output the
value is the bus probability instead, the chance that the bus holds the
disabled output at 1, and it is also 0.5 when not named. A cell that is not in
the kit, a pin the cell does not have, an output the cell always drives, and a
value outside [0, 1] are refused.

Stress probability
------------------

For each cell at a corner we enumerate every input vector. A vector's
probability is the product of p or 1 - p over the pins, which assumes that
the pins are independent. Each vector gets one DC operating point of the fresh
cell on the kit's netlist and the corner's models. We run them on our worker
pool in the leakage testbench, one deck per cell with every operating point
set by ``alter``. The operating point gives the gate, drain and source voltage
of every transistor, read from the node voltages of the instance's nets
(``v(xdut.net14)`` for an inner net).

A PMOS is under NBTI stress when Vgs < -VDD/2, and an NMOS is under PBTI
stress when Vgs > VDD/2. We take the source as the end nearer the device's own
rail, the higher end of a PMOS and the lower end of an NMOS, because the model
is symmetric and the pass gates of sg13g2_mux4_1 could name either end s. On
the nine cells at both 125 C corners this gives the same S as the terminal the
netlist names s (a scratch run of the stress code of commit 24df446 with every
pin at 0.5). A transistor's stress probability S is the sum of the probabilities of the
vectors that stress it. Devices are the X instances of sg13_lv_nmos and
sg13_lv_pmos in the cell's subckt, with terminals d g s b.

Stacked devices are where the operating point matters. In sg13g2_o21ai_1,
XP1 (Y A2 net14) has its gate low whenever A2 is 0, but with A1 and B1 high
the output is low and net14 settles at 0.197 V, so XP1 is not stressed there.
XN1 (Y B1 net1) has its gate high whenever B1 is 1, but with A1 and A2 low
net1 rises through XN1 itself to 0.889 V, a Vgs of 0.19 V (both from the
stress run at slow_1p08V_125C with the code of commit 2bd9501). With every pin
at 0.5 this gives the following.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - stressed when
     - S
   * - XP0
     - PMOS
     - !A1
     - 0.5
   * - XP1
     - PMOS
     - !A2 & (!A1 | !B1)
     - 0.375
   * - XP2
     - PMOS
     - !B1
     - 0.5
   * - XN0
     - NMOS
     - A2
     - 0.5
   * - XN2
     - NMOS
     - A1
     - 0.5
   * - XN1
     - NMOS
     - B1 & (A1 | A2)
     - 0.375

A disabled three-state output has no DC path of its own, and a weak hold does
not fix its level. Through a 1 Gohm resistor to 0 V, off leakage lifted Z of
sg13g2_ebufn_2 to 0.634 V with A high and 0.270 V with A low, which counted
XP3 as stressed in a vector where it is not (S of 0.5 in place of 0.375). These
figures come from the stress run of commit 2bd9501 at slow_1p08V_125C with its
hold swapped for the resistor. In
the disabled vectors we therefore hold the output with a voltage source, once
at 0 and once at VDD, and weigh the two by 1 - q and q, where q is the bus
probability. A run fails if the output in any of those vectors is more than
10 mV from the level it is held at. For sg13g2_ebufn_2, XP3 (Z net1 net2) is
stressed with A high when Z is driven high (0.25) and when the bus holds Z high
(0.25 q), and XN2 likewise with A low (0.25 + 0.25 (1 - q)). Every other
device of the cell follows one input and has S = 0.5. A cell with more than
one three-state output is refused.

Transform
---------

A transistor's shift is dV = S x dVth(t), with the NBTI values for a PMOS and
the PBTI values for an NMOS. Its gate terminal moves to a new node
``aged_<device>``, and a source ``Vaged_<device>`` of dV joins that node to
the old gate net. For a PMOS the new node sits dV above the gate net and for an
NMOS dV below it, so both devices get weaker::

    XP0 net14 aged_XP0 VDD VDD sg13_lv_pmos ...
    Vaged_XP0 aged_XP0 A1 dc 0.0220881
    XN0 net1 aged_XN0 VSS VSS sg13_lv_nmos ...
    Vaged_XN0 A2 aged_XN0 dc 0.0095656

A device with dV = 0 keeps its line as written, so at age 0 the aged netlist is
the kit's subckt under a header. The subckt keeps the cell's name and ports,
and the PSP model is not touched. The transform reads the subckt strictly. It
refuses text outside the subckt, any element that is not an sg13_lv
transistor, a device line with a node or parameter out of place, a device
named twice, a node name it would create that is already in use, and a list of
shifts that does not match the devices one for one.

``erta age`` runs both steps for a list of cells at one corner and writes one
folder per age. The corner must be at the temperature the parameters stand
for, so the 125 C corners are aged and the others are refused. ``make age``
runs it over the CI sample less its fresh_only cells at the sample's corner,
which takes a few seconds::

    erta age --corner slow_1p08V_125C --cells sg13g2_o21ai_1 sg13g2_ebufn_2 --ages 1y 10y

The header of sg13g2_o21ai_1 at slow_1p08V_125C and 10y, as written by the
code of commit 2bd9501 with the shipped configuration, is below. The table
gives each device's type, S and dV::

    * sg13g2_o21ai_1 aged to 10y at slow_1p08V_125C, written by erta age from the kit's netlist.
    * Ageing assumptions (config/ageing.toml): the kit has no ageing data, so these BTI parameters are illustrative assumptions, not fitted to SG13G2 devices.
    * dVth(t) = dVmax (1 - exp(-(t/tau)^beta)), from "Impacts of NBTI/PBTI on performance of domino logic circuits with high-k metal-gate devices", Section 2, Eq. 1.
    * They stand for 125 C, and a year is 365.25 days.
    * NBTI on PMOS: dVmax 0.06 V, tau 1e+08 s, beta 0.25.
    * PBTI on NMOS: dVmax 0.03 V, tau 3e+08 s, beta 0.3.
    * Age 10y (3.15576e+08 s): dVth 44.18 mV (NBTI), 19.13 mV (PBTI), each scaled by the device's stress probability.
    * Pin probabilities P(pin = 1): A1 0.5, A2 0.5, B1 0.5.
    *
    * device  type  S         dV (mV)
    * XP0     pmos  0.5       22.0881
    * XP1     pmos  0.375     16.5661
    * XP2     pmos  0.5       22.0881
    * XN0     nmos  0.5       9.5656
    * XN2     nmos  0.5       9.5656
    * XN1     nmos  0.375     7.1742

Second route
------------

The first check of the transform simulates the same ageing by another route
and compares the delays. The kit's transistors are wrapper subckts
(sg13_lv_nmos and sg13_lv_pmos) that call the PSP cards with delvto fixed at
0, and the cards cannot be called without them. ``python -m erta.ageing.route``
therefore copies the two wrappers from the file that the corner's section of
cornerMOSlv.lib includes, renames them sg13_lv_nmos_delvto and
sg13_lv_pmos_delvto, and passes delvto in as a parameter. The copy is written
to build/ageing/route/wrappers_<corner>.lib. A wrapper in which any model
instance does not fix delvto at 0 exactly once is refused, and so is a section
that does not define both wrappers.

The delvto netlist is the kit's subckt with every transistor calling its copy.
Each device gets its own dV, read from the header table of the aged netlist,
so both routes use the same list of shifts. For example::

    XP1 Y A2 net14 VDD sg13_lv_pmos_delvto w=1.12u l=150.00n ng=1 ... m=1 delvto=0.0165661

The deck includes the copy by path, so the netlist carries the copy's SHA-256
in a comment to keep the result cache tied to the copy's content.

The sign of delvto that weakens a device is found once per run. A single NMOS
and a single PMOS (W 1 um, L 0.13 um) are biased fully on with delvto at 0,
+50 mV and -50 mV, and each type uses the sign whose shift lowers its drain
current. If neither sign lowers it, the check cannot run. At slow_1p08V_125C a
positive delvto weakens both types.

Every state of every arc is then run at one point, the kit grid's first slew
and middle load (18.6 ps and 64.8 fF at slow_1p08V_125C). Both netlists go
through the characteriser's own testbenches and cache (``arc_points``). The
delvto netlist is written to build/ageing/route/netlist/<corner>_<age>/, with
its own cache beside it. Each delay must agree within 1% or 0.5 ps, whichever
is larger. The ratio is taken as the larger delay over the smaller, so the
order of the two routes does not matter. The check exits with 0 when every
delay agrees, 1 on a miss, and 2 when it cannot run, for example when the aged
netlist is missing or its first line does not name the cell, age and corner::

    erta age --corner slow_1p08V_125C --cells sg13g2_o21ai_1 --ages 10y
    python -m erta.ageing.route --corner slow_1p08V_125C --cells sg13g2_o21ai_1 --age 10y

The run below used the code of commit e49931e for both commands, with the
shipped configuration, and took 3.1 s on two cores.

.. list-table:: sg13g2_o21ai_1 at slow_1p08V_125C and 10y, 18.6 ps and 64.8 fF (ps)
   :header-rows: 1

   * - state
     - delay_rise, aged netlist
     - delay_rise, delvto
     - delay_fall, aged netlist
     - delay_fall, delvto
   * - A1->Y when !A2&B1
     - 822.9646
     - 823.3757
     - 527.5948
     - 527.6444
   * - A2->Y when !A1&B1
     - 809.5901
     - 809.9977
     - 511.7361
     - 511.7762
   * - B1->Y when !A1&A2
     - 386.1200
     - 386.3332
     - 497.5040
     - 497.5441
   * - B1->Y when A1&!A2
     - 387.3278
     - 387.5433
     - 516.6268
     - 516.6737
   * - B1->Y when A1&A2
     - 385.7781
     - 385.9911
     - 376.9261
     - 376.9562

The delvto route is slower in every state, by 0.21 to 0.41 ps on rise and 0.03
to 0.05 ps on fall, which is at most 0.05%. A copy of the same aged netlist
with both nodes of every ``Vaged_`` source swapped, so that every device gets
stronger, misses on all ten delays, 4.2% to 11.8% apart (15.1 to 77.6 ps, same
commit). A shift given to the wrong device type passes this check, because
both routes read the same list of shifts. That case needs a check that knows
the device types on its own.

tests/test_route.py holds the judge just past 1% and just past 0.5 ps, on
either side and in both orders of the two routes, the sign check with currents
that do not fall one way, garbled copies of the kit's two model files, garbled
aged headers, a missing aged netlist, the run above over all five states, and
the swapped sources, which must exit with 1. The file ran in 5.7 s on two
cores at commit e49931e.

Device-type check
-----------------

The delvto route reads the same list of shifts as the transform, so a shift
given to the wrong device type passes it (DR8). The device-type check knows the
device types on its own. It ages sg13g2_o21ai_1 with one mechanism switched off
and looks at which edge of B1 to Y moves. With PBTI off only the PMOS devices
age, so the rising output, which XP2 pulls up, must slow down while the falling
output, pulled down through XN1 and XN0 or XN2, must keep its delay. With NBTI
off it is the other way round.

.. list-table::
   :header-rows: 1

   * - mechanism off
     - ageing file
     - fall derate
     - rise derate
   * - PBTI
     - tests/cases/ageing/pbti_off.toml
     - within 0.005 of 1
     - above 1.02
   * - NBTI
     - tests/cases/ageing/nbti_off.toml
     - above 1.02
     - within 0.005 of 1

A derate is the aged delay over the fresh delay, both simulated by
``arc_points()`` through the characteriser's benches and cache at
slow_1p08V_125C, slew 18.6 ps and load 64.8 fF. We judge all three side states
of B1 to Y (A1&!A2, !A1&A2 and A1&A2), because a shift on the wrong type shows
in each of them and the nine points cost a few seconds. In each file the
mechanism that stays on has dVmax 0.1 V and a tau of 1e6 s, so by 10y the
shift has saturated, and with every pin at 0.5 it is 50 mV on XP0, XP2, XN0 and XN2
and 37.5 mV on XP1 and XN1. The check ages to 10y, or to the largest age of a
file that does not list 10y. A file whose named mechanism is not at 0, or whose
other mechanism is not above 0, makes the check fail as unable to run, as do a
missing or garbled file and a delay that is not positive and finite.

The point is the fastest slew and a middle load on purpose. At slow slews a
weaker PMOS that is turning off moves the switching threshold, so with PBTI off
the fall edge comes earlier, and a correct netlist gives a fall derate of
0.9166 at 2507 ps and 1 fF (DR15). A derate below 1 is real. It is printed and
judged only by its distance from 1.

``python -m erta.ageing.devicetype`` writes the fresh points under
build/ageing/devicetype/fresh and each aged netlist under
build/ageing/devicetype/<case>/netlist/slow_1p08V_125C_10y/, so the netlists
of the CI sample are never overwritten. It exits with 0 when both cases hold,
1 on a miss and 2 when it can't run. At commit bcfc3af it gave the derates
below, in 3.6 s on two cores from an empty cache.

.. list-table::
   :header-rows: 1

   * - side state
     - fresh rise / fall (ps)
     - PBTI off rise / fall
     - NBTI off rise / fall
   * - A1&!A2
     - 366.26 / 505.30
     - 1.1396 / 0.9984
     - 0.9995 / 1.1318
   * - !A1&A2
     - 364.93 / 486.42
     - 1.1407 / 0.9994
     - 0.9995 / 1.1315
   * - A1&A2
     - 364.60 / 369.24
     - 1.1407 / 0.9994
     - 0.9996 / 1.1194

With the planted fault tests/faults/nbti_on_nmos.patch applied to commit
2f42071, which has the same check, the PBTI off and NBTI off columns trade
places and the check reports 12 misses. ``signoff run signoff/erta.toml --only
faults`` on that commit caught it in about 9 s, with no build.

Tests
-----

tests/test_ageing.py holds dVth(t) and the stress probabilities of
sg13g2_o21ai_1 against hand calculations within 1e-9 (relative). The stress
case uses unequal pin probabilities from tests/cases/ageing/ (0.2, 0.7 and 0.9
on A1, A2 and B1), so a probability taken as 1 - p fails it, and the shift
case gives NBTI and PBTI different values, so a shift given to the wrong
device type fails it. The same file runs sg13g2_ebufn_2 with the bus
probability at 0.2, 0.5 and 0.8, checks that Z sits at the held level in the
disabled vectors, and fails a 1 Gohm hold and a hold on the wrong node. The
transform is tested on a small netlist in tests/cases/ageing/pair.sp for the
side of each source, an untouched device, the name and ports, and garbled
netlists. Each input file is tested just past each limit and missing or
garbled. The aged B1 to Y delay of sg13g2_o21ai_1 written by ``erta age`` with
those unequal probabilities must match, within 0.1%, that of a netlist built
from the hand shifts. With the stress probability taken as 1 - p the rise
delay moves from 370.5 ps to 409.6 ps there (commit 2f42071 with
tests/faults/stress_one_minus_p.patch), and ``signoff run`` caught that
fault in about 7 s. The whole file ran in 6.1 s on two cores at commit
bcfc3af. tests/test_devicetype.py holds the device-type judge just past each
limit in both directions for both cases, and runs the check once (3.6 s for
the file).

Aged libraries
--------------

An aged corner is characterised by the fresh flow on the aged netlists, and
named after its fresh corner and its age (slow_1p08V_125C_10y). A cell's fresh
and aged netlists run together in one ``erta characterise --ages`` call, one
run per netlist, with the aged runs tied to the fresh one:

- The aged run takes the fresh run's starting grid. For a three-state cell
  this includes the load index, which starts at 0.001 pF plus the fresh output
  capacitance.
- Each table keeps one grid over the netlists. A grid cell that misses the
  refinement bound on either netlist is split on both, along the axis where
  the worse of the two misses, so a point that either needs is in both and the
  derate table lies on the grid of the fresh library.
- Each point runs at one time step per input edge, shared by the netlists. The
  fresh point runs first by the step rule, and the aged point starts at the
  fresh point's steps, keeping the rule's rerun where its own edge asks for
  less than half. Where the least step of the netlists is not the one a run
  took, that run is made again at it, so step error cancels in the derate
  (design review, DR16). Steps that still differ after three such reruns leave
  the aged cell out, with the point named.
- The timing groups and their ``when`` lists come from config/groups.toml, as
  at every corner, and each run probes every member again. An aged cell whose
  group has come apart stops with the group named (DR13).

An aged edge is slower than its fresh one, so its step rule asks for a step at
least as long, and the aged point almost never needs a finer step than the
fresh point. In the two-core CI of commit 88abac0 no point was made again.

Each aged library is written one file per cell, build/cells/<corner>_<age>/,
and merged by make into build/lib/erta_<corner>_<age>.lib. Its library name is
erta_<corner>_<age>, and the header comment of each cell carries the opening
notes of the aged netlist: its age, the assumptions block and the pin
probabilities. The merged library's header carries the assumptions block of
the age too, read from the parameter file (``erta merge --age``, with
``--parameters`` where it is not config/ageing.toml), and the merge refuses a
cell whose file holds another block. The CI sample ages every cell of config/ci.toml that is not in
``fresh_only`` to each age of its ``ages``. sg13g2_mux4_1 and sg13g2_a221oi_1
stay fresh in CI (DR17). Their aged corners join with the aged release.

``signoff`` judges the aged corner as a corner of its own in signoff/erta.toml,
on the aged netlists, with ``unlike_kit`` because the kit ships no aged tables.
It holds the delays and slews to 5% or 2 ps on and between grid points against
its own runs of the aged netlists. ``signoff`` judges every cell of a
configuration at each of its corners, so the fresh CI library, which also holds
the fresh_only cells, is judged by signoff/fresh.toml. tests/test_corners.py
reads the fresh and the aged CI libraries as two OpenSTA corners and fails on
any warning, and tests/test_paths.py times the CI chain on the aged library
against one ngspice transient of the chain of aged netlists, bound 10%.

Derates
-------

A derate is the aged value over the fresh one at one grid point. ``erta
derate`` reads a cell's fresh library, build/cells/<corner>/<cell>.lib, and its
aged library, build/cells/<corner>_<age>/<cell>.lib, which are characterised
on the same grid. It pairs every timing group by output pin, related_pin,
timing_type, timing_sense and when, every internal_power group by pin,
related_pin and when, and every leakage_power by when. A group or table that
one file has and the other lacks, a grid that differs, a missing cell and a
missing or unreadable file each stop the command with the file and the group
named. Nothing is skipped::

    erta derate --corner slow_1p08V_125C --age 10y --cells sg13g2_o21ai_1 sg13g2_buf_8

Time tables (cell_rise, rise_transition, cell_fall, fall_transition, in three
state groups too) get a ratio only where the fresh value is at least 10 ps,
because a 0.01 error in a ratio is then at most 0.1 ps. Below that the entry is
marked and keeps its fresh and aged values, and the scale check holds the aged
value itself to 2 ps. Energies of internal power can be near zero or negative,
so a ratio is formed only where fresh and aged have the same sign and the
fresh value is at least 1% of the largest fresh magnitude of its table. Each
leakage value (one per state, and cell_leakage_power) is a table of its own,
so only the sign part of that rule applies to it. The two limits are
``TIME_FLOOR_PS`` and ``ENERGY_FLOOR`` in erta/ageing/derate.py.

Each cell gets build/derate/<corner>_<age>/<cell>.csv. It begins with comment
lines that name the generator, the cell, corner, age, both libraries, their
units, the models, the rule and then the assumptions block. One row follows
per entry, with floats written by ``repr`` so that they read back exactly.

.. list-table::
   :header-rows: 1

   * - column
     - holds
   * - kind
     - timing, power or leakage
   * - pin, related_pin, timing_type, timing_sense, when
     - the group, empty where the kind has no such field
   * - table
     - cell_rise and the other time tables, rise_power, fall_power, leakage_power or cell_leakage_power
   * - index_1, index_2
     - slew and load of the grid point in library units, empty where the table has no such axis
   * - fresh, aged, difference
     - the two values and aged - fresh, in library units
   * - derate
     - aged over fresh, empty on a marked row
   * - mark
     - empty, ``floor`` (fresh under its floor) or ``sign`` (fresh and aged not of one sign)

``read_csv`` reads a file back strictly. A missing file or column, an unknown
kind or table, a number that does not parse, a derate on a marked row or none
on an unmarked one, and a derate or mark other than the rule gives for the
row's values each fail with the file and line named.

The report, report.txt beside the CSV files, starts with the assumptions
block. For each arc it gives the greatest derate, for late analysis, and the
least, for early analysis, each with its table, slew and load. A tie goes to
the first in the order cell_rise, rise_transition, cell_fall, fall_transition,
then to the smaller slew, then to the smaller load. It also gives the number of
marked entries and the largest |aged - fresh| among them in ps. An arc whose
every entry is marked has no derate and is shown as none, never as 1. Leakage
and internal power each get their least and greatest derate. The report can be
rebuilt from the CSV files alone (``report_from_csvs``). A cell whose fresh or
aged library is missing and has a .miss file is listed as left out, and one
with neither file makes the command exit with 2.

tests/test_derate.py runs all of this on a pair of libraries written for it, of
sg13g2_nand2_1 in tests/cases/derate/, in ns and pF, whose table corners all
differ. The aged cell_rise of A to Y at the first slew and load is 0.0231 ns
over 0.0210 ns, a derate of 1.1 and the arc's greatest, and its least is at the
largest slew and load. The files hold fresh values of 0.0100 ns and 0.0099 ns
for the 10 ps limit, and an energy that changes sign and one under 1% of its
table's largest.

One grid per cell and corner
----------------------------

The fresh library, the derate tables and the scaled library share one grid for
each cell and corner. That grid is settled from the fresh run and the
training-age runs together, so that a point added for derate accuracy on an
aged corner reaches the fresh table that the scale operation multiplies. A
fresh library is therefore finished only after its training ages have run.

Derate fit
----------

An aged netlist depends on its age only through the NBTI shift xN and the PBTI
shift xP, because every device's shift is its stress probability times one of
them. erta/ageing/fit.py therefore fits each table entry in the pair (xN, xP)
rather than in the age. The derate - 1 of an entry is fitted by least squares
as a xN + b xP + c xN^2 + d xP^2 + e xN xP, with no constant term, so that zero
shift gives exactly 1 (design review, DR5). Timing, internal power and leakage
entries are fitted alike. An entry that is marked at any training pair has no
ratio there, so its aged - fresh difference is fitted on the same five terms
instead, and the scale operation adds it to the fresh value. The fit is
built, but no flow characterises the training pairs yet.

Five coefficients need at least six pairs, and the ages alone will not do.
When NBTI and PBTI share tau and beta every age lies on one line through the
origin of the shift plane, and the fit refuses such a design by its rank. The
training design is fixed as fractions of XN and XP, the largest shifts of the
ages asked for:

.. list-table::
   :header-rows: 1

   * - pairs
     - fractions of (XN, XP)
   * - 1 to 5
     - (1, 0), (0, 1), (1, 1), (0.5, 0), (0, 0.5)
   * - 6 to 8
     - (0.5, 1), (1, 0.5), (0.5, 0.5)

The first five already fix the five terms, and each further pair adds a degree
of freedom to the residual. Six pairs are the default. With the shipped ages
XN is 44.18 mV and XP 19.13 mV (10y). A set of ages whose largest shift is 0
in either mechanism is refused, since that mechanism's terms cannot be
trained. The fit refuses a pair outside [0, XN] x [0, XP] of its training
pairs, and a pair exactly on the edge is inside.

``fit_cell`` takes the derate file of each training pair, read by
``read_csv``. Every file must hold the same cell, corner, units, entries and
fresh values, and a missing or extra entry is named with its file. The fit of a
cell is written as a CSV file whose comment block names the generator, cell,
corner, units, the model, each training pair in V and mV and the largest
shifts. One row follows per entry.

.. list-table::
   :header-rows: 1

   * - column
     - holds
   * - kind, pin, related_pin, timing_type, timing_sense, when, table, index_1, index_2
     - the entry, as in the derate file
   * - basis
     - ``ratio`` (derate - 1 is fitted) or ``difference`` (aged - fresh is fitted)
   * - fresh
     - the fresh value the fit was trained against, in library units
   * - xn, xp, xn2, xp2, xnxp
     - the coefficients of xN, xP, xN^2, xP^2 and xN xP, with the shifts in V
   * - residual
     - the largest |fit - value| over the training pairs, in derate on a ratio row and in library units on a difference row

``read_fit`` reads the file back strictly. A missing file or column, a number
that does not parse, a pair line whose mV and V disagree, largest shifts that
are not those of the pairs, a design the fit would refuse and an entry count
that differs from the header each fail with the file and line named. The block
for the derate report gives the training pairs in mV, the largest shifts and
the worst residual of a derate with its entry, the first in file order on a
tie. Difference fits get their own worst residual, in ps for time and in
library units for energy and leakage.

tests/test_fit.py recovers a known quadratic from seven pairs, refuses five
pairs and six ages on one line (tests/cases/fit/shared.toml), holds the span
just inside, on the edge and just past on each axis, and fits a cell from
derate files written and read back by the derate module. tests/cases/fit/nand2.csv
is a fit file written as a case for the reader, whose span, bases and two
fitted values the test holds to worked figures.

Training runs
-------------

``erta age --training`` writes, beside the aged netlists of the ages, the
netlists of the fit's training pairs (section Derate fit) and the pairs
themselves in build/training/<corner>.toml. A design pair that equals an asked
age's pair keeps that age's label, so its aged netlist serves both, and every
other pair gets a place of its own (train1, train2 and so on). With the
shipped ages the pair (1, 1) is the 10y pair, so five places are added. The
header of a training netlist says that it is a point of the fit's design and
not an age, and gives the pair in mV::

    erta age --corner slow_1p08V_125C --cells sg13g2_o21ai_1 --training
    erta characterise --corner slow_1p08V_125C --cells sg13g2_o21ai_1 \
        --ages 10y train1 train2 train4 train5 train6 1y 3y

The training places and the check ages are characterised in one run with the
fresh netlist, so every table keeps one grid and every point one step over all
of them (DR16). Where the design file names an aged run's label, that run
trains the fit, and refinement gains a criterion on the family (DR10). At each
round the derates of the training runs at the grid points are fitted, the
scaled table of each training pair (fresh times its fitted derate) and the
fresh table are each read bilinearly at every grid-cell centre, and a grid
cell is split where their ratio misses the simulated aged over fresh ratio by
more than 0.004. A centre whose fresh value is under 10 ps is left to the
scale check's 2 ps. The criterion needs six training runs, and it acts within
the refinement budget only.

In CI the cells of ``scale_cells`` in config/ci.toml run this way: ``make
age`` adds ``--training``, each such cell is characterised with the sample's
age, its ``check_ages`` and the training places (``erta characterise
--training`` adds the places of the design file), ``erta fit --derates``
writes the derates of the places that are no age and fits the cells, and
``erta scale`` writes their scaled libraries at each check age and at 0y.
tests/test_built.py then refuses a check age whose pair is a training pair,
holds every centre of both cells at each check age to the scale check's
bounds, and requires the 0y scaled tables to equal the fresh ones.
signoff/scale.toml judges the scaled cells of 3y, one file per cell, on the
aged netlists of 3y, so ``signoff`` holds their delays and slews to 5% or 2 ps
on and between grid points. The two cells alone map no design and make no
library, so CI does not merge them. ``erta merge --scaled`` is held by
tests/test_scale.py.

Each aged run of a real age also writes <cell>.direct.csv beside its library:
its own values and the fresh run's at every centre of every written time
table, which the scale check reads as its direct runs. A training place is no
age and writes none.

A run from the command line with the code of commit 443db3b (characterisation on four
workers, then ``erta derate`` at the six places, ``erta fit`` and ``erta
scale`` at 1y, 3y and 0y with the code of commit 26d2d5d) gave the following
for the two cells of the CI scale check. The two-core CI of commit 256d5e9
gave the same figures (Results, section Scale check in CI). The training criterion grew
sg13g2_buf_8's grid from 7 x 10 to 11 x 11 and sg13g2_o21ai_1's largest to
12 x 12, and the nine netlists of the two cells took 15,039 points in 9
minutes on four workers of a loaded machine.

.. list-table::
   :header-rows: 1

   * - cell
     - fit's worst residual of a derate
     - check age
     - centres judged
     - worst entry, share of 0.01
   * - sg13g2_buf_8
     - 0.0045 (A to X fall_power)
     - 1y
     - 400
     - 0.37 (rise_transition)
   * - sg13g2_buf_8
     -
     - 3y
     - 400
     - 0.39 (fall_transition)
   * - sg13g2_o21ai_1
     - 0.0011 (A2 to Y fall_power)
     - 1y
     - 2,548
     - 0.68 (B1 to Y when !A1&A2 rise_transition)
   * - sg13g2_o21ai_1
     -
     - 3y
     - 2,548
     - 0.84 (same entry, 0.0084 apart at 135.3 ps, 2.4 fF)

No centre missed, and the scaled libraries at 0y equal the fresh ones
(``same_tables``, run on those files afterwards). The worst residuals above are
of internal power. Read from the same fit files, the worst residual of a time
entry is 0.00091 for sg13g2_buf_8 (A to X rise_transition at 18.6 ps, 1 fF)
and 0.00023 for sg13g2_o21ai_1, inside the 0.001 that the budget gives the
fit. tests/test_shared_grid.py halves the shared step at
one sg13g2_buf_8 rise_transition point (95.8 ps, 12.64 fF, where the step is
the rule's least, 2 ps) on the CI build's fresh and 10y netlists: the derate
moved from 1.036496 to 1.037052, 0.0006 against the 0.002 that the budget
gives simulation. tests/test_training.py holds the design file, its refusals,
and the criterion just past 0.004 either way, on a family whose derate bends
between points while each table alone stays within its own bound.

Scale operation
---------------

The scale operation turns a fresh library into an aged one without simulating
the age. It runs in two steps at a fresh corner. ``erta fit`` fits every entry
of a cell on the derate files of the corner's training places, and ``erta
scale`` applies the fits at the shift pair of one age to the cell's fresh
library::

    erta fit --corner slow_1p08V_125C --cells sg13g2_o21ai_1
    erta scale --corner slow_1p08V_125C --age 3y --cells sg13g2_o21ai_1
    erta merge --corner slow_1p08V_125C --age 3y --scaled --cells sg13g2_o21ai_1

The training places are those of build/training/<corner>.toml, which ``erta
age --training`` writes. Each place is characterised like an aged corner, and
``erta derate`` takes its label as the age, so a place such as train1 gets
build/derate/<corner>_train1/<cell>.csv. The assumptions block of such a file
ends with the place's shift pair in place of an age line. A label that is
neither an age nor a place of the design file is refused.

``erta fit`` reads the derate file of each place, fits the cell with
``fit_cell`` and writes build/fit/<corner>/<cell>.csv. A derate file must be of
the cell, corner and place it is read for, and its assumptions block must be
the one that the parameter file gives for that place. A missing file stops the
command with the file named, and nothing is written until every cell is
fitted. report.txt beside the fits starts with the assumptions block, lists the
training places with their pairs, and then gives each cell's training pairs,
largest shifts and worst residuals.

``erta scale`` reads the fresh per-cell library, build/cells/<corner>/<cell>.lib,
and the cell's fit. It writes build/cells/<corner>_<age>_scaled/<cell>.lib, a
copy of the fresh library named erta_<corner>_<age>_scaled in which every
entry of every time table, every internal power table, every leakage_power
value and cell_leakage_power is set by its fitted row. A ratio row multiplies
the fresh value by the fitted derate and a difference row adds the fitted
aged - fresh. For example, cell_rise of sg13g2_inv_1 at the first slew and
load is 0.0210 ns, and a ratio row of 2.0 xN + 1.0 xP gives 1.1 at 40 mV and
20 mV, so the scaled value is 0.0231 ns. Pin capacitances are not fitted and
keep their fresh values. Values are written at six significant digits, as in
every library we write, so at age 0, where every fit is exactly 1 or 0, the
scaled tables equal the fresh ones exactly.

The command refuses a cell, and writes nothing, in these cases:

- The age's shift pair lies outside the fit's span. A pair on the edge is
  inside.
- A fitted row's fresh value is more than 1e-9 (relative) from the library's
  value at that entry, so the fit was trained on another fresh library.
- An entry of the library has no fitted row, or a fitted row has no entry.
- The fresh library, its units or the fit file is missing, garbled or of
  another cell or corner.

The header comment of a scaled library gives, in this order, the fresh
comment's first sentence rewritten for the scaled library, the age's shift
pair in mV, the training pairs, the fit's worst residual on them, the
assumptions block at the age (with its double quotes turned into single
quotes, because a Liberty string cannot hold one), the note that pin
capacitances are fresh, and the sentence that the tables are scaled from the
fresh library by fitted derates, not simulated. ``erta merge --scaled`` merges
the scaled cells of an age into build/lib/erta_<corner>_<age>_scaled.lib, whose
comment carries the same assumptions block and notice.

tests/test_scale.py runs both commands on tmp builds. The worked entry above
and its neighbours come from tests/cases/scale/inv.lib, a fresh
sg13g2_inv_1 whose table corners all differ, and tests/cases/scale/inv.csv, its
fit, both written as cases for the test, which holds ratio and difference rows, a negative energy
and a one-axis table. The file also holds age 0 against ``same_tables``, an age
on the edge of the span and 1 s past it on each axis, a fresh value just inside
and just past 1e-9, a missing and an extra row, and missing and garbled inputs.
``erta fit`` is run on derate files of the six training places of 10y, written
from a known quadratic for the sg13g2_nand2_1 of tests/cases/derate/, and must
recover it before its fit is scaled and merged.

Checking the scaled library
---------------------------

OpenSTA interpolates the scaled time table and the fresh time table, each on
its own. The scale check and the derate refinement must do the same: the
scaled delay and the fresh delay are interpolated bilinearly from their own
tables at the check point, and their ratio is compared with the ratio of the
directly simulated aged and fresh delays. Interpolating the derate table
instead can hide an error of several hundredths between points. For example,
fresh delays of 20 ps and 80 ps with derates of 1.20 and 1.08 give 55.2 ps
over 50 ps (1.104) at the centre, while the interpolated derate reads 1.14.

The comparison is built in erta/ageing/scalecheck.py, ahead of the scale
operation and the runs that feed it. It reads a cell's fresh and scaled
per-cell libraries and one direct runs file, and pairs the timing groups and
tables as ``erta derate`` does, so a group, table or grid that differs between
the two libraries stops the check. The direct runs file holds the simulated
fresh and aged values of one cell, corner and age. It begins with a comment
block of its title and then ``generator``, ``cell``, ``corner``, ``age`` and
``time_unit``, one per line, and one row follows per centre::

    pin,related_pin,timing_type,timing_sense,when,table,index_1,index_2,fresh,aged
    Y,A,combinational,negative_unate,,cell_fall,1.5,0.0329,0.2298,0.2368

.. list-table::
   :header-rows: 1

   * - column
     - holds
   * - pin, related_pin, timing_type, timing_sense, when
     - the timing group, as the derate files name it
   * - table
     - cell_rise, rise_transition, cell_fall or fall_transition
   * - index_1, index_2
     - slew and load of the grid-cell centre, in library units
   * - fresh, aged
     - the simulated values, in library units

``read_direct`` reads a file strictly. A missing file or column, a comment line
out of place, an unknown corner, age or time unit, a number that does not
parse or is not finite, an unknown table and an entry given twice each fail
with the file and line named. A row must lie at the centre of a grid cell of
its table (to 1e-9 of the cell's width on each axis), every centre must have
its row, and a row whose table neither library has fails.

Where the simulated fresh value is at least 10 ps, the scaled over fresh
reading must lie within 0.01 of the simulated aged over fresh ratio. Below
10 ps the scaled reading must lie within 2 ps of the simulated aged value.
Each entry is reported as a share of its bound, and the worst is the greatest
share. A tie goes to the first timing group in the fresh library, then to the
first in the order cell_rise, rise_transition, cell_fall, fall_transition,
then to the smaller slew, then to the smaller load. When the file's age is 0,
every table value and leakage value of the scaled library must also equal the
fresh one exactly (``same_tables``). ``refuse_training`` refuses a check whose
(xN, xP) pair equals a training pair exactly, and is left for the flow to call,
because the direct runs file does not carry the pair::

    python -m erta.ageing.scalecheck --fresh F --scaled S --direct D

The command prints the count judged and the worst entry with where it lies,
then each miss. It exits with 0 when every centre holds, 1 on a miss and 2 when
the check cannot run.

tests/test_scalecheck.py runs the comparison on libraries written as cases, of
sg13g2_inv_1 in tests/cases/scalecheck/, in ns and pF, with 3x3 and 2x3 tables
whose corners all differ, and a direct runs file of their 12 centres. Its worst
entry is cell_fall at slew 1.5 ns and 0.0329 pF, 0.622 of the bound. The file
also holds the fresh 20 ps and 80 ps example above, each bound just inside and
just past, the 10 ps switch both ways, ties, and missing and garbled files.
