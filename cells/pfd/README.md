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
