* cp_transfer -- average pump current against phase error through the real
* block (opcrab: PFD, Shoji chains, pump, bias; bias pin open, so the bias
* cell's own reference sets the currents), cpout held by a source.
*
* Phase RAMP, not separate points: ref is 8 MHz (T = 125 ns); div has period
* T + D, so its edge slides by D per cycle and the phase error of cycle k is
* phi_k = 2 pi (d0 + k D)/T, swept from beyond -0.9 pi to +0.9 pi in one
* transient.  Why: the pump's calibration loop and dump holder settle in
* ~1 us, so a point started from the operating point is not in steady state
* after a few cycles; a slow ramp (D = 2 ns/cycle at 0.6 V, 1.6 % of T) keeps
* every cycle quasi-static, as in a real acquisition, at a fraction of the
* cost.  The first cycles (phase below -0.9 pi) are settling and not scored.
* 0.6 V: D = 2 ns (57 points over +-0.9 pi); span ends 0.25 / 0.95 V:
* D = 5 ns (23 points).
* Charge per cycle: integral of i(cpout) over [t_ref - T/2, t_ref + T/2]
* (contains both pulses for |phi| <= 0.9 pi); Iavg = Q/T.
* Ideal: I phi/(2 pi), I = the block's own pump current at that voltage =
* mean of |i(cpout)| in the middle of the longest DN pulse (first scored
* cycle) and the longest UP pulse (last scored cycle).  Full scale
* FS = 0.45 I (the ideal at 0.9 pi, spec/rationale.md).
* Figures: lin_err_pct = worst |Iavg - ideal|/FS over all cycles and the three
* voltages (%); lin06_pct, lin025_pct, lin095_pct; i06_uA; npts06.
* transfer.txt: columns phi (rad), Iavg (A), ideal (A), V.
@LIB@
* default reltol: 1e-4 gave 0.25 %FS at tt against 0.42 %FS here, 4x the time.
* Step at most 4 ns (issue 23; was the 1 ns print step's default): lin_err_pct
* tt ss ff sf fs .200 .649 .099 .115 .229 -> .184 .649 .090 .112 .226 (sch),
* .209 .500 .105 .111 .240 -> .208 .494 .107 .113 .239 (sch+wire), pex tt .461
* -> .420, ff .372 -> .368, ss 1.135 -> 1.128; 18-26 % fewer iterations.  8 ns
* moved ff by .57 %FS; reltol 3e-3 and trtol 14 moved tt and ss by .26-.36.
* KLU takes the same steps (every figure identical, sch tt ss fs and pex tt
* ss ff) and halves the extracted decks (450-470 -> 241-254 CPU-s).
.option seed=@SEED@ klu
.temp @TEMP@
.include @NET:pfd@
.include @NET:shoji@
.include @NET:cp@
.include @NET:bias@
.include @NET:opcrab@
vdd vdd 0 @VDD@
vref ref 0 pulse(0 @VDD@ 100n 50p 50p 62.45n 125n)
vdiv div 0 pulse(0 @VDD@ 100n 50p 50p 62.45n 126n)
vo cpout 0 0.6
x1 vdd 0 ref div cpout nbias opcrab
* PFD held idle in the op (.ic, released at t=0): why in bench/cp_locked.spice
.ic v(x1.up_p)=0 v(x1.dn_p)=0
.control
let tp = 125e-9
let worst = 0
echo "# phi Iavg ideal V" > @BUILD@/transfer.txt
foreach vv 0.6 0.25 0.95
  setplot const
  if $vv = 0.6
    let dd = 2e-9
    let nset = 8
  else
    let dd = 5e-9
    let nset = 4
  end
  * first scored cycle: the smallest k with d0 + k D >= -0.45 T
  let d0 = -0.45*tp - nset*dd
  let tdiv = 100e-9 + d0
  let per = tp + dd
  let ncyc = nset + floor(0.9*tp/dd + 1e-6) + 1
  let tstop = 100e-9 + (ncyc + 0.5)*tp
  alter vo dc = $vv
  alter @vdiv[pulse] = [ 0 @VDD@ $&tdiv 50p 50p 62.45n $&per ]
  tran 1n $&tstop 0 4n
  let qc = integ(i(vo))
  let nsc = ncyc - nset
  let phis = vector(nsc)
  let iav = vector(nsc)
  let j = 0
  while j < nsc
    let k = nset + j
    let tr = 100e-9 + k*tp
    let ta = tr - 0.5*tp
    let tb = tr + 0.5*tp
    meas tran qa find qc at=$&ta
    meas tran qb find qc at=$&tb
    let phis[j] = 2*pi*(d0 + k*dd)/tp
    let iav[j] = (qb - qa)/tp
    let j = j + 1
  end
  * pump current: middle of the first (DN) and last (UP) scored pulses
  let tr = 100e-9 + nset*tp
  let wa = tr - 0.45*tp + 15e-9
  let wb = tr - 10e-9
  meas tran idm avg i(vo) from=$&wa to=$&wb
  let tr = 100e-9 + (ncyc-1)*tp
  let wa = tr + 10e-9
  let wb = tr + 0.45*tp - 15e-9
  meas tran ium avg i(vo) from=$&wa to=$&wb
  let icp = 0.5*(abs(idm) + abs(ium))
  let fs = 0.45*icp
  let ideal = icp*phis/(2*pi)
  let er = abs(iav - ideal)/fs*100
  let ew = vecmax(er)
  if ew > worst
    let worst = ew
  end
  let j = 0
  while j < nsc
    let a = phis[j]
    let b = iav[j]
    let c = ideal[j]
    echo "$&a $&b $&c $vv" >> @BUILD@/transfer.txt
    let j = j + 1
  end
  if $vv = 0.6
    echo "RES lin06_pct $&ew"
    let i6 = icp*1e6
    echo "RES i06_uA $&i6"
    echo "RES npts06 $&nsc"
  end
  if $vv = 0.25
    echo "RES lin025_pct $&ew"
  end
  if $vv = 0.95
    echo "RES lin095_pct $&ew"
  end
  destroy all
end
echo "RES lin_err_pct $&worst"
.endc
.end
