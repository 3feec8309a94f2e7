# OPCRAB layout

## Flow (`tools/layout.tcl CELL`, `make [-j8] layout`)
| step | what | pass mark |
|---|---|---|
| gen | Magic (`-dnull`, kit magicrc) runs `cells/CELL/CELL.tcl` on the schematic; writes `build/layout/CELL/CELL.mag` (+ device cells), `.gds`, `.lef` | GDS written |
| drc | Magic `drc(full)` in the same run | `drc list count total` = 0 |
| klayout | `sky130A_mr.drc` with feol, beol, offgrid | 0 `<item>` |
| lvs | extraction in a separate Magic run (`extract all; ext2spice lvs; hierarchy off; subcircuit top on`), netgen with `sky130A_setup.tcl` against the schematic | "Circuits match uniquely", no "Property errors" |
| fingers | extracted devices per (model, L, finger W) equal the schematic's expected units (m*nf, folded above 12 um, see below); poly resistors per (model, L); PNPs per model. Run on the extraction of its own session (a `drc check` before `extract all` has dropped res_xhigh_po) | equal counts |
| rings | `tools/check_guardrings.tcl` | GUARDRINGS PASS |
| pex | separate Magic run: `extract do resistance; extract all; ext2sim; extresist tolerance 10; extresist all; ext2spice lvs; merge none; cthresh 0 rthresh 0; extresist on` → `CELL_pex.spice`; parallel fingers merged in Tcl keeping junction areas (`tools/lay/pexmerge.tcl`); floating conductors (dummy poly) get a 1 Tohm leak to vss | subckt name and pin order = schematic; junction area per node unchanged by the merge |

A cell built from other cells (the top `opcrab`) is generated and checked
against a **combined schematic**, `build/layout/opcrab/opcrab_sch.spice`:
the concatenation of `cells/{pfd,shoji,cp,bias}/*.spice` and
`cells/opcrab/opcrab.spice`, i.e. exactly the netlists the benches include.
Nothing is black-boxed: a subcircuit that is neither a kit device nor a cell
stops the flow.

Results: `build/results/layout_cells/CELL[+FAULT].res`; for the top cell
(no fault) `build/results/layout/layout.res` with `area_mm2` (spec row
`area`; area = bounding box of the top cell) and the sign-off counts
(`drc_magic drc_klayout lvs_match lvs_property_errors fingers_ok rings_ok
pex_pins_ok pass`).
Options: `-fault F`, `-steps gen,drc,klayout,lvs,rings,pex`, `-gen`,
`-spice`, `-out`, `-rthresh`, `-cthresh`.

## Generators: one engine, driven by the schematic
`cells/CELL/CELL.tcl` calls `eng::build` (`tools/lay/engine.tcl`) on the
schematic (`tools/lay/netlist.tcl` reads and flattens it, with `.param`), so
a changed schematic needs a re-run, not a hand fix.

**Units.** Every device becomes m*nf single-finger kit devices
(`magic::gencell`, guard 0).  A finger wider than 12 um (`lay::wfold`,
`tools/lay/config.tcl`) is folded into k equal parallel fingers (`nl::units`:
the fewest folds, or up to 3 more when that puts the width exactly on the 5 nm
grid; bias: W 24 -> 2 x 12, the 40/10 MOS cap -> 4 x 10; else the finger
width is rounded to the grid: cp W 305 -> 26 x 11.73 = 304.98, -0.007 %);
netgen merges parallel devices, so LVS compares the summed W (1 % tolerance),
and the finger check expects the folded count at the drawn width (test
`layout_fold_grid`: on the grid, <= 12 um, sum within 0.1 %).  Unit sizes are
measured from the kit cell's saved `.mag`, whose scale depends on its
coordinates (no `magscale` line: lambda = 0.01 um, e.g. an NMOS of W 6.25;
`magscale 1 2`: 5 nm); reading both as 5 nm once made such units half size
and overlapping.  Poly resistors (`res_high_po_*`,
`res_xhigh_po_*`) come from the kit generator at their fixed width and the
netlist L, rotated to lie flat, with an implant keep-out.  The vertical PNP
(`pnp_05v5_W3p40L3p40`) is the kit's fixed device placed by its generator
(instantiated from the PDK library, not copied), with mcon taps on its base
and collector rings.

**MIM capacitors** (`cap_mim_m3_1/2`, kit generator at the netlist W/L, m
copies) sit in a row **below** the array (y < 0), away from every met3 trunk:
each cap net gets a horizontal met4 lane under the array; its trunk (reserved
over the full height) runs down to the lane (via3); from the lane a met3
stub drops to the cap, onto the met3 bottom plate, or (top plate) to a via3
1.25 um above the cap whose met4 runs onto the plate (unrelated met3 1.2 um
from the bottom plate: KLayout capm.2b_a; Magic capm.11).  Stubs keep clear
of the cap-net trunks.  LVS compares W and L of the caps; the finger check
counts caps per (model, W, L); caps need no tap ring.

**Thick-oxide devices** (`nfet_03v3_nvt`) form blocks of their own (matched
groups are per model anyway); the kit generator's mv layers are DRC clean
next to 1.8 V blocks at the normal block spacing.  **PMOS on another bulk**
(cp: `XHD` body dump, `XHDR` body cpout) go to `px` lines: every such block
has its own n-well, 1.8 um from the next block and n-well spacing (1.4 um)
from other well lines (nwell.2a).  **Latch-up:** a ringed block taller than
about 22 um gets tap bars through its interior channels (LU.2/LU.3, 15 um).

**Blocks and rings.** Matched groups (same model, L, finger W and bulk,
sharing a gate or a non-supply source) get a block each: common-centroid
unit order, serpentine over lines, a dummy gate (floating poly stripe of the
group's L) at both ends of every line, and a closed tap ring (p+ around
nfets/resistors/PNP, n+ in the n-well around pfets) tied to the bulk.  Other
analog devices (per kind, bulk and oxide) are sorted tallest first and cut,
for each candidate width, into one-line blocks with a ring each (a line ends
when it is full or when a unit is lower than 0.6 x the line's first), so that
short remainders share lines with other blocks.  Digital cells
(`pfd`, `shoji`) are built standard-cell style: N line / P line pairs, each P
line in the shared n-well with its n+ tie ring, a p+ tap bar under each N line
(latch-up, LU.2), and one p+ ring (section ring) around the whole digital
group.  Since 2026-12-16 (`eng::dig_arrange`, `eng::bridges`): the devices
are grouped per gate (subcircuit instance) and the gates placed in netlist
order as columns, a gate's N units on the N line under its P units (the
narrower side padded); within a gate the devices are permuted and turned
(source and drain swapped; netgen permutes them) so that adjacent units face
each other with the same net, and those facing stripes are joined by a met1
bridge instead of two channel stubs; a net joined entirely by bridges (the
node inside a NAND stack) is not routed at all.  A line pair takes whole
gates up to the width, or `-digrows K` (K pairs of about equal width) or
`-digbreak {gates}` (a new pair at each listed gate); the RC-delay PFD of
commit 6c2a1ff used `-digrows 1`.  Poly resistors may sit on a digital N line (that PFD's reset
delay).  In the top, digital (pfd + chains) and analog (pump + bias) each sit
in their own section ring.

**Placement.** Blocks are packed into lines of one kind (skyline first fit,
tallest first, cost = area left empty); the line width is chosen among 20
candidates (0.5 to 2.4 x the square root of 2.2 x the unit area, x three
packing weights; a placement already routed is not routed again) for the
smallest bounding box (aspect at most 2.5, softly).

**Routing.** Between consecutive lines runs a channel of horizontal met2
tracks: gate pads are wired by met1 stubs down into the channel below their
line, source/drain stripes and resistor heads up into the channel above.
Nets share a track when their x intervals are disjoint (left-edge packing
with vertical constraints, so opposite stubs of different nets never meet).
A net whose source/drain stubs all come from one line runs over that line
instead (met2 over the devices, via1 straight onto the stripes), which
empties most channels.  In a digital section, a net whose terminals form
clusters more than 3 um apart (`C(clgap)`) gets one trunk per cluster
(renamed `NET@k` outside the spine), and the clusters are joined by a single
track in one channel (the spine: the channel with terminals in most
clusters) instead of a track in every channel spanning them all.  A net in several channels, and every port, has a
vertical met3 trunk over the array; vdd/vss have 0.6 um tracks and 1.6 um
trunks repeated about every 30 um (the supply straps); in the top the bias
straps (`iqp_*`, `ism_*`, `isrc_*`, `bias`) are 1.0 um trunks.  Ports are
met3 pins at the top edge, numbered in schematic order.

## Guard-ring check (`tools/check_guardrings.tcl`)
Requirements come from the schematic (matched groups as above, every device,
digital/analog split); the layout `.mag` files (and kit cells from the PDK
library) give instance boxes and all tap rectangles; a flood fill over the
tap-free area (grid from the tap edges, window = all instances and taps + 5
um) decides whether a ring is closed: a group passes when no tap-free path
leads from 1.5 um + L outside it to the group; each part of a mixed cell must
be closed off within 1.25 um of its devices, and no tap-free path may join
the parts.

## Status (2026-12-16 13:30, digital layout rework)
`make -j4 layout` (working tree: pump as committed by its engineer, pfd the
original schematic), all cells PASS:

| cell | DRC Magic / KLayout | LVS | fingers | rings | area um2 |
|---|---|---|---|---|---|
| shoji | 0 / 0 | unique | ok | pass | 240 (was 161: one N/P pair of gate columns) |
| pfd | 0 / 0 | unique | ok | pass | 1 159 (was 1 166) |
| bias | 0 / 0 | unique, no property errors | ok | pass | unchanged path |
| cp (cp_logic in a digital section) | 0 / 0 | unique, no property errors | ok | pass | |
| **opcrab** | 0 / 0 | unique, no property errors | ok | pass | **0.02242 mm2** (limit 0.025) |

`tclsh tools/run_tests.tcl 'layout*'`: 22 passed, 0 failed (13:36, 317 s; also
22 passed with the RC-delay PFD at 13:10).

Effect on extracted digital nets: with the RC-delay PFD of commit 6c2a1ff
(one line pair, gates in logic order) local nets went from 10..25 fF to
5..9 fF and the nodes inside NAND stacks disappeared (bridges), but the nets
that travel between the flip-flops and the reset logic still carried
14..19 fF (two thirds coupling), so that PFD's post-layout pulse stayed about
2x its schematic one (cells/pfd/README.md).  pfd_pulse and skew still fail
post-layout.  Next step for the engine: poly gate straps between the N and P
unit of a column and li1 local wiring, so that a gate's output and the next
gate's input need no channel track and met3 trunk.

### Status (2026-12-16 07:50, issue 6: pump at L=1, MOS dump/holder caps)
Measured on the committed schematics (cp as of c472c76: XMPU/XMPD/XMND/XMNU
at L=1, dump cap XCDN/XCDP 25/10 x 2, holder cap XCGU 15/15), `make -j8
layout CELLS='cp opcrab pfd shoji bias'` in 2 min 38 s wall (8 cores, a
loaded machine).

| cell | DRC Magic / KLayout | LVS | fingers | rings | area um2 | flow s |
|---|---|---|---|---|---|---|
| shoji | 0 / 0 | unique | ok | pass | 161 | 27 |
| pfd | 0 / 0 | unique | ok | pass | 1 166 | 43 |
| bias | 0 / 0 | unique, no property errors | ok | pass | 6 302 | 44 |
| cp | 0 / 0 | unique, no property errors | ok (XMPU 26 x 11.73) | 22 groups pass | 12 400 | 122 |
| **opcrab** | 0 / 0 | unique, no property errors | ok | pass (35 groups, digital/analog separated) | **22 376 (96.5 x 231.8) = 0.0224 mm2** (limit 0.025) | 158 |

`tclsh tools/run_tests.tcl 'layout*'`: 22 passed (20 min wall on the loaded
machine; the planted faults are all caught).  Post-layout `cp_mismatch typ
-view pex`: mismatch 0.99 % (0.25..0.95 V), Icp 75.3 uA: mism_tt and icp_tt
pass.

What was wrong and what changed (issue 6):
* kit cells are measured from their saved `.mag`; an NMOS of W 6.25 (XMND,
  XCDN folded) is written without `magscale` (lambda units) and was read as
  5 nm units, so those units were placed at half their size and overlapped
  (Magic DRC 87, KLayout 900+, LVS pin mismatch, a missing finger);
* W 305 has no equal fold on the 5 nm grid (26 x 11.7308): the finger check
  wanted 11.731, Magic drew 11.730; widths are now rounded to the grid;
* area: unmatched blocks are cut into lines that pack as blocks of their own
  (short remainders share lines), runs of full lines stay one block, the
  width search is finer (20 candidates, then +-4 % around the three best):
  25 854 -> 22 376 um2 at the same rules;
* mirrors: devices of an unmatched block that share a gate (diode and output
  of unequal unit W, e.g. XMND/XMNU) stay adjacent.  Sorted apart by height
  they sat lines away, and post-layout mismatch went to 2.19 % (DN 1.3 % low
  from the vss drop between diode and output); adjacent: 0.99 %.

### Earlier status (redesigned pump: MIM caps, nvt followers)
Measured on the working-tree schematics at 03:13 (cp: output-steered pump,
pins `vdd vss up upb dn dnb cpout ibp ibn ian iap`, 469 units incl. 3 MIM
caps; bias as committed).

| cell | DRC Magic / KLayout | LVS | fingers | rings | area um2 | flow s |
|---|---|---|---|---|---|---|
| lt_demo | 0 / 0 | unique | ok | pass | 146 | 12 |
| shoji | 0 / 0 | unique | ok | pass | 161 | 11 |
| pfd | 0 / 0 | unique | ok | pass | 1 166 | 14 |
| cp (new) | 0 / 0 | unique, no property errors (cap W/L compared) | ok (3 caps, 101 nvt) | 13 groups pass | 12 949 | 41 |
| bias | 0 / 0 | unique, no property errors | ok | pass | 10 930 | 20 |
| opcrab | **not buildable from the files of record**: `cells/opcrab/opcrab.spice` still instantiates the old 13-pin cp; the flow stops at flattening (pin count) until its owner updates it | | | | | |
| opcrab, scratch top (new cp wired to the present bias outputs, `build/scratch/opcrab.spice`, not of record) | 0 / 0 | unique | ok | pass (27 groups, digital/analog separated) | **29 413 (138.3 x 212.7) > 25 000 limit** | 56 |

Post-layout `tclsh tools/run_bench.tcl cp_mismatch typ -view pex` runs
(about 110 s): mismatch 2.17 %, Icp 75.7 uA: `icp_tt` passes, `mism_tt`
(< 2 %) fails post-layout (schematic: 1.88 %, passes; the bench file
is being changed in the working tree).

**Area.** The new pump is about 3 x the old one (469 single-finger units:
71 PMOS W=10 L=2, 44 NMOS W=10 L=2, 200 PMOS W=1, 101 nvt W=1, 3 MIM caps)
and the top grows from 17 586 to about 29 400 um2.  Ways down, not done
yet: shared-diffusion multi-finger units for same-net fingers (about 25 % of
the W=10 lines), caps over the array (the cap row costs about 19 um x the
block width, the caps themselves 420 um2), digital section beside analog
blocks instead of full-width lines.

### Previous status (old pump, 13 pins)
Measured on the current schematics (bias: the revised, temperature-
compensated netlist with the PNP and 11 resistors, present in the working
tree).  Area = bounding box.

| cell | DRC Magic / KLayout | LVS | fingers | rings | area um2 |
|---|---|---|---|---|---|
| lt_demo (test cell) | 0 / 0 | unique | ok | pass | 164 |
| shoji | 0 / 0 | unique | ok | pass | 161 (11.0 x 14.7) |
| pfd | 0 / 0 | unique | ok | pass | 1 166 (31.8 x 36.7) |
| cp | 0 / 0 | unique, no property errors | ok | 16 groups pass | 4 033 (41.2 x 97.9) |
| bias | 0 / 0 | unique, no property errors | ok (11 res, 1 PNP) | 14 groups pass | 11 992 (84.3 x 142.3) |
| **opcrab** (flat: pfd, 2 x shoji, cp, bias) | 0 / 0 | unique against the combined schematic | ok | pass, digital/analog separated | **17 586 (97.4 x 180.6) = 0.0176 mm2** (limit 0.025) |

The bias is two thirds of the block (its devices alone, 22 W=24 L=4 PMOS and
the 40/10 MOS cap among them, cover about 4 500 um2).

PEX: every cell and the top (`build/layout/opcrab/opcrab_pex.spice`, subckt
`opcrab`, pins `vdd vss ref div cpout bias`; about 2 600 C, 800 R, 428
devices) simulate with the kit's combined lib; `tools/run_bench.tcl BENCH
CORNERS -view pex` swaps them in.  Post-layout `cp_mismatch typ -view pex`:
mismatch 0.47 %, 75.5 uA, equal to the schematic (before the floating-node
fix, dummy-poly nodes that had only capacitors made ngspice's DC solution
wander by several %).

## Tests (`tests/40_layout.test.tcl`, `make check T='layout*'`)
All layout runs of the selected tests start together (LAYOUT_JOBS parallel,
default the processor count, at most 8): 21 tests in 2.5 min wall on 8 cores,
2.9 min when pinned to 2 cores (LAYOUT_JOBS=2, taskset -c 0,1), measured with
the old pump; with the present pump about 20 min wall on a loaded machine
(the two post-layout pump benches take about 7 min each).

| test | checks |
|---|---|
| layout_demo_* | the flow on the test cell and its six planted faults |
| layout_{shoji,pfd,bias,cp,opcrab}_clean | DRC 0/0, LVS unique, no property errors, fingers, rings, PEX pins |
| layout_opcrab_area | `spec_pass area` |
| layout_fold_grid | folded finger widths on the 5 nm grid, <= 12 um, summed W within 0.1 % (no layout run) |
| layout_opcrab_pex_op | op of the top PEX netlist converges, supply current sane |
| layout_cp_pex_spec | `cp_mismatch typ -view pex`, rows mism_tt, icp_tt pass |

Planted faults on the real layout:

| fault | option | caught by |
|---|---|---|
| bias strap opened (top: iqp_up, bias -> pump) | `open:iqp_up` on opcrab | LVS no match |
| bias strap opened (pump: iqp_up inside cp) | `open:iqp_up` on cp | LVS no match, **and** post-layout `cp_mismatch typ -view pex` fails mism_tt (37.6 %) / icp_tt (65.0 uA), run on the faulty PEX in a scratch root |
| two nets shorted (the gate nets of the pump's UP steering pair, driver to switch: xcp_wu, xcp_wub) | `short:xcp_wu,xcp_wub` (via3 on both tracks + met4) | LVS no match |
| met1 spacing cut | `spacing` (met1 slab 0.10 um from a bulk-tie stub) | Magic and KLayout DRC |
| guard ring removed | `ring_removed` (first matched group's ring) | guard-ring check |
| key device mis-sized | `missize:xcp_<pump output PMOS>` (+20 % W) | LVS property error |

(The test cell also plants `ring_gap`, an opening in a ring.)

## Left to do
* ring sharing between vertically adjacent blocks of one kind and bulk
  (about 1.5 um per channel) if more area is needed;
* the lock bench on the top PEX (100 us transient, ~43 min of one core) is
  not run in make check.

## Extraction and the pump's logic (16 Dec 2026, third session)
* PEX is R+C with `ext2spice cthresh 0 rthresh 0` (as the layout issue asks)
  and `ext2spice merge conservative`: parallel fingers whose four nodes are
  the same are one device with M.  Exact for simulation; the pump went from
  485 to 94 devices and its benches run ~3x faster (cp_mismatch: 33 -> 11 s
  for two voltages; cp_locked at tt on the top PEX 488 -> 182 s).
  **Corrected 16 Dec 2026 (fourth session):** Magic's merge was not exact.
  It writes the first finger's ad/as/pd/ps times M, and Magic gives a
  shared diffusion's whole area to one finger, so merged nodes came out with
  a multiple or a fraction of their junction area (pump, per node against
  `merge none`: UP tail 288 against 103 um2, 2.8x; another internal node
  4.7x; cpout 0.67x; vss 1.57x).  The flow now extracts with `merge none` and
  merges in Tcl (`tools/lay/pexmerge.tcl`): ad/as/pd/ps summed per group and
  written per device, so every node keeps its area (`pex_area_ok`, and the
  unit test `pex_merge_keeps_area` plants the old merge).  Same device
  counts (pump 486 -> 94, top 664 -> 243).  Post-layout `cp_mismatch` at ext
  after the fix: 0.54 / 0.44 / 0.53 % (tt / ss_1v1_125 / ff_1v3_m40), Icp
  75.3 uA at tt, span 0.15..1.0 V at ss.
* The pump's timing logic (busy, sglb, dirty timer, s1/s2/se drivers) is its
  own subcircuit `cp_logic`, listed in `lay::digital`, so the engine puts it
  in a digital section with its own ring inside the pump (and inside the
  top: `nl::flatten` keeps a nested digital cell's origin).  Laid out among
  the analog devices, the full-swing nets busy and dt had coupled 10.9 and
  11.7 fF into the trim node vca: vca jumped ~30 mV at each long-pulse edge,
  the DN current sagged 3 % for ~80 ns, and post-layout mismatch was 4.1 %
  at tt.  After: tt 0.71 %, ss_1v1_125 1.77 %, ff_1v3_m40 within 5 %
  (limits 2 / 5 %); pump 14 098 um2, top 0.02242 mm2.

The fault targets are derived from the schematics when the tests load (a
net shared by the bias and pump instances; two nets shared by a chain and
the pump; the pump device driving cpout), so they follow schematic changes.

## Post-layout table (`make check`, tests/70_postlayout.test.tcl)
Extracted netlists (R+C, thresholds 0, fingers merged): the PFD pulse on the
PFD's extraction, the bias benches on the bias cell's, the pump's mismatch on
its own, the skew and the block benches (dead zone, transfer, locked charge,
Iq) on the flat top-level extraction.  pfd_pulse and skew over the 45-corner
grid, the rest at tt_1v2_27 / ss_1v1_125 / ff_1v3_m40.  The rows that fail
are on `spec/unmet.tcl`; `make check` prints them with each run's figures.
Measured 16 Dec 2026 (issue 10):

| row | limit | post-layout worst | corner | schematic worst | result |
|---|---|---|---|---|---|
| pfd_pulse | 0.3..1.0 ns | 3.10 ns (tt 1.9); no DN pulse in the window at ss/sf/fs 1.1 V -40 C | sf_1v1_27 | 0.36 ns (ss_1v1_m40), 45 corners | UNMET |
| skew | < 20 ps | 972 ps (tt 172) | ss_1v1_m40 | 165 ps (tt 45), pump as load | UNMET (both views) |
| bias_supply | < 5 % | 1.23 % | ff | 1.23 % | PASS |
| bias_start | < 10 us | 1.79 us | ss | 1.61 us | PASS |
| deadzone | < 10 % | 22.1 % (tt 16.4, ss 8.0) | ff | 9.4 % | UNMET |
| transfer | < 1 %FS | 1.88 %FS (tt 1.29, ff 0.69) | ss | 0.90 % | UNMET |
| qlock | < 20 fC | 8.2 fC | ss | 3.3 fC | PASS |
| iq | < 250 uA | 158 uA | ss | 152 uA | PASS |

The skew bench (`bench/block_skew.spice`) probes the pump's inputs through
the labels the top carries on `up_p dn_p up upb dn dnb` (`eng::build
-labels`, a met2 label at the gate stub of each net's widest gate load).

Closed-loop lock on the extracted top at tt (`tclsh tools/run_bench.tcl lock
typ -view pex`, 2566 s on one core; not in make check): locks in 48.3 us
(schematic 56.1 us, paper 150 us), static phase error -10 ps (schematic
+20 ps), reference spur -83.6 dBc (schematic -91.1 dBc), Iq 152 uA.

## Issue 6 status (16 Dec 2026, fourth session): what still blocks the post-layout table
Three studies this session, each with its figures in the cell's README:
* **PFD** (cells/pfd/README.md): an RC-delay redesign with the reset NOR on
  qb and loop gates upsized for the engine's ~15 fF per net met pfd_pulse in
  both views (schematic 0.33 / 0.47 / 0.55 ns ff / tt / ss, post-layout
  0.61 / 0.82 / 0.99 ns, gain error <= 1.3 %) but failed the pump's dead
  zone (ss 19.3 %, fs 20.8 %); reverted.  Post-layout every loop stage is
  ~2x slower than in the schematic; both windows hold only if the added
  delay at ss stays under ~0.2 ns.
* **Shoji chains** (cells/shoji/README.md): 8..22 ps of skew per fF on an
  internal node; and with the pump itself as load (not the bench's 20 fF)
  the schematic skew is 22 / 45 / 74 ps (ff / tt / ss).  Chains re-sized
  for the real load reach 11 ps but move the pump's transfer to 1.36 %FS.
* **Pump** (cells/cp/README.md): after extraction the DN reset pulse
  delivers ~0 fC against ~24 fC for UP.  The NMOS DN switch conducts only
  in the top sixth of the dn swing, and dn carries ~73 fF of top-level
  wiring plus ~35 fF of switch gate, so it never rises far enough inside the
  0.5 ns pulse.  Local switch drivers cut the hybrid post-layout error
  (transfer 1.96 -> 1.20 %FS, qlock 33 -> 18.4 fC at tt) but took the
  schematic ss transfer to 1.32 %FS; reverted.
* **Extraction** fixed: parallel fingers are now merged without changing
  junction areas (above).

Common root: the engine's digital wiring (every net through a channel track
and a met3 trunk) and the long routes from the chains to the pump switches.
Next: an engine option that puts each Shoji chain beside the switches it
drives, with local (li1/met1) wiring inside gate columns, and a chain/pump
co-design in which the edge rate at the switch gates is a pump input.

## Wiring budget of the timing path (issue 11, 17 Dec 2026)
What the compact digital layout (issue 12) commits to, per net, as
capacitance to vss covering wire plus the drain diffusion the schematic
leaves out.  Data: `cells/{pfd,shoji,cp,opcrab}/wires.spice`, applied by
`tools/run_bench.tcl -view wire` (the sch+wire view, measured in make check
for pfd_pulse, skew, deadzone, transfer, qlock and iq).

| net class | nets | budget | today's engine extraction | source of the budget |
|---|---|---|---|---|
| series-stack node in a gate | pfd NAND stacks m, m1, m2 | 0.5 fF | 10-14 fF | shared diffusion of two abutted devices, no wire |
| gate to neighbouring gate (PFD latches, flip-flop) | clkb sbx x xb sbq q qb | 2 fF | 10-25 fF | one li1 hop of 5-10 um (~0.15 fF/um) + contacts + ~0.5 fF drain |
| PFD reset loop | qu qd 3 fF, qu1 qd1 qur qdr qud qdd 2 fF, rstb 4 fF | 2-4 fF | qu/qd 21-25, rstb 37-41 fF | delay inverter - resistor - inverter beside their flip-flop; rstb spans both (~20 um met1) |
| inside a Shoji chain | a1 b1 b2 | 1.5 fF | 5.9-6.9 fF | abutted inverters, li1 |
| PFD output to chain input | up_p dn_p | 3 fF | (met2/met3 trunks) | chain beside the PFD output buffer, met1 |
| chain output to the switch drivers | up upb dn dnb | 3 fF | +27 / 42 / 57 / 43 fF (to the switches, before the drivers) | each chain beside the drivers it feeds, both outputs the same ~15 um |
| switch gate (driver output, read by the pump logic) | wu wub wd wdb | 4 fF | (new) | each driver abutting its switch; one met1 tap to cp_logic |
| pump logic | busy sglb ffb s1b se seb dirtyb 2 fF, la1 1 fF, dirty s1 s2 3 fF | 1-3 fF | ~11 fF coupling (busy, dt) | gates in a row in the digital section |
| dirty timer | dt | 5 fF | ~25 fF | its 4 uA charges ~20 fF of gate: wiring a quarter of it |

Figures of the committed circuit in the sch+wire view: see
`docs/datasheet.md` (sch+wire status) and `spec/unmet.tcl` (rows listed with
view `wire`).
