Design review
=============

The faults below were found in the design before it was built. Each row gives
the failing case, the fix the design carries, and the test or run that covers
it now. Where the part is not built yet the row says so, and the part stands on
signoff/pending.

First review (DR1 to DR12)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - fault and failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The three_state_disable arc had no method. With the load capacitor alone, Z of sg13g2_ebufn_2 stayed at 1.08 V for 5 ns after TE_B rose, so every measure failed.
     - high
     - Disable delay from TE_B at its threshold until Z moves 10% of VDD under a 10 kohm pull to the other rail. Enable benches start Z at the opposite rail.
     - Built, with the pull switched on at the threshold and the delay taken 10% of VDD from where Z is then (B1 and B14 below). The transition is the 20% to 80% fall of the current that a copy of the cell drives into Z held at the other rail. tests/test_tristate.py (the enable bench starts Z within 10 mV of the opposite rail, and a bench that does not fails). tests/test_disable.py holds both tables to direct runs of the bench between grid lines within 5% or 2 ps, fresh and aged. The second simulation (tests/test_checks.py) watches the drain current of the device that the enable pin switches off, found on every three-state cell from its netlist (XN3 and XP2 in sg13g2_ebufn_2, L4 below), and holds the transition within a factor of 1.5 at 1.17 (rise) and 1.02 (fall) at slew 96.6 ps, with rise and fall in the same order. The delay at the heaviest load holds the pull's own R C ln(10/9) at 1.02 and 1.01 (CI sample library of commit 4d7ff5a).
   * - DR2
     - OpenSTA adds Z's own pin capacitance to the load when it looks a table up, so an sg13g2_ebufn_2 delay at 5 fF reads 12% to 33% high, and no check timed the tri-state.
     - high
     - Our tables keep the testbench capacitor as their load index, because ``signoff`` loads Z with the index value itself and a table that misses it cannot stand as pending. The kit's convention differs: its first three-state index is 0.001 pF plus Z's own capacitance, which OpenSTA adds to the load. It stands on the pending list as spec:liberty:three-state-index, a 'tool:' row. Our own check stands in for it. For every three-state cell, at 10 fF and 20 fF of external load (inside the index, so nothing is extrapolated), OpenSTA's delay must equal our table at the load plus Z's capacitance within 0.5%, and our table at the load must agree with ngspice there within 5% or 2 ps. The check reports the OpenSTA error that results, and it fails when either requirement fails or a load lies outside the index. The timed paths end in an sg13g2_ebufn_2 driving a bus.
     - Built. tests/test_checks.py runs ``python -m erta.checks.opensta`` on the CI library as a gate, and tests each bound just past and just inside in both directions (the 5% and the 2 ps side of the larger-of rule each), an OpenSTA report read back from a case library off the grid, a garbled report, a library without a table and a load outside the index. On sg13g2_ebufn_2 A to Z at slow_1p08V_125C, over every grid slew, OpenSTA agreed with our table at the load plus Z's capacitance within 0.001%, our table agreed with ngspice within 0.04 of the bound, and the OpenSTA error that results was +6.3% to +9.5% at the middle slew (329.4 ps), which CI times, from +3.3% at the slowest slew to +18.4% at the fastest (Results, section OpenSTA and sg13g2_ebufn_2).
   * - DR3
     - The cache key hashed a deck that only named the netlist, so a changed netlist served stale results.
     - high
     - The netlist is written into the deck text, and the key also hashes every model, OSDI and .spiceinit file of the kit and the loaded libngspice.
     - tests/test_cache.py (one source value changed in a netlist gives a miss, a garbled entry and an entry with another key are errors naming the file).
   * - DR4
     - A 1 Gohm resistor did not hold Z of the disabled sg13g2_ebufn_2 low in the stress deck, which doubled a stress probability.
     - high
     - In disabled vectors Z is held by a source, weighted by a bus probability.
     - Built (Ageing, section Stress probability). tests/test_ageing.py checks that Z sits within 10 mV of the held level in the disabled vectors of sg13g2_ebufn_2 at slow_1p08V_125C, fails a 1 Gohm hold (Z at 0.634 V with A high, held low) and a hold on the wrong node, tests the 10 mV judge just past its limit both ways, and holds the stress probabilities of XP3 and XN2 to 0.25 + 0.25 q and 0.25 + 0.25 (1 - q) at bus probabilities of 0.2, 0.5 and 0.8.
   * - DR5
     - A derate fit with a free constant term returned 0.937 at age 0.
     - medium
     - Fit derate - 1 with no constant term, always check age 0.
     - Built (Ageing, sections Derate fit and Scale operation). erta/ageing/fit.py fits derate - 1 in xN, xP, xN^2, xP^2 and xN xP with no constant term, and tests/test_fit.py requires exactly 1 at zero shift. tests/test_scale.py requires the scaled library at 0y to equal the fresh one table by table, and the command-line run of commit 26d2d5d found it so for sg13g2_buf_8 and sg13g2_o21ai_1. The check at age 0 is not yet run by make or CI (spec:ageing:scale).
   * - DR6
     - Characterising every chain cell in CI would take about 6.5 hours on two cores.
     - high
     - A CI sample at slow_1p08V_125C in config/ci.toml.
     - Built. config/ci.toml holds nine cells at slow_1p08V_125C, seven of them aged to 10 years, and the scale check on sg13g2_buf_8 and sg13g2_o21ai_1, with the measured two-core CI (3,023 s on a clean clone of commit 256d5e9). sg13g2_mux4_1 and sg13g2_a221oi_1 stay fresh only (DR17).
   * - DR7
     - Two fault builds re-characterised the whole aged sample.
     - high
     - Each fault's build makes only what its check reads.
     - Built for the two ageing faults. Their [[fault]] entries in signoff/erta.toml have no build, because each command makes its own aged netlists of sg13g2_o21ai_1 and its points (nine for nbti_on_nmos, two for stress_one_minus_p). ``signoff run signoff/erta.toml --only faults`` at commit 2f42071 caught nbti_on_nmos in about 9 s and stress_one_minus_p in about 7 s on two cores.
   * - DR8
     - The NBTI-on-NMOS fault passed the delvto check, because both routes read the same shifts.
     - high
     - A device-type check with one mechanism switched off.
     - Built (Ageing, section Device-type check). ``python -m erta.ageing.devicetype`` ages sg13g2_o21ai_1 with PBTI off and with NBTI off, and judges B1 to Y in all three side states. The planted fault tests/faults/nbti_on_nmos.patch swaps the rise and fall derates and fails it with 12 misses, run as a [[fault]] entry of signoff/erta.toml.
   * - DR9
     - Only timing was derated, so the scaled library's leakage missed.
     - medium
     - Leakage and internal power are derated and scaled too.
     - Derates built, scaling not yet (spec:ageing:scale). ``erta derate`` writes the derate of every leakage state, of cell_leakage_power and of every rise_power and fall_power entry beside the time tables, with its own rule for energies that are near zero or change sign (Ageing, section Derates). tests/test_derate.py holds the rule just past each limit.
   * - DR10
     - Bilinear interpolation of a derate surface missed by 0.022 while both tables interpolated within 2.5%.
     - high
     - On aged corners a point is added where the derate at a centre misses its interpolation by more than 0.005.
     - Built with the trigger of the later budget, 0.004 (Ageing, section Training runs). On the training runs a grid cell is split where the scaled over fresh reading, each table read bilinearly, misses the simulated ratio at its centre by more than 0.004. tests/test_training.py holds the trigger just past either way and a derate that bends between points while each table alone holds its bound. In the command-line run of commit 443db3b the criterion grew sg13g2_buf_8's grid from 7 x 10 to 11 x 11, and the scale check then held every centre of both cells at 1y and 3y (worst 0.84 of 0.01).
   * - DR11
     - A 5 ps step left 2.2% error on a 23 ps edge, while 1 ps and 2 ps steps made ngspice stop with "Timestep too small".
     - high
     - The step follows the fastest edge, down to 2 ps. A stopped point is rerun once with gear and once with 1.5 times the step before it is an error.
     - tests/test_job.py (reruns and the error naming deck and point), tests/test_spice.py (a deck that stops with "Timestep too small" raises the error the reruns catch), tests/test_characterise.py (no table is written for a cell whose point fails every rerun).
   * - DR12
     - Memory grew by 1.25 MB a transient when plots were kept.
     - medium
     - ``destroy all`` after each point and ``remcirc`` between jobs.
     - tests/test_spice.py (resident memory of a worker flat within 5 MB over 200 transients).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - id
     - fault and failing case
     - fix and cover
   * - B1
     - With the 10 kohm pull of DR1 left on, the driver of sg13g2_ebufn_2 holds Z only at 0.81 V at slow_1p08V_125C, so the 80% slew threshold (0.864 V) is never crossed and every disable point failed. With the pull switched on as TE_B starts to move, the delay turned negative at slow slews (down to -1.1 ns at 2.5 ns) and missed the 2 ps bound between points by 7.9 times near zero.
     - The pull is switched on as TE_B crosses its threshold. The delay is then positive and smooth, and the cell's tables hold the bound between points (the run in doc/results.rst).
   * - B2
     - A 1 Gohm resistor on the output of the leakage bench added 1.17 nW (1.08 V over 1 Gohm) to every state with the output high. ``signoff`` caught it on every cell.
     - The leakage bench has no resistor on the output. The states where a three-state output floats are not compared by ``signoff``.
   * - B3
     - The default (no ``when``) arc of sg13g2_xnor2_1 holds the slowest state at each grid point, and the slowest state changes between corners of a grid cell, so its slew missed the state's simulated value by 5% at a centre while each state's own table interpolated within 2.5%.
     - Refinement and the final check between points run on the default tables too.
   * - B4
     - The writer fault of the specification transposes every table, and the merge writes the tables again with the same writer, so the merged library came out right and ``signoff`` caught nothing.
     - ``signoff`` judges the per-cell files as a corner of their own (slow_1p08V_125C_cells) beside the merged library. It caught the fault on sg13g2_inv_1, whose table is 12 by 10.
   * - B5
     - With the pull switched on at the threshold and the delay taken at a 10% move from the rail, an enabled driver of sg13g2_ebufn_2 lets Z move 0.17 V (low) and 0.27 V (high) under the pull, more than 10% of VDD, so at light loads the table measured the pull against a driver that was still on (our own second route read 6.9 to 12 times longer).
     - The delay runs to a 10% move from the level Z is at when the pull switches on, as defined (B14), and the driver's own turn-off is written as the disable transition. With a permanent pull instead, the 1 to Z delay fell to -1.1 ns at slow slews and missed the bound between points 3.5 times.
   * - B6
     - One internal_power group per input pin, the mean over the states that leave the output still, read 2.93 fJ for sg13g2_mux4_1 A2 while ``signoff`` measured 0.23 fJ in its state. A2 costs 8.8 fJ when A0 is selected and nothing in the other states.
     - Input pins get one internal_power group for each such state, with its ``when``.
   * - B7
     - Output internal_power held only the mean over an arc's side states. sg13g2_xnor2_1 B to Y costs 12.59 fJ for rise plus fall when A and 6.26 fJ when !A at 18.6 ps and 1 fF, so the mean (9.43 fJ) lay 1.350 times under ``signoff``'s 12.73 fJ, on its factor of 1.35 (CI sample at commit 7f9192a).
     - Each side state gets its own internal_power group with ``when``, beside the mean without ``when``. ``signoff`` then read 12.59 against 12.73 fJ and 6.26 against 6.52 fJ (commit b6c7e95). tests/test_built.py holds the three groups of xnor2_1 B to Y, and the power check judges each state's group against that state's worked figure.
   * - B8
     - Counting only the nodes that rise, the worked figure for the fall of sg13g2_xnor2_1 Y with B low read 0.23 fJ against about 1.0 fJ in the bench, because net1 sits at VDD through XP1 and takes 1.13 fJ from it as Y falls and couples into it.
     - The worked figure lets VDD feed every node that rises by more than 10% of VDD or ends within 10% of VDD (erta/checks/charges.py).
   * - B9
     - The worked figure for the output fall of an input behind a series PMOS misses: sg13g2_nor2_1 A to Y, 0.119 fJ in the library against 0.441 fJ (3.71 times), and sg13g2_o21ai_1 A1 to Y, 0.472 against 0.810 fJ (1.72 times), at 18.6 ps and 39 fF. Those falls are small differences of couplings near 1 fJ each, and part of the input's coupling into the node behind the PMOS that turns off returns to VDD through it, which in our reading a quasi-static figure cannot split.
     - Open. Both cases stand in tests/test_power.py as listed misses on signoff/pending. The rise of both arcs agrees (1.03 and 1.12). A transient of the nor2_1 A fall, run only to look for the cause and used in no figure, drew 0.114 fJ, close to the table, so it is the worked figure that misses.
   * - B10
     - A whole-row energy slope is what separates a misplaced load C V\ :sup:`2` (about 1) from a correct table (0.009). Slopes between neighbouring loads reach 0.149 on a correct sg13g2_inv_1 rise_power at 2.5 ns and 1 to 3.8 fF, where the short-circuit energy really drops as the load grows (the CI sample library of commit 4e023eb, read by the check at commit bdf7213 for 0.009 and by a scratch script for the neighbouring slopes).
     - The energy check takes each slew row's slope from its first load to its last, over VDD squared, and refuses a table whose steepest row is over 0.1.
   * - B11
     - A short chain of sg13g2_nand2_1 (three receivers), sg13g2_inv_1 and sg13g2_ebufn_2 misses the 10% path bound on the falling input (OpenSTA 0.454 ns against ngspice 0.406 ns, +11.8%). The nand2_1 stage alone reads 17% to 21% slow (``python -m erta.paths`` at commit 209373d). Our input capacitance is the charge over the whole swing (3.557 fF for sg13g2_inv_1 A, as ``signoff`` defines it), but an sg13g2_inv_1 input draws only 2.65 fF per volt up to its threshold, because its Miller charge comes after it switches. The kit's figure is 2.70 fF. The ebufn_2 stage adds the pessimism of DR2. (Figures from one ngspice transient of sg13g2_inv_1 alone at slow_1p08V_125C, 485.1 ps ramp, 39 fF load, integrating the input source's current.)
     - The case is a gate in tests/test_paths.py, and tests/conftest.py refuses a pending row for any timed path (DR18). With the input capacitance of the method it reads -0.59% (rise) and +7.02% (fall). The runs are named in the project's results, section Input capacitance as the mean of two loads.
   * - B12
     - A transient that ends where the output has settled leaves out an inner node that drains for much longer. In sg13g2_xnor2_1 with B low, Y falls within 1.03 ns of A rising (18.6 ps, 39 fF), but net4 then drains through XP3 below its threshold, and VDD delivers 1.00 fJ by the settling time, 1.14 fJ by 20 ns and 1.19 fJ by 200 ns (one ngspice transient of 200 ns from the operating point, with the testbench and leakage of commit a73cda2). The operating-point figure of our power check counts the whole move, 1.36 fJ.
     - Open. The library's internal energy is the energy up to settling, as the design sets it, and a cell that toggles within microseconds draws no more. The power check's test that a doubled library is caught fails on that state (1.48 against the bound of 1.5), and stands as a listed miss on signoff/pending.
   * - B13
     - With input capacitance drawn while the input ramps (DR18), a chain of five kit cells outside the CI sample (sg13g2_and2_1, sg13g2_inv_2, sg13g2_or2_1, sg13g2_nand3_1 and sg13g2_einvn_2 into a bus, timed from the command line) reads -12.74% (rise) and -10.05% (fall), past the 10% path bound on the optimistic side, where it read -1.20% and +4.83% with the whole-swing figure. OpenSTA's output slews come out short (sg13g2_inv_2 drives its net in 55.7 ps against 106.0 ps in ngspice), so every later stage is looked up with too fast an input. The CI chain moved from +2.55% and +2.16% to -6.68% and -8.07%. Runs are named in the project's results, section Stage errors before and after the input capacitance change.
     - Mended. Input capacitance is the mean of the charge at the middle and the first load. The user chain reads -6.46% and -2.57% and the CI chain -1.80% and -2.86%. Three chains with receivers are gates, fresh and at 10y.
   * - B14
     - B5's held level stretched the disable delay to a 26% or 35% move, and OpenSTA carried the pull's transition into every stage after Z.
     - Delay from Z at switch-on, transition from a held copy's current (tests/test_disable.py, through_z chain).

Review of the first landing
---------------------------

These faults were found by running the landed code of commit 4e023eb. Each
row gives the repair and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - id
     - fault and failing case
     - repair and cover
   * - L1
     - The energy of an input that leaves the output still was measured after the pin's own earlier edge, so an inner node that floats in that state started discharged. sg13g2_a221oi_1 C1 when A1&A2&B1&!B2 read -0.04 fJ for rise plus fall, where ``signoff`` measured 1.685 fJ, and sg13g2_nor2_1 B when A read -0.044 fJ against 0.330 fJ.
     - Each edge of a quiet input is a transient of its own from the DC operating point of its start vector. nor2_1 B when A now reads 0.292 fJ against ``signoff``'s 0.330 fJ (CI sample, commit 11abce7). A second route works the energy from operating points and AC charges (erta/checks/quiet.py): on nor2_1 B when A it agrees within 0.91 to 1.06 at every slew, and tests/test_power.py fails a table at half the figure and one with the node's part taken away (a discharged start).
   * - L2
     - ``signoff`` and our power check judged only rise plus fall energy, so a planted fault that took the load's C V\ :sup:`2` off the falling-output energy instead of the rising one (sg13g2_inv_1 rise_power up to 0.354 pJ, fall_power down to -0.350 pJ) passed everything.
     - The energy check (erta/checks/energy.py) judges each edge's slope against the load (B10), and the fault is the [[fault]] entry energy_on_falling_edge of signoff/erta.toml, caught with a slope of -1.009 against 0.009 for the clean sample. The power check compares rise and fall each with its own worked figure, on sg13g2_inv_1 and on the two-stage sg13g2_xnor2_1.
   * - L3
     - The cache key did not cover the measurement code, so a warm build served unfaulted results after a change to job.py, measure.py or a deck template.
     - The key holds the digest of erta/characterise/job.py, measure.py, deck.py and the arc and leakage templates. tests/test_cache.py changes one line of a copy of measure.py and expects a miss. The leakage key held the input levels but not the volts that erta/characterise/simulation.py applies for them, so a change there would have been served from the cache. The key is now made of every field of the job as the worker takes it and the point as the worker runs it (a leakage vector as the volts on each source). tests/test_cache.py changes the applied level in a copy of simulation.py and expects a miss, and moves each field of the job in turn.
   * - L4
     - The disable second route probed XN2 and XP3 of sg13g2_ebufn_2, whose gates follow A and stay on. After TE_B turned XN3 and XP2 off they went on carrying the charge that Z moves into net4 and net2, so their current reached 10% 1.78 (rise) and 1.77 (fall) times later than the table.
     - The route probes the device that the enable pin switches off, found from the netlist on every three-state cell (XN3 and XP2 in sg13g2_ebufn_2, XN2 and XP1 in sg13g2_einvn_2). It holds 1.5 (DR1), and the OpenSTA tri-state figure runs on every three-state cell too.
   * - L5
     - Rows keyed ``release:`` on signoff/pending are read by ``signoff run signoff/release.toml``, not kept as the project's own, and one row per cell covered slow_1p08V_125C too, where sg13g2_mux4_1 and sg13g2_a221oi_1 are present, so a loss there would be hidden.
     - One row per missing corner, and the header of signoff/pending says which configuration reads which rows. The a221oi_1 C1 energy row is gone (L1).
   * - L6
     - A chain could only be ``ci`` or ``full`` and had to end in sg13g2_ebufn_2. Timed on five kit cells never used before, the ngspice transient stopped with "Timestep too small ... trouble with node vvss#branch" at the stop time, after every measurement had printed. The stop lay on ngspice's grid of 2 ps steps from the input's last breakpoint, and the last accepted point fell 2e-22 s short of it, a step that cannot converge.
     - Chains come from ``--stage`` words or a TOML file, with any three-state cell as the bus driver and any written inverter as the receiver. The stop lies a whole number of steps and a quarter after the last breakpoint. tests/test_paths.py times a file chain and a command-line chain, and an abort before or at the last measurement still fails.
   * - L7
     - The subcommands had no help for their options, the README did not say how to characterise chosen cells or sign them off, the merged library named a fixed build/cells folder, and the own checks were fixed to sg13g2_ebufn_2, sg13g2_inv_1 and sg13g2_o21ai_1.
     - Every option is explained (tests/test_toolkit.py), the README has both steps, and the merged comment names the folder it read. The disable route and the OpenSTA figure take every three-state cell of the library, the power check the arcs it is given and the capacitance check the pins it is given. The leakage figure stays with sg13g2_inv_1, whose NMOS it is worked from.

Review of the cost and ageing changes (DR13 to DR17)
----------------------------------------------------

After the first landing the plan changed to cut the cost of a corner: each
edge from its operating point, a step predicted from the neighbouring point, a
window that ends at settling, grouped side states and per-table grids. These
faults were found in that plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - fault and failing case
     - severity
     - fix
     - covered by
   * - DR13
     - Groups of side states formed on each run's own probe differ between corners and ages, and OpenSTA pairs timing groups across corner libraries by ``when`` and ``sdf_cond``.
     - high
     - A cell's groups are settled once over every corner and age by ``make groups`` into config/groups.toml, and every library of the cell writes the same list, each ``when`` with its minterms in one order. Each run probes every member again and stops the cell, naming the group, where a member has left the 1% or 2 ps tolerance.
     - Built for the six shipped corners and the aged CI corner. ``erta groups --ages --aged-at`` also probes aged netlists as places of their own, and tests/test_groups.py shows an aged place splitting a group of sg13g2_o21ai_1 B1 states that the fresh corner forms. config/groups.toml was settled over the six fresh corners. No two states of a cell of the aged CI corner agree over the fresh corners (none of these cells has a group of several states), and a probe added at another place cannot make two states agree, so that corner cannot change the file. The aged corners of sg13g2_mux4_1 and sg13g2_a221oi_1 join it with the aged release (spec:release:aged-corners). tests/test_corners.py reads the fresh and aged CI libraries as two OpenSTA corners and fails on any warning. It also reads the CI library and a second corner of sg13g2_mux4_1 (its timing groups at typ_1p20V_25C, written by ``make corner-sample``) as two OpenSTA corners and fails on any warning; its cases in tests/cases/corners show Warning 1111 for a group merged at one corner only and for the terms of one ``when`` in another order. OpenSTA 3.1.0 matches a ``when`` as an expression, so groups written in another order read clean. tests/test_groups.py holds the tolerance, the settled file and the check of each run. ``make full`` reads its six libraries as OpenSTA corners of one netlist of all nine cells (no warning in the run of commit c86a8b8). An edge left out of a library is left out at every corner of its cell, because OpenSTA warns where one corner lacks it.
   * - DR14
     - A window that ends when the output is within 1% of VDD leaves the driver's tail current in the leakage term. For sg13g2_inv_1 at slow_1p08V_125C, 18.6 ps and 300 fF the tail is 2.4 uA against 135 pW of leakage, and the internal rise energy comes out near -19 fJ. A test of energy against the step cannot see it, because the error does not depend on the step.
     - high
     - Leakage comes from the DC operating point of the vector the edge ends in, and a rising output gets C (VDD - V\ :sub:`end`) VDD back. The energy ends at the settling time interpolated between time points, and the charge still to come is read from the output's tail. Benches of quiet inputs keep the fixed window with the end vector's leakage, because a floating node can drain for microseconds (B12).
     - Built. tests/test_window.py runs one heavy-load point each of sg13g2_inv_1 (300 fF) and sg13g2_buf_8 (2.4 pF) against a window twenty times longer, within 2%, and an energy of sg13g2_inv_1 at a 2 ps and a 10 ps step, within 1%. tests/test_job.py holds the leakage of the end vector and the charge added back on a rising output.
   * - DR15
     - The device-type check fails a correct netlist at slow slews, because a weaker device that is turning off moves the switching threshold.
     - medium
     - The check is made at one named point, the fastest slew and a middle load (18.6 ps, 64.8 fF). Derates below 1 are reported and judged by their distance from 1.
     - Built. The device-type check at that point gives a least steady-edge derate of 0.9984 (A1&!A2 fall, PBTI off) and aged-edge derates of 1.1194 to 1.1407 at commit bcfc3af, and fails with the patch tests/faults/nbti_on_nmos.patch. tests/test_devicetype.py holds its judge just past 0.005 of 1 and 1.02 for both cases.
   * - DR16
     - The 0.01 bound on a derate had no error budget, and fresh and aged runs that choose their steps apart add up to 0.0035.
     - high
     - A point runs at one step shared by the fresh, aged, training and check netlists of the cell and corner.
     - Built for the fresh, aged, training and check netlists, all characterised in one run (Ageing, sections Aged libraries and Training runs). Each point of an aged run starts at the fresh point's step for each input edge, and a point whose least step over the netlists is not the one a run took is made again at it. tests/test_shared_grid.py holds the least step taken in both orders, steps that never agree (the aged cell is left out) and a failed fresh run, and it halves the shared step at one sg13g2_buf_8 rise_transition point (95.8 ps, 12.64 fF) on the CI build's fresh and 10y netlists: the derate moved by 0.0006, under 0.002. tests/test_job.py holds the given step and the rule's rerun below half of it. In the two-core CI of commit 88abac0 no point was made again.
   * - DR17
     - A 30-minute rule for putting sg13g2_mux4_1 and sg13g2_a221oi_1 into the CI sample leaves no room for the aged corner and the scale check.
     - high
     - The join is decided on the projected whole CI at or under 50 minutes on two cores.
     - Decided. Measured under ``taskset -c 0,1`` from an empty cache with the code that groups side states, sg13g2_mux4_1 and sg13g2_a221oi_1 take 1,342 s on two cores (about 2,000 core-seconds) and the seven other cells 162 s. The whole CI of the nine cells, fresh only, measured 1,661 s under ``taskset -c 0,1`` on a clean clone of commit 4781554. The projected whole CI with an aged corner, the scale check and two more faults is 59 minutes with their aged corners and 43 minutes without, so they join the fresh CI corner only (``fresh_only`` in config/ci.toml, which gives every figure of the projection). With the aged corner built, the whole CI measured 2,141 s under ``taskset -c 0,1`` on a clean clone of commit 88abac0, and one age of sg13g2_buf_8 and sg13g2_o21ai_1 took 76 s on two workers, so the scale check's eight netlists project the whole CI to about 48 minutes (config/ci.toml). With the two cells aged it would pass 70 minutes, so they stay fresh only. With the scale check built, the whole CI measured 3,023 s under ``taskset -c 0,1`` on a clean clone of commit 256d5e9, about 170 s over the projection, because the fit's training runs grow the grids.

Review of the third landing (DR18 to DR22)
------------------------------------------

After the third landing the design changed in three places: input
capacitance for timing, the three-state load index, and every timed path as a
gate. These rows name the repair and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - fault and failing case
     - severity
     - fix
     - covered by
   * - DR18
     - Input capacitance was the charge over the whole swing, which counts the Miller charge that flows after the receiving stage has switched (sg13g2_inv_1 A 3.557 fF against the kit's 2.65 fF to 2.76 fF). The short chain of sg13g2_nand2_1 (three receivers), sg13g2_inv_1 and sg13g2_ebufn_2 read +11.64% on the falling input, and it stood on the pending list as a listed miss though it is an accuracy gate.
     - high
     - Input capacitance is the charge drawn from the driving source while the input ramps, divided by VDD, taken at every slew of the starting grid, now as the mean over the output at the middle and at the first load (B13). rise_capacitance and fall_capacitance hold the figure at the middle slew. Every timed path is a gate.
     - Built. tests/test_measure.py and tests/test_job.py hold the window (charge just past the end of the ramp is left out, a ramp without an end fails), tests/test_figures.py the spread over the slews. The short chain is a gate in tests/test_paths.py, and tests/conftest.py refuses a pending row for any test that times a path (tests/test_misses.py). The second route (tests/test_pincap.py) drives sg13g2_a221oi_1 C1, whose edges differ most, and sg13g2_inv_1 A from an sg13g2_inv_1. The stage tables before and after the change are in the project's results (section Stage errors before and after the input capacitance change).
   * - DR19
     - rise_capacitance_range and fall_capacitance_range would undo DR18, because OpenSTA loads a max-delay path with the range's greatest value, about the whole-swing figure.
     - high
     - No range attributes. OpenSTA's load on each net of a timed path must equal the sum of our pin figures.
     - Built. tests/test_library.py requires no range on any input pin. The path check reads OpenSTA's load on every net from its own report and fails where it is not the sum of our pin figures with Z's own capacitance on the bus, and tests/test_paths.py fails a range written on a receiver, both on a case library and on a copy of the built one.
   * - DR20
     - The kit indexes three-state tables by total net capacitance, OpenSTA adds Z's own capacitance, and ``signoff``'s bench loads Z with the index value, so OpenSTA counts Z twice with our index. The old stand-in could not fail, and 5 fF lay below the first index.
     - medium
     - Our index stays the testbench capacitor, and the kit's convention stands on the pending list as the 'tool:' row spec:liberty:three-state-index. The stand-in runs at 10 fF and 20 fF and can fail.
     - Built (row DR2 above). tests/test_checks.py runs the stand-in on the CI library as a gate and tests both of its bounds just past and just inside, a garbled report, a missing table and a load outside the index.
   * - DR21
     - ``signoff`` pulls a floating Z to the opposite rail for about 1.7 ns and releases it, so net2 of sg13g2_ebufn_2 starts near 0.38 V instead of 0.205 V and its enable rise reads 5 to 15 ps faster at slow slews.
     - medium
     - The difference is stated. The edge stays left out with its 'tool:' row, and the long-hold comparison stands in.
     - tests/test_tristate.py (test_left_out_enable_rise_agrees_with_a_long_hold and test_enable_rise_starts_from_the_settled_inner_node).
   * - DR22
     - With the enable rise left out, OpenSTA has no TE_B fall to Z rise arc on sg13g2_ebufn_2 and times no path through it, without a warning.
     - medium
     - The header comment of every written library and the README name each edge that config/left_out.toml leaves out, and say that OpenSTA times no path through it.
     - Built. tests/test_left_out.py reads the header of every library of the CI corner, merged and per cell, and fails a header without the sentence, with another edge or without the OpenSTA clause. ``erta merge`` refuses a per-cell file that still holds a table left out.

Second review of the plan
-------------------------

These cases were found by reading the plan. Each holds for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - case
     - fault
     - where it stands
   * - 1
     - A configuration that covers only the CI sample leaves sg13g2_mux4_1, sg13g2_a221oi_1 and five corners without sign-off, while one that lists everything can never pass in CI.
     - signoff/release.toml lists every cell at every shipped corner and includes the locked limits. It must end in SIGNOFF PASS on the full build before a release, and stands open on signoff/pending until it does. CI keeps signoff/erta.toml for the sample.
   * - 2
     - The scale check interpolates derates, while OpenSTA interpolates the scaled times and divides nothing. Between points the two differ (a 0.036 error passes unseen in the worked case).
     - Not built yet. The rule for the scale check and for derate refinement is written into doc/ageing.rst: interpolate the scaled and the fresh time tables separately, then divide.
   * - 3
     - Points added to the aged grid for derate accuracy never reach the fresh grid, on which the scale operation works.
     - Not built yet. The rule is written into doc/ageing.rst: one grid per cell and corner, settled from the fresh and the training-age runs together.
