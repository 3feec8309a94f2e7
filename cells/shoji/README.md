# shoji — delay-balanced complementary clock (issues 3, 11)

`.subckt shoji vdd vss in out outb`: in -> 2 inverters -> out, in -> 3
inverters -> outb (Shoji, JSSC 1986), to drive the pump's steering switches
from the single-ended PFD outputs (paper Sec. III.c).

## Design of record (17 Dec 2026, seventh session, issue 11)
What the chains drive changed with the pump (cells/cp/README.md, "Switch
drivers"): each output now drives one lvt inverter of the pump (~1.85 um2
of gate; up/upb: P 3 L 0.35 + N 5 L 0.15, dn/dnb: P 5 + N 0.84), so the two
outputs of a chain carry equal, linear loads and one sizing serves both
instances.

| stage (W um, N L 0.15 / P L 0.35, lvt) | 2-chain (out) | 3-chain (outb) |
|---|---|---|
| 1 | 0.88 / 2.31 | 1.52 / 3.73 |
| 2 | 3.13 / 8.11 | 3.22 / 7.99 |
| 3 | — | 3.96 / 5.49 |

- **lvt family**: pfet_01v8 gives 13 uA/um at ss, 1.1 V, -40 C against 32
  for pfet_01v8_lvt at L 0.35; the 01v8 chains had 128-165 ps of skew there.
- **Both output stages strong** against the load, so the budget's 3 fF per
  output and 1.5 fF per internal node move both paths alike (sch+wire
  within ~5 ps of sch; with a weak B3 the wiring moved the skew 10-20 ps).
- N-terms and P-terms matched per edge as a first cut (rule below), then
  the ten widths trimmed by a minimax Gauss-Newton on `block_skew` over the
  hard corners in both views (a helper's script, not kept in the tree).

Measured (`block_skew`, whole block, 45 corners; make check):

| view | worst | corners over 20 ps | over 14 ps |
|---|---|---|---|
| sch | 26.0 ps at fs_1v1_125 (up_r -26.0, up_f +21.9) | 1 | 8 |
| sch+wire | 23.5 ps at fs_1v1_125 (-23.5 / +23.0) | 1 | 7 |

tt_1v2_27 7.6 ps (sch) / 5.8 (wire); ss_1v1_m40 11.7 / 12.3; ff_1v3_m40 4.2
/ 4.5.  What limits it: the UP drivers' input is mostly NMOS gate (N 5 at L
0.15 for a fast fall), the DN drivers' mostly PMOS gate (P 5 at L 0.35 for
a fast rise), so the charge to VDD/2 differs between rising and falling
outputs in opposite directions for the two chains: 8-16 ps per edge pair
that one chain sizing can only split.  Next: give the DN drivers a long-L
NMOS (weak pull-down with the gate area of the P) so that both driver
inputs are balanced, or size the UP and DN chains apart, and re-trim with
fs_1v1_125, fs_1v2_125, tt_1v1_125 and ff_1v1_125 in the hard set.

## First design (issue 3): sizes (nfet/pfet_01v8, L = 0.15, W in um, N / P)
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

## Post-layout sensitivity (measured 16 Dec 2026, fourth session; no cell change)
Why a re-trim alone does not close the post-layout skew: the chains' stages
are weak against the 4..7 fF of wiring the engine puts on each node.
Schematic, tt, 5 fF added to one node (ideal 50 ps input ramp, outputs
20 fF; skew rising / falling input, ps): none -12 / -2; a1 +56 / +108; b1
-51 / -72; b2 -78 / -42; out +6 / +10; outb -22 / -20.  That is 8..22 ps per
fF on the internal nodes, so 5 fF of wiring moves the skew by more than the
whole 20 ps limit.

Resized variants (N widths a1n, b1n, b2n, out; P = 2 N except a1p), laid
out and extracted, schematic PFD driving (worst |skew| ps, sch 5 short
corners / pex tt, ss, ff):

| a1n / a1p | b1n | b2n | out | sch | pex |
|---|---|---|---|---|---|
| 0.62 / 1.1 (committed) | 1.0 | 1.0 | 2.0 | 8.6 | 85 / 109 / 53 |
| 1.0 / 1.8 | 2.0 | 2.0 | 3.0 | 21 | 35 / 32 / 28 |
| 1.2 / 2.4 | 2.4 | 2.4 | 3.0 | 16 | 59 / 56 / 57 |
| 1.5 / 3.0 | 3.0 | 3.0 | 3.0 | 32 | 64 / 58 / 93 |
| 0.62 / 1.1, cross-coupled inverters 0.5/1.0 on out/outb | 1.0 | 1.0 | 2.0 | 30 | 122 / 124 / 85 |

In the better variants the rising-input edges hold post-layout (-15..+2 ps)
and the DN chain's falling edge is the worst, ~20 ps behind the UP chain's:
with the extracted chains the PFD-driven latency from `in` to the outputs
is ~0.42 ns, as long as the PFD's minimum pulse (~0.45 ns), so the falling
edge of a minimum DN pulse enters the 3-chain before its outputs have
settled.  What is needed: stages sized for ~25 fF per node (wiring a small
share), a chain latency well under the minimum pulse, and the trim done on
both views; or compact digital wiring in the engine.

## The real load (measured 16 Dec 2026, fourth session) -- open, issue 3
The skew row is measured with each output on an ideal 20 fF capacitor.  The
issue asks for the pump itself as load once it exists.  Deck used: the
`shoji_skew` deck with the whole block (`xb vdd 0 r d cp nb opcrab`, cpout
held at 0.6 V, same ref/div edges) and the skew taken at the chain outputs
inside it (xb.up/upb, xb.dn/dnb).  The committed chains then measure (worst
|skew| ps): ff_1v3_m40 22, tt_1v2_27 45, ss_1v1_125 74 -- **the row fails
with the real load**.  Why: the UP chain drives the PMOS steering pair
XSUO/XSUD (W 16 each, ~50 fF), the DN chain the NMOS pair (W 10, ~30 fF),
and cp_logic puts 2.1 um more P and N gate on upb than on up (0.42 um more
on dn than on dnb).

A fix was built and measured (scratch, not landed):
* dummy gate loads in the pump balancing cp_logic (inverters of lvt 2.1/2.1
  on up and 0.42/0.42 on dnb, L 0.35);
* two chain sizings, UP and DN, from the N-term / P-term rule with an
  effective load fitted in simulation (about 24 um of L=0.15 gate for UP,
  13 for DN), then A1 trimmed (N / P um):

| stage | UP 2-chain | UP 3-chain | DN 2-chain | DN 3-chain |
|---|---|---|---|---|
| 1 | 1.52 / 2.86 | 2.5 / 5 | 1.45 / 2.9 | 2.5 / 5 |
| 2 | 6 / 8 | 3.75 / 5 | 7 / 7 | 4.85 / 4.85 |
| 3 | -- | 5 / 10 | -- | 3 / 6 |

  Skew with the pump as load: tt 7, ss_1v1_125 9, ff_1v3_m40 7, sf_1v2_27 11,
  fs_1v2_27 11 ps (limit 20); ss_1v1_27 12, ff_1v3_125 10, fs_1v1_m40 9, but
  ss_1v1_m40 81 and sf_1v1_m40 99 ps.  The top laid out with it passes DRC,
  LVS and the ring check at 0.02357 mm2 (limit 0.025).
* **But the pump's transfer row then fails**: cp_transfer short, worst of
  0.25 / 0.6 / 0.95 V: tt 0.52, ff 0.37, ss_1v1_125 1.01, sf_1v2_27 1.03,
  fs_1v2_27 1.36 %FS (limit 1; with the committed chains 0.45 / 0.25 / 0.86 /
  0.60 / 0.38).  The pump's switching charge and calibration were tuned
  with the weak chains' slow edges; the post-layout study of the pump
  (cells/cp/README.md) found the same trade: a fast DN switch drive helps
  post-layout and costs the schematic its ss margin.
  The dead-zone row also moved: 10.48 % at ff_1v3_m40 (limit 10); cp_locked
  short still passed.
So the chains and the pump's switch drive have to be designed together
(edge rate at the switch gates as a pump input), which is the next step for
both issue 3 (skew with the real load) and issue 6.

### The bench for the real load: bench/block_skew.spice (issue 10)
The skew at the pump's inputs inside the whole block, in both views (the
top's layout labels up_p dn_p up upb dn dnb).  From the idle operating point
ref leads div by 2 ns; skew at VDD/2 on both edges of UP and DN.  Committed
chains and pump, worst |skew| in ps (limit 20), schematic / extracted:

| corner | sch | pex |
|---|---|---|
| tt_1v2_27 | 44.7 | 171.6 |
| ss_1v1_125 | 73.3 | 241.8 |
| ff_1v3_m40 | 22.4 | 97.2 |
| sf_1v2_27 | 36.0 | 180.3 |
| fs_1v2_27 | 60.0 | 186.0 |
| worst of 45 | 165.0 (ss_1v1_m40) | 972.2 (ss_1v1_m40) |

No corner passes in either view (best: ff_1v3_m40).  The worst edge is
nearly always up falling (upb late).  Post-layout the top's wiring adds
27 / 42 fF to up / upb and 57 / 43 fF to dn / dnb, and the PFD's pulses
stretch (minimum DN pulse at dn_p 2.27 ns at tt against 0.55 schematic).
shoji_skew (the chains alone on 20 fF) reads 3.7 / 6.7 / 8.6 ps at
tt / ss_1v1_125 / ff_1v3_m40 on the same chains: it is kept as a cell
diagnostic only.

## Sized against the real load (17 Dec 2026, sixth session, issue 11) -- measured, NOT landed
Two chains (UP drives the PMOS pair, DN the NMOS pair, loads differ), each
with the pump's logic load balanced by dummy MOS gates (cells/cp/README.md),
`block_skew` short (skew up_r / up_f / dn_r / dn_f, ps):

| chains (A1 N/P um, rest as committed) | tt | ss_1v1_125 | ff_1v3_m40 | sf_1v2_27 | fs_1v2_27 |
|---|---|---|---|---|---|
| committed 0.62/1.1 both, no dummies | 44.7 worst | 73.3 | 22.4 | 36.0 | 60.0 |
| committed, with dummies | 25/-22/-25/11 | 40/-39/-32/11 | 7/-2/-25/17 | 18/-16/-35/19 | 45/-33/-12/7 |
| UP 0.78/0.97, DN 0.52/1.2, dummies | 0.7/-0.7/-3.1/-2.8 | -1/-12/10/-7 | -6/17/-10/6 | 1/13/-20/0 | 8/-15/25/-5 |

The last one brings tt to 3 ps, but its sf/fs spread on the DN chain
(+-22 ps) shows the N-term/P-term balance no longer holds on the NMOS switch
gate (its gate charge arrives in the top ~0.1 V of the swing).  With it,
through the whole block: transfer 0.69 / 0.76 / 0.47 / 0.83 / 0.98 %FS
(tt / ss / ff / sf / fs, limit 1), qlock <= 7.2 fC, but the **dead zone
fails**: tt 9.9 %, ff 10.06 %, fs 14.1 %, ss and sf not settled (committed
chains: 6.8 % at tt, 9.4 % worst, fs).  Re-sized by the rule for CL ~ 32 fF (DN) and ~50 fF (UP)
(A1 1.09-1.15 / 2.2-2.3, A2 = B3 4/8 and 5/10, B1 = B2 1.5/3): skew 3-59 ps
and transfer fs 1.11, ss 1.04 %FS (fail): stronger output stages move the
pump's edge charge, as the fourth session found.  A chain optimiser over 10
hard corners (lvt stages, real switch loads) did not get under 48 ps at
ss_1v1_125 with the NMOS switch load.  So the chains cannot be trimmed on
their own: the pump's dead zone and transfer depend on the present edge
timing at the ~10 ps level (cells/cp/README.md, switch drive studies), and
the committed chains stay until that dependence is removed.

At ss_1v1_m40 the 01v8 chains are slow (up to 165 ps skew): pfet_01v8 gives
13 uA/um there against 32 uA/um for pfet_01v8_lvt at L 0.35 (nfet_01v8 83,
nfet_01v8_lvt L 0.15 133 uA/um; |Vgs| = |Vds| = 1.1 V): the cold-corner fix is
the lvt family, once the pump no longer depends on the edge shapes.
