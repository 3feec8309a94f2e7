# cp -- charge pump (issue 5)

`cp.spice`: `.subckt cp vdd vss up upb dn dnb cpout iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn`
(bias polarities: see `NEEDS.md`).  Status: **work in progress** -- DC matching at
tt/corners passes; Monte Carlo matching fails (see "Open problems").

## Topology (paper Fig. 4, plus a replica loop -- porting change)
* **UP**: NMOS pair M1u/M2u (lvt W=1 L=0.35 x4) steers the tail (1:1 mirror of
  iqp_up, 40 uA, W=1 L=2 x16) into the PMOS diode M3u (W=4 L=0.5 x8) or to VDD.
  Output M4u (W=4 L=0.5 x16) = 2 x M3u.  Bleed: M5u (diode, W=2 L=2 x8, takes
  ism_up 5 uA) and M6u (x4, 2.5 uA) pull the mirror gate to VDD when steered
  off.  I3 = 40 - 2.5 = 37.5 uA -> Iup = 75 uA.  The UP side is the absolute
  current reference (set by the bias only).
* **DN**: mirror image: PMOS pair M1d/M2d (W=2 L=0.35 x4), PMOS tail = fixed
  part (8/16 of iqp_dn, 20 uA, W=1 L=2) + trim part XMTT (W=1 L=2 x12, gate
  vca), NMOS diode M3d (W=1 L=0.5 x8), output M4d (x16), bleed M5d/M6d
  (W=1 L=2 x8/x4).
* **Replica + feedback (porting change)**: a copy of both ON paths at 1/4 of the
  finger count (same unit devices, no narrow-width scaling) meets at node rx.
  A complementary-input OTA (lvt NMOS pair W=8 L=2 with PMOS mirror load for
  V >~ 0.45 V; lvt PMOS pair W=8 L=2 with NMOS mirror load for V <~ VDD-0.4 V;
  both output branches summed at vca) drives vca = A(V(cpout) - V(rx)) onto the
  DN trim devices of pump and replica, so the DN replica sinks exactly what the
  UP replica sources *at the actual output voltage*.  This removes the
  systematic (channel-length-modulation / triode) mismatch over the span, which
  plain mirrors at L=0.5 cannot meet (measured 10-20 % without the loop).
  Compensation: PMOS gate capacitor W=10 L=10 on vca.
  A single NMOS- or PMOS-input amplifier cannot cover 0.25..0.95 V at 1.1 V;
  a native (nvt) NMOS pair was tried and rejected: its source sits above the
  amplifier output at mid-range (device reverses).
* **nvt cascodes**: weighed for the output devices and rejected: at ss 1.1 V the
  PMOS output has only 0.15 V at 0.95 V, the NMOS 0.25 V at 0.25 V; a cascode
  needs a second ~4 UT (0.137 V at 125 C).  Matching is obtained by the replica
  loop instead; no nvt device is used.

## Headroom (1.1 V, 0.95 V out): M4u has 0.15 V and runs into triode at ss/sf
(Iup drops to ~57 uA at 0.95 V); the loop makes DN follow, so mismatch stays
small while Icp at the span ends is lower than at 0.6 V (no spec on that).

## Measured (cp_mismatch, bench-only ideal bias, DC-forced inputs)
| corner | mism % (0.25..0.95) | span V | Icp(0.6) uA |
|---|---|---|---|
| tt_1v2_27 | 0.47 | 0.15..1.05 | 75.5 |
| ss_1v1_125 | 3.18 | 0.20..0.975 | 73.2 |
| ff_1v3_m40 | 0.28 | 0.10..1.10 | 79.6 |
| sf_1v2_27 | 3.68 | 0.15..1.025 | 71.0 |
| fs_1v2_27 | 0.96 | 0.175..1.10 | 80.3 |
| mc1..mc30 | **up to 54 % (mc10) -- FAIL** | | 62..94 |

## Input capacitance (for the Shoji chains)
Gate load per input, estimate from device area (Cox ~8.5 fF/um^2 plus overlap):
up/upb: NMOS W=4 L=0.35 -> ~15 fF each; dn/dnb: PMOS W=8 L=0.35 -> ~30 fF each.
(Not yet measured by simulation.)

## Open problems (honest status)
* **Monte Carlo mismatch fails badly** (sigma ~15-20 %).  sky130 tt_mm mismatch
  is large (a PMOS 1:2 mirror W=1.5/0.35 x7:x15 gives 11 % sigma, W=6/2 2.5 %);
  the replica loop only trims the replica, and random mismatch between the
  switched devices and their replica (worst: NMOS mirror W=1 L=0.5 and the
  1/4-size replica) is not corrected.  Fix options: (a) make the real output
  devices part of the loop -- output-side steering with a dump node held at
  V(cpout), the loop trimming DN from the dump-node current (corrects random
  mismatch of the real devices, but changes the paper's gate-switched
  topology); (b) much larger M3/M4 and replica (conflicts with sub-ns gate
  switching and the 250 uA budget).
* Benches cp_transfer, cp_deadzone, cp_locked, cp_noise not written yet; the
  gate-switching speed (M3u+M4u ~ 200 fF charged by 37.5 uA) is expected to be
  ~1 ns and is the main dead-zone risk with a 0.5 ns PFD pulse.
* cp_bleed_shrunk fault is defined but untested (needs cp_locked/cp_transfer).
* Bias polarity: cells/bias draft sinks iqp_up and ism_dn; cp needs them
  sourced (NEEDS.md).  Benches use an ideal bias until that is settled.
