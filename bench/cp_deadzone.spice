* cp_deadzone -- average-current gain of the whole block (opcrab: PFD, Shoji
* chains, pump, bias; bias pin open) for phase errors under 10 ps, against the
* gain at 1 ns.  ref: ideal 8 MHz clock; div: the same clock written as a PWL
* (built in .control) whose rising edge k is shifted by dl[k] (dl > 0: div
* late, ref leads, UP).  cpout is held at 0.6 V by the source vo; the charge
* of cycle k is the integral of i(vo) over the reference period centred on
* ref edge k (it holds both pulses).
*
* One transient from the operating point (idle, calibration settled in DC):
*   edges 0..7   zero phase error: the block settles into lock from the DC
*                operating point (the charge per cycle rings by ~0.05 fC and
*                settles to ~0.01 fC within ~6 cycles); Q0a = Q(7),
*                settle check q0_settle_fC = |Q(7) - Q(6)|
*   edges 8..19  ABBA per magnitude: +t -t -t +t for t = 2, 5, 10 ps (the
*                pattern cancels a linear drift of the locked charge)
*   edge 20      zero again: Q0b (q0_drift_fC = Q0b - Q0a)
*   edges 21,22  +1 ns, -1 ns
* Alternating signs keep the average single-sided charge into the dump node at
* zero, so the slow calibration loop stays at its locked trim and every point
* is measured in the same settled state (a steady phase error retrims the DN
* sink over ~25 cycles, which changes the gain by the same few % at 10 ps and
* at 1 ns; see tests/31_cp_dyn.test.tcl notes).  1 ns single-sided per cycle
* is below the dirty-holder threshold (~1.5 ns average).
* gain(t) = (Q(+t) - Q(-t)) / (2t), from the ABBA sum;  dz_dev_pct = worst 100 |gain(t)/gain(1ns) - 1|
* over t = 2, 5, 10 ps.  Also one-sided: (Q(+t) - Q0)/t and (Q0 - Q(-t))/t
* against the same at 1 ns, Q0 linear between Q0a and Q0b (dz_onesided_pct, info).
* Numerics: the small charges (0.15 fC at 2 ps) need tight tolerances.  With
* ngspice defaults (trap, reltol 1e-3, chgtol 1e-14 C) the 2 ps gain was off by
* 10-25 %; trapezoidal at reltol 1e-6 still jumped by 0.2 fC from cycle to cycle
* at tt (trap ringing).  gear, reltol=1e-6, trtol=1 matched gear at reltol
* 1e-5, trtol 1, chgtol 1e-16 within 0.001 fC per cycle (tt) and 0.1
* percentage points of dz_dev (fs), at half the cost (~80 core-s at tt).
* Figures: dz_dev_pct, dz_g2_pct, dz_g5_pct, dz_g10_pct (signed deviations),
* g1n_uA, q0_fC, q0_drift_fC, q0_settle_fC, dz_onesided_pct.
* deadzone.txt: columns dl (s), Q (C) for the measured edges.
@LIB@
.option seed=@SEED@ method=gear reltol=1e-6 trtol=1 klu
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
.control
let tp = 125e-9
let vh = @VDD@
let ncyc = 24
let dl = vector(ncyc)*0
* ABBA per magnitude: +t -t -t +t (cancels a linear drift of the locked charge)
let mags = vector(3)
let mags[0] = 2e-12
let mags[1] = 5e-12
let mags[2] = 10e-12
let m = 0
while m < 3
  let j = 8 + 4*m
  let dl[j] = mags[m]
  let dl[j+1] = -mags[m]
  let dl[j+2] = -mags[m]
  let dl[j+3] = mags[m]
  let m = m + 1
end
let dl[21] = 1e-9
let dl[22] = -1e-9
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
let tstop = 70e-9 + 22.5*tp + 1e-9
tran 2n $&tstop
let q = vector(ncyc)*0
let k = 5
while k < 23
  let ta = 70e-9 + (k-0.5)*tp
  let tb = ta + tp
  meas tran qk integ i(vo) from=$&ta to=$&tb
  let q[k] = qk
  let k = k + 1
end
* zero-phase reference, linear between edge 7 (Q0a) and edge 20 (Q0b)
let q0 = vector(ncyc)
let k = 0
while k < ncyc
  let q0[k] = q[7] + (q[20] - q[7])*(k - 7)/13
  let k = k + 1
end
let g1 = (q[21] - q[22])/2e-9
let gp1 = (q[21] - q0[21])/1e-9
let gm1 = (q0[22] - q[22])/1e-9
let dv = vector(3)
let os = vector(6)
let m = 0
while m < 3
  let j = 8 + 4*m
  let t = mags[m]
  let g = (q[j] - q[j+1] - q[j+2] + q[j+3])/(4*t)
  let dv[m] = 100*(g/g1 - 1)
  let gp = (q[j] - q0[j] + q[j+3] - q0[j+3])/(2*t)
  let gm = (q0[j+1] - q[j+1] + q0[j+2] - q[j+2])/(2*t)
  let os[2*m] = 100*(gp/gp1 - 1)
  let os[2*m+1] = 100*(gm/gm1 - 1)
  let m = m + 1
end
let d2 = dv[0]
let d5 = dv[1]
let d10 = dv[2]
let worst = vecmax(abs(dv))
let osw = vecmax(abs(os))
let g1u = g1*1e6
let q0f = 0.5*(q[7] + q[20])*1e15
let drf = (q[20] - q[7])*1e15
let stf = abs(q[7] - q[6])*1e15
echo "RES dz_dev_pct $&worst"
echo "RES dz_g2_pct $&d2"
echo "RES dz_g5_pct $&d5"
echo "RES dz_g10_pct $&d10"
echo "RES g1n_uA $&g1u"
echo "RES q0_fC $&q0f"
echo "RES q0_drift_fC $&drf"
echo "RES q0_settle_fC $&stf"
echo "RES dz_onesided_pct $&osw"
echo "# edge dl(s) Q(C)" > @BUILD@/deadzone.txt
let k = 5
while k < 23
  let a = dl[k]
  let b = q[k]
  echo "$&k $&a $&b" >> @BUILD@/deadzone.txt
  let k = k + 1
end
.endc
.end
