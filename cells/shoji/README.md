# shoji — delay-balanced complementary clock (issue 3)

`.subckt shoji vdd vss in out outb`: in -> 2 inverters -> out, in -> 3
inverters -> outb (Shoji, JSSC 1986), to drive the pump's differential input
pairs from the single-ended PFD outputs (paper Sec. III.c).

## Sizes (nfet/pfet_01v8, L = 0.15, W in um, N / P)
| stage | 2-chain (out) | 3-chain (outb) |
|---|---|---|
| 1 | 0.62 / 1.1 | 1.0 / 2.0 |
| 2 | 2.0 / 4.0  | 1.0 / 2.0 |
| 3 | —          | 2.0 / 4.0 |

Rule: with every stage at P = r·N and output load CL = k·NL, match the N-terms
and the P-terms of each edge separately, so skew does not depend on N/P
strength: `NA2·NB3 = NL·NB2` and `NA2/NA1 = NB2/NB1 + NL/NB3 + gamma`;
then NA1 (and PA1) trimmed in simulation. Family 01v8 (not lvt) for speed; the
chains switch rail to rail, so Vth only enters through delay.

## Load
The bench loads each output with CL = 20 fF (ideal capacitor, bench only),
standing in for the pump input-pair gates: cells/cp/cp.spice has up/upb on
4 x nfet_01v8_lvt 1/0.35 (~13 fF) and dn/dnb on 4 x pfet_01v8_lvt 2/0.35
(~25 fF). If the pump engineer fixes a different figure, re-trim NA1.

## Measured skew (bench shoji_skew: PFD -> two chains; worst |skew| of both
edges, both chains)
| corner | skew_ps |
|---|---|
| tt_1v2_27 | 3.7 |
| ss_1v1_125 | 6.7 |
| ff_1v3_m40 | 8.6 (worst of the short set) |
| sf_1v2_27 | 7.6 |
| fs_1v2_27 | 8.0 |

Limit 20 ps. Outside the short set: ff_1v3_125 16.4 ps, ss_1v1_27 29.5 ps,
ss_1v1_m40 134 ps — **fails the full grid**; the falling-input edge (weak first
stage PA1 = 1.1 driving 6 um) and the slow PFD edges at 1.1 V ss cold dominate.
Open issue before `make signoff`.

## Post-layout (build/layout/shoji/shoji_pex.spice) — open
With the schematic PFD driving the extracted chains (tt): skew up_r -50,
up_f -22, dn_r -55, dn_f -30 ps (fails). All C removed: -15/-11 ps; C and
ad/as/pd/ps removed: -3.7/-0.2 ps; R shorted: unchanged. So the wire and
coupling capacitance of the internal nodes (a1 6.7 fF; b1 7.2, b2 6.8 fF plus
2.2 fF b1-b2 Miller coupling) slows the 3-chain, which has one node more, and
the extracted junction areas add about -11 ps. The first-order balance rule
above ignores both; a re-trim needs the wire load per node (e.g. equal
1/I sums on both chains for a fixed per-node C) and stronger stages.
Missing keys in the post-layout run come from the extracted PFD's 1.5–3.5 ns
pulses (the DN falling edge leaves the 9 ns window).

## Layout engine change (2026-12-16) — post-layout skew still FAILS
The netlist is unchanged.  The engine now lays digital cells out as gate
columns in logic order (docs/layout.md), so the shoji layout changed:
240 um2 (was 161), one N/P line pair; internal nodes a1 6.1, b1 6.9, b2
5.9 fF (before: 6.7, 7.2, 6.8 fF).  shoji_skew, extracted PFD and chains
(`run_bench.tcl shoji_skew ext -view pex`), with the committed (original)
PFD:

| corner | post-layout skew ps |
|---|---|
| ff_1v3_m40 | 45.8 (up_r -45.4, up_f -9.6, dn_r -45.8, dn_f -10.7) |
| tt_1v2_27  | no result: the extracted PFD misbehaves (pfd README) |
| ss_1v1_125 | no result: the same |

With the RC-delay PFD of commit 6c2a1ff (functional post-layout) it was
46.7 ps at ff and 83.4 ps at ss (tt: that PFD missed the 3 ns reference
edge after the 0.2 ns sync pair).  The 3-chain (one node more) is still
45..80 ps slow after extraction, against 4..9 ps in the schematic; a trim of
NA1 cannot split a 50..80 ps shift between the two views within 20 ps.  Ways:
larger stages (wiring a smaller part of each node) and equal wiring per node
(open).
