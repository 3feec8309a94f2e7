* bias_mc: Monte Carlo (mismatch, tt_mm) of the bias cell, 30 samples in one
* deck: 30 instances, each draws its own mismatch when the deck is parsed
* (.option seed=@SEED@ makes the draw repeatable), so the models load once.
* Run at an mc corner (e.g. mc1); the corner's supply and temperature are not
* used.  DC values are taken from transients (each instance starts from the
* zero state and settles within ~2 us): a transient is far cheaper than an
* operating point of 30 coupled high-gain loops (gmin stepping).
*   27 C: vdd 1.2 V to 10 us, 1.1 V to 15 us, 1.3 V to 20 us; values at the
*         end of each window.   -40 C and 125 C: vdd 1.2 V, value at 10 us.
* Pump side as in bias_supply (iqp_dn 0.55 V, ism_up 0.25 V, iqp_up 0.55 V,
* isrc_up 0.7 V).
*   <out>_uA_s<k>     output of sample k at 1.2 V, 27 C   (k = 1..30)
*   <out>_mean_uA, <out>_sigma_pct, <out>_min_uA, <out>_max_uA  (27 C, 1.2 V)
*   dev_pct_max       worst supply deviation over samples and outputs
*                     (max-min of the 1.1/1.2/1.3 V values over the 1.2 V value)
*   tc_pct_max        worst (max-min)/mean*100 of iqp_up, iqp_dn over
*                     -40/27/125 C, over samples
*   n_samples         30
@LIB@
.option seed=@SEED@
.option method=gear
.include "@NET:bias@"
.subckt tb vdd
xb vdd 0 nb qu qd su ru bias
vqd qd 0 0.55
vsu su 0 0.25
vqu qu 0 0.55
vru ru 0 0.7
.ends
vdd vdd 0 pwl(0 0 1n 1.2 10u 1.2 10.01u 1.1 15u 1.1 15.01u 1.3 20u 1.3)
x1 vdd tb
x2 vdd tb
x3 vdd tb
x4 vdd tb
x5 vdd tb
x6 vdd tb
x7 vdd tb
x8 vdd tb
x9 vdd tb
x10 vdd tb
x11 vdd tb
x12 vdd tb
x13 vdd tb
x14 vdd tb
x15 vdd tb
x16 vdd tb
x17 vdd tb
x18 vdd tb
x19 vdd tb
x20 vdd tb
x21 vdd tb
x22 vdd tb
x23 vdd tb
x24 vdd tb
x25 vdd tb
x26 vdd tb
x27 vdd tb
x28 vdd tb
x29 vdd tb
x30 vdd tb
.control
set ks = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )
set ps = ( qu qd su ru )
let ns = 30
* a_<p>: 27 C 1.2 V; l_<p>: 1.1 V; h_<p>: 1.3 V; c_/w_ (iqp only): -40 / 125 C
foreach p $ps
  let a_{$p} = vector(30)
  let l_{$p} = vector(30)
  let h_{$p} = vector(30)
end
let c_qu = vector(30)
let c_qd = vector(30)
let w_qu = vector(30)
let w_qd = vector(30)
tran 0.1u 20u 0 0.5u uic
let j = 0
foreach k $ks
  foreach p $ps
    meas tran mv find i(v.x{$k}.v{$p}) at=9.9u
    let a_{$p}[j] = abs(mv)*1e6
    meas tran mv find i(v.x{$k}.v{$p}) at=14.9u
    let l_{$p}[j] = abs(mv)*1e6
    meas tran mv find i(v.x{$k}.v{$p}) at=19.9u
    let h_{$p}[j] = abs(mv)*1e6
  end
  let j = j + 1
end
option temp=-40
tran 0.1u 10u 0 0.5u uic
let j = 0
foreach k $ks
  meas tran mv find i(v.x{$k}.vqu) at=9.9u
  let c_qu[j] = abs(mv)*1e6
  meas tran mv find i(v.x{$k}.vqd) at=9.9u
  let c_qd[j] = abs(mv)*1e6
  let j = j + 1
end
option temp=125
tran 0.1u 10u 0 0.5u uic
let j = 0
foreach k $ks
  meas tran mv find i(v.x{$k}.vqu) at=9.9u
  let w_qu[j] = abs(mv)*1e6
  meas tran mv find i(v.x{$k}.vqd) at=9.9u
  let w_qd[j] = abs(mv)*1e6
  let j = j + 1
end
* supply deviation per sample and output (three points, min..max)
let devmax = 0
foreach p $ps
  let mx = a_{$p}
  let mn = a_{$p}
  let mx = mx + (l_{$p} - mx) * (l_{$p} gt mx)
  let mx = mx + (h_{$p} - mx) * (h_{$p} gt mx)
  let mn = mn + (l_{$p} - mn) * (l_{$p} lt mn)
  let mn = mn + (h_{$p} - mn) * (h_{$p} lt mn)
  let d = vecmax((mx - mn) / a_{$p} * 100)
  if d > devmax
    let devmax = d
  end
end
echo "RES dev_pct_max $&devmax"
* temperature spread per sample of iqp_up, iqp_dn (-40, 27, 125 C)
let tcmax = 0
foreach p qu qd
  let mx = a_{$p}
  let mn = a_{$p}
  let mx = mx + (c_{$p} - mx) * (c_{$p} gt mx)
  let mx = mx + (w_{$p} - mx) * (w_{$p} gt mx)
  let mn = mn + (c_{$p} - mn) * (c_{$p} lt mn)
  let mn = mn + (w_{$p} - mn) * (w_{$p} lt mn)
  let t = vecmax((mx - mn) / ((a_{$p} + c_{$p} + w_{$p})/3) * 100)
  if t > tcmax
    let tcmax = t
  end
end
echo "RES tc_pct_max $&tcmax"
let s_iqp_up = a_qu
let s_iqp_dn = a_qd
let s_ism_up = a_su
let s_isrc_up = a_ru
foreach o iqp_up iqp_dn ism_up isrc_up
  let v = s_{$o}
  let m = mean(v)
  let sd = sqrt(mean((v - m)^2) * ns / (ns - 1)) / m * 100
  let mn = vecmin(v)
  let mx = vecmax(v)
  echo "RES {$o}_mean_uA $&m"
  echo "RES {$o}_sigma_pct $&sd"
  echo "RES {$o}_min_uA $&mn"
  echo "RES {$o}_max_uA $&mx"
  let j = 0
  foreach k $ks
    let x = v[j]
    echo "RES {$o}_uA_s{$k} $&x"
    let j = j + 1
  end
end
echo "RES n_samples $&ns"
.endc
.end
