* cp_mismatch -- UP and DN pump currents against a held output voltage,
* measured PULSED through the real switches, with the calibration loop live.
* cpout is a voltage source stepped 0.10..1.10 V in 50 mV.  At each step the
* deck starts from the operating point (both switches at dump, the loop
* settled: a DC solution), then
*   run U: UP on (up=1) from 5 ns to 65 ns, Iup = mean i(vo) over 35..65 ns
*   run D: DN on (dn=1) likewise, Idn = -mean i(vo)
* (the loop is frozen while a side is on: the amplifier's sample gate is open).
* Bias: ideal current sources (bench only; the block benches use cells/bias).
* Step at most 1 ns (issue 23; was 0.2 ns, the print step): mism_pct within
* 0.03 points (ss_1v1_125 1.286 -> 1.258, mc9 1.287 -> 1.295), spans and icp
* (0.001 uA) unchanged at the short corners and mc1..mc9; 60 % less CPU.
* Figures: mism_pct = worst 100|Iup-Idn|/mean over 0.25..0.95 V;
*   span_lo_V/span_hi_V = widest contiguous span around 0.6 V with mismatch
*   below 2 % (tt_* corners) or 5 % (others); icp_uA = mean at 0.6 V;
*   iup06_uA, idn06_uA.  mism.txt: columns V Iup Idn (A) mism (%).
@LIB@
.option seed=@SEED@
.temp @TEMP@
.include @NET:cp@
vdd vdd 0 @VDD@
ibp ibp 0 10u
ibn vdd ibn 10u
ian vdd ian 5u
iap iap 0 5u
vup  up  0 pulse(0 @VDD@ 5n 50p 50p 60n 1u)
vupb upb 0 pulse(@VDD@ 0 5n 50p 50p 60n 1u)
vdn  dn  0 pulse(0 0 5n 50p 50p 60n 1u)
vdnb dnb 0 pulse(@VDD@ @VDD@ 5n 50p 50p 60n 1u)
vo cpout 0 0.6
x1 vdd 0 up upb dn dnb cpout ibp ibn ian iap cp
.control
set cname = "@CORNER@"
strslice pre "$cname" 0 3
let lim = 5
strcmp cmpr "$pre" "tt_"
if $cmpr = 0
  let lim = 2
end
* Voltages: corners 0.10..1.10 V in 50 mV (21).  Monte Carlo (mc*): 9 points
* on the rows' grid (0.25 and 0.95 are the span limits, 0.6 the centre):
* the mismatch is smooth in V, and the 30-sample run costs 9/21 as much.
strslice p2 "$cname" 0 2
strcmp cmc "$p2" "mc"
if $cmc = 0
  compose vv values 0.15 0.25 0.35 0.45 0.6 0.75 0.85 0.95 1.05
else
  compose vv start=0.1 stop=1.1001 step=0.05
end
let npt = length(vv)
let iu = vector(npt)
let idn = vector(npt)
let mm = vector(npt)
let k = 0
while k < npt
  setplot const
  let v = vv[k]
  alter vo dc = $&v
  alter @vup[pulse] = [ 0 @VDD@ 5n 50p 50p 60n 1u ]
  alter @vupb[pulse] = [ @VDD@ 0 5n 50p 50p 60n 1u ]
  alter @vdn[pulse] = [ 0 0 5n 50p 50p 60n 1u ]
  alter @vdnb[pulse] = [ @VDD@ @VDD@ 5n 50p 50p 60n 1u ]
  tran 0.2n 66n 0 1n
  meas tran ia avg i(vo) from=35n to=65n
  set sa = "$&ia"
  alter @vup[pulse] = [ 0 0 5n 50p 50p 60n 1u ]
  alter @vupb[pulse] = [ @VDD@ @VDD@ 5n 50p 50p 60n 1u ]
  alter @vdn[pulse] = [ 0 @VDD@ 5n 50p 50p 60n 1u ]
  alter @vdnb[pulse] = [ @VDD@ 0 5n 50p 50p 60n 1u ]
  tran 0.2n 66n 0 1n
  meas tran ib avg i(vo) from=35n to=65n
  set sb = "$&ib"
  destroy all
  setplot const
  let iu[k] = $sa
  let idn[k] = -$sb
  let mm[k] = 100*abs(iu[k] - idn[k])/(0.5*(iu[k] + idn[k]))
  let k = k + 1
end
let worst = 0
let i6 = 0
let k = 0
while k < npt
  if abs(vv[k] - 0.6) < 1e-6
    let i6 = k
  end
  let k = k + 1
end
let k = 0
while k < npt
  if vv[k] > 0.2499 and vv[k] < 0.9501
    if mm[k] > worst
      let worst = mm[k]
    end
  end
  let k = k + 1
end
let lo = i6
while lo > 0 and mm[lo-1] < lim
  let lo = lo - 1
end
let hi = i6
while hi < npt-1 and mm[hi+1] < lim
  let hi = hi + 1
end
let slo = vv[lo]
let shi = vv[hi]
if mm[i6] >= lim
  let slo = 0.6
  let shi = 0.6
end
let icp = 0.5e6*(iu[i6] + idn[i6])
let iu6 = iu[i6]*1e6
let id6 = idn[i6]*1e6
echo "RES mism_pct $&worst"
echo "RES span_lo_V $&slo"
echo "RES span_hi_V $&shi"
echo "RES icp_uA $&icp"
echo "RES iup06_uA $&iu6"
echo "RES idn06_uA $&id6"
echo "RES lim_pct $&lim"
foreach vt 0.25 0.6 0.95
  alter vo dc = $vt
  op
  let xt = 100*@m.x1.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]/@m.x1.xmtt.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "RES trim_x_$vt $&xt"
  destroy all
end
echo "# V Iup Idn mism_pct" > @BUILD@/mism.txt
let k = 0
while k < npt
  let a = vv[k]
  let b = iu[k]
  let c = idn[k]
  let d = mm[k]
  echo "$&a $&b $&c $&d" >> @BUILD@/mism.txt
  let k = k + 1
end
.endc
.end
