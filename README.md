# OPCRAB — Open Port of the Charge pump, Reference And Bias

The phase-frequency detector, Shoji delay-balanced clock chains, differential
current-steering charge pump and constant-gm bias of the DDS-referenced,
type-2, 4th-order 1.7 GHz DCS-1800 synthesizer (`../shared/reference/000_*.txt`),
ported to SkyWater SKY130 at a **1.2 V** supply (1.1–1.3 V, −40..125 C,
reference near 8 MHz). Hand-written SPICE, ngspice control scripts, Magic Tcl
layout, netgen LVS, and a tclsh specification checker. No Python.

## The two commands

```sh
make          # characterise at the typical corner, print the spec table, write docs/datasheet.md
make check    # all tests (what CI runs, via .ci/run); ends with "N passed, N failed"
```

Both first check that `ngspice`, `magic`, `netgen`, `klayout`, `tclsh` and
`$PDK_ROOT/sky130A` are present and stop with a one-line error if not.
Everything generated goes under `build/` (git-ignored).

Other targets: `make signoff` (every bench on the full 5×3×3 corner grid),
`make layout` (GDS, LEF, DRC, LVS, extraction under `build/layout/`),
`make postlayout` (the block benches -- PFD pulse, skew, transfer, dead zone,
locked charge -- on the extracted layout at tt and both extremes, with the
post-layout table; needs `make layout`; not part of `make check` because these
rows do not yet hold after extraction, see `docs/layout.md` and issue 6),
`make datasheet`, `make check T='glob'` (a subset of tests).

`make check` runs its benches one ngspice deck per two cores (ngspice keeps
~1.7 threads busy; on 2 pinned cores two decks at once took 2.4x as long as
the same two in turn).  A fresh clone ran `make check` in 2309 s (38.5 min),
64 passed, on two pinned cores (`taskset -c 0,1`) of this machine; on
16 Dec (fourth session) 2329 s on two pinned cores while other work loaded
the remaining cores (the top's clean layout run was cut short in that run,
so a full one is a few minutes longer), and 1189 s, 65 passed, 0 failed, on
six pinned cores (`taskset -c 0-5`).

## Requirements
ngspice 45 (with XSPICE code models and OSDI), Magic 8.3, Netgen 1.5,
KLayout 0.30, tclsh 8.6, OpenVAF (for the Verilog-A model), ImageMagick
(optional, for PNG plots; SVG is always written), and the sky130A PDK under
`$PDK_ROOT` (`PDK=sky130A`). Models are loaded from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. Nothing from the kit is
copied into this repository.

## Layout of the repository

| path | what |
|---|---|
| `spec/spec.tcl` | the specification table as data (fixed at milestone 1) |
| `spec/rationale.md` | why each limit is what it is |
| `analysis/loop.tcl` | hand analysis: loop gain, PM, bandwidth, phase noise, headroom, filter area |
| `cells/<cell>/` | one folder per cell: `<cell>.spice` schematic, `<cell>.tcl` Magic generator, `faults.tcl`, README |
| `bench/` | ngspice bench templates (tokens listed in `docs/CONVENTIONS.md`) |
| `models/opcrab.va` | Verilog-A model of PFD + pump (OpenVAF) |
| `tools/` | `run_bench.tcl` (parallel corner runner), `check_spec.tcl`, `run_tests.tcl`, `corners.tcl`, `faults.tcl`, `datasheet.tcl`, `plot.tcl` |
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
