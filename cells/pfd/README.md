# pfd — tri-state phase-frequency detector (issue 3)

`.subckt pfd vdd vss ref div up dn` — ref rising sets UP, div rising sets DN,
both high resets both after a deliberate delay, so at zero phase error UP and
DN both give a minimum pulse of about 0.5 ns (paper Sec. III.b, no dead zone).

## Topology (76 transistors)
- Two resettable rising-edge D=1 flip-flops (`pfd_dff`), static NAND latches:
  master `x` set while clk is low, cleared by `rstb`; slave `q` set by clk·x
  (NAND3 `xsq`, which also takes `rstb` so reset clears `q` in 2 gate delays).
- Reset: `rstb = NAND(qud, qdd)`, where `qud`/`qdd` are UP/DN delayed by two
  slow inverters each (`pfd_dly`). That delay sets the minimum pulse.
- Output buffers: inverter (0.42/0.84) + inverter (N 1.0 / P 2.0).
- Gates inside the reset loop are skewed: `q` NAND and reset NAND strong
  pull-down (N 2.52 stacked, P 0.84), `qb` NAND strong pull-up (P 1.26, N 0.42),
  NAND3 strong pull-up (P 1.68, N 0.84); latch gates off the loop at 0.42.

## Device family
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

## Measured (schematic, outputs loaded 20 fF), `make check T='*pfd_*'`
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

## Open issue: post-layout (build/layout/pfd/pfd_pex.spice) — not fixed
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
