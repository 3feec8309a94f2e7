* cp_deadzone -- average-current gain of the whole block (opcrab: PFD, Shoji
* chains, pump, bias; bias pin open) for phase errors under 10 ps, against the
* gain at 1 ns.  ref: ideal 8 MHz clock; div: the same clock written as a PWL
* (built in .control) whose rising edge k is shifted by dl[k] (dl > 0: div
* late, ref leads, UP).  cpout is held at 0.6 V by the source vo; the charge
* of cycle k is the integral of i(vo) over the reference period centred on
* ref edge k (it holds both pulses).
*
* One transient from the operating point (idle, calibration settled in DC):
*   edges 0..5   zero phase error: the block settles into lock from the DC
*                operating point (the charge per cycle rings by ~0.05 fC and
*                settles to ~0.01 fC within ~5 cycles); Q0a = Q(5),
*                settle check q0_settle_fC = |Q(5) - Q(4)|
*   edges 6..9   +2 -2 -2 +2 ps (ABBA: cancels a linear drift of the locked
*                charge, which matters most for the smallest charge)
*   edges 10..13 +5 -5 +10 -10 ps
*   edge 14      zero again: Q0b (q0_drift_fC = Q0b - Q0a)
*   edges 15,16  +1 ns, -1 ns
* Alternating signs keep the average single-sided charge into the dump node at
* zero, so the slow calibration loop stays at its locked trim and every point
* is measured in the same settled state (a steady phase error retrims the DN
* sink over ~25 cycles, which changes the gain by the same few % at 10 ps and
* at 1 ns; see tests/31_cp_dyn.test.tcl notes).  1 ns single-sided per cycle
* is below the dirty-holder threshold (~2 ns average, cells/cp/cp.spice).
* gain(t) = (Q(+t) - Q(-t)) / (2t) (2 ps: from the ABBA sum);  dz_dev_pct = worst 100 |gain(t)/gain(1ns) - 1|
* over t = 2, 5, 10 ps.  Also one-sided: (Q(+t) - Q0)/t and (Q0 - Q(-t))/t
* against the same at 1 ns, Q0 linear between Q0a and Q0b (dz_onesided_pct, info).
* Numerics: the small charges (0.15 fC at 2 ps) need tight tolerances.  With
* ngspice defaults (trap, reltol 1e-3, chgtol 1e-14 C) the 2 ps gain was off by
* 10-25 %; trapezoidal at reltol 1e-6 still jumped by 0.2 fC from cycle to cycle
* at tt (trap ringing).  gear, reltol=1e-6, trtol=1 matched gear at reltol
* 1e-5, trtol 1, chgtol 1e-16 within 0.001 fC per cycle (tt) and 0.1
* percentage points of dz_dev (fs), at half the cost (~2 core-min at tt).
* reltol 3e-6 (issue 23; dz_dev_pct before -> after, CPU-s per deck):
*   sch ss_1v1_125 (least margin)  4.37 -> 4.60   165 -> 101
*   sch fs_1v2_27                  4.33 -> 4.42   169 -> 101
*   sch+wire ss / tt / sf / ff / fs  4.34 / 2.01 / 0.99 / 1.26 / 3.60
*                                -> 4.54 / 2.14 / 0.96 / 1.33 / 3.78   139-160 -> 95-115
* every move under a tenth of the margin to 10 % (0.56 points); reltol 1e-5
* moved ss by 0.93 points (not taken), 2e-6 cost 120 CPU-s for 4.51.
* Validity: dz_dev_pct is written only if the lock has settled (q0_settle_fC
* < 0.05 fC, |q0_drift_fC| < 0.1 fC; dz_settled 1/0).
* Figures: dz_dev_pct, dz_g2_pct, dz_g5_pct, dz_g10_pct (signed deviations),
* g1n_uA, q0_fC, q0_drift_fC, q0_settle_fC, dz_onesided_pct.
* deadzone.txt: columns dl (s), Q (C) for the measured edges.
@LIB@
.option seed=@SEED@ method=gear reltol=3e-6 trtol=1 klu
.temp @TEMP@
.include @NET:pfd@
.include @NET:shoji@
.include @NET:cp@
.include @NET:bias@
.include @NET:opcrab@
vdd vdd 0 @VDD@
vref ref 0 pulse(0 @VDD@ 70n 50p 50p 62.45n 125n)
vdiv div 0 pwl(0 0 1n 0)
vo cpout 0 0.6
x1 vdd 0 ref div cpout nbias opcrab
* PFD held idle in the op (.ic, released at t=0): why in bench/cp_locked.spice
.ic v(x1.up_p)=0 v(x1.dn_p)=0
.control
let tp = 125e-9
let vh = @VDD@
let ncyc = 18
let dl = vector(ncyc)*0
* 2 ps as ABBA (+ - - +: cancels a linear drift of the locked charge), 5 and
* 10 ps as +/- pairs (drift error there ~0.4 %), then 1 ns
let dl[6] = 2e-12
let dl[7] = -2e-12
let dl[8] = -2e-12
let dl[9] = 2e-12
let dl[10] = 5e-12
let dl[11] = -5e-12
let dl[12] = 10e-12
let dl[13] = -10e-12
let dl[15] = 1e-9
let dl[16] = -1e-9
* div: rising edge k at 70n + k tp + dl[k], 50 ps edges, high 62.45 ns
let pw = vector(2 + 8*ncyc)
let pw[0] = 0
let pw[1] = 0
let k = 0
while k < ncyc
  let tr = 70e-9 + k*tp + dl[k]
  let j = 2 + 8*k
  let pw[j] = tr
  let pw[j+1] = 0
  let pw[j+2] = tr + 50e-12
  let pw[j+3] = vh
  let pw[j+4] = tr + 62.5e-9
  let pw[j+5] = vh
  let pw[j+6] = tr + 62.55e-9
  let pw[j+7] = 0
  let k = k + 1
end
alter @vdiv[pwl] = pw
let tstop = 70e-9 + 16.5*tp + 1e-9
tran 2n $&tstop
let q = vector(ncyc)*0
let k = 3
while k < 17
  let ta = 70e-9 + (k-0.5)*tp
  let tb = ta + tp
  meas tran qk integ i(vo) from=$&ta to=$&tb
  let q[k] = qk
  let k = k + 1
end
* zero-phase reference, linear between edge 5 (Q0a) and edge 14 (Q0b)
let q0 = vector(ncyc)
let k = 0
while k < ncyc
  let q0[k] = q[5] + (q[14] - q[5])*(k - 5)/9
  let k = k + 1
end
let g1 = (q[15] - q[16])/2e-9
let gp1 = (q[15] - q0[15])/1e-9
let gm1 = (q0[16] - q[16])/1e-9
let g2 = (q[6] - q[7] - q[8] + q[9])/8e-12
let g5 = (q[10] - q[11])/10e-12
let g10 = (q[12] - q[13])/20e-12
let dv = vector(3)
let dv[0] = 100*(g2/g1 - 1)
let dv[1] = 100*(g5/g1 - 1)
let dv[2] = 100*(g10/g1 - 1)
let os = vector(6)
let os[0] = 100*((q[6] - q0[6] + q[9] - q0[9])/4e-12/gp1 - 1)
let os[1] = 100*((q0[7] - q[7] + q0[8] - q[8])/4e-12/gm1 - 1)
let os[2] = 100*((q[10] - q0[10])/5e-12/gp1 - 1)
let os[3] = 100*((q0[11] - q[11])/5e-12/gm1 - 1)
let os[4] = 100*((q[12] - q0[12])/10e-12/gp1 - 1)
let os[5] = 100*((q0[13] - q[13])/10e-12/gm1 - 1)
let d2 = dv[0]
let d5 = dv[1]
let d10 = dv[2]
let worst = vecmax(abs(dv))
let osw = vecmax(abs(os))
let g1u = g1*1e6
let q0f = 0.5*(q[5] + q[14])*1e15
let drf = (q[14] - q[5])*1e15
let stf = abs(q[5] - q[4])*1e15
* a gain from an unsettled lock is not a measurement: then dz_dev_pct is
* left out (the spec row reads "missing", FAIL) and dz_settled says why
let ok = 1
if stf > 0.05
  let ok = 0
end
if abs(drf) > 0.1
  let ok = 0
end
if ok > 0
  echo "RES dz_dev_pct $&worst"
end
echo "RES dz_settled $&ok"
echo "RES dz_g2_pct $&d2"
echo "RES dz_g5_pct $&d5"
echo "RES dz_g10_pct $&d10"
echo "RES g1n_uA $&g1u"
echo "RES q0_fC $&q0f"
echo "RES q0_drift_fC $&drf"
echo "RES q0_settle_fC $&stf"
echo "RES dz_onesided_pct $&osw"
echo "# edge dl(s) Q(C)" > @BUILD@/deadzone.txt
let k = 3
while k < 17
  let a = dl[k]
  let b = q[k]
  echo "$&k $&a $&b" >> @BUILD@/deadzone.txt
  let k = k + 1
end
.endc
.end
