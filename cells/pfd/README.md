# pfd — tri-state phase-frequency detector (issue 3)

`.subckt pfd vdd vss ref div up dn` — ref rising sets UP, div rising sets DN,
both high resets both after a deliberate delay, so at zero phase error UP and
DN both give a minimum pulse of about 0.5 ns (paper Sec. III.b, no dead zone).

## Topology (2026-12-16 redesign, 59 MOS + 1 poly resistor)
- Two rising-edge D=1 flip-flops of 5 gates each: master `x = NAND(clk, xb)`,
  `xb = NAND(x, rstb)` (x armed while clk is low, cleared by rstb);
  `sbq = NAND(clk, x)`; slave `q = not((sbq and qb) or rcd)` (AOI gate
  `pfd_aoi`), `qb = not q`.  The reset acts on q directly (AOI pull-down and
  series pull-up on rcd, so it does not fight the latch); rstb only reaches
  the two xb gates.
- Reset path: `rsn = NAND(qu, qd)` (strong pull-down) discharges `rc` through
  a poly resistor (`res_high_po_0p35`, L = 4 um, ~4.3 kOhm) into an NMOS gate
  capacitor (W/L 1/2 x 2, ~35 fF, inverted over the part of the swing that
  matters); `rcd = not rc` from a P-heavy inverter (P 4 / N 0.84, switches
  early on the falling ramp) drives the q gates; `rstb` = rc buffered through
  a mid-threshold inverter (asserted a little after rcd, released when rc is
  back at mid-supply).  Three gates plus the RC in the loop.
- Output buffers: inverter (0.84/0.42, light load on q) + inverter (N 1.0 / P 2.0).
- The netlist lists the instances in layout order (UP flip-flop, UP buffer,
  reset NAND, reset logic, DN buffer, DN flip-flop mirrored as `pfd_dffr`,
  resistor, capacitor): the layout engine places digital gates in netlist
  order (docs/layout.md).

Why (what was tried on the way, schematic unless stated):
- A resistor in the loop: the poly resistor does not move with the MOS
  process corner (the kit's res corners are nominal in tt/ss/ff; tc1 +0.5e-3),
  so the RC part of the pulse spreads little (about 0.2 ns at every corner);
  the lvt inverter delay of the old design spread 2.4x.
- `res_xhigh_po` was tried first: its voltage-coefficient body model found a
  spurious solution in a 2 ns transient step (rc at -7.7 kV, negative
  resistance) and froze one bench instance; `res_high_po` is linear.
- The loop is an odd loop, so its DC operating point sits at mid-supply. With
  a q pull-down fighting the latch and a slow release the PFD sat there for
  2.5 ns at sf and missed the first edge of pfd_transfer; with rstb from rc and
  the 5-gate flip-flop it resolves at the first edge at every short corner
  (checked at 1.1/1.2 V ss, ff, sf, fs; ss_1v1_m40 still misses it).
- Fighting q pull-down (NMOS on q against the q NAND): the leading flip-flop
  reset 60 ps later than the lagging one (transfer lin_err 0.126 %FS at ss).
- Releasing rstb with rcd held the masters cleared so long post-layout that a
  clock edge 1.5 ns after a reset (shoji_skew, pfd_transfer start) was lost.

## Measured, schematic (bench outputs loaded 20 fF), short set
`tclsh tools/run_bench.tcl pfd_pulse|pfd_transfer|pfd_freqdet short`:

| corner | tmin ns | tmax ns | gain_err % | nodelay tmin ns | dz_gain | lin_err %FS | mono | freqdet |
|---|---|---|---|---|---|---|---|---|
| tt_1v2_27  | 0.524 | 0.524 | 1.7 | 0.299 | 1.225 | 0.025 | 1 | ok |
| ss_1v1_125 | 0.670 | 0.673 | 1.9 | 0.479 | 1.174 | 0.037 | 1 | ok |
| ff_1v3_m40 | 0.408 | 0.409 | 1.4 | 0.155 | 1.236 | 0.025 | 1 | ok |
| sf_1v2_27  | 0.551 | 0.554 | 2.1 | 0.324 | 1.238 | 0.058 | 1 | ok |
| fs_1v2_27  | 0.501 | 0.506 | 1.7 | 0.260 | 1.200 | 0.030 | 1 | ok |

pfd_pulse passes (0.3..1.0 ns) with 0.11 ns / 0.33 ns margin.  **dz_gain is
1.17..1.24 against the test's 1 +- 0.25** (old design 1.06..1.18): thin; the
small-error gain is higher with the AOI q gate (dw(-20 ps) = -28 ps,
dw(+20 ps) = +20 ps at fs: an offset and a slope), not understood yet.

## Fault
`pfd_nodelay` (cells/pfd/faults.tcl): the reset logic (`xlg`, rcd and rstb)
takes rsn instead of rc, i.e. the RC is bypassed.  tmin 0.155 ns at
ff_1v3_m40 -> pfd_pulse FAILS as required.  Also used by the charge-pump
dead-zone check (tests/31_cp_dyn, not rerun here).

## Post-layout (ext corners, `-view pex`) — still FAILS
`tclsh tools/layout.tcl pfd` then `run_bench.tcl pfd_pulse ext -view pex`:

| corner | tmin ns | tmax ns | gain_err % |
|---|---|---|---|
| tt_1v2_27  | 1.051 | 1.068 | 1.9 |
| ss_1v1_125 | 1.215 | 1.264 | 3.9 |
| ff_1v3_m40 | 0.879 | 0.893 | 1.4 |

(before this work: 1.5 / 3.55 / 2.3 ns with 113 % gain error at ss.)  The
malfunction is gone (gain error <= 4 %, UP and DN within 50 ps) and the cell
shrank from 1 166 to 1 044 um2, but the pulse is about 2x the schematic one:
the loop nets still carry 14..19 fF of wiring (rstb 19, qd 17, rc 16, rcd 15,
qu 15, rsn 14 fF; two thirds of it coupling) against 5..15 fF of gate load.
Measured stage by stage (tt, pex vs schematic): q rise 618 vs 228 ps after
the clock, rsn fall 542 vs 206 ps after q, rcd rise 417 vs 222 ps after rc,
q fall 242 vs 46 ps after rcd.  The spread from schematic ff (0.41) to
post-layout ss (1.22) is 3.0x against the 3.3x window, so no re-centring of
the RC fits both views with margin.

Tried and dropped (post-layout tt/ss unless stated): 2x loop devices (AOI
P 6/4/4, NAND N 4, rcd inverter P 8): 0.80 / broken at ss (gain_err 100 %);
rstb = NAND(rcd, not rsn): broken at tt or ss (the masters were released
before x was cleared); two gate rows instead of one: all loop nets larger
(channels 17.5 um); resistor and capacitor next to the reset NAND: 0.94 /
0.79 with 28 % gain error at ss (DN rises late: qd 3x longer than qu).

Ways forward: the remaining wire is in the channel router itself (every
multi-channel net gets a met3 trunk and a met2 track per channel; the long
flip-flop-to-reset nets run next to each other); a real standard-cell style
(poly gate straps between N and P, li1 local wiring) is the next step, or
fewer gates on the global nets; see docs/layout.md.

## History: the previous design and its post-layout investigation
`.subckt pfd vdd vss ref div up dn` — ref rising sets UP, div rising sets DN,
both high resets both after a deliberate delay, so at zero phase error UP and
DN both give a minimum pulse of about 0.5 ns (paper Sec. III.b, no dead zone).

### Topology (76 transistors)
- Two resettable rising-edge D=1 flip-flops (`pfd_dff`), static NAND latches:
  master `x` set while clk is low, cleared by `rstb`; slave `q` set by clk·x
  (NAND3 `xsq`, which also takes `rstb` so reset clears `q` in 2 gate delays).
- Reset: `rstb = NAND(qud, qdd)`, where `qud`/`qdd` are UP/DN delayed by two
  slow inverters each (`pfd_dly`). That delay sets the minimum pulse.
- Output buffers: inverter (0.42/0.84) + inverter (N 1.0 / P 2.0).
- Gates inside the reset loop are skewed: `q` NAND and reset NAND strong
  pull-down (N 2.52 stacked, P 0.84), `qb` NAND strong pull-up (P 1.26, N 0.42),
  NAND3 strong pull-up (P 1.68, N 0.84); latch gates off the loop at 0.42.

### Device family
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

### Measured (schematic, outputs loaded 20 fF), `make check T='*pfd_*'`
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

### Fault
`pfd_nodelay` (cells/pfd/faults.tcl): reset NAND fed from `qu qd` instead of the
delayed `qud qdd`. Also used by the charge-pump dead-zone check.

### Open issue: post-layout (build/layout/pfd/pfd_pex.spice) — not fixed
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
