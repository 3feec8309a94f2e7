# pfd — tri-state phase-frequency detector (issues 3, 11)

`.subckt pfd vdd vss ref div up dn` — ref rising sets UP, div rising sets DN,
both high resets both after a deliberate delay, so at zero phase error UP and
DN both give a minimum pulse of about 0.5 ns (paper Sec. III.b, no dead zone).

## Design of record: all-lvt logic, inverter - resistor - inverter delay (issue 11)
Same topology as the first design (below): two resettable rising-edge D=1
flip-flops (static NAND latches; the NAND3 `xsq` takes `rstb`, so the reset
clears `q` in two gate delays), a shared reset NAND `xrst` on the delayed
outputs, output inverter + buffer.  What changed, and why:

- **All logic lvt** (nfet_01v8_lvt L 0.15, pfet_01v8_lvt L 0.35).  pfet_01v8
  gives 13 uA/um at ss, 1.1 V, -40 C (|Vgs| = |Vds| = 1.1 V) against 32 for
  pfet_01v8_lvt at L 0.35 (nfet_01v8 83, nfet_01v8_lvt L 0.15 133): the
  01v8 logic had 17 % UP/DN gain error at ss_1v1_m40 in schematic and none of
  the wiring budget's margin (pulse 1.01-1.43 ns at ten 1.1 V slow-P corners
  with 2-4 fF per net).
- **Logic gates 0.6x of a first all-lvt sizing** (which had been made about
  twice a minimal lvt sizing so the wiring budget would add only 10-13 %:
  it doubled the cell, 1159 -> 2345 um2, and the block's area row went to
  0.0260 mm2).  Now the wiring budget (`wires.spice`: 0.5 fF stack nodes, 2
  fF gate-to-gate, 3-4 fF reset loop) adds 16-18 % to the pulse, inside the
  window.  The q NAND has its own cell `pfd_nand2q` (P 2 / N 6, only its
  fall is in the loop); the reset NAND `pfd_nand2x` keeps P 8 / N 10 (one
  instance): its strong pull-up holds rstb stiff against the kick of the
  gates it drives when one flip-flop switches just before the other (P 3.36
  gave dz_gain 1.05 at ss and 1.045 at fs; scaled to P 4.8 with the rest,
  1.052 at ss; at P 8, 1.02).
- **Reset delay per side: inverter - res_high_po_0p35 l=6 (~7 kohm) -
  inverter** (`xru`/`xrd`).  The resistor has no process corner in the kit,
  so that part of the delay does not scale with the MOS corners: pure-lvt
  delays spread 2.6x from sch ff to sch+wire ss, with the resistor 2.3x,
  inside the 0.3-1.0 ns window (3.3x).  The second inverter (`pfd_dly`, P
  5.04 / N 2.52) is most of the C the resistor charges, so the 2 fF budget on
  qur/qdr changes the RC little.

### Measured (schematic and sch+wire; make check)
| | sch | sch+wire |
|---|---|---|
| pfd_pulse tmin, 45 corners | 0.369 (ff_1v3_m40) .. 0.785 ns (ss_1v1_125) | 0.436 .. 0.890 ns |
| gain_err (bench, 2 ns max step) | <= 0.82 % | <= 1.28 % |

gain_err above 1 % at cold corners is the bench's time step (the 2x-sized
version's worst decks rerun at a 10 ps maximum step gave 0.012 / 0.006 %).
pfd_transfer dz_gain 1.007 / 1.022 / 0.967 / 1.018 / 1.015 (tt ss ff sf fs;
first design 1.06-1.18), pfd_mono 1, freqdet ok at all five.  Fault
`pfd_nodelay` (reset NAND on qu qd): tmin 0.172 ns at ff_1v3_m40, 0.26-0.28
ns at tt/sf/fs: the row FAILS as it must.
Through the whole block (with the pump's changes of the same session,
cells/cp/README.md): see the tables there.  On the branch of the sixth
session the 2x version had moved fs_1v2_27 transfer to 1.055 %FS: that was
the pump's dirty flag clearing between long pulses (hold ~100 ns < one
period), not the PFD.
Layout: DRC (Magic, KLayout) 0, LVS unique match, 2050 um2 (first design
1159 um2, the 2x version 2345 um2).

## Earlier designs (history)

## Second RC redesign (2026-12-16 17:00-18:30, commit 4b4ae2b, reverted)
Candidate that meets pfd_pulse in both views; reverted because the pump's
dead-zone row fails at ss_1v1_125.  Topology (flat, gates in loop order,
`-digrows 1`):
- flip-flop as in 6c2a1ff: `x = NAND(clk, xb)`, `xb = NAND(x, rstb)`,
  `sbq = NAND(clk, x)`, `q = not((sbq and qb) or rc)` (AOI), `qb = not q`;
- reset detection `r = NOR(qbu, qbd)` on the flip-flops' own qb inverters,
  so the reset gate's kickback lands on qb, not on q (q's rise starts the
  pulse; qb only starts the common reset).  NOR pull-up two swapped 6/6
  stacks (one stack made UP and DN differ by 0.1-0.5 ns at 3 ns error
  post-layout: its inner node is precharged or not by the leading input);
- `r` charges `rc` through `res_high_po_0p35` L 1 um; rc = NMOS gate 2 x 1/2
  plus the two AOI reset gates (N 8 / P 8) and drives them directly (no
  inverter between the RC and q);
- `rstb = not r` (N 4 / P 1, low threshold) clears the masters at the start
  of the reset, off the pulse path.  With a balanced inverter the odd reset
  loop sat at its mid-supply DC point for ~8 ns at ff and lost the first div
  edge (pfd_freqdet ff duty_fast +0.08, FAIL); N-heavy it passes;
- sizes for the engine's wiring, which is ~15 fF on every net wherever the
  gates sit (moving the output buffers out of the loop's way changed
  nothing): AOI reset N 8, qb N 6, NOR P 6+6 per input, output inverter 3/2
  and buffer 6/3 (smaller ones left the lagging q/up not fully risen when the
  reset came: gain error 10-16 % post-layout at ss), sbq NAND P 3 and master
  NAND P 1.68 (with P 0.84 the masters were cleared too late post-layout at
  ss: 100 % gain error at R 1.5 um).
- fault `pfd_nodelay` (three consecutive lines): the NOR drives rc directly and
  the capacitor's gate goes to vss.

Measured, schematic short (tt / ss / ff / sf / fs):
tmin 0.472 / 0.552 / 0.331 / 0.531 / 0.421 ns (gain err <= 1.8 %);
pfd_transfer (before the rstb inverter change) dz_gain 1.13 / 1.07 / 1.25 /
1.17 / 1.09, lin_err_pct <= 0.015, mono 1; freqdet ok at all five (rstb
N-heavy); shoji_skew 9.6 / 13.1 / 13.3 / 14.3 / 5.5 ps (before the rstb
change).  pfd_nodelay (before the rstb change): tmin 0.31 tt, 0.37 ss, 0.21
ff -> the row FAILS (ff), but not at every corner: the bare loop of these
large gates is 0.2-0.37 ns (the dead-zone fault test was not run on it).
Post-layout ext (pex at cthresh/rthresh 0): tmin 0.614 / 0.819 / 0.985 ns
ff / tt / ss, gain_err 1.1 / 1.0 / 1.3 %; pfd 1 456 um2; opcrab with it
PASS, 0.022858 mm2.
**cp_deadzone ss_1v1_125: dz_dev 19.3 % (FAIL, limit 10 %)**, one-sided
43 %; fs_1v2_27 20.8 % (FAIL), one-sided 32 %.  tt, ff, sf: no result -- the
first tt deck ended without results at 710 s, its log at 1.8206 us of
simulated time; a second tt run was stopped by hand unfinished after 46 min
(87 CPU-min) while ss had finished in 11 min; ff and sf ended without results in the first batch.  The
R 4 um / C 1.5 variant (schematic tmin 0.52 / 0.65 / 0.80 ns ff / tt / ss),
run at ss to test whether the pulse length is the cause, also stalled (46
min, stopped): the cause of the dead-zone failure is not proven.

Why the windows do not meet: post-layout every loop stage is about 2x its
schematic delay (probed at tt/ss: q->qb, NOR rise, rc->q fall each 1.7-2.2x),
so the pulse grows by 0.3-0.45 ns; only the RC part grows less (~1.3x).  Over
R 1-5 um the post-layout ss pulse moved 1.9x as much as the schematic ff one
(e.g. R 4 um C 1, before the master-NAND change: sch ff 0.46, pex ss 1.25), so pfd_pulse in both views
holds only for sch ff 0.30-0.34 ns, i.e. a schematic ss pulse of about
0.55 ns; the pump probably needs more at ss (the original design, 0.87 ns
there, passes; not yet proven for this topology).  Meeting both needs post-layout
overhead at ss below ~0.2 ns, i.e. the engine change named in
docs/layout.md (local li1/met1 wiring between neighbouring gates instead of
channel tracks and met3 trunks for every net), or a delay that is longer at
ss than at ff in schematic (none found in the time).


## RC-delay redesign (investigated, reverted)
Topology (59 MOS + 1 poly resistor, commit 6c2a1ff):
- flip-flop of 5 gates: master `x = NAND(clk, xb)`, `xb = NAND(x, rstb)`
  (armed while clk is low, cleared by rstb); `sbq = NAND(clk, x)`; slave
  `q = not((sbq and qb) or rcd)` (AOI: the reset acts on q directly, pull-down
  plus a series pull-up so it does not fight the latch), `qb = not q`;
- reset: `rsn = NAND(qu, qd)` discharges `rc` through `res_high_po_0p35`
  (L 3..6 um) into an NMOS gate capacitor (W/L 1/2 x 2, ~35 fF);
  `rcd = not rc` from a P-heavy inverter (P 4 / N 0.84) drives the AOI gates;
  `rstb` = rc buffered through a mid-threshold inverter (two xb gates only);
- instances listed in layout order, DN flip-flop mirrored, `-digrows 1`.

Schematic, short set (commit 6c2a1ff, R 4 um): tmin 0.41 / 0.52 / 0.67 /
0.55 / 0.50 ns (ff/tt/ss/sf/fs), pfd_nodelay (RC bypassed) 0.155 ns at ff
(FAILS as required), transfer lin_err <= 0.06 %FS, mono 1, freqdet ok at
every corner.  Post-layout ext: 0.88 / 1.05 / 1.22 ns ff/tt/ss, gain error
<= 4 % (the old design: 1.5 / 3.55 / 2.3 ns with 113 % gain error), area
1 044 um2.

Why it was reverted: its small-error gain.  pfd_transfer dz_gain 1.17..1.24
(old 1.06..1.18) and the pump's cp_deadzone (tt, current cp.spice) 11..13.5 %
against the 10 % limit (old PFD 6.0 %).  Cause found: when the lagging q
crosses the reset NAND's threshold, rsn falls and kicks that q back through
the NAND's gate-drain capacitance, so the lagging pulse starts late by a few
ps; dw = dt + delta(dt), gain > 1 over +-20 ps.  Measured fixes (dz_gain
tt/fs/ff): symmetric NAND (two stacks, inputs swapped) and R 6 um
1.16/1.11/1.20; AOI pull-up 6/6/6 1.12/1.07/1.19; q buffered by two
inverters before the NAND 1.05/1.00/1.10 (but the bare loop then no longer
fails pfd_nodelay: 0.35 ns at ff); symmetric NAND of 0.84 um devices
1.08/1.03/1.15 -> with R 3 um tmin 0.44/0.63/0.90 ns ff/tt/ss, and
cp_deadzone short 9.7 / 7.1 / 10.7 / 14.2 / 8.0 % (tt/ss/ff/sf/fs): still
fails at ff and sf.  Post-layout the redesign stayed about 2x the schematic
pulse (loop nets 14..19 fF of wiring against 5..15 fF of gates), so it would
not have met pfd_pulse post-layout either; sch ff to pex ss spans 3.0x
against the 3.3x window.
Other findings on the way: `res_xhigh_po` (voltage-coefficient body model)
found a spurious solution in a 2 ns transient step (rc at -7.7 kV) and froze
a bench instance, `res_high_po` is linear; the reset loop is odd, so its DC
operating point sits at mid-supply and a design whose latches are held by a
mid-level rstb there missed the first edge for 2.5 ns (sf); a fighting q
pull-down reset the leading flip-flop 60 ps later than the lagging one;
releasing rstb late (with rcd) lost a clock edge 1.5 ns after a reset
post-layout.

Next attempt should keep the RC and the AOI q gate, isolate q from the reset
NAND (a single strong buffer, or the NAND on the buffered outputs with the
output path skewed to compensate), and needs the engine's next step (gate
straps, li1 local wiring) for the post-layout side.

`.subckt pfd vdd vss ref div up dn` — ref rising sets UP, div rising sets DN,
both high resets both after a deliberate delay, so at zero phase error UP and
DN both give a minimum pulse of about 0.5 ns (paper Sec. III.b, no dead zone).

## First design (issue 3, 01v8 logic): topology (76 transistors)
- Two resettable rising-edge D=1 flip-flops (`pfd_dff`), static NAND latches:
  master `x` set while clk is low, cleared by `rstb`; slave `q` set by clk·x
  (NAND3 `xsq`, which also takes `rstb` so reset clears `q` in 2 gate delays).
- Reset: `rstb = NAND(qud, qdd)`, where `qud`/`qdd` are UP/DN delayed by two
  slow inverters each (`pfd_dly`). That delay sets the minimum pulse.
- Output buffers: inverter (0.42/0.84) + inverter (N 1.0 / P 2.0).
- Gates inside the reset loop are skewed: `q` NAND and reset NAND strong
  pull-down (N 2.52 stacked, P 0.84), `qb` NAND strong pull-up (P 1.26, N 0.42),
  NAND3 strong pull-up (P 1.68, N 0.84); latch gates off the loop at 0.42.

## First design: device family
Logic: nfet/pfet_01v8, L = 0.15. Reset-delay inverters: 01v8_lvt, W 0.42, L 0.35.
Measured while choosing (FO1 inverter chain, same W, ps per stage):

| corner       | 01v8 L0.15 | 01v8_lvt L0.35 |
|--------------|-----------:|---------------:|
| ss 1.1 V -40 | 163 | 112 |
| ss 1.1 V 125 |  79 | 133 |
| tt 1.2 V 27  |  55 |  85 |
| ff 1.3 V -40 |  38 |  56 |

- The delay that sets the pulse is lvt: its spread over the whole grid is 2.4x
  (vs 4.3x for 01v8, whose Vth rises at 1.1 V ss -40 C), which is what has to fit
  in the 0.3..1.0 ns window (3.3x). An all-01v8 PFD measured 1.61 ns at ss_1v1_m40.
- The logic is 01v8 because an all-lvt PFD (L >= 0.35) was too slow: its bare
  reset loop alone was 0.46 ns tt / 0.65 ns ss_1v1_125 (1.1–1.3 ns before
  skewing the gates), leaving no room for a delay, and with the delay removed
  the pulse stayed above 0.3 ns, so the dead-zone fault could not be caught.
  With 01v8 logic the bare loop is 0.09–0.28 ns.

## First design: measured (schematic, outputs loaded 20 fF)
| corner | tmin ns (pfd_pulse) | tmax ns | skew (shoji) ps | lin_err ps | dz_gain | freqdet |
|---|---|---|---|---|---|---|
| tt_1v2_27  | 0.548 | 0.548 | 3.7 | 21 | 1.13 | ok |
| ss_1v1_125 | 0.873 | 0.873 | 6.7 | 41 | 1.06 | ok |
| ff_1v3_m40 | 0.402 | 0.402 | 8.6 | 15 | 1.18 | ok |
| sf_1v2_27  | 0.710 | 0.710 | 7.6 | 13 | 1.10 | ok |
| fs_1v2_27  | 0.523 | 0.523 | 8.0 | 31 | 1.12 | ok |

pfd_mono = 1 (dw strictly rising over -20..+20 ps in 2 ps steps) at every
short-set corner. With fault `pfd_nodelay` tmin = 0.09 (ff_1v3_m40) .. 0.28
(ss_1v1_125) ns -> pfd_pulse FAILS as it must.

Outside the short set (not in CI): ff_1v3_125 0.44 ns, ss_1v1_27 0.89 ns,
**ss_1v1_m40 0.36 ns with 17 % UP-DN gain error** — the 01v8 logic is marginal at
1.1 V ss -40 C (the lvt delay is then fast relative to the slow logic). Open
issue: fix before `make signoff` (e.g. lvt for the latch gates in the loop,
or a longer lvt delay with a slower-corner check).

## Fault
`pfd_nodelay` (cells/pfd/faults.tcl): reset NAND fed from `qu qd` instead of the
delayed `qud qdd`. Also used by the charge-pump dead-zone check.

## First design: post-layout (build/layout/pfd/pfd_pex.spice)
Helper investigation (no cell change committed; figures from ngspice on the
pex netlist, `pfd_pulse` bench, tt_1v2_27 unless stated).
- This schematic, post-layout: tmin 1.5 ns tt, 3.55 ns ss_1v1_125 (gain_err
  113 %), 2.3 ns ff_1v3_m40. Variants of the pex netlist (tt): all C removed
  0.60–0.62 ns; only C to vdd/vss kept 0.87 ns; ad/as/pd/ps removed: still
  broken; R shorted: no change. So **coupling capacitance between signal nets**
  breaks the circuit, not only slows it: instance 0 at tt gave UP 2.3 ns after
  the sync edge and a spurious second DN pulse with no div edge (the 0.42 um
  master-latch gates, on 15–25 fF nets with 2–3.5 fF to div/ref/rstb, lose the
  reset race).
- Every net goes through the engine's channels and met3 trunks, so even a
  stack-internal node carries 10–14 fF; rstb 37–41 fF, qu/qd 21–25 fF,
  x 17–25 fF. Gate capacitance of the loop devices is 2–7 fF, so post-layout
  each loop stage is 2–3x slower than in the schematic (stage timing probed:
  schematic sbq->qu 180-200 ps, rstb->qu(fall) 220 ps; post-layout 400-500 and
  380-690 ps).
- Tried (schematic short / post-layout ext, tmin ns):

| variant | sch ff / tt / ss | pex ff / tt / ss |
|---|---|---|
| one delay stage per side (lvt 1/1 L0.35 + nfet cap 2x1 + 01v8 inv), other gates unchanged | 0.36 / 0.52 / 0.76 | broken (tt tmin < 0) |
| all gates >= 0.84/1.26, loop P 1.68–2, same delay | 0.45 / 0.65 / 0.94 | 1.18 / 1.67 / 2.35 |
| loop x2 (q/rst NAND N 8 stacked, qb P 6, NAND3 P 4/N 3, delay lvt 4/4 + 4x1 cap, 2nd inv P 8) | 0.25 / 0.41 / 0.62 | 0.52 / 0.80 / 1.11 |
| same, asymmetric P (only the rstb/sbq-gated P large), 01v8 delay | 0.28 / 0.41 / 0.63 | 0.56 / 0.86 / 1.19 |
| same with nf (2 um fingers) | 0.29 / 0.41 / 0.66 | 0.64 / 0.98 / 1.40 |
| same forced to 4 / 6 lines (-width 30 / 20) | — | ss 1.25 / 1.32 |

  With gain_err <= 3 % in all of them once the latch gates were >= 0.84 um.
  Post-layout adds 0.3–0.6 ns whatever the sizing (wire grows with the
  devices), and sch ff_1v3_m40 to pex ss_1v1_125 spans > 4x against the 3.3x
  window, so no sizing of this 7-gate flip-flop met both views. Fingers and
  narrower cells made it worse (more units, longer routes).
- Likely ways forward: a flip-flop with fewer nets in the reset loop (reset
  acting on q directly), a reset delay with a smaller corner spread, or
  local (abutted) routing inside the engine for digital gates — the last is a
  tools/lay/engine.tcl change.
