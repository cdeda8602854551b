Results
=======

Every figure below names the run that made it. Runs were made on this project's
development machine (8 cores, ngspice-45, Python 3.11.7). A run on a clean
clone used an empty HOME and no cache.

CI sample at slow_1p08V_125C
----------------------------

Run: ``bash .ci/run`` on a clean clone of commit 7fbf7e5 under
``taskset -c 0,1`` (two cores), empty HOME. The whole CI took 733 s. It
simulated 5,635 points in 8,309 transients (the rest are the counted reruns of
the step rule, mostly a second run of a point whose output edge was faster than
its input). ``signoff run signoff/erta.toml`` ended in SIGNOFF PASS, with the
planted writer fault caught.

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
     - 12 x 10
     - 0.59
     - 1,418
     - 1,873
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
     - 3.33%
   * - arcs items (delay and slew on and between grid points, capacitance, leakage, energy)
     - 420 of 420 passed
   * - worst delay or slew against ``signoff``'s own ngspice run, as a share of 5% or 2 ps
     - 0.60 (sg13g2_o21ai_1 B1 to Y rise slew when A1&!A2, -2.98% on a grid point)

The table's worst share against ``signoff`` lies on a grid point, where our
value is our own simulation of the same state. ``signoff`` runs its benches
with gear integration, reltol 1e-3 and a larger largest step, and reaches each
state by its own path of input changes, so some 3% between the two benches on
a grid point is expected.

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
