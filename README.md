# OPCRAB — Open Port of the Charge pump, Reference And Bias

The phase-frequency detector, Shoji delay-balanced clock chains, differential
current-steering charge pump and constant-gm bias of the DDS-referenced,
type-2, 4th-order 1.7 GHz DCS-1800 synthesizer (Lehner, Weigel, Sewald,
Eichfeld, Hajimiri, *Design of a Novel Low-Power 4th-Order 1.7GHz CMOS Frequency
Synthesizer for DCS-1800*),
ported to SkyWater SKY130 at a **1.2 V** supply (1.1–1.3 V, −40..125 C,
reference near 8 MHz). Hand-written SPICE, ngspice control scripts, Magic Tcl
layout, netgen LVS, and a tclsh specification checker. No Python.

## The two commands

```sh
make          # characterise at the typical corner, print the spec table, write build/datasheet/datasheet.md
make check    # all tests (what CI runs, via .ci/run); prints the unmet list, ends with "N passed, N failed"
```

Both first check that `ngspice`, `magic`, `netgen`, `klayout`, `tclsh` and
`$PDK_ROOT/sky130A` are present and stop with a one-line error if not.
Everything generated goes under `build/` (git-ignored).  `make`, `make check`
and `make signoff` exit non-zero when a row of the table fails that is not
on the list of unmet figures.

Other targets: `make signoff` (every bench on the full 5×3×3 corner grid),
`make layout` (GDS, LEF, DRC, LVS, extraction under `build/layout/`),
`make datasheet` (rewrites the committed `docs/datasheet.md` from a complete
`make check` result set, naming its commit and run), `make release` (copies
GDS, LEF, extracted netlist, datasheet and Verilog-A model to
`build/release/`; refused while the unmet list holds a row),
`make check T='glob'` (a subset of tests).

## One honest table

Every row of `spec/spec.tcl` is measured in `make check` in two views: the
schematic and the extracted layout (R+C, `build/layout/<cell>/<cell>_pex.spice`).
The timing rows (pfd_pulse, skew over 45 corners; deadzone, transfer, qlock,
iq at the short set) are also measured in a third view, **sch+wire**: the
schematic plus the wiring budget each cell's layout commits to
(`cells/<cell>/wires.spice`, capacitors to vss on named nets, bench-only;
`tools/wires.tcl`, `run_bench.tcl -view wire`; table in docs/layout.md).
`pfd_pulse` and `skew` run over the full 45-corner grid in both views; the
other rows at the short set plus 30 Monte Carlo samples (schematic) and at
tt / ss_1v1_125 / ff_1v3_m40 (extracted).  The skew row is measured at the
pump's inputs inside the whole block (`bench/block_skew.spice`), the pump's
switch drivers being the chains' real load; `bench/cp_switch.spice` checks
that each steering pair switches fully inside the minimum pulse (sch and
sch+wire, test `cp_switch_drive`, plots in cells/cp/README.md).

A figure not yet met is on **one list**, `spec/unmet.tcl` (row, view, the
corners where it fails, its worst figure, why).  Nothing else is skipped.
The checker (`tools/check_spec.tcl`) holds the list to the measurements: a
failure at a corner the list does not name, a listed corner or row that now
passes, a figure more than 5 % of the limit worse than listed, or a corner
that left no figure (a bench that did not settle) each fail `make check`.
The runner prints the list with this run's figures before its last line.

`make check` runs every simulation of the selected tests in one pool of
single-threaded ngspice decks, one per core (the simulation batch: each test
registers its requests with `simjob`, the first test that needs a result runs
them all, the longest decks first; ngspice's own threads spin against each
other under load).  Benches whose template starts with `*@group` run the
corners that share a library section in one deck (`tools/group.tcl`: the kit's
model library, ~6 s of one core per load, is read once for up to 9 corners).
The layout runs go first, as one batch of their own.  Every deck's CPU seconds
are written to `build/cost/`; the run ends with the total and the five largest
items, and `make profile` prints the tables (`make profile BASE=dir` against
another run's `build/cost`).

Cost of `make check`, clean clones with an empty HOME (`.ci/run`, `/usr/bin/time`),
17 Dec 2026.  CPU-seconds of the same deck vary by 10-30 % from run to run
on this machine, more when other runs share it:

| tree | cores | CPU-seconds | wall (whole `.ci/run`) |
|---|---|---|---|
| af70b7b (before issue 23; the CPU ledger only) | 6 pinned, machine loaded (10-12 on 8 cores) | 17,998 | 74.5 min |
| 2a99b53 | 8 | 9,308 | 21.0 min |
| 57ebe95 | 6 pinned, beside the 2-core run | 9,511 | 28.6 min |
| 57ebe95 | **2 pinned** (`taskset -c 0,1`) | 10,162 | **85.6 min** |
| c21f518 | 6 pinned, beside the 2-core run | 10,541 | 31.6 min |
| 3551a8d (c21f518 + README) | 8 | 7,339 | **17.3 min** |

All six runs: every test passed (100 tests before, 110 after).  c21f518
adds KLU to cp_transfer (its three extracted decks 450-470 -> 241-254
CPU-s); its 2-core time is not measured.  The 2-core time is over the 80 min
aimed at (issue 23) and inside CI's 120 min.

What made the difference (issue 23; each figure that moved is listed in the
bench's header with its before and after values): corner groups for
pfd_pulse, block_skew and cp_switch; block_skew on a 12 ns window with KLU
(the extracted deck 56 -> 13-19 CPU-s); KLU in cp_transfer (its extracted
decks halved); cp_switch on the first reference edge;
cp_deadzone at reltol 3e-6; cp_locked at reltol 3e-4, trtol 14, 16 edges at
the process corners; the maximum step of cp_transfer (4 ns), cp_mismatch (1 ns)
and the lock deck (4 ns, with KLU); one pool instead of one per test.

## Requirements
ngspice 45 (with XSPICE code models and OSDI), Magic 8.3, Netgen 1.5,
KLayout 0.30, tclsh 8.6, OpenVAF (for the Verilog-A model), ImageMagick
(optional, for PNG plots; SVG is always written), and the sky130A PDK under
`$PDK_ROOT` (`PDK=sky130A`). Models are loaded from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. Nothing from the kit is
copied into this repository.  `.ci/run` installs with apt (one
`apt-get update`) what a fresh machine of this kind may lack (make, tcl, git,
ImageMagick), prints the EDA tool versions and stops with a one-line error
when one is missing or of another version; it passes with an empty `HOME`.

## Layout of the repository

| path | what |
|---|---|
| `spec/spec.tcl` | the specification table as data (fixed at milestone 1) |
| `spec/rationale.md` | why each limit is what it is |
| `spec/unmet.tcl` | the one list of figures not yet met (row, view, corners, worst, why) |
| `analysis/loop.tcl` | hand analysis: loop gain, PM, bandwidth, phase noise, headroom, filter area |
| `cells/<cell>/` | one folder per cell: `<cell>.spice` schematic, `<cell>.tcl` Magic generator, `faults.tcl`, README |
| `bench/` | ngspice bench templates (tokens listed in `docs/CONVENTIONS.md`) |
| `models/opcrab.va` | Verilog-A model of PFD + pump (OpenVAF) |
| `tools/` | `run_bench.tcl` (parallel corner runner), `group.tcl` (corner groups), `check_spec.tcl`, `run_tests.tcl`, `cost.tcl` and `profile.tcl` (CPU seconds per deck and test), `corners.tcl`, `faults.tcl`, `datasheet.tcl`, `release.tcl`, `resfile.tcl` (the result-file reader), `plot.tcl` |
| `tests/` | `*.test.tcl` test files; `cases/` inputs the project wrote; `fixtures/` inputs from elsewhere |
| `docs/` | datasheet (generated), porting note, layout notes |

Cells: `pfd` (tri-state PFD with reset delay), `shoji` (2/3-inverter
complementary chains), `cp` (charge pump), `bias` (constant-gm reference),
`opcrab` (the whole block, pins `vdd vss ref div cpout bias`).

## Corners
`tools/corners.tcl`. `short` (CI): tt_1v2_27, ss_1v1_125, ff_1v3_m40,
sf_1v2_27, fs_1v2_27; `full`: 45 corners; `mc`: 30 Monte Carlo samples
(`tt_mm`, `.option seed=N`). Note: in the combined library, section `sf` is
**fast-N/slow-P** (measured Id, see `tools/corners.tcl`).

## Planted faults
Named, scripted edits of a cell netlist applied to a copy under `build/faults/`
(`cells/*/faults.tcl`); each must match exactly once, and `make check` passes
only when the targeted check fails. Layout faults are applied by the layout flow.
