* cp_mismatch -- UP and DN pump currents vs a held cpout, through the real
* steering path.  The cp inputs (what the Shoji chains drive) are forced by
* DC levels: run 1 UP on/DN off, run 2 DN on/UP off; cpout is a voltage
* source swept 0.10..1.10 V in 25 mV steps.  The feedback loop is live in
* both runs (it only sees the replica, never the switched path).
* Figures: mism_pct (worst |Iup-Idn|/mean over 0.25..0.95 V), span_lo_V /
* span_hi_V (widest contiguous span around 0.6 V with mismatch below 2 % at
* tt_* corners, 5 % otherwise), icp_uA (mean of Iup, Idn at 0.6 V).
@LIB@
.option seed=@SEED@
.temp @TEMP@
.include @NET:cp@
vdd vdd 0 @VDD@
* bias stand-in (ideal, bench only) until cells/bias matches cells/cp/NEEDS.md
ibu vdd iqp_up 40u
ibd iqp_dn 0 40u
imu ism_up 0 5u
imd vdd ism_dn 5u
isu vdd isrc_up 5u
isd vdd isrc_dn 5u
vup up 0 @VDD@
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 @VDD@
vo cpout 0 0.6
x1 vdd 0 up upb dn dnb cpout iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn cp
.control
set cname = "@CORNER@"
strslice pre "$cname" 0 3
let lim = 5
strcmp cmpr "$pre" "tt_"
if $cmpr = 0
  let lim = 2
end
dc vo 0.1 1.1 0.025
let iup = i(vo)
alter vup 0
alter vupb @VDD@
alter vdn @VDD@
alter vdnb 0
dc vo 0.1 1.1 0.025
let iu = dc1.iup
let idn = -i(vo)
let mm = 100*abs(iu - idn)/(0.5*(iu+idn))
let vv = v(cpout)
let n = length(vv)
let worst = 0
let k = 0
let i6 = 0
while k < n
  if vv[k] > 0.2499 and vv[k] < 0.9501
    if mm[k] > worst
      let worst = mm[k]
    end
  end
  if abs(vv[k] - 0.6) < 0.001
    let i6 = k
  end
  let k = k + 1
end
let lo = i6
while lo > 0 and mm[lo-1] < lim
  let lo = lo - 1
end
let hi = i6
while hi < n-1 and mm[hi+1] < lim
  let hi = hi + 1
end
let slo = vv[lo]
let shi = vv[hi]
let icp = 0.5e6*(iu[i6] + idn[i6])
echo "RES mism_pct $&worst"
echo "RES span_lo_V $&slo"
echo "RES span_hi_V $&shi"
echo "RES icp_uA $&icp"
let iu6 = iu[i6]*1e6
let id6 = idn[i6]*1e6
echo "RES iup06_uA $&iu6"
echo "RES idn06_uA $&id6"
echo "RES lim_pct $&lim"
print vv iu idn mm > @BUILD@/sweep.txt
.endc
.end
