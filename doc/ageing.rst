Ageing
======

The ageing flow is not built yet. Every item of it stands on signoff/pending.
This page keeps the rules it must follow where they differ from a first
reading of the plan.

Aged corners reuse the fresh flow unchanged. The ageing transform writes
build/netlist/<corner>_<age>/<cell>.sp with a DC source in series with each
aged gate, and the characteriser and ``signoff`` both simulate that file.

One grid per cell and corner
----------------------------

The fresh library, the derate tables and the scaled library share one grid for
each cell and corner. That grid is settled from the fresh run and the
training-age runs together, so that a point added for derate accuracy on an
aged corner reaches the fresh table that the scale operation multiplies. A
fresh library is therefore finished only after its training ages have run.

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
