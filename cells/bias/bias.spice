* bias -- OPCRAB bias network (issue 4).  Temperature-compensated reference:
* a constant-gm (beta-multiplier) PTAT core on SKY130 lvt devices plus a CTAT
* current V_EB/R2 (vertical PNP, OTA-forced across res_high_po), summed half
* and half into the unit current; start-up, low-voltage cascodes and current
* distribution.  Hand-written; only sky130_fd_pr devices.
* See cells/bias/README.md.
*
* Pins  vdd vss            supply (1.1..1.3 V)
*       bias               reference-current input/trim: gate/drain of the
*                          distribution diode MND (~0.55 V).  Open: the internal
*                          reference sets every output.  A current Iext sourced
*                          into the pin adds to the 5 uA unit (all outputs scale
*                          by (5u+Iext)/5u); sinking current lowers them.
*       NMOS sinks (cascoded; drain >= 0.25 V):
*         iqp_dn 10 uA (m=2, pump ibp), ism_up 5 uA (m=1, pump iap)
*       PMOS sources (cascoded; drain <= vdd-0.35 V):
*         iqp_up 10 uA (m=2, pump ibn), isrc_up 5 uA (m=1, pump ian)
*       (polarities and values follow cells/cp/NEEDS.md)
*
* Unit current I0 = 5 uA = PTAT half (core copy) + CTAT half (V_EB/R2 copy).
* NMOS unit: nfet_01v8_lvt W=8 L=4 (+ cascode W=8 L=1).  PMOS unit:
* pfet_01v8_lvt W=24 L=4 (+ cascode W=24 L=1).  An output's value is (its m)
* x 5 uA: change m of the output device and of its cascode to change it.
* Resistors: all res_high_po_0p35 segments of equal length l=12.7 um
* (R1 = 1 segment, R2 = 10 segments in series).
.subckt bias vdd vss bias iqp_up iqp_dn ism_up isrc_up
* ---- constant-gm core: K=4, R = res_high_po ----
xmn1  vn  vn  vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
xmn2  d2  vn  nr  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=4
xr1   nr  vss vss     sky130_fd_pr__res_high_po_0p35 l=12.7
* NMOS low-voltage cascode on MN2 (gate vnc)
xmc2  vp  vnc d2  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=4
* PMOS mirror, low-voltage cascoded (MP4/MC4 is the input "diode")
xmp3  a3  vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 m=1
xmc3  vn  vpc a3  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 m=1
xmp4  a4  vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 m=1
xmc4  vp  vpc a4  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 m=1
* ---- PMOS cascode bias vpc: high-overdrive PMOS diode fed by a core copy ----
xmbn  vpc vn  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xmbp  vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=1
* ---- NMOS cascode bias vnc: cascoded PMOS copy (1/4 unit) into a
* high-overdrive NMOS diode ----
xmbp2 ab2 vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 m=1
xmbc2 vnc vpc ab2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=1
xmbn2 vnc vnc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=1
* ---- start-up: X high while the core is off -> MS1/MS2 pull vp, vpc low ----
xmsu  x   vn  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=1
xmsd  x   vn  vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
xms1  vp  x   vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1
* MS2 also pulls the PMOS cascode bias low (else the cascodes block start-up)
xms2  vpc x   vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1
* ---- CTAT branch: I_c = V_EB / R2 (about 4.4 uA at 27 C) ----
* PNP (vertical, collector = substrate) biased by an uncascoded PMOS core copy
* (1/4 unit, PTAT, about 1.3 uA; V_EB about 0.69 V at 27 C, 0.81 V at -40 C)
xmpq  ve  vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 m=1
xq    vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
* OTA: NMOS pair (f on the diode side, so the loop through MR is negative),
* tail = core NMOS copy (about 1.3 uA); output o drives MR and its copy MRC
xmt   tl  vn  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xma1  o1  f   tl  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xma2  o   ve  tl  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xma3  o1  o1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1
xma4  o   o1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1
* compensation: PMOS gate capacitor on o (inverted, gate below vdd by ~V_SG)
xcc   vdd o   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 m=1
xmr   f   o   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 m=2
* R2: 10 series segments of the R1 segment
xr2_1  f     r2_1  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_2  r2_1  r2_2  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_3  r2_2  r2_3  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_4  r2_3  r2_4  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_5  r2_4  r2_5  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_6  r2_5  r2_6  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_7  r2_6  r2_7  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_8  r2_7  r2_8  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_9  r2_8  r2_9  vss sky130_fd_pr__res_high_po_0p35 l=12.7
xr2_10 r2_9  vss   vss sky130_fd_pr__res_high_po_0p35 l=12.7
* ---- unit current into MND (pin bias): PTAT half copy + CTAT half copy ----
xmpc  ac  vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 m=1
xmcc  bias vpc ac vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 m=1
xmrc  ar  o   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 m=1
xmrcc bias vpc ar vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 m=1
xmnd  bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
* cascoded NMOS copy into the cascoded PMOS distribution diode (vpd)
xmnc  anc bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
xmncc vpd vnc anc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=1
xmcd  vpd vpc ad  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 m=1
xmpd  ad  vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 m=1
* ---- outputs (polarities and values as cells/cp/NEEDS.md asks) ----
* NMOS sinks, cascoded (gate vnc): iqp_dn 10 uA (m=2), ism_up 5 uA (m=1)
xoqd  nqd     bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=2
xcqd  iqp_dn  vnc  nqd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2
xosu  nsu     bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1
xcsu  ism_up  vnc  nsu vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=1
* PMOS sources, cascoded (gate vpc): iqp_up 10 uA (m=2), isrc_up 5 uA (m=1)
xoqu  pqu     vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 m=2
xcqu  iqp_up  vpc pqu vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 m=2
xoru  pru     vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 m=1
xcru  isrc_up vpc pru vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 m=1
.ends bias
