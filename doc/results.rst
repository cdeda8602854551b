Results
=======

Every figure below names the run that made it. Runs were made on this project's
development machine (8 cores, ngspice-45, Python 3.11.7). A run on a clean
clone used an empty HOME and no cache.

CI sample at slow_1p08V_125C
----------------------------

Run: ``bash .ci/run`` on a clean clone of commit 372d5a0, with an empty HOME, no
cache and shared/ beside it, on all 8 cores while the last four cells of a full
run shared the machine, with input capacitance as the mean of two loads. The
whole CI took 1,400 s: 31 s to install, 839 s to characterise 32,255 points in
59,983 transients (216 points more than at commit 6a3d2e9, the capacitance rows
at the first load), and 526 s for the tests and the three sign-offs (the four
planted faults 140 s). pytest reported 1,760 passed and 3 listed misses, and
``signoff run`` ended in SIGNOFF PASS on signoff/fresh.toml, signoff/scale.toml
and signoff/erta.toml (all four planted faults caught). The two-core budget was
not measured again.

Run: ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 6a3d2e9, with
an empty HOME, no cache and shared/ beside it, on an otherwise quiet machine,
with the disable transition of a held copy. The whole CI took 4,411 s, past the
60 minutes of the specification: 48 s to install, 3,631 s to characterise
32,039 points in 59,142 transients, and 726 s for the tests and the three
sign-offs (pytest 413 s, the four planted faults 162 s). pytest reported 1,721
passed and 3 listed misses, and ``signoff run`` ended in SIGNOFF PASS on
signoff/fresh.toml (arcs 1,116 of 1,116), signoff/scale.toml (arcs 72 of 72)
and signoff/erta.toml (arcs 413 of 413, all four planted faults caught). The
change adds 408 points, those of the disable tables of sg13g2_ebufn_2 fresh and
aged, and five other CI cells ran as fast with its code as with that of commit
837a448, side by side (272.6 s and 268.0 s for 3,458 points on two workers).
The machine was slower than in the runs below: sg13g2_buf_8 with
sg13g2_o21ai_1 took 106.6 s by the code of commit 837a448 for the 1,417 points
that took 88.7 s at commit 389c87d, and sg13g2_o21ai_1's nine netlists took
24 minutes against 15.5 in the run of commit 256d5e9. The CI budget stands on
signoff/pending (spec:ci:two-core-budget).

Run: ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 256d5e9, with
an empty HOME, no cache and shared/ beside it, with the aged corner and the
scale check (the two sections after this one). Another CI run loaded the other
six cores for the first 12 minutes. The whole CI took 3,023 s: 34 s to
install, 2,534 s to characterise 31,631 points in 58,735 transients, and 451 s
for the tests and the three sign-offs (pytest 275 s, the four planted faults
101 s). pytest reported 1,584 passed and 3 listed misses, and ``signoff run``
ended in SIGNOFF PASS on signoff/fresh.toml (arcs 1,116 of 1,116),
signoff/scale.toml (arcs 72 of 72) and signoff/erta.toml (arcs 413 of 413, all
four planted faults caught).

Run: ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 88abac0, with
an empty HOME, no cache and shared/ beside it, on two cores of an otherwise
quiet machine, with the aged corner (next section). The whole CI took
2,141 s: 30 s to install, 1,682 s to characterise 17,045 points in 30,389
transients (the seven aged cells 4,211 points in 7,823 transients of them),
and 425 s for the tests and both sign-offs (pytest 253 s, the four planted
faults 87 s). pytest reported 1,390 passed and 3 listed misses. ``signoff run
signoff/fresh.toml`` ended in SIGNOFF PASS with arcs 1,116 of 1,116, logic 18
of 18, liberty 62 of 62 and the median error against the kit's tables 2.88%,
and ``signoff run signoff/erta.toml`` in SIGNOFF PASS with all four planted
faults caught. The earlier run below characterised the nine fresh cells alone
in about the same time on a machine that was busy elsewhere.

Run: ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 389c87d, with
an empty HOME, no cache and shared/ beside it, on two cores of an otherwise
quiet machine. The whole CI took 2,704 s: 37 s to install, 1,692 s to
characterise 12,834 points in 22,566 transients, and 971 s for the tests and
the sign-off (pytest 300 s, the four planted faults 569 s). pytest reported
1,326 passed and 3 listed misses, and ``signoff run signoff/erta.toml`` ended
in SIGNOFF PASS with the lock compared and all four planted faults caught:
arcs 1,116 of 1,116, logic 18 of 18, liberty 62 of 62. The run below did
about the same work in 1,101 s. Side by side on this machine, the code of
commit 4dcf263 took 1,070 s for sg13g2_mux4_1 on two workers and this code
1,141 s (config/ci.toml gives both runs), so the change adds about 7% there
and the rest of the rise does not come from it.

Run: ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 4781554, with
an empty HOME and no cache, on two cores: the nine cells of config/ci.toml,
sg13g2_mux4_1 and sg13g2_a221oi_1 among them (DR17). The whole CI took
1,661 s: 31 s to install, 1,101 s to characterise 12,903 points in 22,708
transients, and 525 s for the tests and the sign-off (pytest 128 s, the two
planted faults 334 s). pytest reported 946 passed and 4 listed misses, and
``signoff run signoff/erta.toml`` ended in SIGNOFF PASS with both planted
faults caught: arcs 1,116 of 1,116, logic 18 of 18, liberty 62 of 62 and the
median error against the kit's tables 2.91%.

The runs below had the seven cells of the earlier sample.

Run: ``bash .ci/run`` on a clean clone of commit 0458fc6, with an empty HOME
and no cache, on 8 cores while a helper's run loaded two of them. The whole
CI took 230 s: 24 s to install, 70 s to characterise and 132 s for the tests
and the sign-off. It simulated 5,320 points in 9,596 transients, that is one for
each input edge of a point and the counted reruns of the step rule. pytest reported
788 passed and 5 listed misses, and ``signoff run signoff/erta.toml`` ended in
SIGNOFF PASS with both planted faults caught. The median error against the
kit's tables was 3.29%, all 420 arcs items passed, and the worst delay or slew
against ``signoff``'s own run was 0.49 of 5% or 2 ps (sg13g2_xnor2_1 B to Y
rise slew when !A between grid points, 224.5 ps against 230.1 ps, -2.43%).

On two cores (``taskset -c 0,1 bash .ci/run`` on a clean clone of commit
2fdbce7, empty HOME, no cache, one make target per cell) the whole CI took
435 s: 25 s to install, 236 s to characterise the same 5,320 points in 9,596
transients, and 171 s for the tests and the sign-off. pytest reported 803
passed and 5 listed misses, and the sign-off ended in SIGNOFF PASS with both
planted faults caught.

The largest difference of the earlier CI sample, sg13g2_o21ai_1 B1 to Y rise
slew when A1&!A2 at 174 ps and 3.8 fF, read 82.53 ps in our table, 85.07 ps in
``signoff``'s run and 84.78 ps in ``signoff``'s bench converged. Now that each
edge starts from its operating point our table gives 84.82 ps there
(interpolated in the library of the run above).

One make target per cell and corner, measured at commit e0e1ceb with the CI
sample at slow_1p08V_125C on two cores each (``taskset``), three runs at once
on disjoint pairs of cores: one ``erta characterise`` of all seven cells on two
workers took 209 s, ``make -j2`` (two cells at once, one worker each) 199 s,
and a plain ``make`` (one cell at a time on two workers) 216 s. Each simulated
the same 5,320 points in 9,596 transients.

Earlier runs:

Run: ``bash .ci/run`` on a clean clone of commit 61ed9a2 under
``taskset -c 0,1`` (two cores), empty HOME, no cache. The whole CI took 564 s:
23 s to install, 461 s to characterise and 77 s for the tests and the
sign-off. It simulated 5,255 points in 7,921 transients (the rest are the
counted reruns of the step rule, mostly a second run of a point whose output
edge was faster than its input). pytest reported 486 passed and 1 listed
miss, and ``signoff run signoff/erta.toml`` ended in SIGNOFF PASS, with the
planted writer fault caught.

With the code of this change (``bash .ci/run`` on a clean clone of commit
6b00d71 under ``taskset -c 6,7``, empty HOME, no cache, while a full run
loaded the other six cores) the CI took 1,632 s, of which 1,290 s to
characterise 5,380 points in 8,046 transients. pytest reported 663 passed and
3 listed misses, and ``signoff run signoff/erta.toml`` ended in SIGNOFF PASS
with both planted faults caught (the transposed writer by ``signoff``'s arcs,
the energy on the wrong edge by our energy check). The table below is that of
commit 61ed9a2.

.. list-table::
   :header-rows: 1

   * - cell
     - side states
     - grid (slews x loads)
     - worst centre, share of 5% or 2 ps
     - points
     - transients
   * - sg13g2_inv_1
     - 1
     - 12 x 10
     - 0.65
     - 296
     - 448
   * - sg13g2_o21ai_1
     - 5
     - 11 x 10
     - 0.53
     - 1,365
     - 1,926
   * - sg13g2_xnor2_1
     - 4
     - 11 x 11
     - 0.49
     - 1,188
     - 1,987
   * - sg13g2_buf_8
     - 1
     - 7 x 10
     - 0.48
     - 156
     - 278
   * - sg13g2_ebufn_2
     - 5
     - 9 x 10
     - 0.54
     - 1,038
     - 1,485
   * - sg13g2_nand2_1
     - 2
     - 12 x 10
     - 0.58
     - 602
     - 887
   * - sg13g2_nor2_1
     - 2
     - 12 x 10
     - 0.57
     - 610
     - 910

The sign-off figures of the same run:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - median error of delays and slews against the kit's tables (plain netlists, bound 25%)
     - 3.30%
   * - arcs items (delay and slew on and between grid points, capacitance, leakage, energy)
     - 420 of 420 passed
   * - worst delay or slew against ``signoff``'s own ngspice run, as a share of 5% or 2 ps
     - 0.60 (sg13g2_o21ai_1 B1 to Y rise slew when A1&!A2, -2.98% on a grid point)

The worst share against ``signoff`` lies on a grid point, where our value is
our own simulation of the same state. ``signoff`` runs its benches with gear
integration, reltol 1e-3 and a larger largest step, and reaches each state by
its own path of input changes, so some 3% between the two benches on a grid
point is to be expected.

Aged CI corner
--------------

Run: ``make WORKERS=3`` from an empty cache with the code of commit 4d7ff5a,
then ``make signoff`` at commit 0f3df99, in the development checkout on a
machine shared with a full run. The figures of this section match those of
the two-core CI of commit 88abac0 named above, but for the disable arcs of
sg13g2_ebufn_2, which this code measures anew, and the grid of sg13g2_buf_8,
which the training runs of the scale check have grown since. The seven cells
of config/ci.toml that are not ``fresh_only`` were aged to 10 years at
slow_1p08V_125C with the assumptions of config/ageing.toml, which are
illustrative and not fitted to SG13G2 devices: NBTI on PMOS with dVmax 0.06 V,
tau 1e8 s and beta 0.25, PBTI on NMOS with dVmax 0.03 V, tau 3e8 s and beta
0.3, so that at 10 years dVth is 44.18 mV (NBTI) and 19.13 mV (PBTI) before
each device's stress probability, with every pin probability at 0.5. Each cell
was characterised together with its fresh netlist, on one grid and at one time
step a point.

``signoff run signoff/erta.toml`` judged the aged corner on the aged netlists
and ended in SIGNOFF PASS: liberty 50 of 50, logic 14 of 14, arcs 413 of 413
and faults 4 of 4, the merged library and the per-cell files each a corner. The delay or
slew closest to the bound was sg13g2_xnor2_1 B to Y fall when !A between grid
points, 277.1 ps against 283.9 ps (-2.39%, 0.48 of 5% or 2 ps), in the
per-cell file. The kit ships no aged tables, so the corner carries
``unlike_kit`` and has no median against the kit.

Derates are aged over fresh (build/derate/slow_1p08V_125C_10y/, ``erta
derate``). The greatest derate of a cell serves late analysis and the least
early analysis. Slew and load are the grid point in ns and pF. No time entry
of these cells lies under 10 ps, so none is marked.

.. list-table::
   :header-rows: 1

   * - cell
     - greatest time derate
     - where
     - least time derate
     - where
     - leakage derate
   * - sg13g2_inv_1
     - 1.2395
     - A to Y cell_rise at 2.5074, 0.001
     - 0.9856
     - A to Y cell_fall at 2.5074, 0.001
     - 0.7271 to 0.8128
   * - sg13g2_o21ai_1
     - 1.1770
     - B1 to Y when !A1&A2 cell_rise at 2.5074, 0.001
     - 0.9560
     - B1 to Y when !A1&A2 cell_fall at 2.5074, 0.001
     - 0.7612 to 0.8542
   * - sg13g2_xnor2_1
     - 1.1541
     - A to Y when !B cell_rise at 2.5074, 0.001
     - 0.9918
     - B to Y when A cell_rise at 2.5074, 0.001
     - 0.7413 to 0.8458
   * - sg13g2_buf_8
     - 1.1228
     - A to X cell_fall at 2.5074, 0.001
     - 0.9987
     - A to X rise_transition at 0.2517, 0.001
     - 0.7372 to 0.7637
   * - sg13g2_ebufn_2
     - 1.1403
     - TE_B to Z three_state_enable cell_fall at 2.5074, 0.00606858
     - 0.9728
     - TE_B to Z three_state_disable fall_transition at 2.5074, 0.0117936
     - 0.7367 to 0.7934
   * - sg13g2_nand2_1
     - 1.2576
     - A to Y cell_rise at 2.5074, 0.001
     - 0.9479
     - A to Y cell_fall at 2.5074, 0.001
     - 0.7271 to 0.8996
   * - sg13g2_nor2_1
     - 1.1763
     - A to Y cell_rise at 2.5074, 0.001
     - 0.9921
     - A to Y fall_transition at 0.0966, 0.001
     - 0.8136 to 0.8585

The greatest derates lie at the slowest slew and the lightest load, where the
weakened device alone sets the edge. Most least derates lie on the other edge
at the same point. We read them as the shifted PMOS fighting the NMOS less
while a slow input ramps, so that a falling output is faster aged. No separate
run was made to show that. Aged leakage is 10% to 27% lower than fresh
in every state. Internal power derates span 0.02 to 5.8, because the internal
energy after the load's CV2 is removed is small at many points and changes
little in absolute terms. Those entries are in the CSV files, and the report
gives each cell's least and greatest.

The CI chain on the aged library against one ngspice transient of the chain of
aged netlists reads -6.58% for the rising input and -8.26% for the falling one,
inside the 10% bound, and the fresh chain of the same build -6.41% and -7.97%
(section Paths through a three-state stage, sides held by case analysis), so
ageing leaves the chain about as optimistic as it was (design review, B13).
tests/test_corners.py read the fresh and the aged CI libraries as two OpenSTA
corners with no warning.

The cost of an age: ``erta characterise --ages 10y`` of sg13g2_buf_8 and
sg13g2_o21ai_1 from an empty cache under ``taskset -c 6,7`` on two workers
(commit 88abac0) took 129 s for 2,874 points in 5,536 transients, fresh and
aged, against 53 s for the 1,417 points of the fresh cells alone (2,740
transients, under ``taskset -c 4,5`` at the same time). The aged grid added 20
points to sg13g2_o21ai_1's fresh tables. The aged run waits for the fresh run
at every step of the refinement, so the two workers idle at the end of each
batch, and an age costs about 76 s for these two cells against 53 s for their
fresh corner.

Scale check in CI
-----------------

Run: the two-core CI of commit 256d5e9 above. sg13g2_buf_8 and sg13g2_o21ai_1
were characterised fresh, at 10y, at the five training places of the derate
fit and at the check ages 1y and 3y, all in one run a cell (Ageing, section
Training runs). ``erta fit`` fitted them on the six training pairs, and ``erta
scale`` scaled them to 1y, 3y and 0y. The check read each scaled table and the
fresh one bilinearly at every grid-cell centre, against the direct runs of the
check age there.

.. list-table::
   :header-rows: 1

   * - cell
     - grid
     - fit's worst residual of a derate
     - check age
     - centres
     - worst entry, share of 0.01
   * - sg13g2_buf_8
     - 11 x 11
     - 0.0045 (A to X fall_power)
     - 1y
     - 400
     - 0.37 (A to X rise_transition at 154.7 ps, 6.8 fF)
   * - sg13g2_buf_8
     - 11 x 11
     -
     - 3y
     - 400
     - 0.39 (A to X fall_transition at 212.9 ps, 18.5 fF)
   * - sg13g2_o21ai_1
     - 9 x 10 to 12 x 12
     - 0.0011 (A2 to Y fall_power)
     - 1y
     - 2,548
     - 0.68 (B1 to Y when !A1&A2 rise_transition at 135.3 ps, 2.4 fF)
   * - sg13g2_o21ai_1
     - 9 x 10 to 12 x 12
     -
     - 3y
     - 2,548
     - 0.84 (the same entry, 1.0032 read against 0.9948 simulated)

No centre missed, and the 0y scaled tables equal the fresh ones. The worst
residual of a time entry is 0.00091 (sg13g2_buf_8) and 0.00023
(sg13g2_o21ai_1), read from the fit files of the same run. ``signoff run
signoff/scale.toml`` judged the scaled cells at 3y on the aged netlists of 3y
and passed arcs 72 of 72, liberty 10 of 10 and logic 2 of 2. ``make full`` does
not run the check on every cell yet, so no other cell's figure is known.

Own checks of figures that signoff does not re-simulate
-------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - ours
     - second route
     - bound
   * - input capacitance of sg13g2_a221oi_1 C1 (rise, fall), the input of the CI cells whose edges differ most
     - 2.724 fF, 2.526 fF
     - 2.774 fF, 2.547 fF, with an sg13g2_inv_1 driving the pin (below)
     - 10% on each edge, rise and fall in the same order
   * - input capacitance of sg13g2_inv_1 A (rise, fall)
     - 3.172 fF, 3.131 fF
     - 3.235 fF, 3.206 fF, the same way
     - 10% on each edge, rise and fall in the same order
   * - leakage of sg13g2_inv_1 with A low
     - 133.0 pW
     - 126.7 pW, the off current of its NMOS alone times VDD
     - factor 1.5
   * - rise_power and fall_power of sg13g2_inv_1 A to Y at 18.6 ps and 39 fF
     - 3.850 fJ, -0.394 fJ
     - 3.848 fJ, -0.401 fJ, worked from operating points, AC charges and the short-circuit charge of a DC sweep
     - factor 1.5 on each edge
   * - rise_power and fall_power of sg13g2_xnor2_1 A to Y at 18.6 ps and 23.4 fF, when B and when !B
     - 2.612 fJ, 10.20 fJ; 7.009 fJ, 1.038 fJ
     - 2.679 fJ, 10.95 fJ; 7.790 fJ, 1.363 fJ, the same way (the mean group: 4.810 and 5.617 fJ against 5.234 and 6.155 fJ)
     - factor 1.5 on each edge
   * - input pin energy of sg13g2_nor2_1 B when A (floating net1), rise and fall over the 12 slews
     - -0.409 to -0.371 fJ, 0.661 to 0.758 fJ
     - library over figure 0.959 to 1.06 (rise), 0.911 to 0.976 (fall); net1 starts the fall at 1.039 V
     - factor 1.5 on each edge
   * - slope of internal energy against the load, (dE/dC)/VDD\ :sup:`2`, first to last load, every output table
     - steepest -0.0093 (sg13g2_o21ai_1 Y from B1 when A1&A2 fall_power at 2.507 ns), 38 tables
     - with the planted fault energy_on_falling_edge, -1.009 (sg13g2_inv_1 fall_power)
     - 0.1
   * - three_state_disable rise_transition and fall_transition of sg13g2_ebufn_2 at 96.6 ps and 6.069 fF
     - 28.25 ps, 55.40 ps
     - 33.09 ps, 54.39 ps, the drain current of XN3 and XP2 (the devices TE_B switches off) falling from 80% to 20% of its value under a permanent 10 kohm pull
     - factor 1.5, rise and fall in the same order
   * - three_state_disable cell_rise and cell_fall of sg13g2_ebufn_2 at 96.6 ps and 605.1 fF
     - 653.9 ps, 650.5 ps
     - 642.8 ps, the pull's own R C ln(10/9) with Z's 5 fF
     - factor 1.5

Run: ``python -m erta.checks.power``, ``python -m erta.checks.quiet`` and
``python -m erta.checks.energy --library build/lib/erta_slow_1p08V_125C.lib``
at commit f46348b on the CI sample library written at commit b6c7e95. The two
disable rows come from ``python -m erta.checks.release`` on the CI sample
library written by ``make`` with the code of commit 4d7ff5a. The two input
capacitance rows come from ``python -m erta.checks.pincap`` at commit e79a96c on the CI sample library written by
``make`` with the code of that commit.

The second route for input capacitance drives the pin as a receiver is driven
in a path. The kit's own sg13g2_inv_1 drives it through a 0 V source, which
carries the pin's current, and the inverter's input ramp is searched until the
pin's own 20% to 80% time is the middle slew (329.4 ps) within 0.2%, in at most
eight transients for each edge of each bench. That takes an input ramp of 3.1 ns
to 4.9 ns. The side inputs and the loads are those of every bench our figure
averages (24 benches in 16 side states on sg13g2_a221oi_1 C1, a state that
switches the output at both loads), each side state counts once as in the
library, and each edge starts from the operating point of its start vector.
The charge is taken over the straight ramp through the pin's 20% and 80%
crossings and divided by the volts the pin moves in that window. A
driven pin has not quite left its rail where the window starts, and has not
reached the other where it ends. It moves 0.89 V to 0.98 V of the 1.08 V there,
where our straight ramp covers the whole swing. The same charge divided by VDD
reads 10% to 14% below our figure (2.421 fF and 2.187 fF on sg13g2_a221oi_1
C1, 2.850 fF and 2.831 fF on sg13g2_inv_1 A), and the run prints it beside
the figure.

sg13g2_a221oi_1 C1 is the input of the CI cells whose rise and fall
capacitance lie furthest apart (rise 7.84% above fall, then sg13g2_nand2_1 B
at 4.96%). A library with its edges swapped lands +9.8% and -6.5% off the
second route, inside the bound, so on both pins it is the order that catches a
swap. tests/test_pincap.py checks that choice of pin against the built
library.

The output energy is compared at the fastest slew and the middle load, where the
input reaches its rail before the output has moved much, so the parts of the
figure do not overlap. Over the whole grid, library over figure runs from 0.457
to 1.01 for the rise of sg13g2_inv_1 and from 0.647 to 0.938 for sg13g2_xnor2_1
(mean group), the least at the slowest slew and the heaviest load. The fall of
sg13g2_inv_1 changes sign at another slew in the table than in the figure, so
its ratio over the grid means little. Two output falls behind a series PMOS
(sg13g2_nor2_1 A and sg13g2_o21ai_1 A1) miss by 3.71 and 1.72 and stand as
listed misses (B9 of the design review).

Three-state disable tables
--------------------------

Run: ``python -m erta.checks.disable --corner slow_1p08V_125C``, with and
without ``--age 10y``, on the CI sample library written by ``make`` with the
code of commit 4d7ff5a. The check runs the disable bench of the method
directly, on its own deck and measurement, at the centres of the first, a
middle and the last grid cell of each axis of every three_state_disable table
of sg13g2_ebufn_2, and reads each table there as OpenSTA does. No point missed
5% or 2 ps. The worst point of each table:

.. list-table::
   :header-rows: 1

   * - table
     - fresh: slew, load, table against direct run
     - share of the bound
     - 10y: slew, load, table against direct run
     - share of the bound
   * - cell_rise
     - 23.48 ps, 8.931 fF, 27.51 ps against 28.31 ps
     - 0.40
     - 23.48 ps, 8.931 fF, 27.20 ps against 27.97 ps
     - 0.38
   * - rise_transition
     - 1885.2 ps, 67.47 fF, 177.91 ps against 179.91 ps
     - 0.22
     - 1885.2 ps, 8.931 fF, 181.15 ps against 183.25 ps
     - 0.23
   * - cell_fall
     - 135.3 ps, 8.931 fF, 15.98 ps against 15.46 ps
     - 0.26
     - 135.3 ps, 8.931 fF, 15.89 ps against 15.36 ps
     - 0.26
   * - fall_transition
     - 23.48 ps, 8.931 fF, 27.72 ps against 28.02 ps
     - 0.15
     - 23.48 ps, 8.931 fF, 28.49 ps against 28.70 ps
     - 0.10

The same check, at commit 4075024, on the CI sample library of commit 837a448, whose delays ran
until Z had moved 26% (rise) or 35% (fall) of VDD and whose transitions were
the pull's own, missed at all 36 points fresh and at 10y, by up to 86 times the
bound on a delay (cell_rise at 1885.2 ps and 8.931 fF, 191.4 ps against
19.9 ps) and 3,377 times on a transition.

Liberty parse and write speed
-----------------------------

Run: ``.venv/bin/python bench/liberty_speed.py`` on
sg13g2_stdcell_typ_1p20V_25C.lib (33,783 lines), five repetitions, with other
runs loading the machine.

.. list-table::
   :header-rows: 1

   * - step
     - median (s)
   * - our parser, whole file
     - 0.322
   * - our writer, whole file
     - 0.081
   * - liberty-parser 0.0.29, whole file
     - 0.803

Our parser took 2.56 times less time than liberty-parser at the median (2.26
in an earlier run of the same script).

Mapping with Yosys
------------------

Run: tests/test_mapping.py on build/lib/erta_slow_1p08V_125C.lib of the CI
sample. The design of synth/ mapped to 20 cells (sg13g2_inv_1 7,
sg13g2_nand2_1 6, sg13g2_o21ai_1 3, sg13g2_ebufn_2 2, sg13g2_nor2_1 1,
sg13g2_xnor2_1 1), area 166.92, with no warning from Yosys or ABC, and the
equivalence check of the mapped netlist against the design passed.

Whole timed paths
-----------------

Run: ``python -m erta.paths --corner slow_1p08V_125C --chain ci`` and
``--chain full`` on the libraries of the first full run at slow_1p08V_125C,
made by the code of commit 7fbf7e5. Each chain ends in an
sg13g2_ebufn_2 driving a bus with three disabled sg13g2_ebufn_2 and four
sg13g2_inv_1 inputs, every stage has two or three sg13g2_inv_1 inputs of
fanout, and the input ramp has a slew of 96.6 ps. OpenSTA times the path with
our library, and one ngspice transient of the same netlists is the reference.
The bound on the whole path is 10%.

.. list-table::
   :header-rows: 1

   * - chain
     - input edge
     - OpenSTA (ns)
     - ngspice (ns)
     - error
   * - CI (buf_8, inv_1, nand2_1, xnor2_1, o21ai_1, nor2_1, ebufn_2)
     - rise
     - 1.22644
     - 1.19806
     - +2.37%
   * - CI
     - fall
     - 1.30703
     - 1.28202
     - +1.95%
   * - full (buf_8, inv_1, nand2_1, a221oi_1, xnor2_1, o21ai_1, mux4_1, nor2_1, ebufn_2)
     - rise
     - 1.73442
     - 1.73205
     - +0.14%
   * - full
     - fall
     - 2.02384
     - 1.96679
     - +2.90%

Single stages differ by up to 23% while the paths agree, and the two largest
stage errors have causes outside our tables. The sg13g2_ebufn_2 stage reads
20% to 23% slow in OpenSTA because OpenSTA adds Z's own capacitance (5.06 fF)
to the bus load before it looks the table up (DR2). An sg13g2_o21ai_1 stage
after sg13g2_xnor2_1 reads 22% slow because OpenSTA takes the input slew from
the xnor2 arc whose ``when`` the tied constants make false (181 ps against
105 ps in ngspice), and it does so with OpenSTA's default arcs left on, which
OpenSTA needs here to find the path at all.

With the code of this change (``python -m erta.paths --corner slow_1p08V_125C
--chain ci`` at commit 209373d on the CI sample library written at commit
b6c7e95) the CI chain reads 1.22681 ns against 1.19806 ns (+2.40%) for the
rising input and 1.30732 ns against 1.28202 ns (+1.97%) for the falling one.

Paths through a three-state stage, sides held by case analysis
--------------------------------------------------------------

Run: ``python -m erta.paths --corner slow_1p08V_125C --chain through_z`` and
``--chain ci``, each with and without ``--age 10y``, at commit 4075024 on the
CI sample library written by ``make`` with the code of commit 4d7ff5a. Every
side input is a port held by ``set_case_analysis``. The through_z chain is
sg13g2_inv_1, sg13g2_nand2_1 (A, B=1), sg13g2_nor2_1 (A, B=0), sg13g2_o21ai_1
(B1, A1=1, A2=0), sg13g2_xnor2_1 (A, B=0), sg13g2_ebufn_2 (A, TE_B=0) and
sg13g2_buf_8, with no fanout receivers, 20 fF on the last output and an input
slew of 50 ps, so that Z drives a further stage.

.. list-table::
   :header-rows: 1

   * - chain
     - library
     - rise input
     - fall input
   * - through_z
     - fresh
     - 621.52 ps against 591.91 ps, +5.00%
     - 750.81 ps against 739.01 ps, +1.60%
   * - through_z
     - 10y, aged netlists
     - 646.51 ps against 617.25 ps, +4.74%
     - 779.78 ps against 768.03 ps, +1.53%
   * - CI
     - fresh
     - 1121.30 ps against 1198.06 ps, -6.41%
     - 1179.80 ps against 1282.02 ps, -7.97%
   * - CI
     - 10y, aged netlists
     - 1162.55 ps against 1244.38 ps, -6.58%
     - 1224.69 ps against 1334.99 ps, -8.26%

On the rising input of the fresh through_z chain OpenSTA gives Z a slew of
82.2 ps, the A to Z table's, against 52.7 ps in ngspice, and sg13g2_buf_8
reads 119.6 ps against 117.9 ps. The stage through Z reads +15.9% (rise input)
and +16.8% (fall input), because OpenSTA counts Z's own capacitance twice
(DR2), and sg13g2_o21ai_1 gives Y a slew of 140.4 ps against 80.1 ps, because
OpenSTA merges the slews of its A1 and A2 arcs, whose pins are held by case
analysis. The same chain on the CI sample library of commit 837a448 read
+16.00% and +8.60% fresh and +15.67% and +8.17% at 10y (paths at commit
774b8d3), where Z's slew was the pull's own 20% to 80% time of the disable
transition (251.6 ps).

A short path in which Z drives a single light stage misses the bound for DR2's
cause: sg13g2_inv_1, sg13g2_ebufn_2 and sg13g2_inv_1 into 2 fF, with no
receivers and an input slew of 50 ps, reads 214.04 ps against 184.85 ps
(+15.79%) for the rising input and 226.82 ps against 194.37 ps (+16.69%) for
the falling one (``--stage`` words at commit 4075024 on the same library). The
sg13g2_ebufn_2 stage reads +20.4% and +21.5%.

Input capacitance as the mean of two loads
------------------------------------------

Runs: the CI sample libraries written by ``make`` with the code of commit
40c0586 (before, the charge at the middle load alone) and with the code of
commit e79a96c (after, the mean of the charge at the middle and at the first
load, as the method gives it), both timed by ``python -m erta.paths --corner
slow_1p08V_125C --chain NAME``, with and without ``--age 10y``, at commit
e79a96c. The receivers chains run a 50 ps input ramp into sg13g2_nand2_1 (A,
B=1), sg13g2_inv_1 and sg13g2_buf_8 into 20 fF. Each inner net carries three or
two sg13g2_inv_1 receivers, which drive one more sg13g2_inv_1 each
(receivers_3, receivers_2) or have open outputs (receivers_2_open). The short
chain is sg13g2_nand2_1 (A, B=1, three receivers), sg13g2_inv_1 and
sg13g2_ebufn_2 into the bus, given by ``--stage`` words. ngspice's figures are
the same before and after, since the netlists did not change. The bound is 10%.

.. list-table::
   :header-rows: 1

   * - chain
     - library
     - rise input, before
     - fall input, before
     - rise input, after
     - fall input, after
   * - receivers_3
     - fresh
     - -12.50%
     - -10.89%
     - -6.65%
     - -5.97%
   * - receivers_3
     - 10y
     - -12.96%
     - -11.26%
     - -7.02%
     - -6.23%
   * - receivers_2
     - fresh
     - -10.60%
     - -8.51%
     - -5.57%
     - -4.45%
   * - receivers_2
     - 10y
     - -11.01%
     - -8.84%
     - -5.93%
     - -4.73%
   * - receivers_2_open
     - fresh
     - -12.61%
     - -10.22%
     - -7.69%
     - -6.24%
   * - receivers_2_open
     - 10y
     - -12.93%
     - -10.51%
     - -7.96%
     - -6.48%
   * - CI
     - fresh
     - -6.41%
     - -7.97%
     - -1.80%
     - -2.86%
   * - CI
     - 10y
     - -6.58%
     - -8.26%
     - -1.87%
     - -3.06%
   * - through_z
     - fresh
     - +5.00%
     - +1.60%
     - +5.80%
     - +2.74%
   * - through_z
     - 10y
     - +4.74%
     - +1.53%
     - +5.51%
     - +2.68%
   * - short
     - fresh
     - -6.36%
     - +1.67%
     - -0.59%
     - +7.02%
   * - short
     - 10y
     - -6.74%
     - +1.14%
     - -0.87%
     - +6.61%

The stages of receivers_3 on the fresh library, rising input:

.. list-table::
   :header-rows: 1

   * - stage
     - delay, before
     - delay, after
     - output slew in OpenSTA, before and after (ps)
     - output slew in ngspice (ps)
   * - 1 sg13g2_nand2_1 A (3 receivers)
     - +5.18%
     - +14.86%
     - 120.8, 135.7
     - 150.8
   * - 2 sg13g2_inv_1 (3 receivers)
     - -15.60%
     - -8.76%
     - 120.5, 128.0
     - 183.6
   * - 3 sg13g2_buf_8 (20 fF)
     - -22.05%
     - -19.99%
     - 31.4, 31.5
     - 39.4

The first stage now reads slow, because its 50% delay comes before the
receivers have drawn their Miller charge, and each later stage reads fast by
less, because the slew it is looked up with is longer. OpenSTA's slews are
still short of ngspice's, so sg13g2_buf_8 reads -20% at its own 20 fF. The
same chain with three open receivers a net reads -9.30% and -8.23% fresh and
-9.56% and -8.45% at 10y (``--stage`` words at commit e79a96c), the closest to
the bound of these chains. It is not a CI test.

The chain of five kit cells outside the CI sample (sg13g2_and2_1, sg13g2_inv_2,
sg13g2_or2_1, sg13g2_nand3_1, sg13g2_einvn_2 into a bus, as in the section
Stage errors before and after the input capacitance change) reads -6.46% on the
rising input and -2.57% on the falling one, against -12.74% and -10.05% with the
middle load alone. Its cells were characterised by ``erta characterise --corner
slow_1p08V_125C --workers 2`` with the code of commit e79a96c into a build of
their own and timed at that commit. sg13g2_inv_2 drives its net in 62.3 ps
against 106.0 ps in ngspice (55.7 ps before).

Chains of one's own
-------------------

Run: ``python -m erta.paths --corner slow_1p08V_125C`` with ``--chain-file
tests/cases/paths/chain_ci_cells.toml`` and with ``--stage`` words, at commit
6b00d71 on the CI sample library, and on five kit cells that the project had
not used before (sg13g2_and2_1, sg13g2_inv_2, sg13g2_or2_1, sg13g2_nand3_1
and the tri-state inverter sg13g2_einvn_2, characterised into a build of their
own with the code of commit 11abce7 and timed at commit 9ded57a). Before the stop time was moved off ngspice's step grid
(design review, L6), the chain of the new cells and the chain-file chain both
aborted with "Timestep too small" at the stop time.

.. list-table::
   :header-rows: 1

   * - chain
     - rise input
     - fall input
   * - nor2_1 B, xnor2_1 B, buf_8, nand2_1 B, ebufn_2 (chain file)
     - +6.46%
     - +2.00%
   * - inv_1 (4 receivers), o21ai_1 B1, ebufn_2 (command line)
     - +2.93%
     - +8.77%
   * - and2_1, inv_2, or2_1, nand3_1, einvn_2 (the new cells)
     - -1.33%
     - +5.03%
   * - nand2_1 A (3 receivers), inv_1, ebufn_2
     - +5.27%
     - +11.76% (missed, listed)

In our reading the short chain misses for two causes, which were not measured
apart. Our input capacitance is the charge over the whole swing, which
overstates what a receiver draws up to its threshold (B11 of the design
review), and OpenSTA counts Z's own capacitance twice (DR2). In a short chain
the two stand out, where a long chain averages them with stages that read fast.
The short chain is now a gate in CI, and the next section gives its stages
before and after the input capacitance change.

Stage errors before and after the input capacitance change
----------------------------------------------------------

Input capacitance changed from the charge over the whole swing to the charge
drawn while the input ramps, at the middle slew of the starting grid (DR18).
Each chain below was timed on both libraries. OpenSTA's load on every net of
every run equals the sum of our pin figures on that net, with the output
capacitance of each of the four three-state drivers on the bus, within the
rounding of the report, so no range or other figure entered the lookups.

Runs. Before: the libraries characterised by the code of commit e2f4b78, timed
by the code of commit a3c6faa. After: the libraries characterised by the code
of branch cap at commit 4a694d1, timed by the code of commit 653915f (the merge
of that branch). Its earlier commit 3b2a7dc, merged at commit 8742482, gave the
same figures to the last printed digit. Every library was written by ``erta characterise --corner
slow_1p08V_125C --workers 2 --cells ...`` and ``erta merge`` into a build folder
of its own. The CI chain and the short chain ran on a library of the seven
chain cells of the CI sample, whose per-cell files before the change are
identical to those of the CI sample built by the code of commit e2f4b78. The user chain ran on a
library of its five cells alone, so its receivers are sg13g2_inv_2, the
library's smallest inverter. The chains were timed with

.. code-block:: text

   python -m erta.paths --corner slow_1p08V_125C --build BUILD --chain ci
   python -m erta.paths --corner slow_1p08V_125C --build BUILD --name short \
       --stage sg13g2_nand2_1 A B=1 receivers=3 --stage sg13g2_inv_1 --stage sg13g2_ebufn_2
   python -m erta.paths --corner slow_1p08V_125C --build BUILD \
       --stage sg13g2_and2_1 A B=1 receivers=2 --stage sg13g2_inv_2 A receivers=3 \
       --stage sg13g2_or2_1 A B=0 receivers=2 --stage sg13g2_nand3_1 A B=1 C=1 receivers=2 \
       --stage sg13g2_einvn_2 A TE_B=0

The ngspice figures are the same in both runs of a chain, since the netlists
did not change. The errors are OpenSTA's stage delay against ngspice's.

CI chain:

.. list-table::
   :header-rows: 1

   * - stage
     - rise input, before
     - rise input, after
     - fall input, before
     - fall input, after
   * - 1 sg13g2_buf_8 (3 receivers)
     - +2.30%
     - +0.17%
     - +2.20%
     - -0.06%
   * - 2 sg13g2_inv_1 (2)
     - +6.88%
     - -7.90%
     - +10.09%
     - -4.66%
   * - 3 sg13g2_nand2_1 A (3)
     - +0.71%
     - -12.59%
     - +3.85%
     - -10.30%
   * - 4 sg13g2_xnor2_1 A (2)
     - -7.47%
     - -13.57%
     - -5.60%
     - -14.49%
   * - 5 sg13g2_o21ai_1 A1 (3)
     - +21.97%
     - +7.59%
     - +5.94%
     - -6.39%
   * - 6 sg13g2_nor2_1 A (2)
     - -2.42%
     - -13.24%
     - -14.65%
     - -25.70%
   * - 7 sg13g2_ebufn_2 A (bus)
     - +1.21%
     - -5.94%
     - +19.90%
     - +11.48%
   * - path
     - +2.55%
     - -6.68%
     - +2.16%
     - -8.07%

Short chain:

.. list-table::
   :header-rows: 1

   * - stage
     - rise input, before
     - rise input, after
     - fall input, before
     - fall input, after
   * - 1 sg13g2_nand2_1 A (3 receivers)
     - +20.98%
     - +4.32%
     - +16.53%
     - +4.11%
   * - 2 sg13g2_inv_1 (2)
     - -9.64%
     - -23.89%
     - -10.77%
     - -23.75%
   * - 3 sg13g2_ebufn_2 A (bus)
     - +4.76%
     - -2.68%
     - +22.04%
     - +13.85%
   * - path
     - +5.16%
     - -6.39%
     - +11.64% (miss)
     - +1.03%

User chain of five kit cells that the project had not characterised before:

.. list-table::
   :header-rows: 1

   * - stage
     - rise input, before
     - rise input, after
     - fall input, before
     - fall input, after
   * - 1 sg13g2_and2_1 A (2 receivers)
     - +10.98%
     - +2.08%
     - +12.36%
     - +2.64%
   * - 2 sg13g2_inv_2 (3)
     - -11.53%
     - -26.75%
     - -7.26%
     - -22.92%
   * - 3 sg13g2_or2_1 A (2)
     - -2.10%
     - -9.57%
     - -7.59%
     - -17.37%
   * - 4 sg13g2_nand3_1 A (2)
     - -3.17%
     - -19.38%
     - +7.65%
     - -13.39%
   * - 5 sg13g2_einvn_2 A (bus)
     - -3.51%
     - -16.28%
     - +10.40%
     - -4.98%
   * - path
     - -1.20%
     - -12.74% (miss)
     - +4.83%
     - -10.05% (miss)

The change does what DR18 expected of it on a stage driven by the input ramp.
The first stage of the short chain went from +16.5% to +4.1% on the falling
input, and that of the user chain from +11.0% and +12.4% to +2.1% and +2.6%.
The short chain now passes, and it is a gate in CI.

The user chain misses after the change, by -12.74% on the rising input and
-10.05% on the falling one, so OpenSTA is now optimistic. The two libraries of
that chain differ only in their pin capacitances. Every later stage reads fast
because OpenSTA's output slews came out short. sg13g2_and2_1 drives its net in
111.1 ps in OpenSTA against 149.8 ps in ngspice (134.8 ps before), and
sg13g2_inv_2 in 55.7 ps against 106.0 ps (68.5 ps before). In our reading the
charge that a receiver draws after its input ramp has ended, which the new
figure leaves out, still flows from the driving stage in a chain, because the
driven net has not reached its rail yet and slows its last part. The new figure
suits the 50% delay of a stage into a fresh ramp, but the 20% to 80% slew
that the next stage is looked up with needs more of the charge. The fix belongs to the capacitance measurement and is not made here. The tolerance
stays at 10%, and the chain stays as it is.

Cells the project never used
----------------------------

Run: the five cells of the chain above (sg13g2_and2_1, sg13g2_inv_2,
sg13g2_or2_1, sg13g2_nand3_1, sg13g2_einvn_2), characterised with the code of
commit 11abce7, signed off with a configuration of their own written as the
README says, and checked with our own checks at commit abb1bc0.
``signoff run`` ended in SIGNOFF PASS (38 liberty, 10 logic, 2 reference and
238 arcs items). The disable second route on sg13g2_einvn_2 probed XN2 (rise)
and XP1 (fall) and read 229.5 ps and 59.66 ps against the table's 169.1 ps and
59.69 ps (ratios 1.36 and 1.00, bound 1.5). The steepest energy slope was
-0.0069 (sg13g2_nand3_1 Y from A). OpenSTA read sg13g2_einvn_2 A to Z 32.9%
(rise) and 29.8% (fall) slow at 5 fF and 10.7% and 9.9% at 20 fF, for the
cause of DR2.

OpenSTA and sg13g2_ebufn_2 (DR2)
--------------------------------

Run: ``python -m erta.checks.opensta --slew-index N`` for N from 0 to 6 at
commit a5806f3, on the CI sample library that ``make`` wrote with the code of
commit 028a262 (its tables are those of commit e2f4b78). The check times
sg13g2_ebufn_2 A to Z in OpenSTA and in ngspice on our arc bench with the same
external capacitor, and it reads our own table at that load and at the load
plus Z's own capacitance (5.069 fF rise, 5.049 fF fall). Every run passed.
OpenSTA agreed with our table at the load plus Z's capacitance within 0.001%,
and our table at the load agreed with ngspice within 0.04 of the bound of 5%
or 2 ps. The table gives OpenSTA's error against ngspice, rise and fall.

.. list-table::
   :header-rows: 1

   * - input slew (ps)
     - 10 fF rise
     - 10 fF fall
     - 20 fF rise
     - 20 fF fall
   * - 18.6
     - +18.4%
     - +14.5%
     - +13.1%
     - +10.8%
   * - 96.6
     - +14.6%
     - +11.5%
     - +11.1%
     - +9.0%
   * - 174.0
     - +12.1%
     - +9.5%
     - +9.6%
     - +7.7%
   * - 329.4
     - +9.5%
     - +7.6%
     - +7.9%
     - +6.3%
   * - 640.8
     - +7.2%
     - +6.0%
     - +6.2%
     - +5.0%
   * - 1263.0
     - +5.7%
     - +5.0%
     - +4.7%
     - +3.9%
   * - 2507.4
     - +5.1%
     - +4.7%
     - +3.7%
     - +3.3%

At the middle slew (329.4 ps), which CI times, OpenSTA read 273.1 ps against
ngspice's 249.4 ps at 10 fF rise. The cause is the one DR2 names. OpenSTA
looks our tables up at the load plus Z's own capacitance, while our index is
the testbench capacitor and Z's own capacitance is already inside the
transistor netlist, so it is counted twice. The error is largest where Z's
capacitance is a large share of the load and the input is fast.

Input capacitance against the kit
---------------------------------

Run: ``make full WORKERS=6`` on a clone of commit 23d5a20, the slow_1p08V_125C
library of the nine cells, compared with the kit's shipped library by
``python -m erta.reports.capacitance --corner slow_1p08V_125C --library
build/lib/erta_slow_1p08V_125C.lib``, which wrote the table below.

Each figure is the charge drawn from the switching source while the input
ramps, at the middle slew (329.4 ps) with the output at the middle load, over
VDD (Characterisation method, section Testbench and measurement). Over the 24 input
pins ours lies between 0.752 and 1.299 times the kit's figure, and 38 of the 48
edge figures lie inside the kit's range. Against the whole-swing figure that
the CI library of commit e2f4b78 carried, the new figures are 0.766 (sg13g2_inv_1
A fall, 3.545 fF to 2.714 fF) to 1.020 (sg13g2_mux4_1 S0 rise) times as large.
The inputs that drive a stage whose Miller charge flows late lose the most,
and those behind an inner inverter hardly move.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - ours rise / fall (fF)
     - kit rise / fall (fF)
     - ours over kit
     - kit range rise; fall (fF)
     - inside the kit's range
   * - sg13g2_a221oi_1
     - A1
     - 2.548 / 2.632
     - 2.789 / 2.763
     - 0.913 / 0.953
     - 2.632 to 2.950; 2.475 to 3.044
     - no / yes
   * - sg13g2_a221oi_1
     - A2
     - 2.720 / 2.699
     - 2.838 / 2.728
     - 0.958 / 0.990
     - 2.535 to 3.145; 2.515 to 3.002
     - yes / yes
   * - sg13g2_a221oi_1
     - B1
     - 2.454 / 2.489
     - 2.760 / 2.721
     - 0.889 / 0.915
     - 2.456 to 2.995; 2.372 to 3.094
     - no / yes
   * - sg13g2_a221oi_1
     - B2
     - 2.626 / 2.557
     - 2.868 / 2.744
     - 0.915 / 0.932
     - 2.461 to 3.239; 2.473 to 3.094
     - yes / yes
   * - sg13g2_a221oi_1
     - C1
     - 2.507 / 2.258
     - 2.767 / 2.630
     - 0.906 / 0.858
     - 2.316 to 3.092; 2.379 to 2.844
     - yes / no
   * - sg13g2_mux4_1
     - A0
     - 2.569 / 2.561
     - 2.606 / 2.515
     - 0.986 / 1.018
     - 2.335 to 2.887; 2.289 to 2.808
     - yes / yes
   * - sg13g2_mux4_1
     - A1
     - 2.571 / 2.559
     - 2.587 / 2.493
     - 0.994 / 1.026
     - 2.335 to 2.865; 2.226 to 2.786
     - yes / yes
   * - sg13g2_mux4_1
     - A2
     - 2.568 / 2.561
     - 2.606 / 2.515
     - 0.985 / 1.018
     - 2.338 to 2.882; 2.257 to 2.808
     - yes / yes
   * - sg13g2_mux4_1
     - A3
     - 2.570 / 2.559
     - 2.668 / 2.577
     - 0.963 / 0.993
     - 2.388 to 2.942; 2.299 to 2.871
     - yes / yes
   * - sg13g2_mux4_1
     - S0
     - 7.007 / 6.925
     - 9.323 / 6.309
     - 0.752 / 1.098
     - 6.916 to 10.709; 4.161 to 9.212
     - yes / yes
   * - sg13g2_mux4_1
     - S1
     - 5.181 / 5.111
     - 4.787 / 4.665
     - 1.082 / 1.096
     - 4.026 to 5.555; 4.018 to 5.349
     - yes / yes
   * - sg13g2_xnor2_1
     - A
     - 5.261 / 5.227
     - 5.247 / 5.146
     - 1.003 / 1.016
     - 4.627 to 6.327; 4.554 to 6.099
     - yes / yes
   * - sg13g2_xnor2_1
     - B
     - 4.796 / 4.808
     - 4.818 / 4.766
     - 0.995 / 1.009
     - 4.165 to 5.562; 4.140 to 5.327
     - yes / yes
   * - sg13g2_o21ai_1
     - A1
     - 3.035 / 3.049
     - 3.229 / 3.039
     - 0.940 / 1.003
     - 2.889 to 3.587; 2.734 to 3.407
     - yes / yes
   * - sg13g2_o21ai_1
     - A2
     - 2.872 / 2.698
     - 3.287 / 2.987
     - 0.874 / 0.903
     - 2.700 to 3.739; 2.730 to 3.143
     - yes / no
   * - sg13g2_o21ai_1
     - B1
     - 2.771 / 2.842
     - 3.115 / 2.937
     - 0.889 / 0.968
     - 2.681 to 3.441; 2.509 to 3.196
     - yes / yes
   * - sg13g2_buf_8
     - A
     - 9.087 / 9.049
     - 8.160 / 7.849
     - 1.114 / 1.153
     - 7.576 to 8.666; 7.337 to 8.335
     - no / no
   * - sg13g2_ebufn_2
     - A
     - 3.124 / 3.115
     - 2.489 / 2.398
     - 1.255 / 1.299
     - 2.250 to 2.666; 2.198 to 2.589
     - no / no
   * - sg13g2_ebufn_2
     - TE_B
     - 5.920 / 6.109
     - 6.182 / 5.798
     - 0.958 / 1.054
     - 5.071 to 7.603; 4.446 to 6.315
     - yes / yes
   * - sg13g2_inv_1
     - A
     - 2.791 / 2.714
     - 2.759 / 2.646
     - 1.012 / 1.026
     - 2.400 to 3.033; 2.383 to 2.971
     - yes / yes
   * - sg13g2_nand2_1
     - A
     - 2.391 / 2.485
     - 2.775 / 2.670
     - 0.862 / 0.931
     - 2.429 to 2.999; 2.304 to 3.013
     - no / yes
   * - sg13g2_nand2_1
     - B
     - 2.841 / 2.659
     - 2.882 / 2.693
     - 0.986 / 0.987
     - 2.516 to 3.239; 2.499 to 2.939
     - yes / yes
   * - sg13g2_nor2_1
     - A
     - 2.690 / 2.826
     - 2.853 / 2.827
     - 0.943 / 1.000
     - 2.616 to 3.081; 2.482 to 3.209
     - yes / yes
   * - sg13g2_nor2_1
     - B
     - 2.446 / 2.245
     - 2.825 / 2.692
     - 0.866 / 0.834
     - 2.285 to 3.164; 2.398 to 2.932
     - yes / no

Outside the kit's range on the high side are sg13g2_buf_8 A and sg13g2_ebufn_2
A, on the low side A1 and B1 of sg13g2_a221oi_1 (rise), C1 of sg13g2_a221oi_1,
A2 of sg13g2_o21ai_1 and B of sg13g2_nor2_1 (fall), and A of sg13g2_nand2_1
(rise). The kit's figures come from another characteriser whose definition is
not stated in its library, so the comparison has no bound. The figures that
time paths are held by the timed paths and the load check (section Whole timed
paths), and ``signoff`` compares each pin with its own charge over the swing
within a factor of 1.35.

Error against the kit's tables
------------------------------

Run: ``make report`` on the sign-off of the CI sample made by the code of
commit a341974 (build/signoff/erta, SIGNOFF PASS), at slow_1p08V_125C. Each row of ``signoff``'s reference table is
one entry of one of our tables against the kit's entry at the same index. The
figures are ``|own / kit - 1|``, by arc class.

.. list-table::
   :header-rows: 1

   * - class
     - entries
     - median
     - 90th percentile
   * - cell_rise
     - 2,296
     - 2.73%
     - 11.53%
   * - cell_fall
     - 2,272
     - 4.07%
     - 17.99%
   * - rise_transition
     - 2,296
     - 2.97%
     - 12.21%
   * - fall_transition
     - 2,272
     - 3.99%
     - 15.55%

The tails come mostly from the three_state_enable arc of sg13g2_ebufn_2 (its
cell_fall is 32% from the kit's at the median) and from the state-dependent
arcs, which the kit does not split by state (sg13g2_o21ai_1 B1 to Y when
A1&!A2 reaches +53% on cell_fall against the kit's one arc for B1). The PNG
histograms per class, split by timing sense and type, are written to
build/reports/ and are not committed.

Full run with the input capacitance drawn while the input ramps
---------------------------------------------------------------

Run: ``make full WORKERS=6`` on a clone of commit 23d5a20 on this machine from
an empty cache, while CI runs and helpers' runs shared its cores (1 h 41 min
wall clock, signing off included). All nine cells were written at all six
shipped corners, with the enable rise of sg13g2_ebufn_2 left out of every
library. The corners check read the six libraries as OpenSTA corners of one
netlist with no warning. ``signoff run signoff/release.toml`` ended in SIGNOFF
PASS: liberty 372 of 372, logic 108 of 108, reference 12 of 12 (median error
against the kit's tables 2.73% to 3.38%, bound 25%) and arcs 6,697 of 6,697,
with ``signoff``'s capacitance comparison made on every pin. The closest to
the bound was again sg13g2_mux4_1 S0 to X rise at typ_1p20V_25C on a grid
point, 291.96 ps against 279.04 ps (+4.63%, 0.93 of 5% or 2 ps), the same
figures as in the run of commit c86a8b8 below. The committed second corner
(tests/cases/corners/) was made from this run, and its timing tables of
sg13g2_mux4_1 are the same as those of the run of commit 75bb970 it replaced
(only the pin capacitances changed in its diff).

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - worst centre (share of 5% or 2 ps)
   * - slow_1p08V_125C
     - 12,834
     - 0.57
   * - typ_1p20V_25C
     - 13,349
     - 0.54
   * - fast_1p32V_m40C
     - 13,848
     - 0.54
   * - typ_1p50V_25C
     - 14,158
     - 0.52
   * - slow_1p35V_125C
     - 13,118
     - 0.51
   * - fast_1p65V_m40C
     - 15,216
     - 0.72

The points now include the middle-load row that every side state runs for its
input capacitance (204 points on sg13g2_mux4_1 at slow_1p08V_125C, 4.9% of its
points), and no point runs twice in one step of a cold run.

Full run with the input capacitance as the mean of two loads
------------------------------------------------------------

Run: ``make -j7 full`` on a clone of commit e79a96c. It read 44,828 points from
a result cache that interrupted runs of ``make full`` and of the other corners'
``make libs`` had filled with the code of commit 40c0586, whose measurement code
is the same (the cache key holds it), and simulated 39,623 points in 68,681
transients. All nine cells were written at all six shipped corners, with the
enable rise of sg13g2_ebufn_2 left out of every library. The corners check read
the six libraries as OpenSTA corners with no warning. ``signoff run
signoff/release.toml`` ended in SIGNOFF PASS: liberty 372 of 372, logic 108 of
108, reference 12 of 12 (median error against the kit's tables 2.73% to 3.38%,
bound 25%) and arcs 6,697 of 6,697, the 288 capacitance items among them.

Each chain of the section Input capacitance as the mean of two loads, and the
full chain of the section Whole timed paths, was timed by ``python -m erta.paths
--corner CORNER --build BUILD`` at commit e79a96c on the libraries of this run
(after) and on libraries written from the same cache by ``erta characterise``
and ``erta merge`` with the code of commit 40c0586 (before), which give the
through_z and full chains of the full run of that code to the last digit. The
figures are the rise and the fall input. After:

.. list-table::
   :header-rows: 1

   * - corner
     - CI
     - full
     - through_z
     - receivers_3
     - receivers_2
     - receivers_2_open
     - short
   * - slow_1p08V_125C
     - -1.88%, -2.98%
     - -3.79%, -0.04%
     - +5.71%, +2.65%
     - -6.73%, -6.08%
     - -5.67%, -4.59%
     - -7.80%, -6.37%
     - -0.61%, +7.01%
   * - typ_1p20V_25C
     - -0.79%, -2.18%
     - -3.20%, +0.84%
     - +5.98%, +3.33%
     - -5.15%, -4.86%
     - -4.25%, -3.57%
     - -6.53%, -5.43%
     - +0.72%, +7.13%
   * - fast_1p32V_m40C
     - -0.17%, -1.27%
     - -2.11%, +1.15%
     - +5.49%, +3.39%
     - -3.28%, -2.97%
     - -2.32%, -2.10%
     - -4.75%, -4.12%
     - +2.34%, +9.64%
   * - typ_1p50V_25C
     - +0.59%, -0.87%
     - -1.61%, +1.53%
     - +6.15%, +4.14%
     - -2.16%, -1.56%
     - -0.95%, -0.65%
     - -3.61%, -2.85%
     - +3.27%, +9.86%
   * - slow_1p35V_125C
     - -0.37%, -1.35%
     - -2.27%, +0.63%
     - +6.65%, +3.70%
     - -3.75%, -3.08%
     - -2.88%, -1.90%
     - -5.39%, -4.01%
     - +1.49%, +8.77%
   * - fast_1p65V_m40C
     - +1.48%, +0.63%
     - -0.64%, +2.03%
     - +6.53%, +4.57%
     - -0.23%, +0.52%
     - +0.84%, +1.69%
     - -1.95%, -0.70%
     - +4.79%, +11.20%

Before:

.. list-table::
   :header-rows: 1

   * - corner
     - CI
     - full
     - through_z
     - receivers_3
     - receivers_2
     - receivers_2_open
     - short
   * - slow_1p08V_125C
     - -6.48%, -8.07%
     - -7.95%, -4.31%
     - +4.91%, +1.50%
     - -12.60%, -11.01%
     - -10.72%, -8.65%
     - -12.73%, -10.36%
     - -6.39%, +1.67%
   * - typ_1p20V_25C
     - -4.43%, -6.28%
     - -6.56%, -2.51%
     - +5.20%, +2.22%
     - -9.80%, -8.75%
     - -8.26%, -6.78%
     - -10.44%, -8.58%
     - -3.77%, +3.08%
   * - fast_1p32V_m40C
     - -2.53%, -3.95%
     - -4.32%, -1.04%
     - +4.88%, +2.41%
     - -6.31%, -5.40%
     - -4.90%, -4.05%
     - -7.26%, -6.04%
     - -0.45%, +7.12%
   * - typ_1p50V_25C
     - -1.75%, -3.55%
     - -3.82%, -0.62%
     - +5.53%, +3.18%
     - -5.17%, -4.02%
     - -3.52%, -2.76%
     - -6.11%, -4.91%
     - +0.54%, +7.34%
   * - slow_1p35V_125C
     - -3.97%, -5.35%
     - -5.61%, -2.68%
     - +5.85%, +2.60%
     - -8.39%, -7.00%
     - -6.86%, -5.15%
     - -9.27%, -7.19%
     - -2.91%, +4.68%
   * - fast_1p65V_m40C
     - +0.45%, -0.67%
     - -1.67%, +1.02%
     - +6.18%, +3.83%
     - -1.66%, -0.50%
     - -0.37%, +0.83%
     - -3.12%, -1.55%
     - +3.55%, +10.00%

Every chain holds the 10% bound at every corner after the change but one. The
short chain misses at fast_1p65V_m40C on its falling input, +11.20% (0.16173 ns
against 0.14544 ns), where it read +10.00% before (0.15998 ns, inside the bound
by 0.003 points). Its sg13g2_ebufn_2 stage reads +21.7% there, because OpenSTA
counts Z's own capacitance twice (DR2 and the pending row
spec:liberty:three-state-index), and the first stage +10.7%. The input
capacitance of sg13g2_inv_1 A at that corner moved from 3.865 fF and 3.734 fF to
3.939 fF and 3.873 fF, because at the middle slew the output already swings
within the ramp at the middle load. The short chain is a CI test at
slow_1p08V_125C alone, and CI builds no other corner.

Full run with the disable transition of a held copy
---------------------------------------------------

Run: ``make -j4 full`` on a clone of commit 4d7ff5a on this machine from an
empty cache, stopped after the slow_1p08V_125C corner and resumed as ``make
-j6 full`` on its cache, about 2 hours 50 minutes in all while a CI build and a
two-core CI run shared the machine. All nine cells were written at all six
shipped corners, with the enable rise of sg13g2_ebufn_2 left out of every
library. The corners check read the six libraries as OpenSTA corners of one
netlist of all nine cells with no warning. ``signoff run signoff/release.toml``
ended in SIGNOFF PASS: liberty 372 of 372, logic 108 of 108, reference 12 of 12
(median error against the kit's tables 2.73% to 3.38%, bound 25%) and arcs
6,697 of 6,697. The closest to the bound was sg13g2_mux4_1 S0 to X rise at
typ_1p20V_25C on a grid point, 292.0 ps against the slowest state's 279.0 ps
(+4.63%, 0.93 of 5% or 2 ps), as in the run of commit c86a8b8 below.

On the libraries of this run, at commit 0f3df99: ``python -m
erta.checks.disable`` (36 points between grid lines of the disable tables,
none missed), ``python -m erta.checks.release`` (the transition against the
drain current, rise and fall, factor 1.5) and ``python -m erta.paths`` with the
through_z and the full chain (rise and fall input, bound 10%). The delays at
the heaviest load read 1.01 to 1.02 of the pull's own time at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - disable tables, worst share of 5% or 2 ps
     - second route, transition ratio (rise, fall)
     - through_z chain
     - full chain
   * - slow_1p08V_125C
     - 13,038
     - 0.40
     - 1.17, 1.02
     - +4.91%, +1.50%
     - -7.95%, -4.31%
   * - typ_1p20V_25C
     - 13,497
     - 0.33
     - 1.17, 1.04
     - +5.20%, +2.22%
     - -6.56%, -2.51%
   * - fast_1p32V_m40C
     - 13,912
     - 0.43
     - 1.07, 1.15
     - +4.88%, +2.41%
     - -4.32%, -1.04%
   * - typ_1p50V_25C
     - 14,250
     - 0.46
     - 1.03, 1.18
     - +5.53%, +3.18%
     - -3.82%, -0.62%
   * - slow_1p35V_125C
     - 13,266
     - 0.27
     - 1.08, 1.07
     - +5.85%, +2.60%
     - -5.61%, -2.68%
   * - fast_1p65V_m40C
     - 15,216
     - 0.58
     - 1.08, 1.35
     - +6.18%, +3.83%
     - -1.67%, +1.02%

The full chain reads lower than on the libraries of the first full run
(section Whole timed paths, +0.14% and +2.90%), which were made before the
input capacitance change (DR18) and timed with the sides tied by constants.
The two causes were not measured apart.

Full run with grouped side states and per-table grids
-----------------------------------------------------

Run: ``make -j8 full`` on a clone of commit c86a8b8 on this machine, on the
cache of an interrupted full run of commit 75bb970 (the same measurement
code), then ``signoff run signoff/release.toml`` at commit 7825038, whose only
change is signoff/pending. All nine cells were written at all six shipped
corners, with the enable rise of sg13g2_ebufn_2 left out of every library
(config/left_out.toml). The corners check read the six libraries as OpenSTA
corners of one netlist of all nine cells with no warning. The sign-off ended
in SIGNOFF PASS: liberty 372 of 372, logic 108 of 108, reference 12 of 12
(median error against the kit's tables 2.73% to 3.38%, bound 25%) and arcs
6,697 of 6,697. The closest to the bound was sg13g2_mux4_1 S0 to X rise at
typ_1p20V_25C on a grid point, 291.96 ps against the slowest state's
279.04 ps (+4.63%, 0.93 of 5% or 2 ps).

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - worst centre (share of 5% or 2 ps)
   * - slow_1p08V_125C
     - 12,622
     - 0.57
   * - typ_1p20V_25C
     - 13,137
     - 0.54
   * - fast_1p32V_m40C
     - 13,636
     - 0.54
   * - typ_1p50V_25C
     - 13,946
     - 0.52
   * - slow_1p35V_125C
     - 12,906
     - 0.51
   * - fast_1p65V_m40C
     - 15,898
     - 0.72

A corner takes about half the points of the run of commit b653228 below
(25,932 to 30,943). The median error against the kit rose from 1.74% to 2.33%
there. Each cell's own median hardly moved (at slow_1p08V_125C sg13g2_mux4_1
1.15% to 1.37% and sg13g2_a221oi_1 3.44% to 3.70%, read from signoff's
models/reference.slow_1p08V_125C.csv of both runs), but sg13g2_mux4_1, the cell
closest to the kit, now writes 15 timing groups where it wrote 70, so it holds
4,240 of the 20,328 compared entries where it held 22,400 of 42,668.

Full run with each edge from its operating point
-------------------------------------------------

Run: ``make full`` on a clone of commit b653228 on this machine (8 cores,
shared with a helper's two-core runs and one CI run), from an empty cache,
which characterised all nine cells at all six shipped corners in about
105 minutes. ``signoff run signoff/release.toml`` then failed three arcs items,
all on the three_state_enable rise of sg13g2_ebufn_2 (TE_B to Z with Z starting
at 0 V): +6.3% on a grid point and +9.1% between points at fast_1p32V_m40C,
and +6.5% on a grid point at slow_1p35V_125C. That cell was therefore taken out
of those two corners, the two libraries were merged again, and the sign-off
was run again. It ended in SIGNOFF OPEN, and the only open items are the
four places of sg13g2_ebufn_2 left out (the two corners, each merged and per
cell), which stand on signoff/pending with their figures. Logic passed 104 of
104 items, the reference check 12 of 12 (median error against the kit's tables
1.74% to 2.33% over the six corners, bound 25%), and arcs 12,033 of 12,033.
The closest to the bound was sg13g2_mux4_1 S0 to X rise between grid points at
fast_1p32V_m40C, 239 ps against the slowest state's 228.1 ps (+4.78%, 0.96 of
5% or 2 ps).

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - transients
     - ngspice time points
     - sg13g2_ebufn_2 grid, worst centre (share of 5% or 2 ps)
   * - slow_1p08V_125C
     - 25,932
     - 47,759
     - 13.5 M
     - 9 x 10, 0.54
   * - typ_1p20V_25C
     - 27,270
     - 49,800
     - 14.6 M
     - 13 x 11, 0.90
   * - fast_1p32V_m40C
     - 28,316
     - 51,321
     - 15.7 M
     - 14 x 14, 0.87
   * - typ_1p50V_25C
     - 30,943
     - 55,727
     - 16.6 M
     - 16 x 16, 0.87
   * - slow_1p35V_125C
     - 28,049
     - 50,779
     - 14.6 M
     - 14 x 14, 0.90
   * - fast_1p65V_m40C
     - 29,812
     - 53,562
     - 16.1 M
     - 16 x 16, 0.94

sg13g2_mux4_1 took 12,288 to 13,696 points a corner and 7.8 M to 9.4 M time
points. Its tables and those of sg13g2_a221oi_1 held the bound between points
inside the budget of three rounds. sg13g2_ebufn_2 needed the rounds past the
budget at the five corners where it was left out before: its enable rise
reached 13 to 16 values an axis and then held the bound.

Full run at slow_1p08V_125C with the quiet edges from their operating points
----------------------------------------------------------------------------

Run: ``make full WORKERS=5`` on this machine (8 cores, shared with other runs)
with the code of commit 7f9192a, from the cache of the CI sample only. The
characterisation of slow_1p08V_125C simulated 20,612 points in 32,030
transients and read 5,380 from the cache, in 1 hour 57 minutes. The libraries
were then written again from that cache by the code of commit 11903b3 (which
adds the per-state internal_power groups and changes no measurement), and
``signoff`` judged them with a configuration of the release's two
slow_1p08V_125C corners alone.

Every arcs item passed (2,020 of 2,020), and so did logic (18), reference (2)
and lock. The input pin energy of sg13g2_a221oi_1 C1 when A1&A2&B1&!B2 is now
1.45 fJ (rise plus fall at 18.6 ps) against ``signoff``'s 1.685 fJ, where it
was -0.04 fJ. The only failures were the 15 rows of signoff/pending for the
other corners, which that configuration does not hold. Our own second route
(``python -m erta.checks.quiet --cell sg13g2_a221oi_1 --pin C1 --when
'A1&A2&B1&!B2' --nodes net1,net3`` on the same library) gives library over
figure 0.95 to 1.04 on the rise and 0.85 to 0.91 on the fall over the 11
slews. net1 and net3 start the fall at 1.055 V.

The five other shipped corners of the CI sample's cells were then
characterised in the same run (5,800 to 6,957 points and 9,122 to 12,171
transients each, with sg13g2_ebufn_2 left out at each of them as before), and
written again from the cache by the code of commit 11903b3.
``signoff run signoff/release.toml`` on all twelve corners ended in SIGNOFF
OPEN: arcs 3,901 of 3,901, logic 78 of 78, reference 12 of 12 and lock
passed, and the 30 liberty items that failed are the rows of signoff/pending
for sg13g2_mux4_1, sg13g2_a221oi_1 and sg13g2_ebufn_2 at the five other
corners, one row per corner.

Cost of a corner
----------------

Run: ``python bench/cost.py --reuse-base --workers 4`` with the nine cells of
the specification at slow_1p08V_125C, this code at commit 4dcf263 (grouped side
states, per-table grids and the starting load axis) against the code of commit
4e023eb in a worktree, each cell from an empty cache on four workers, on this
machine while a full run and a CI run loaded it (load 13 to 14 of 8 cores at
the end). The figures of 4e023eb come from that bench's own earlier run in the
same session, saved by ``--only-base`` on the same corner and worker count.
Time points are counted at ngspice in every process, failed transients
included, and core-seconds are the CPU of each run with its workers.

Over the nine cells this code ran 9.5 times fewer ngspice time points than the
code of commit 4e023eb (6.64 M against 63.1 M, ratio 0.105) in 8.3 times fewer
core-seconds (2,111 against 17,463, ratio 0.121).

.. list-table::
   :header-rows: 1

   * - cell
     - points, 4e023eb
     - this code
     - time points, 4e023eb
     - this code
     - ratio
     - core-seconds ratio
   * - sg13g2_mux4_1
     - 12,672
     - 3,987
     - 38,391,912
     - 2,325,539
     - 0.061
     - 0.097
   * - sg13g2_a221oi_1
     - 6,267
     - 4,738
     - 12,699,708
     - 2,262,652
     - 0.178
     - 0.241
   * - sg13g2_xnor2_1
     - 1,188
     - 740
     - 2,899,350
     - 403,116
     - 0.139
     - 0.158
   * - sg13g2_o21ai_1
     - 1,365
     - 1,368
     - 2,996,985
     - 617,492
     - 0.206
     - 0.278
   * - sg13g2_buf_8
     - 156
     - 126
     - 526,354
     - 76,142
     - 0.145
     - 0.222
   * - sg13g2_ebufn_2
     - 1,038
     - 808
     - 1,793,972
     - 329,627
     - 0.184
     - 0.245
   * - sg13g2_inv_1
     - 296
     - 321
     - 793,436
     - 132,081
     - 0.166
     - 0.335
   * - sg13g2_nand2_1
     - 602
     - 542
     - 1,335,415
     - 238,675
     - 0.179
     - 0.288
   * - sg13g2_nor2_1
     - 610
     - 568
     - 1,616,885
     - 257,037
     - 0.159
     - 0.284
   * - total
     - 24,194
     - 13,198
     - 63,054,017
     - 6,642,361
     - 0.105
     - 0.121

sg13g2_mux4_1 gains most, because its 64 side states run the full grid as 13
groups (the probe of all 64 is 576 points). sg13g2_a221oi_1 keeps 20 groups of
its 21 states, so its gain is the step, the window and the per-table grids.
The step and the settling window alone gave 0.250 on sg13g2_a221oi_1 and
sg13g2_o21ai_1 together (the run below). The points of the small cells fell
less than their time points, and inv_1 ran 8% more points, because the
starting load axis adds three loads that every table then carries.

The step and the window alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``python bench/cost.py --workers 5`` (the last step of ``make bench``) at
commit ab69620, on this machine while other runs loaded it (load 5 to 6 of 8
cores). Each cell was characterised at slow_1p08V_125C from an empty cache,
first with the code of commit 4e023eb in a worktree and then with this code,
on five workers each. Time points are counted at ngspice in every process,
failed transients included, and core-seconds are the CPU of each run with its
workers.

.. list-table::
   :header-rows: 1

   * - figure
     - sg13g2_a221oi_1, 4e023eb
     - this code
     - ratio
     - sg13g2_o21ai_1, 4e023eb
     - this code
     - ratio
   * - points
     - 6,267
     - 6,916
     - 1.10
     - 1,365
     - 1,442
     - 1.06
   * - transients
     - 8,559
     - 12,555
     - 1.47
     - 1,926
     - 2,734
     - 1.42
   * - operating points
     - 32
     - 856
     - 26.8
     - 8
     - 176
     - 22.0
   * - ngspice time points
     - 12,699,708
     - 3,268,057
     - 0.257
     - 2,996,985
     - 653,397
     - 0.218
   * - core-seconds
     - 2,083
     - 745
     - 0.357
     - 255
     - 83
     - 0.324

Over both cells the time points fell to 0.250 and the core-seconds to 0.354
of the earlier code. Every edge now has a transient of its own (two a point)
that ngspice ends where the output has settled, at a step that follows the
output edge, and each job adds two operating points for the leakage of its
end vectors. The
points rose by 5% to 10% because the tables changed and refinement added
other lines. The core-seconds fall less than the time points because each
transient and operating point has a fixed cost. The goal of a fifth of the
first full run's time points needs the fewer points of grouped side states
and per-table grids as well.

A cold run simulated the slowest member of a group twice in one step, once
for the group's table and once for the arc's default table, so sg13g2_o21ai_1
ran 1,368 points cold where a warm build served 1,291. Each point now runs once
in a step. ``python -m erta.cli characterise --corner slow_1p08V_125C --cells
sg13g2_o21ai_1 --workers 2`` from an empty cache ran 1,368 points in 2,642
transients with the code of commit e2f4b78 and 1,291 points in 2,488
transients with the code of commit f016df3, and the two libraries are the
same byte for byte. sg13g2_a221oi_1 ran 4,538 points cold with the code of
commit f016df3, as many as a warm build served, where the table above gives
4,738. These were single characterisations on a loaded machine, not runs of
``bench/cost.py``, which was not run again for this change.

Speed of the worker pool
------------------------

Run: ``python bench/speed.py``, 20 points of sg13g2_o21ai_1 (A1 to Y when
!A2&B1), the pool against one ``ngspice -b`` per point on the same decks, three
rounds with the order alternated, on a machine loaded by other runs. The pool
made 1.63 times the points per core-second of ``ngspice -b`` at the median
(1.50 to 2.18 over the rounds, 1.59 with the workers' start-up counted), and
the delays of the two routes agreed exactly on every point. Time outside the
transients was 2.4% to 2.6% of the pool's, against 30% to 33% outside the
analysis for ``ngspice -b``, which loads the models again for every point.

Full run
--------

Run: ``make full`` on this machine (8 cores, shared with other runs) with the
code of commit 500ac57, on the cache of the earlier full runs, and
``signoff run signoff/release.toml`` on the result. The first full
characterisation of slow_1p08V_125C (nine cells, code of commit 7fbf7e5)
simulated 18,939 points in 30,357 transients and took 40 minutes on six
workers. Each of the
five other corners (the CI sample's seven cells) took between 5,668 and 6,825
points and 8,990 to 12,039 transients, about six minutes each on eight
workers.

The sign-off ended in SIGNOFF OPEN, and every open item stands on
signoff/pending: sg13g2_mux4_1 and sg13g2_a221oi_1 are built at
slow_1p08V_125C only, sg13g2_ebufn_2 is left out at the five other corners
because its three_state_enable rise table misses the bound between grid points
(1.70 to 2.19 times), and one input pin energy of sg13g2_a221oi_1 (C1) is
-0.04 fJ in our table against 1.69 fJ in ``signoff``'s run.

.. list-table::
   :header-rows: 1

   * - corner
     - cells
     - median error against the kit (bound 25%)
   * - slow_1p08V_125C
     - 9
     - 1.89%
   * - typ_1p20V_25C
     - 6
     - 3.71%
   * - fast_1p32V_m40C
     - 6
     - 3.84%
   * - typ_1p50V_25C
     - 6
     - 3.46%
   * - slow_1p35V_125C
     - 6
     - 3.22%
   * - fast_1p65V_m40C
     - 6
     - 3.75%

Of 3,901 arcs items 3,900 passed, and every delay and slew on and between grid
points passed. The closest to the bound was sg13g2_mux4_1 S0 to X fall between
grid points (when !A0&A1&A2&A3&!S1) at -4.71%, 0.94 of 5% or 2 ps, followed
by sg13g2_nor2_1 A to Y rise at typ_1p20V_25C (+4.42% on slew, -4.20% on
delay, on grid points). All 78 logic items and the reference check at all
twelve judged corners passed.
