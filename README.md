# ERTA

ERTA characterises IHP SG13G2 standard cells with ngspice and writes Liberty
that OpenSTA and Yosys read, fresh and BTI-aged, for automotive sign-off at
125 C. Every number in a written library comes from our
own ngspice runs on the kit's transistor netlists and models.

## Use

Two commands do all the set-up and the work:

```
make        # installs the Python package in .venv and writes the libraries under build/lib/
make test   # runs every test, then `signoff run` on signoff/fresh.toml, signoff/scale.toml and signoff/erta.toml
```

These build and sign off the CI sample of config/ci.toml: every cell fresh at
slow_1p08V_125C, and the cells not in fresh_only aged to each age of its
`ages` (build/lib/erta_slow_1p08V_125C_10y.lib), with the derates of the aged
cells over the fresh ones under build/derate/slow_1p08V_125C_10y/. The cells of
`scale_cells` are also trained at the derate fit's shift pairs, fitted,
scaled to each of `check_ages` and to 0y, one file per cell
(build/cells/slow_1p08V_125C_3y_scaled/ and the others), and held by the scale
check against direct runs of those ages. `make full` builds
every cell of config/cells.toml at every shipped corner, reads the six
libraries together as OpenSTA corners (any warning fails) and runs
`signoff run signoff/release.toml` on them. `make report` draws the error histograms against the kit's tables from the
last sign-off run, and `make bench` runs the speed benchmarks and the cost of a
corner of the nine cells against the code of commit 4e023eb (build/bench/cost.txt).
`make groups` settles which side states share a timing group over every cell
and corner of the full run and writes config/groups.toml, which every
characterisation reads (Characterisation method, section Arcs).
`make age` writes the aged netlists of the CI sample's aged cells (those not
in fresh_only) at the ages of config/ageing.toml, under
build/netlist/<corner>_<age>/ (Ageing, section Transform). An aged cell is
characterised in one run with its fresh netlist (`erta characterise --ages`),
so that the two share every table's grid and every point's time step, and
`erta derate` writes the aged over fresh tables (Ageing, sections Aged
libraries and Derates). `erta fit` fits each cell's derates on the training
places of a corner, and `erta scale` applies the fits to a fresh library to
write a scaled library of an age, which `erta merge --scaled` merges (Ageing,
section Scale operation). No make target runs these two yet. Two checks hold the
aged netlist: `python -m erta.ageing.route --corner slow_1p08V_125C --cells
sg13g2_o21ai_1 --age 10y` runs it against a copy of the kit's transistor
wrappers with delvto passed in, and `python -m erta.ageing.devicetype` ages
sg13g2_o21ai_1 with one BTI mechanism switched off at a time (Ageing, sections
Second route and Device-type check).
`make corner-sample FULL=<build folder of a full run>` merges the cells of
corner_sample in config/ci.toml at typ_1p20V_25C from that run, less their power
groups, into tests/cases/corners/, the second corner that tests/test_corners.py
reads beside the CI library, because the aged CI corner lacks sg13g2_mux4_1
and its timing groups of several side states. Its first line names
the run's commit, taken from FULL's checkout unless FULL_COMMIT gives it.

Each cell at each corner is a make target of its own
(build/cells/<corner>/<cell>.json), and the corner's library is merged once all
of its cells are done. A plain `make` characterises one cell at a time on every
core the process may use. `make -jN` characterises N cells at once with one
ngspice worker each, and `WORKERS=M` gives each cell M workers instead (N times
M should stay within the cores). A cluster can run the same targets with
make's SHELL set to its batch system's runner (srun under Slurm) and WORKERS
set to the cores each job is given.

## Characterising your own cells

A sample file names the cells and the corners (the corners of
config/corners.toml):

```
# mine.toml
corners = ["slow_1p08V_125C"]
cells = ["sg13g2_and2_1", "sg13g2_nand3_1", "sg13g2_inv_1", "sg13g2_o21ai_1", "sg13g2_ebufn_2"]
```

`make SAMPLE=mine.toml BUILD=build_mine` writes one file per cell to
build_mine/cells/<corner>/ and the merged library
build_mine/lib/erta_<corner>.lib. After `make install` the same is done
without make by

```
.venv/bin/erta characterise --corner slow_1p08V_125C --build build_mine \
    --cells sg13g2_and2_1 sg13g2_nand3_1 sg13g2_inv_1 sg13g2_o21ai_1 sg13g2_ebufn_2
.venv/bin/erta merge --corner slow_1p08V_125C --build build_mine \
    --cells sg13g2_and2_1 sg13g2_nand3_1 sg13g2_inv_1 sg13g2_o21ai_1 sg13g2_ebufn_2
```

with PDK_ROOT naming the folder that holds ihp-sg13g2, and
`.venv/bin/erta COMMAND --help` explains every option. A cell that
fails a point, or whose tables miss 5% or 2 ps between grid points, is left out
of the library, and its reason is in build_mine/cells/<corner>/<cell>.miss.
From Python, `erta.characterise.run.characterise(corner, cells, build,
netlists={cell: text})` characterises netlists of one's own (an aged one, for
example) through the same code. Their ports are read from each text's .subckt
line, and the text is written where `signoff` reads the netlist.

To sign such a library off, copy signoff/erta.toml to, say,
signoff/mine.toml, point each corner's `lib` at build_mine, list your cells
under `[library]` with `netlist = "build_mine/netlist/{corner}/{cell}.sp"`,
keep the `include` of the locked limits, drop the `[[fault]]` entries, and
run `signoff run signoff/mine.toml`. Its second corner judges the per-cell
files on the netlists of build_mine/netlist/<corner>_cells, a link that make
writes (`ln -s <corner> build_mine/netlist/<corner>_cells` after the two
commands above). Rows of signoff/pending keyed `mine:`
apply to that configuration only.

## Edges left out

A table that does not yet pass is left out of every library of its cell,
listed in config/left_out.toml and on signoff/pending, and named in each
library's header comment. Today this is the enable rise of sg13g2_ebufn_2
(TE_B falling to Z rising, its three_state_enable rise table), whose start
`signoff`'s bench does not settle. OpenSTA then times no path through that
edge and gives no warning, so a path that enables the bus driver while A is
high goes unchecked.

## Timing a chain of your own

`.venv/bin/python -m erta.paths` times a chain of written cells with OpenSTA on
the merged library and with one ngspice transient of the same netlists, and
compares the whole path (bound 10%). Stages run from the input to a bus, whose
driver, the last stage, must be a three-state cell. With `--load 0.02` (pF, or
`load = 0.02` in a chain file) the chain ends instead in a capacitor of that
size on its last output, the last stage can be any cell, and a three-state cell
can sit inside the chain. Enable levels left out are found from the library.
`--slew` (or `slew`) sets the input slew in ns for both tools (0.0966 ns by
default). OpenSTA holds every side input on a port of its own by case analysis,
as a design would be constrained, and then merges into an output the slew of
every arc from such a pin. With `--age 10y` the aged library is timed against
the chain of aged netlists. For example

```
.venv/bin/python -m erta.paths --corner slow_1p08V_125C --build build_mine \
    --stage sg13g2_inv_1 receivers=4 --stage sg13g2_o21ai_1 B1 A1=1 A2=0 --stage sg13g2_ebufn_2
```

The same chain can be kept in a TOML file and given with `--chain-file`:

```toml
[[stage]]
cell = "sg13g2_inv_1"
receivers = 4
[[stage]]
cell = "sg13g2_o21ai_1"
pin = "B1"
sides = { A1 = 1, A2 = 0 }
[[stage]]
cell = "sg13g2_ebufn_2"
```

Fanout and bus loads are the library's smallest inverter unless `receiver =
"CELL"` or `--receiver` names one. Their outputs are open, unless
`--receiver-fanout N` (or `receiver_fanout = N`) gives each of them N more
inverters to drive, as a gate in a design would. `--help` lists every option.

A stage through a three-state output reads high in OpenSTA, because our load
index is the testbench capacitor while OpenSTA adds Z's own capacitance to the
net: +3.3% to +18.4% on sg13g2_ebufn_2 A to Z at 10 fF and 20 fF of external
load (design review, DR2, and the pending row spec:liberty:three-state-index).
A long chain absorbs it, but a short path in which Z drives a single light
stage misses the 10% bound for it: sg13g2_inv_1, sg13g2_ebufn_2 and
sg13g2_inv_1 into 2 fF fails.

OpenSTA's load on each net must also equal the sum of the library's pin
capacitances on that net, within the rounding of its report. The sum includes
the output capacitance of every three-state driver on the bus, because OpenSTA
adds a driver's own pin capacitance to the load. A capacitance range on a pin
breaks that sum, since OpenSTA loads a max-delay path with the range's greatest
value. The command exits with 1 when the path misses its bound or a load
differs, and with 2 when the check cannot run.

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 with venv | the `erta` package and its tests |
| libngspice (ngspice 45) | every simulation, loaded once per worker through ctypes |
| the ihp-sg13g2 kit under $PDK_ROOT | cell netlists, device models, shipped Liberty headers and grids |
| `signoff` | the project's sign-off of every written library |
| GNU make | the build |
| Yosys 0.69 with ABC, OpenSTA | the mapping test and the timed paths |

`signoff run` on signoff/fresh.toml, signoff/erta.toml and signoff/scale.toml
is the sign-off of the CI sample: the fresh library, the aged corner with the
planted faults, and the scaled cells of the scale check. `signoff` judges
every cell of a configuration at each of its corners, and the three hold
different cells, so each takes a configuration of its own. Each last line is a verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item
stands on signoff/pending, which lists every figure not yet met and every part
of the specification not yet built.

## Layout

| path | contents |
|---|---|
| erta/liberty/ | Liberty model, parser, writer, merge and comparison, and the function expressions of pins and `when` |
| erta/kit.py | kit paths, shipped headers and grids, cell pins and subckts |
| erta/spice/ | ctypes binding to libngspice, worker pool, result cache |
| erta/decks/ | SPICE deck templates |
| erta/characterise/ | planning.py (arcs, side states and every bench of a cell), simulation.py (the session, cache keys and jobs on the pool), job.py and measure.py (one point in a worker), refinement.py (the rule, both bounds and its criteria), figures.py (the record the writer takes), library.py (Liberty per cell), run.py (the ordered steps) |
| erta/build.py, erta/units.py | the build layout for a corner and an age, and the library's units, energy being the capacitance unit times the voltage unit squared |
| erta/ageing/ | BTI parameters and pin probabilities, stress probabilities from operating points, the aged netlist (`erta age`), derates of aged cell libraries over fresh ones (`erta derate`), the derate fit in the two BTI shifts (`erta fit`), the scaled library of an age (`erta scale`), and the scale check's comparison with direct runs (none yet run by a flow) |
| erta/checks/ | our own checks of figures `signoff` does not re-simulate tightly: pin capacitance, leakage and energy per edge by worked figures, the energy slope against the load, the three-state disable tables against direct runs and by a second route, OpenSTA's tri-state figure, and corner libraries read together as OpenSTA corners (no warning) |
| erta/paths.py, sta/ | whole timed paths, OpenSTA against one ngspice transient |
| erta/mapping.py, synth/ | mapping a small design with Yosys on every written library |
| erta/reports/ | error histograms against the kit's tables |
| bench/ | speed and cost benchmarks (not tests) |
| tests/ | pytest, with cases/ (inputs we write) and faults/ (planted faults) |
| config/ | corners, the full cell list, the CI sample, the BTI parameters and the pin probabilities |
| signoff/ | sign-off configurations (fresh.toml for the fresh CI library, erta.toml for the aged CI corner and the planted faults, scale.toml for the scaled library of the scale check, release.toml for the full run), locked limits, open items |
| doc/ | method, ageing, design review and results |
