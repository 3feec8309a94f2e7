# Project conventions (for contributors)

- Cells: `cells/<cell>/<cell>.spice` holds `.subckt <cell> ...` (hand-written, only sky130_fd_pr devices, no ideal elements), `cells/<cell>/<cell>.tcl` the Magic generator, `cells/<cell>/faults.tcl` planted faults (`faults::def name file regex replacement why`; regex must match exactly once).
- Benches: `bench/<bench>.spice`, a template run by `tools/run_bench.tcl <bench>[,<bench>...] <corners|set> [-fault F] [-view sch|wire|pex[,...]] [-out DIR] [-label L] [+ <another request>...]` (one pool of single-threaded decks, one per core, in the order given: longest first; `-fault`, `-view`, `-out` and `-label` belong to the request they follow). A template whose first line is `*@group` runs the corners that share a library section in one deck (`tools/group.tcl`: the model library is loaded once; the body of `.control` repeats per corner after `alterparam`, `reset` and `option temp`); such a body keeps its state in vectors made after its first analysis (no `set`, `setplot` or `const`), which `group::lint` checks. Tokens: `@LIB@` (whole .lib line), `@VDD@`, `@TEMP@`, `@SEED@` (use `.option seed=@SEED@` for MC), `@CORNER@`, `@NET:cell@` (path of a cell netlist; `-view pex` swaps in `build/layout/<cell>/<cell>_pex.spice`), `@BUILD@` (run dir), `@ROOT@`. Figures are printed from `.control` as `echo "RES key value"`; the runner writes `build/results/<bench>[+fault][+wire|+pex]/<corner>.res`.
- Wire view (`sch+wire`, `-view wire`): the schematic plus the optional wiring budget `cells/<cell>/wires.spice` (`tools/wires.tcl`, written to `build/wire/<run>/<cell>.spice`), capacitors to vss the layout must later meet: a line `*@wires SUBCKT` opens a group, then `cwNAME NET vss VALUE` lines (VALUE a number with optional f/p suffix; NET a port or device node of that subckt, vss one of its ports) go just before that subckt's `.ends`; a mistake in it is a one-line error naming file and line.
- Corners: `tools/corners.tcl`; sets `typ short ext full mc`; names like `tt_1v2_27 ss_1v1_125 ff_1v3_m40 sf_1v2_27 fs_1v2_27 mc7`. In the combined lib `sf` = fast-N/slow-P (measured).
- Spec: `spec/spec.tcl` (fixed; never edit a limit). Rows map to (bench, key). Checker: `tools/check_spec.tcl -rows a,b [-results DIR] [-view wire|pex]`; exit 1 on a row that fails and is not on `spec/unmet.tcl` exactly as listed. A corner a bench was asked to run (its `corners` file) without its figure fails the row.
- Unmet figures: `spec/unmet.tcl`, one line per (row, view): `unmet ROW VIEW -corners {...} -worst X -why "..."` (VIEW sch, wire or pex). It is the only way to leave a figure unmet; it shrinks only by real progress (a listed corner or row that passes fails CI until it is taken off).
- Tests: `tests/NN_<cell>.test.tcl`, `test name { body }` with helpers `simjob`, `sim`, `bench`, `spec_pass`, `spec_fail`, `must`, `mustfail`, `assert`. A test registers its simulations with `simjob TEST -cost S <run_bench request>` (S: about the CPU seconds of one deck, which orders the pool) and reads them after `sim TEST`: the first `sim` runs every request of the selected tests in one pool (the simulation batch; pex requests run the layout batch first). `bench` runs a request at once (for runs in a scratch root). Run `make check` or `make check T='glob'`; `make profile` prints the CPU seconds of the last run per test, per deck run and per deck (`build/cost/`).
- Everything generated goes under `build/`.
