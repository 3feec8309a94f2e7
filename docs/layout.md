# OPCRAB layout

## Flow (`tools/layout.tcl CELL`, `make layout`)
| step | what | pass mark |
|---|---|---|
| gen | Magic (`-dnull`, kit magicrc) runs `cells/CELL/CELL.tcl`; writes `build/layout/CELL/CELL.mag` (+ device cells), `.gds`, `.lef` | GDS written |
| drc | Magic `drc(full)` in the same run | `drc list count total` = 0 |
| klayout | `sky130A_mr.drc` with feol, beol, offgrid | 0 `<item>` |
| lvs | extraction in a separate Magic run (`extract all; ext2spice lvs; hierarchy off; subcircuit top on`), netgen with `sky130A_setup.tcl` against `cells/CELL/CELL.spice` | "Circuits match uniquely", no "Property errors" |
| fingers | extracted single-finger devices per (model, L, W/nf) equal the schematic's sum of m*nf (netgen does not compare nf) | equal counts |
| rings | `tools/check_guardrings.tcl` | GUARDRINGS PASS |
| pex | separate Magic run: `extract do resistance … extresist all; ext2spice lvs; cthresh 0 rthresh 0; extresist on` → `CELL_pex.spice` | subckt name and pin order = schematic |

Results: `build/results/layout_cells/CELL[+FAULT].res`; for the top cell
`build/results/layout/layout.res` (`area_mm2`, spec row `area`).
Options: `-fault F`, `-steps gen,drc,klayout,lvs,rings,pex`, `-gen`, `-spice`, `-out`.

## Generators: one engine, driven by the schematic
`cells/CELL/CELL.tcl` calls `eng::build` (`tools/lay/engine.tcl`), which
reads the cell's netlist (`tools/lay/netlist.tcl`, flattening own subckts,
`.param` values), so layouts follow schematic changes without edits:
* each device becomes m*nf single-finger kit devices
  (`magic::gencell sky130::sky130_fd_pr__…`, guard 0) of width W/nf;
* matched groups (same model, L, finger W and bulk, sharing a gate or a
  non-supply source) get their own row, units in common-centroid order
  (folded serpentine into lines when long), a dummy gate (floating poly stripe
  of the group's L) at each line end, and their own closed tap guard ring
  (p+ around nfets, n+ in n-well around pfets), tied to the bulk net;
* other devices share rows by kind, each row in a ring; digital cells
  (`tools/lay/config.tcl`: pfd, shoji) are not matched; in a mixed cell the
  digital and analog parts get separate section rings;
* routing: vertical met1 stubs to met2 tracks (gate channel under, S/D channel
  over each line), met3 trunks per column, met4 buses across columns; vdd/vss
  tracks, trunks and buses are wide straps; pins are met4 ports numbered in
  schematic order.
Dummies are poly stripes, not transistors, because netgen counts a shorted
transistor as a device.

## Guard-ring check
Requirements come from the schematic (matched groups as above, every device,
digital/analog split); the layout `.mag` files give instance boxes and all
tap rectangles; a flood fill over the tap-free area (grid from the tap edges)
decides whether a ring is closed: a group passes when no tap-free path leads
from 1.5 um + L outside it to the group.

## Planted layout faults (tests/40_layout.test.tcl)
| fault | option | caught by |
|---|---|---|
| bias strap opened | `open:bias` (gap in the bias trunk/bus) | LVS no match |
| two nets shorted | `short:bias,out` (met3 patch + via2) | LVS no match |
| met1 spacing cut | `spacing` (slab 0.10 um from a strap) | Magic and KLayout DRC |
| guard ring removed / opened | `ring_removed`, `ring_gap` | guard-ring check |
| key device mis-sized | `missize:DEV` (+20 % W) | LVS property error (and finger check) |

## Status (this commit)
| cell | DRC Magic/KLayout | LVS | rings | area um2 |
|---|---|---|---|---|
| lt_demo (test cell) | 0 / 0 | unique match | pass | ~780 |
| cp | 0 / 0 | unique match, no property errors | 16 groups pass | ~14 700 |
| pfd | 0 / 0 | unique match | pass | ~10 600 |
| bias | not yet: `res_high_po` not supported by the engine | | | |
| shoji | no schematic yet | | | |
| opcrab | not yet (needs shoji, bias and a combined schematic for LVS) | | | |

Area is the open problem: cp + pfd alone use about 25 000 um2 against the
25 000 um2 limit; channel routing (one track per net per row) dominates.
Layout tests run in about 50 s.
