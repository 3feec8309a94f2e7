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
  XSDO/XSDD the DN current likewise; each switch gate driven by its own
  local lvt inverter from a Shoji chain output (see "Switch drivers").
* **Calibration loop** (replaces Pelgrom area): in idle both currents flow
  through the dump node, so V(dump) integrates Iup - Idn.  A complementary-input
  OTA (NMOS- and PMOS-input halves summed, so it works from 0.25 to 0.95 V at
  1.1 V) compares V(dump) with V(cpout) and, only in the clean idle window
  (`se`), trims the DN reference by steering part of a 5 uA tail away from the
  DN diode (range -41 %..+17 %).  It therefore nulls the mismatch of the *real
  output devices at the actual output voltage*: random mismatch, channel-
  length modulation and the triode entry of MPU at the top of the span.
* **Dump holder ("bleed" branches)**: after a long single-sided pulse
  (`dirty`, ~11 ns of UP-only or DN-only time; it then holds 3.5-5
  reference periods, see "Dirty timer" below) the
  calibration freezes and the amplifier instead servoes dump to V(cpout)
  through a native (nvt) source follower XHU, with switched sinks XHS1/XHS2 of
  about Icp each.  Without it the idle side would drain dump to a rail and its
  tail node would dump charge into cpout at the next switch.  nvt is used
  only here, where the follower's gate must stay a small Vgs above dump at
  the top of the span.  XCGU (2 pF) keeps that servo stable.
* **Trim reference** vtr (XMTP/XMTR) ~0.1 V below the tail diode ian, so the
  calibrated vca, the amplifier's output, sits mid-range (see "Top of the
  span" below).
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

## Dirty timer and the top of the span (17 Dec 2026, seventh session, issue 11) -- landed
Two pump changes, found by probing the whole block with steady phase offsets
and phase ramps (cp_transfer's own ramp, waveforms of dump, dt, vca, gu):

**1. The dirty flag must outlast one reference period.**  dt leaked ~6 mV/ns
(XLCL w 1.68): dirty held only ~100 ns after the last single-sided time.  In
a ramp, once the phase error fell under ~30 ns, dirty cleared during every
off-time, the calibration (`se`) ran for a few ns on a dump node the holder
had just left 10-100 mV away from cpout, and vca walked 50 mV over six cycles:
at 0.25 V a kink of -32 fC in one cycle and a -33..-5 fC tail (transfer
0.65-0.73 %FS at tt and ss_1v1_125).  XLCL w 0.42: the hold is now 430-660 ns
(3.5-5 periods, short corners; dt never drops below 1.0 V between long
pulses) and the ramp is smooth (cycle-to-cycle charge steps 397-398 fC at ss,
387-388 fC at tt, before 370-410).  The average single-sided time per cycle
that sets dirty grows 4x with the smaller leak (estimated ~2 ns from the
charge and leak currents); the dead-zone bench's +-1 ns points alternate in
sign and do not set it (dz results below are settled).  This is also what the sixth session's "switch drive studies"
and the lvt PFD's fs failure (1.055 %FS) ran into: a steady -20 ns cycle at
0.6 V has a 105 ns off-time, about the old hold, so any timing change moved
where dirty toggled.

**2. Trim reference below ian.**  At ss_1v1_125 and 0.95 V out the
calibrated long-pulse currents were Idn 59.7 / Iup 58.9 uA (1.3 %): the
amplifier's systematic offset (dump 3.1 mV below cpout in DC) times MPU's
triode gds there (vdd - pu = 0.11 V).  The offset came from oa = vca = 0.88
V at that corner (the trim needs x = 0.66): all three output-mirror Vds
errors push the same way.  With vtr the trim pair balances ~0.1 V lower, oa
sits at 0.55-0.69 V over the corners and the offset is -1.2 mV there (DC op:
tt 0.6 V +0.5, ff_1v3_m40 0.25 V +2.5, ss_1v1_125 0.25 V +1.5 mV, where the
output devices are saturated and the offset costs little).

| whole block, schematic, short corners | transfer %FS (worst V) | dead zone % |
|---|---|---|
| before (first PFD, XLCL 1.68) | 0.38-0.875 (ss 0.95 V) | 6.8-9.4 |
| dirty timer only (first PFD) | 0.26-0.86 (ss 0.95 V) | 6.2-9.55 |
| dirty timer + lvt PFD (cells/pfd) | 0.11-0.87 (ss 0.95 V) | 1.2-6.0 |
| + trim reference vtr | 0.12-0.54 (ss 0.95 V) | 1.2-5.3 |
| + switch drivers and lvt chains (landed, below; cells/shoji) | 0.10-0.65 (ss 0.95 V); sch+wire 0.10-0.50 | 1.2-4.4; sch+wire 1.0-4.3 |

Locked charge with all of it: <= 2.0 fC at the short corners (sch+wire
1.7), Monte Carlo (30 samples, tt_mm) worst 5.3 fC, means 0.15 / 0.76 /
-0.89 fC and sd 1.2-1.6 fC at 0.6 / 0.25 / 0.95 V (before: 4.0 +- 3.3).
The benches now hold the PFD idle in their operating point (`.ic` on
up_p/dn_p, as block_skew did): with the longer dirty hold, Monte Carlo
samples whose DC solution had UP latched started with dirty set and the
calibration frozen for ~600 ns, and 4 of 30 were not settled in the MC
window (up to 107 fC).

Tried at ss_1v1_125, 0.95 V, +-20 ns steady offsets (dump sits 20-40 mV
below cpout in the dirty state, dips 40-70 mV when the sinks turn on; edge
charge -5..-9 fC per long cycle), not landed: follower m 600 and XHUS w 48
(dump +12 mV, charge unchanged); sinks tracking Idn through a copy of the DN
diode (unchanged); follower m 1200 (+7 mV); a dirty-gated PMOS copy source
carrying 75 % of the follower current (gu 0.95 V, charge unchanged);
keep-alive steering of the sinks to vdd (dip 0.86 -> 0.89 V, +-2 fC); the
amplifier's PMOS mirrors at L 8 (offset 2.1 mV, transfer 0.77 %FS, but the
dead-zone lock at ss no longer settled); local lvt switch drivers with the
logic on the switch gates (dead zone 0.7-7.45 %, transfer ss 1.35 %FS: a
-9 fC/cycle offset while dirty is held near zero phase).  The holder's
accuracy at the top of the span is set by its follower's headroom (gu ~1.0 V
against an amplifier output that tops out ~0.1 V under vdd) and by the
sinks' tail nodes recharging from dump; with vtr it no longer dominates the
transfer row.


## Switch drivers (17 Dec 2026, seventh session, issue 11) -- landed
Each steering switch gate is driven by its own lvt inverter (XWU/XWB/XWD/XWE,
in cp_logic beside the pump's logic), fed by the complementary chain output,
and cp_logic reads the switch gates themselves:
* **The chains see four equal, linear loads** (1.8-1.9 um2 of gate each)
  instead of the switch gates (the NMOS pair's gate charge arrives in the
  top ~0.1 V of the swing, which spread the chain skew over sf/fs) plus
  cp_logic's unequal gate loads.
* **Make-before-break by design.**  The NMOS pair conducts only with its
  gate above pd + Vth (0.9-1.0 V at 1.1 V), so its drivers rise fast (P 5)
  and fall slowly (N 0.84): wd/wdb cross high and pd stays up through the
  transfer.  The PMOS pair conducts with its gate in the bottom half, so its
  drivers fall fast (N 5) and rise slowly (P 3): wu/wub cross low.
* **One timing source.**  The holder's sinks S1/S2 and the busy/single-sided
  detection switch from the same nodes as the steering, not ~2 gate delays
  off the chain outputs.

Minimum pulse at zero phase error (bench `cp_switch`, whole block, cpout
0.6 V; test `cp_switch_drive` asks for a peak of >= 90 % of the pair current
on the cpout side and at least half of I x pulse width, sch and sch+wire):

| corner | view | pulse at up_p ns | UP: peak %, charge fC | DN: peak %, charge fC |
|---|---|---|---|---|
| tt_1v2_27 | sch | 0.54 | 113, 45.2 | 201, 44.8 |
| ss_1v1_125 | sch | 0.79 | 107, 66.2 | 200, 66.1 |
| ff_1v3_m40 | sch | 0.38 | 116, 30.5 | 155, 30.0 |
| sf_1v2_27 | sch | 0.56 | 128, 46.4 | 164, 45.8 |
| fs_1v2_27 | sch | 0.55 | 103, 46.0 | 233, 46.4 |
| ss_1v1_m40 | sch | 0.70 | 133, 53.4 | 247, 53.2 |
| ff_1v3_125 | sch | 0.48 | 102, 40.9 | 128, 42.0 |
| tt_1v2_27 | sch+wire | 0.61 | 111, 50.9 | 186, 50.3 |
| ss_1v1_125 | sch+wire | 0.90 | 106, 74.6 | 184, 74.1 |
| ff_1v3_m40 | sch+wire | 0.43 | 114, 34.3 | 149, 33.7 |
| sf_1v2_27 | sch+wire | 0.64 | 124, 52.6 | 154, 51.7 |
| fs_1v2_27 | sch+wire | 0.62 | 105, 51.7 | 214, 51.7 |
| ss_1v1_m40 | sch+wire | 0.81 | 128, 61.8 | 214, 61.0 |
| ff_1v3_125 | sch+wire | 0.54 | 102, 45.4 | 131, 46.6 |

Peaks above 100 % are the tail node pd (pu) recharging at turn-on.  UP and
DN now deliver the same charge within 1 fC in every minimum pulse.

Before the drivers, at ss_1v1_m40 the 01v8 chain lifted dn only to 0.81 V
inside the minimum pulse: the DN pair peaked at 26 % and delivered 5 fC
against the UP pair's 58 fC (the lock then sits at a phase offset where the
DN pulse is long enough).

Gate voltages and switch currents in one minimum pulse (tools/plots.tcl
from cp_switch's switch.txt):

![gates ss_1v1_m40](../../docs/img/cp_switch_gates_ss_1v1_m40.png)
![currents ss_1v1_m40](../../docs/img/cp_switch_currents_ss_1v1_m40.png)
![gates ff_1v3_m40](../../docs/img/cp_switch_gates_ff_1v3_m40.png)
![currents ff_1v3_m40](../../docs/img/cp_switch_currents_ff_1v3_m40.png)
