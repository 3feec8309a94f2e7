# cp -- charge pump (issue 5)

`cp.spice`: `.subckt cp vdd vss up upb dn dnb cpout ibp ibn ian iap`
(bias currents: see `NEEDS.md`; `cells/opcrab/opcrab.spice` maps the bias
cell onto these pins).

## Topology: output-steered pump with a dump-node calibration loop (porting change)

The paper's Fig. 4 switches the *gates* of the output mirrors (input pair
steering Iqp into a diode, bleeds pulling the mirror gate off).  At 1.2 V and
SKY130 mismatch this was built first and measured: DC mismatch passed at the
corners, but Monte Carlo failed (worst sample 54 %): mirrors large enough for
Pelgrom matching (2 % needs ~100 um² per device with sky130 pfet_01v8_lvt
A_VT ~ 11 mV um) cannot switch inside the 0.5 ns reset pulse.  So:

* **Static sources.**  UP: PMOS diode MPD (W=40 L=1, 10 uA from the bias) and
  output MPU (W=305 L=1, ~76 uA).  DN: NMOS diode MND (W=25 L=1) and output
  MNU (W=220 L=1).  They never switch, so they can be wide (low Vdsat:
  ~0.1 V, which is what lets the span reach 0.95 V at 1.1 V).
* **Steering at the drains** (the paper's differential pairs, moved to the
  output): XSUO/XSUD steer the UP current to cpout or to the **dump** node,
  XSDO/XSDD the DN current likewise; driven differentially by the Shoji
  chains.
* **Calibration loop** (replaces Pelgrom area): in idle both currents flow
  through the dump node, so V(dump) integrates Iup - Idn.  A complementary-input
  OTA (NMOS- and PMOS-input halves summed, so it works from 0.25 to 0.95 V at
  1.1 V) compares V(dump) with V(cpout) and, only in the clean idle window
  (`se`), trims the DN reference by steering part of a 5 uA tail away from the
  DN diode (range -41 %..+17 %).  It therefore nulls the mismatch of the *real
  output devices at the actual output voltage*: random mismatch, channel-
  length modulation and the triode entry of MPU at the top of the span.
* **Dump holder ("bleed" branches)**: after a long single-sided pulse
  (`dirty`, ~2.5 ns of UP-only or DN-only time, sticky for ~2 cycles) the
  calibration freezes and the amplifier instead servoes dump to V(cpout)
  through a native (nvt) source follower XHU, with switched sinks XHS1/XHS2 of
  about Icp each.  Without it the idle side would drain dump to a rail and its
  tail node would dump charge into cpout at the next switch.  nvt is used
  only here, where the follower's gate must stay a small Vgs above dump at
  the top of the span.  XCGU (2 pF) keeps that servo stable.
* **Dump capacitor** 5 pF as NMOS (to vss) + PMOS (to vdd) gate caps: one of
  the two is always inverted over 0.1..1.1 V, so C stays 4.8-5.5 pF.

nvt cascodes on the outputs were weighed and rejected: at ss, 1.1 V the PMOS
output has 0.15 V at 0.95 V out and the NMOS 0.25 V at 0.25 V; a cascode needs
a second ~4 UT (0.137 V at 125 C) that the span does not leave.

## Measured (cp_mismatch: cpout held, UP or DN held on 60 ns, ideal bias; short corners)
See `docs/datasheet.md` for the current figures; at the time of writing
(schematic): mismatch over 0.25..0.95 V tt 0.22 %, worst corner fs_1v2_27
0.59 % (ss_1v1_125 was 1.22 % before the amplifier fix); Icp at 0.6 V tt
75.3 uA, up to 78.5 uA (fs).  Span with mismatch inside its limit: 0.15..1.1 V at
tt, 0.15..0.95 V at ss_1v1_125 (MPU leaves saturation above 0.95 V at 1.1 V).

## Debug history worth keeping
* The holder servo limit-cycled (amplifier gm / C_gu above the OTA mirror
  poles): dump swung +-0.15 V and each DN pulse after a sag carried ~100 fC
  extra; fixed by XCGU and by clamping the holder gate to dump, not cpout, in
  idle (its gate charge must never reach the loop filter).
* Transfer is measured with a slow phase ramp (bench/cp_transfer.spice): the
  calibration loop settles in ~1 us, so separate points started from the
  operating point were not in steady state after 4 cycles.

## Transfer (cp_transfer, whole block, phase ramp, default reltol; short corners)
Worst |Iavg - I phi/2pi| / FS (FS = 0.45 I) over +-0.9 pi at 0.6 / 0.25 / 0.95 V
(schematic, calibration amplifier of 16 Dec 2026): tt 0.45 %, ff_1v3_m40
0.25 %, fs_1v2_27 0.38 %, sf_1v2_27 0.60 %, ss_1v1_125 0.86 % at 0.95 V
(limit 1 %; margin 0.14).  Before: 1.49 % at ss 0.95 V (FAIL).

Diagnosis (op of the pump at ss_1v1_125, cpout 0.95 V): V(dump) settled 5.2 mV
below V(cpout); MPU is in triode there (Vds 0.11 V < Vdsat 0.126 V, gds 230
uA/V), so the currents calibrated at V(dump) differ from those at V(cpout) by
~1.2 uA (1.15 % static mismatch).  The offset was systematic: the amplifier's
NMOS mirror MA7/MA8 runs at 0.35 vs 0.86 V Vds (+7.5 % current at L=4 lvt),
MA4/MA6 +2.2 %.  Fix: L=8 regular-Vt NMOS mirror, L=8 PMOS-half mirrors, a
regular-Vt NMOS input pair with w=8 loads (its higher Vgs keeps the pair
saturated with 0.95 V in at 1.1 V): 3.0 mV.

The residual at ss 0.95 V has a linear part (UP and DN ~1 % apart: the static
mismatch left) and a -14 fC/cycle offset in DN-long cycles: the dump holder
leaves dump ~35 mV below cpout (dynamic sag), and the tail node pd (~0.3 pF)
recharges by that from cpout at each DN pulse.  Tried and dropped: a wider
MPU (W/L x2: no gain; at 125 C the limit is the ~4 UT of weak inversion, not
Vdsat), wider UP switches (+1 uA only), loads w=16 L=8 (2.0 mV, transfer
0.53 %, but their 2.3 pF mirror pole slowed the calibration so that the lock
drifted 0.17 fC in 9 cycles of the dead-zone bench), a x20 holder boost
(the NMOS pair then leaves saturation: worse).

## Monte Carlo (cp_mismatch, tt_mm, seeds 1-8 of the 30; the run was cut for time)
mismatch 0.19-0.32 % (mean 0.24 %), span 0.10-0.15 .. 1.1 V, Icp 72.7-78.7 uA.

## Post-layout (16 Dec 2026, third session)
`cp_mismatch` on the pump's own extraction (R+C, cthresh/rthresh 0, fingers
merged), corners tt / ss_1v1_125 / ff_1v3_m40: mismatch 0.71 % at tt (limit
2), 1.77 % worst (ss, limit 5), span 0.15..0.95 V at ss, Icp 75.5 uA at tt.
Getting there took three changes, all found by probing the extracted pump:
* **cp_logic**: the timing logic is its own subcircuit, laid out in a digital
  section.  Among the analog devices its full-swing nets busy and dt had
  coupled 10.9 and 11.7 fF into the trim node vca, which jumped ~30 mV at
  each long-pulse edge; the DN current then sagged 3 % for ~80 ns (mismatch
  4.1 % at tt).
* **dirty timer sized 4x** (XLC1 L=1, XLCC w=8, XLCL w=1.68: same nominal
  time, a quarter of the parasitic share): extraction adds ~25 fF to dt, and
  dirty had set 24 ns into a long pulse instead of 11.5 ns.
* **XCVA** 0.25 pF on vca (Rz C = 10 ns, far above the loop crossover).
Schematic after these: transfer worst 0.90 %FS (fs_1v2_27), dead zone 9.3 %
(fs), qlock 3.3 fC (ss), iq 152 uA -- unchanged within the numerical spread.

Still failing after extraction (`make check`, tests/70, top-level extraction at
tt): transfer 1.4-2.0 %FS, a +-45 fC charge per long pulse in the pulse's
direction (present with the schematic PFD and chains around the extracted
pump, so it is the pump; with all extracted C removed it is gone, with only
C to the supplies it is +-25 fC): most likely switching charge of the tail
nodes pu/pd from wiring that couples the drive lines to them unequally;
qlock 19-23 fC at tt (limit 20), not settled.  Not fixed.

## Post-layout: switch drive (16 Dec 2026, fourth session) -- diagnosed, NOT fixed
Probed with the extracted pump cell (`build/layout/cp/cp_pex.spice`) between
the schematic PFD, Shoji chains and bias (the PFD's own extraction is being
reworked), tt, cpout 0.6 V; a scratch probe deck: 8 locked cycles, 4 cycles
of +40 ns (UP long), 4 of -40 ns (DN long); excess = Q - I x 40 ns.

| pump netlist                          | locked Q/cycle | UP 40 ns excess | DN 40 ns excess |
|---------------------------------------|---------------:|----------------:|----------------:|
| schematic, with the drivers (tried)   | -1.3 fC        | -1.4 fC         | -2.8 fC         |
| extracted, as it was                  | +24 fC         | +46 fC          | (deck error)    |
| extracted, every C deleted            | +0.3 fC        | +3.2 fC         | --              |
| extracted, with the drivers (tried)   | +10.5 fC       | +16.7 fC        | -20 fC          |

Mechanism (waveforms of the locked edge): the Shoji output stage (PMOS w=4
pull-up) drove dn through ~73 fF of extracted wiring (logic section and
switches) plus ~35 fF of XSDO/XSDD gate, and the NMOS steering switch
conducts only for dn > pd + Vth (~1.0 V, the top sixth of the swing).  Inside
the 0.5 ns reset pulse dn never got there: pd fell 0.455 -> 0.29 V (XSDD off,
XSDO not on, MNU discharging pd's ~0.45 pF) and was recharged from dump,
so the DN reset pulse delivered ~0 fC to cpout while UP (PMOS switch, which
conducts over the bottom ~30 % of its swing) delivered ~24 fC.  Not the
drive lines coupling into pu/pd (0.3-0.8 fF each).  With all C deleted the
edges are ~0.35 ns earlier and both sides conduct.

Baseline, same hybrid (extracted pump as it is, schematic PFD/chains/bias,
tt): cp_transfer 1.96 %FS (1.91 / 1.96 / 1.76 % at 0.6 / 0.25 / 0.95 V),
cp_locked 33.0 fC worst (0.95 V; 24.7 at 0.6 V), cp_deadzone NOT settled
(q0 24 fC, settle 0.15 fC).  Schematic cp_transfer ss_1v1_125 re-measured
0.875 %FS.

Tried (commit 611ab2c, REVERTED): each switch gate driven by one local
inverter from the complementary chain output (cp_logic wu/wub/wd/wdb; DN
drivers p8/n2, UP p4/n4, L=0.15).  Measured (tt): schematic qlock 2.86 fC,
dead zone 4.4 % (settled), iq 146 uA, mismatch 0.17 %; extracted pump with
schematic PFD/chains/bias:
cp_transfer 1.20 %FS (0.77 % at 0.6 V, 1.20 % at 0.25 V, 1.14 % at 0.95 V;
limit 1), cp_locked 18.4 fC worst (0.95 V; 10.9 fC at 0.6 V), cp_deadzone
NOT settled (q0_settle 0.12 fC, drift 0.28 fC).  Layout cp and opcrab PASS,
opcrab area 0.023198 mm2.  But the schematic transfer got worse: tt 0.77 %FS
(was 0.45), ss_1v1_125 1.32 %FS at 0.95 V (was 0.86; limit 1) -- a schematic
FAIL, so the pump schematic is back to the version before this session.

Also tried: the same drivers with the DN pair at p4/n2 (no fast-rise skew):
schematic ss_1v1_125 transfer 0.985 %FS (passes, no margin), but the hybrid at
tt barely moved from the baseline (transfer 1.88 %FS, qlock 27.8 fC, dead zone
not settled): the strong DN rise was what helped, and also what cost the
schematic its ss margin.

Tried and dropped (same probe, extracted): the logic reading its own small
inverted copies so the four chain outputs carry equal light loads (+27 / +39.5
/ +5.9 fC), the same with all four drivers p4/n2 (+24 / +49 / -7 fC), and
with the XSUD driver halved (+20 / +39 / +6 fC).  In schematic the last two
gave probe charges within 1.6 fC (their transfer was not run).  What remains
is a timing balance between the PMOS and NMOS
steering pairs that depends on the extracted edge shapes at the ~50 ps level;
a fix that does not depend on it would keep the NMOS pair from needing the
top of the swing (e.g. the DN steering pair and its drivers on a boosted or
level-shifted high rail, or a PMOS-style DN path) or make the calibration
null the dynamic charge at cpout, not only the idle currents at dump.

Also seen (not the cause -- every C deleted, the junctions kept, is clean):
the merged PEX puts the whole pu diffusion (as=97.7 um2, ps=691 um) on one
M=2 switch while the 26 MPU fingers keep their own ad=3.4 um2 each, so pu's
junction is counted about three times (pd likewise); worth a look in the
extraction (`ext2spice merge conservative`).

## Switch drive studies (17 Dec 2026, sixth session, issue 11) -- measured, NOT landed
Local drivers at the steering switches were built and measured on the
schematic (whole block, `cp_transfer` at ss_1v1_125, worst of 0.25 / 0.6 /
0.95 V; HEAD chains, PFD and bias):

| variant | transfer ss_1v1_125 %FS (0.6 V) |
|---|---|
| committed pump (chain outputs on the switch gates, logic on the chain outputs) | 0.875 (0.31) |
| lvt drivers, skewed for make-before-break (PMOS pair P 1.5/N 2, NMOS pair P 4/N 0.42 L 0.3), logic on the chain outputs | 1.29 (1.11) |
| the same drivers, logic on its own input inverters | 1.38 (0.95) |
| symmetric lvt drivers (P 3 / N 1.5), logic on its own input inverters | 1.15 (0.66) |
| no drivers, logic on its own input inverters only | 1.285 (0.64) |
| no drivers, dummy MOS gates balancing cp_logic's load on up / dnb | 0.91 (0.26); tt 0.63 |

What the drivers did do: with 01v8 drivers the NMOS pair's gates took ~0.8 ns
to swing at ss_1v1_m40 (pfet_01v8 there: 13 uA/um at |Vgs| = |Vds| = 1.1 V;
pfet_01v8_lvt L 0.35: 32 uA/um); lvt drivers crossed the NMOS pair at ~0.95
of 1.2 V (tt), its tail pd then moved 80 mV instead of dipping to ~0.1 V, and
a zero-error minimum pulse delivered 42.7 / 42.8 fC UP / DN (76 uA x 0.555
ns).  What breaks the transfer row: in the dirty (long-pulse) state, with
any change of the timing between cp_logic and the switches by one gate
delay, a steady DN-long cycle (div 20 ns early, 0.6 V, ss_1v1_125) carries
31.6 fC more DN charge and an UP-long cycle 16 fC less UP charge than the
committed pump; the static currents inside the pulse are equal (XSDO 78.9 /
78.8 uA, same vca, ibn, pd), so the difference is charge at the pulse edges
while the dump holder is engaged (sinks S1/S2 switched by the logic).  The
pump's transfer and dead-zone rows therefore hold only for the present
relative timing of logic, chains and switches; see cells/shoji/README.md for
the chain side.  Next step (issue 14's pump work, before any new drive):
make the holder's sink switching and the steering share one timing source
(the logic on the switch-gate nodes themselves, or the sinks steered by the
same drive as the switches) so the dirty-state edge charge no longer depends
on ~100 ps of logic delay.
