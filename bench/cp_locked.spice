* cp_locked -- net charge per reference cycle at zero phase error, and the
* supply current, of the whole block (opcrab: PFD, Shoji chains, pump, bias;
* bias pin open).  ref and div: the same ideal 8 MHz clock (zero phase
* error).  cpout is held by the source vo at 0.6, 0.25 and 0.95 V (one
* transient each, from the operating point: idle, calibration settled in DC).
* Q(k) = integral of i(vo) over the reference period centred on ref edge k
* (it holds both reset pulses; > 0: charge INTO cpout, i.e. UP excess).
* Settling: from the operating point the calibration loop and the dirty holder
* need cycles to reach the locked state.  Process corners run ncyc = 16 edges
* (2 us); Monte Carlo samples (mc*) 10 edges (1.25 us: the CI budget).  The
* figure is the mean of the last 3 cycles, q_settle = |that - mean of the 3
* before|; at the process corners qshort_err = |Q(mean of edges 8..10) - Q(last
* 3)| shows what the short MC window costs.
* iq: mean supply current i(vdd) over the last 3 cycles (the whole block, the
* ideal clock sources are not supplied from vdd).
* Numerics: gear (trapezoidal rang: 3-15 fC single-cycle glitches at fs/ff;
* with trap mc3 did not settle, q_settle 3.6 fC), reltol 3e-4, trtol 14, step
* at most 10 ns.  Until issue 23: reltol 1e-4, trtol 7, 24 edges at the
* process corners (within 0.15-0.35 fC of reltol 1e-5/trtol 1/chgtol 1e-16 at
* ss 1.1 V 125 C 0.25 V and fs 0.95 V).  qnet before -> after (fC):
*   sch tt ss ff sf fs    0.72 0.73 0.84 0.71 2.02 -> 0.83 0.79 0.96 0.65 1.74
*   MC, 30 samples        worst mc3 5.30 -> 5.70; largest move mc15 2.11 -> 2.64
*   sch+wire              0.83 1.06 0.74 1.00 1.68 -> 1.08 1.45 0.88 1.12 1.36
*   pex                   tt 6.67 -> 6.03, ss 8.81 -> 8.38, ff 5.24 -> 5.06 (q_settle
*                         <= 0.35 fC; 150-200 -> 51-55 CPU-s per deck)
* every move under a tenth of the margin to 20 fC at its corner (least: mc3,
* 1.47 fC); q_settle and qshort_err <= 0.07 fC in sch, MC and sch+wire; iq
* within 0.3 uA; 45-63 % fewer transient iterations (16 edges: 12 would leave
* the edges 8..10 of qshort_err inside the last 3).
* Figures: qnet_fC = worst |Q| over the three voltages; q025_fC q06_fC q095_fC
* (signed); q_settle_fC (worst); qshort_err_fC (process corners); iq_uA (worst
* of the three), iq06_uA; ncyc.  qcycles.txt: V, edge k, Q(k) (C).
@LIB@
.option seed=@SEED@ method=gear reltol=3e-4 trtol=14 klu
.temp @TEMP@
.include @NET:pfd@
.include @NET:shoji@
.include @NET:cp@
.include @NET:bias@
.include @NET:opcrab@
vdd vdd 0 @VDD@
vref ref 0 pulse(0 @VDD@ 70n 50p 50p 62.45n 125n)
vdiv div 0 pulse(0 @VDD@ 70n 50p 50p 62.45n 125n)
vo cpout 0 0.6
x1 vdd 0 ref div cpout nbias opcrab
* The PFD's flip-flops are bistable in DC: at some corners and Monte Carlo
* samples the op found UP latched (dirty then set, the calibration frozen in
* a state it never reached): the op holds up_p/dn_p idle (.ic, released at
* t=0), as in block_skew.
.ic v(x1.up_p)=0 v(x1.dn_p)=0
.control
let tp = 125e-9
set cname = "@CORNER@"
strslice pre "$cname" 0 2
let ncyc = 16
strcmp cmpr "$pre" "mc"
if $cmpr = 0
  let ncyc = 10
end
let tstop = 70e-9 + (ncyc + 0.5)*tp + 1e-9
let qw = 0
let sw = 0
let ew = 0
let iw = 0
let vl = vector(3)
let ql = vector(3)
let il = vector(3)
let ix = 0
echo "# V(cpout) edge k Q(k) (C)" > @BUILD@/qcycles.txt
foreach vt 0.6 0.25 0.95
  alter vo dc = $vt
  tran 2n $&const.tstop 0 10n
  let q = vector(const.ncyc + 1)*0
  let k = 1
  while k <= const.ncyc
    let ta = 70e-9 + (k-0.5)*const.tp
    let tb = ta + const.tp
    meas tran qk integ i(vo) from=$&ta to=$&tb
    let q[k] = qk
    let k = k + 1
  end
  let n = const.ncyc
  let qa = (q[n] + q[n-1] + q[n-2])/3
  let qb = (q[n-3] + q[n-4] + q[n-5])/3
  let qs = (q[8] + q[9] + q[10])/3
  let tia = 70e-9 + (n-2.5)*const.tp
  let tib = 70e-9 + (n+0.5)*const.tp
  meas tran idd avg i(vdd) from=$&tia to=$&tib
  let iqv = -idd*1e6
  let qaf = qa*1e15
  let sf = abs(qa - qb)*1e15
  let ef = abs(qa - qs)*1e15
  set s_q = "$&qaf"
  set s_s = "$&sf"
  set s_e = "$&ef"
  set s_i = "$&iqv"
  let k = 1
  while k <= n
    let a = q[k]
    echo "$vt $&k $&a" >> @BUILD@/qcycles.txt
    let k = k + 1
  end
  destroy all
  setplot const
  let vl[ix] = $vt
  let ql[ix] = $s_q
  let il[ix] = $s_i
  let aq = abs($s_q)
  if aq > qw
    let qw = aq
  end
  if $s_s > sw
    let sw = $s_s
  end
  if $s_e > ew
    let ew = $s_e
  end
  if $s_i > iw
    let iw = $s_i
  end
  let ix = ix + 1
end
let q06 = ql[0]
let q025 = ql[1]
let q095 = ql[2]
let i06 = il[0]
echo "RES qnet_fC $&qw"
echo "RES q06_fC $&q06"
echo "RES q025_fC $&q025"
echo "RES q095_fC $&q095"
echo "RES q_settle_fC $&sw"
if ncyc > 10
  echo "RES qshort_err_fC $&ew"
end
echo "RES iq_uA $&iw"
echo "RES iq06_uA $&i06"
echo "RES ncyc $&ncyc"
.endc
.end
