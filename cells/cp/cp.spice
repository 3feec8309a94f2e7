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
.subckt cp vdd vss up upb dn dnb cpout ibp ibn ian iap
*
* ---- UP source M4u (static), PMOS at 0.125 uA per um of W (L=2) ----------
* MPD diode (W=80, 10 uA) -> MPU output (W=610, 76 uA).  Matched devices are
* written as single wide devices (the layout folds them): see README "MC".
XMPD ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 m=1
XMPU pu  ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=610 l=2 m=1 ad=92 as=92 pd=610 ps=610
*
* ---- DN sink M4d (static), NMOS L=2 ---------------------------------------
* MND diode (W=50) carries ibn (10 uA) minus the trim (0..5 uA); MNU W=440
XMND ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 m=1
XMNU pd  ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=440 l=2 m=1 ad=66 as=66 pd=440 ps=440
*
* ---- DN trim: NMOS pair steals a fraction x of MTT's 5 uA from the DN diode (gate vca)
* or from vdd (gate ian, the reference): DN = 8.8 (10u - x 5u), x in 0..1,
* i.e. 44 .. 88 uA: -41 % .. +17 % around 75 uA (asymmetric on purpose, README)
XMTT tt  ian vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=4
XMT1 ibn vca tt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=1
XMT2 vdd ian tt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=1
*
* ---- steering switches (the paper's input pairs, moved to the output) ------
XSUO cpout upb pu vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
XSUD dump  up  pu vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
XSDO cpout dn  pd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 ad=1.5 as=1.5 pd=10.6 ps=10.6
XSDD dump  dnb pd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 ad=1.5 as=1.5 pd=10.6 ps=10.6
*
* ---- dump holder ("bleed" followers): enabled while busy and for ~10 ns
* after, they keep dump (and so pu/pd) at V(cpout) while one side pulses.
* Pull-up: native NMOS follower XHU (gate gu = cpout + Vgs of replica XHUR).
* Pull-down: PMOS follower XHD (gate gd = cpout - Vsg of replica XHDR).
* Replica bias currents from tiny mirrors (~0.1 uA); mim caps tie gu/gd to cpout.
XHUI gu  ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=1
XHUR gu  gu  cpout vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=1
XHUS hsd ce  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1
XHU  hsd gu  dump vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=100 ad=0.3 as=0.3 pd=2.6 ps=2.6
XHUC gu  cpout sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XHDI gd  ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 m=1
XHDR gd  gd  cpout cpout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XHDS hdd ceb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1
XHD  hdd gd  dump dump sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=200 ad=0.3 as=0.3 pd=2.6 ps=2.6
XHDC gd  cpout sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
* dump capacitor (small-phase charge sharing: C_dump >> C_pd)
XCD  dump vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1
*
* ---- timing: busy = up | dn; ce rises ~10 ns after busy falls (holder off),
* se rises ~15 ns after ce (calibration sample on); both fall with busy.
XLN1 busy upb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XLN2 busy dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XLN3 busy upb ln  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLN4 ln   dnb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLD0 ld1  ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1
XLD1 cd   busy ld1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XLD2 cd   busy vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=1
XLDC vss  cd  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1
XLI1 ceb  cd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLI2 ceb  cd  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLI3 ce   ceb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLI4 ce   ceb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLE0 le1  ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1
XLE1 cd2  ceb le1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
XLE2 cd2  ceb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=1
XLEC vss  cd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.5 m=1
XLJ1 seb  cd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLJ2 seb  cd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XLJ3 se   seb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=1
XLJ4 se   seb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
* sample gate dump -> ds (the amp sees dump only in the quiet window)
XGN  dump se  ds vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1
XGP  dump seb ds vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1
*
* ---- calibration amplifier: vca = A (V(cpout) - V(ds)), complementary inputs
XMAB ian ian vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=4
XMAT ta  ian vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=1
XMA1 aa  cpout ta vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
XMA2 vca ds    ta vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
XMA3 aa  aa  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
XMA4 vca aa  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
XMBB iap iap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4
XMBT tb  iap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=1
XMB1 ab  cpout tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=1
XMB2 vca ds    tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=1
XMB3 ab  ab  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 m=1
XMB4 vca ab  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 m=1
* integrating capacitor on vca: PMOS gate cap to vdd (inverted, ~1.7 pF)
XMCA vdd vca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 m=1
.ends cp
