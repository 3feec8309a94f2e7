# Project conventions (for contributors)

- Cells: `cells/<cell>/<cell>.spice` holds `.subckt <cell> ...` (hand-written, only sky130_fd_pr devices, no ideal elements), `cells/<cell>/<cell>.tcl` the Magic generator, `cells/<cell>/faults.tcl` planted faults (`faults::def name file regex replacement why`; regex must match exactly once).
- Benches: `bench/<bench>.spice`, a template run by `tools/run_bench.tcl <bench>[,<bench>...] <corners|set> [-fault F] [-view wire|pex] [-out DIR]` (one single-threaded deck per core). Tokens: `@LIB@` (whole .lib line), `@VDD@`, `@TEMP@`, `@SEED@` (use `.option seed=@SEED@` for MC), `@CORNER@`, `@NET:cell@` (path of a cell netlist; `-view pex` swaps in `build/layout/<cell>/<cell>_pex.spice`), `@BUILD@` (run dir), `@ROOT@`. Figures are printed from `.control` as `echo "RES key value"`; the runner writes `build/results/<bench>[+fault][+wire|+pex]/<corner>.res`.
- Wire view (`sch+wire`, `-view wire`): the schematic plus the optional wiring budget `cells/<cell>/wires.spice` (`tools/wires.tcl`, written to `build/wire/<run>/<cell>.spice`), capacitors to vss the layout must later meet: a line `*@wires SUBCKT` opens a group, then `cwNAME NET vss VALUE` lines (VALUE a number with optional f/p suffix; NET a port or device node of that subckt, vss one of its ports) go just before that subckt's `.ends`; a mistake in it is a one-line error naming file and line.
- Corners: `tools/corners.tcl`; sets `typ short ext full mc`; names like `tt_1v2_27 ss_1v1_125 ff_1v3_m40 sf_1v2_27 fs_1v2_27 mc7`. In the combined lib `sf` = fast-N/slow-P (measured).
- Spec: `spec/spec.tcl` (fixed; never edit a limit). Rows map to (bench, key). Checker: `tools/check_spec.tcl -rows a,b [-results DIR] [-view wire|pex]`; exit 1 on a row that fails and is not on `spec/unmet.tcl` exactly as listed. A corner a bench was asked to run (its `corners` file) without its figure fails the row.
- Unmet figures: `spec/unmet.tcl`, one line per (row, view): `unmet ROW VIEW -corners {...} -worst X -why "..."` (VIEW sch, wire or pex). It is the only way to leave a figure unmet; it shrinks only by real progress (a listed corner or row that passes fails CI until it is taken off).
- Tests: `tests/NN_<cell>.test.tcl`, `test name { body }` with helpers `bench`, `spec_pass`, `spec_fail`, `must`, `mustfail`, `assert`. Run `make check` or `make check T='glob'`.
- Everything generated goes under `build/`.
