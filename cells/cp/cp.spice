* OPCRAB charge pump (after the paper's Fig. 4) with replica-bias feedback.
* Hand-written; sky130_fd_pr devices only.  See README.md for topology/sizes.
*
* Pins: vdd vss up upb dn dnb cpout iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn
*   up/upb   : differential UP drive (from Shoji chains), up=1 -> source Iup
*   dn/dnb   : differential DN drive, dn=1 -> sink Idn
*   iqp_up   : bias SOURCES 40 uA into this pin (NMOS diode, up steering tail)
*   iqp_dn   : bias SINKS   40 uA from this pin (PMOS diode, dn steering tail)
*   ism_up   : bias SINKS    5 uA from this pin (PMOS diode, up bleed M5u/M6u)
*   ism_dn   : bias SOURCES  5 uA into this pin (NMOS diode, dn bleed M5d/M6d)
*   isrc_up  : bias SOURCES  5 uA into this pin (NMOS diode, amp A tail)
*   isrc_dn  : bias SOURCES  5 uA into this pin (it is the amp B PMOS-pair tail)
.subckt cp vdd vss up upb dn dnb cpout iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn
*
* All matched devices are built from one unit per role; the replica uses the
* same unit at 1/4 of the finger count (no narrow-width scaling).
* ---------------- UP side: NMOS pair steers Iqp, PMOS mirror M3u:M4u = 1:2 --
* tail: 1:1 mirror of iqp_up (40 uA); the UP current is the reference
XMBU  iqp_up iqp_up vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=16
XMTU  tlu    iqp_up vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=16
* steering pair M1u (to mirror) / M2u (dump)
XM1U  gu   up  tlu vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=4
XM2U  vdd  upb tlu vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=4
* diode M3u and output M4u (1:2, 37.5 uA -> 75 uA)
XM3U  gu    gu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8
XM4U  cpout gu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=16
* bleed: M5u diode takes ism_up, M6u pulls the mirror gate up with 2.5 uA (4/8)
XM5U  ism_up ism_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=8
XM6U  gu     ism_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=4
*
* ---------------- DN side: PMOS pair steers Iqp, NMOS mirror M3d:M4d = 1:2 --
* tail: fixed 20 uA (8/16 of iqp_dn) + trim (amp A, vca)
XMBD  iqp_dn iqp_dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=16
XMTD  tld    iqp_dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=8
XMTT  tld    vca    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=12
XM1D  gd   dnb tld vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4
XM2D  vss  dn  tld vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4
XM3D  gd    gd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=8
XM4D  cpout gd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=16
XM5D  ism_dn ism_dn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=8
XM6D  gd     ism_dn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=4
*
* ---------------- Replica of both ON paths (1/4 fingers), output node rx ----
XMTUR tlur iqp_up vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=4
XM1UR gur  vdd tlur vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=1
XM3UR gur  gur vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2
XM4UR rx   gur vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4
XM6UR gur  ism_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=1
XMTDR tldr iqp_dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=2
XMTTR tldr vca    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=3
XM1DR gdr  vss tldr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1
XM3DR gdr  gdr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=2
XM4DR rx   gdr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=4
XM6DR gdr  ism_dn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=1
*
* ---------------- Feedback amplifier: complementary-input OTA ----------------
* vca = A*(V(cpout)-V(rx)) trims the DN tail (XMTT/XMTTR) so that the DN
* replica sinks what the UP replica sources at V(rx)=V(cpout).
*   lvt NMOS pair (XMA1/2, PMOS mirror load) works for V(cpout) >~ 0.45 V,
*   lvt PMOS pair (XMB1/2, NMOS mirror load) works for V(cpout) <~ VDD-0.4 V;
*   both output branches meet at vca (currents summed, one high-Z node).
XMAB1 isrc_up isrc_up vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=1
XMAT1 ta1     isrc_up vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=1
XMA1  aa  cpout ta1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=1
XMA2  vca rx    ta1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=1
XMA3  aa  aa  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1
XMA4  vca aa  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1
* amp B tail: the bias PMOS source feeds isrc_dn (= tail node) directly
XMB1  ab  cpout isrc_dn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=1
XMB2  vca rx    isrc_dn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=1
XMB3  ab  ab  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=1
XMB4  vca ab  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=1
* compensation: PMOS gate capacitor on vca (to vdd)
XMCA  vdd vca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 m=1
.ends cp
