* OPCRAB charge pump (issue 5): output-steered pump after the paper's Fig. 4
* with a dump-node calibration loop.  Hand-written; sky130_fd_pr devices only.
* See README.md for the topology, every size, headroom and measured figures.
*
* Pins  vdd vss
*       up upb     differential UP drive (Shoji chain), up=1: source Iup into cpout
*       dn dnb     differential DN drive, dn=1: sink Idn from cpout
*       cpout      pump output (loop filter)
*       ibp        UP reference: gate/drain of PMOS diode MPD; bias SINKS 10 uA
*       ibn        DN reference: gate/drain of NMOS diode MND; bias SOURCES 10 uA
*       ian        calibration-amp NMOS tail diode; bias SOURCES 5 uA
*       iap        calibration-amp PMOS tail diode; bias SINKS 5 uA
*
* Junction areas (ad/as/pd/ps) are given on the devices of the switched nodes
* pu, pd, dump (their charge sharing matters); LVS ignores them.
* ---- cp_logic: the pump's timing logic, its own subcircuit so that the
* layout engine puts it in a digital section with its own ring (tools/lay/
* config.tcl): extracted, its full-swing nets (busy, dt) had coupled ~11 fF
* each into the trim node vca when routed among the analog devices (DN
* current -3 % for ~80 ns after each long-pulse edge, post-layout mismatch
* 4 %).  Ports: supplies, the chain outputs cu cub cd cdb (the pump's up upb
* dn dnb), the switch gates its drivers drive (cp's wu wub wd wdb, named
* here by the logic level each carries: upb up dn dnb), the timing node dt
* (its leak stays with the analog bias), and the control outputs.
.subckt cp_logic vdd vss cu cub cd cdb upb up dn dnb dt dirty dirtyb s1 s2 se seb
* ---- local switch drivers (issue 11).  Each chain output drives one lvt
* inverter whose output is a switch gate, so the chains see four equal,
* linear loads (1.8-1.9 um2 of gate each) and cp_logic reads the switch
* gates themselves (its sinks switch with the steering, not ~2 gate delays
* off it).  Skewed for make-before-break: the NMOS pair conducts only with
* its gate near the top (pd + Vth ~ 0.9-1.0 V at 1.1 V), so its drivers rise
* fast (P 5) and fall slowly (N 0.84): wd/wdb cross high; the PMOS pair
* conducts with its gate in the bottom half, so its drivers fall fast (N 5)
* and rise slowly (P 3): wu/wub cross low.  Without them, at ss_1v1_m40 the
* 01v8 chain lifted dn to 0.81 V inside the minimum pulse: the DN pair
* delivered 5 fC of a 0.8 ns pulse (UP 58 fC).
XWU1 upb cu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=1
XWU2 upb cu  vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=1
XWB1 up  cub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=1
XWB2 up  cub vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=1
XWD1 dn  cdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=1
XWD2 dn  cdb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 m=1
XWE1 dnb cd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=1
XWE2 dnb cd  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 m=1
* the logic below reads up upb dn dnb: the switch gates, not the chain outputs
* busy = up | dn
XLN1 busy upb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XLN2 busy dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XLN3 busy upb ln  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLN4 ln   dnb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
* sglb = NOT(up.dnb + dn.upb)  (AOI22: low while exactly one side is on)
XLA1 la1  up  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLA2 la1  dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLA3 sglb dn  la1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLA4 sglb upb la1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLA5 sglb up  la2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLA6 la2  dnb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLA7 sglb dn  la3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLA8 la3  upb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
* dirty: a weak long-L PMOS charges node dt (~4 uA into ~20 fF) while single-
* sided (sglb low); a ~50 nA leak (a mirror of the DN diode) discharges it.
* dirty (dt above the inverter threshold) follows about 2.5 ns of single-sided
* pulse and then holds for ~2 cycles; single-sided time of less than ~1.5 ns
* per cycle on average (lock, dead-zone region) never sets it.  While dirty
* the holder is on and the calibration is frozen; being sticky, it does not
* toggle at phase errors near the threshold.
* Sized 4x (current, cap and leak) over the first cut: extraction adds ~25 fF
* of wiring to dt, which had made dirty 13 ns late post-layout (24 vs 11.5 ns
* into a long pulse), so its transition -- which kicks vca and ibn -- fell into
* the measured part of the pulse.
XLC1 dt   sglb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=1
XLCC vss  dt  vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=1
XLD1 dirtyb dt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLD2 dirtyb dt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLD3 dirty dirtyb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLD4 dirty dirtyb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
* s2 = dirty . dn . upb (NAND3 + inverter): sink S2 during DN-only
XLF1 ffb  dirty vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLF2 ffb  dn    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLF3 ffb  upb   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLF4 ffb  dirty lf4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 m=1
XLF5 lf4  dn    lf5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 m=1
XLF6 lf5  upb   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 m=1
XLF7 s2   ffb   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 m=1
XLF8 s2   ffb   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 m=1
* s1 = dirty . upb (NAND2 + inverter): sink S1 while dirty and UP is off
XLG1 s1b  dirty vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLG2 s1b  upb   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLG3 s1b  dirty lg3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 m=1
XLG4 lg3  upb   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 m=1
XLG5 s1   s1b   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 m=1
XLG6 s1   s1b   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 m=1
* se = NOR(busy, dirty): the amplifier drives vca only when idle and clean
XLE1 le1  busy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLE2 se   dirty le1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLE3 se   busy vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLE4 se   dirty vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLE5 seb  se  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLE6 seb  se  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
.ends cp_logic

.subckt cp vdd vss up upb dn dnb cpout ibp ibn ian iap
*
* ---- UP source M4u (static), PMOS at 0.125 uA per um of W (L=2) ----------
* MPD diode (W=40, 10 uA) -> MPU output (W=305, 76 uA), L=1: the calibration
* loop trims out their random mismatch, so they are sized for headroom, not Pelgrom.  Matched devices are
* written as single wide devices (the layout folds them): see README "MC".
XMPD ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 m=1
XMPU pu  ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=305 l=1 m=1 ad=46 as=46 pd=305 ps=305
*
* ---- DN sink M4d (static), NMOS L=2 ---------------------------------------
* MND diode (W=25 L=1) carries ibn (10 uA) minus the trim (0..5 uA); MNU W=220
XMND ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 m=1
XMNU pd  ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=220 l=1 m=1 ad=33 as=33 pd=220 ps=220
*
* ---- DN trim: NMOS pair steals a fraction x of MTT's 5 uA from the DN diode (gate vca)
* or from vdd (gate vtr, the reference): DN = 8.8 (10u - x 5u), x in 0..1,
* i.e. 44 .. 88 uA: -41 % .. +17 % around 75 uA (asymmetric on purpose, README)
* vtr: a wide lvt diode (XMTR) on a 5 uA copy of the amplifier's PMOS tail
* sits 0.09-0.16 V below ian, so the calibrated vca -- the amplifier output oa
* -- settles at 0.55-0.69 V, mid-range, not 0.67-0.88 V.  At ss_1v1_125 with
* 0.95 V out, oa at 0.88 V left the output mirrors at unequal Vds (MA5 0.22
* vs 0.35 V, MA6 0.62 vs 0.35, MA8 0.88 vs 0.48 V): 3.1 mV of systematic
* offset, which MPU in triode there turns into 1.3 % UP/DN mismatch
* (transfer 0.87 %FS); now 1.2 mV, 0.54 %FS.  w=8 keeps tt at 0.04-0.14 V.
XMTT tt  ian vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=4
XMT1 ibn vca tt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
XMT2 vdd vtr tt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
XMTP vtr iap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
XMTR vtr vtr vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=1
*
* ---- steering switches (the paper's input pairs, moved to the output) ------
XSUO cpout wu pu vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
XSUD dump  wub pu vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
XSDO cpout wd  pd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 ad=1.5 as=1.5 pd=10.6 ps=10.6
XSDD dump  wdb pd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 ad=1.5 as=1.5 pd=10.6 ps=10.6
*
* ---- dump holder.  Enabled only after a LONG single-sided pulse (dirty,
* below); it then keeps dump -- and through the idle side's switch its tail
* node pu or pd -- near V(cpout) instead of letting it collapse:
*  XHU  native NMOS source follower (pull-up).  Its gate gu is driven by the
*       calibration amplifier while dirty (XGU; the amplifier then servoes
*       dump to V(cpout) instead of trimming), and tied to DUMP (not cpout: the
*       gate charge must never reach the loop filter) by XGC/XGD in the clean
*       idle window (se).  nvt: its gate sits above dump only by a
*       small Vgs, so it works up to the top of the span at 1.1 V (the one
*       place where nvt buys headroom).
*  XHS1, XHS2  switched sinks of about Icp each ("bleeds"): S1 while dirty and
*       UP is not on, S2 while dirty and DN-only.  The follower then carries
*       about Icp in every dirty state (UP-only: the DN sink; DN-only: S1+S2
*       minus the UP source; idle: S1), so dump stays at its set point.
* A PMOS pull-down follower cannot act below ~0.4 V at slow-P corners, hence
* the pull-up-only holder with switched sinks.
XGC  gu  se  dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XGD  gu  seb dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XHUS hsd dirtyb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=1
XHU  hsd gu  dump vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=300 ad=0.3 as=0.3 pd=2.6 ps=2.6
* XCGU (~2 pF) slows the holder servo (amplifier gm / C_gu) below the amplifier
* mirror poles; without it the servo limit-cycled, dump swung +-0.15 V and each
* DN pulse after a sag carried ~100 fC extra (transfer error 2.3 % FS).
XCGU vss gu vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=15 m=1
* holder bias vhb: 2.5 uA copied from the UP reference into its own diode (the
* switched sinks kick vhb, never ibp or ibn)
XHBP vhb ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=1
XHBD vhb vhb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=1
XHW1 dump s1  hs1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 m=1 ad=4 as=4 pd=17 ps=17
XHS1 hs1  vhb vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 m=1
XHW2 dump s2  hs2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 m=1 ad=4 as=4 pd=17 ps=17
XHS2 hs2  vhb vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 m=1
* dump capacitor ~5 pF (C_dump >> C_pd, C_pu keeps small-phase charge sharing
* at a few %; sets the calibration loop crossover).  MOS gate caps, not MIM
* (2.5x denser): an NMOS to vss (inverted above ~0.45 V) in parallel with a
* PMOS to vdd (inverted below VDD-0.4 V) keeps 4.8-5.5 pF over 0.1..1.1 V.
XCDN vss dump vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 m=2
XCDP vdd dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=10 m=2
*
* ---- timing logic (cp_logic above; the dt leak XLCL mirrors the DN diode)
XLOG vdd vss up upb dn dnb wu wub wd wdb dt dirty dirtyb s1 s2 se seb cp_logic
XLCL dt   ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.6 m=1
*
* ---- calibration amplifier: output current into oa = gm (V(cpout) - V(dump)).
* Two symmetric (three-mirror) OTAs, NMOS-input and PMOS-input, summed at oa,
* so that the input covers 0.25..0.95 V at 1.1 V and oa swings rail to rail;
* tails ~0.26 uA (gm ~3.5 uS per half).  oa drives vca through the gate
* XGN/XGP only in the clean idle window (se), else vca holds on Ca.  PI
* compensation Rz + Ca on vca.
* Systematic offset matters here: the calibration nulls Iup - Idn at V(dump),
* the pulse sees V(cpout), and at ss/1.1 V/0.95 V MPU is in triode (gds ~230
* uA/V), so every mV of offset is ~0.3 % mismatch.  Measured at that corner:
* 5.2 mV with all-lvt L=4 mirrors (the NMOS mirror MA7/MA8 sees 0.35 vs 0.86 V
* Vds: +7.5 % current; transfer 1.49 %FS).  Now 3.0 mV (transfer 0.86 %FS):
* input pair regular-Vt (higher Vgs keeps it saturated at 0.95 V in, loads
* w=8), long L=8 regular-Vt NMOS mirror.  Loads w=16 L=8 gave 2.0 mV but their
* 2.3 pF mirror pole slowed the loop so much that the lock had not settled in
* the dead-zone bench (drift 0.17 fC over 9 cycles).
XMAB ian ian vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=4
XMAT ta  ian vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
* tail boost x10 while dirty (the amplifier then drives the holder gate gu)
XMAX tax ian vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=8 m=1
XMAY ta  dirty tax vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=1
XMA1 a1  cpout ta vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1
XMA2 a2  dump  ta vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1
XMA3 a1  a1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=1
XMA4 a2  a2  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=1
XMA5 oa  a1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=1
XMA6 a3  a2  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=1
XMA7 a3  a3  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=1
XMA8 oa  a3  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=1
XMBB iap iap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4
XMBT tb  iap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=1
XMBX tbx iap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8 m=1
XMBY tb  dirtyb tbx vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XMB1 b1  cpout tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=1
XMB2 b2  dump  tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=1
XMB3 b1  b1  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 m=1
XMB4 b2  b2  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 m=1
XMB5 oa  b1  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 m=1
XMB6 b3  b2  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 m=1
XMB7 b3  b3  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=1
XMB8 oa  b3  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=1
XGN  oa  se  vca vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XGP  oa  seb vca vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XGUN oa  dirty  gu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XGUP oa  dirtyb gu vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XRZ  vca rz  vss sky130_fd_pr__res_xhigh_po_0p35 l=7.5
XMCA vdd rz  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 m=1
* vca itself is a high-impedance node behind Rz: post-layout it couples
* ~10 fF to the holder-switch drives s1/s2 (1.2 V swing) and jumped 80 mV when
* dirty set.  XCVA (~0.25 pF, Rz.C 10 ns, far above the loop crossover) holds it.
XCVA vss vca vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 m=1
.ends cp
