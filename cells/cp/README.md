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
(schematic): mismatch over 0.25..0.95 V tt 0.17 %, ff_1v3_m40 0.17 %,
fs_1v2_27 0.56 %, sf_1v2_27 0.44 %, ss_1v1_125 1.22 %; Icp at 0.6 V 71.7
(sf) .. 78.5 uA (fs).  Span with mismatch inside its limit: 0.15..1.1 V at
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
Worst |Iavg - I phi/2pi| / FS (FS = 0.45 I) over +-0.9 pi at 0.6 / 0.25 / 0.95 V:
tt 0.42 %, ff_1v3_m40 0.28 %, fs_1v2_27 0.47 %, sf_1v2_27 0.50 %,
**ss_1v1_125 1.49 % at 0.95 V (FAIL, limit 1 %)**; 0.43 % at 0.6 V there.
At ss, 1.1 V, 0.95 V the UP source MPU is in triode (Iup 60 uA against 76 at
0.6 V) and the transfer shows a constant offset of about -0.25 uA (-30 fC
per cycle, DN excess) on both sides of zero.  Likely cause, not yet
confirmed: only the NMOS half of the calibration OTA works at 0.95 V / 1.1 V,
and its offset between dump and cpout is multiplied by the triode output
conductance of MPU.  The locked-charge row at that corner is at risk for the
same reason.

## Monte Carlo (cp_mismatch, tt_mm, seeds 1-8 of the 30; the run was cut for time)
mismatch 0.19-0.32 % (mean 0.24 %), span 0.10-0.15 .. 1.1 V, Icp 72.7-78.7 uA.
