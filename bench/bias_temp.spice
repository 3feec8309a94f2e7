* bias_temp: output currents of the bias cell over temperature, one deck.
* The corner sets process and supply; its own temperature is not used: an
* operating point is solved at each of 12 temperatures -40..125 C (15 C steps)
* with "option temp".  Pump side emulated as in bias_supply (iqp_dn 0.55 V,
* ism_up 0.25 V, iqp_up 0.55 V, isrc_up 0.7 V), pin bias open.
*   <out>_uA_<T>   each output at temperature T (m40 = -40 C)
*   <out>_tc_pct   (max-min)/mean*100 over temperature
*   <out>_mean_uA  mean over temperature
*   tc_pct         worst tc_pct of the pump-reference outputs iqp_up, iqp_dn
*   iq_ref_uA_<T>  supply current minus the PMOS output currents
@LIB@
.option seed=@SEED@
.include "@NET:bias@"
vdd vdd 0 @VDD@
xb vdd 0 nbias iqp_up iqp_dn ism_up isrc_up bias
vqd iqp_dn  0 0.55
vsu ism_up  0 0.25
vqu iqp_up  0 0.55
vru isrc_up 0 0.7
.control
let nt = 12
let a_iqp_up = vector(12)
let a_iqp_dn = vector(12)
let a_ism_up = vector(12)
let a_isrc_up = vector(12)
let k = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  op
  let a_iqp_up[k]  = i(vqu)*1e6
  let a_iqp_dn[k]  = -i(vqd)*1e6
  let a_ism_up[k]  = -i(vsu)*1e6
  let a_isrc_up[k] = i(vru)*1e6
  let q = -i(vdd)*1e6 - a_iqp_up[k] - a_isrc_up[k]
  set tn = $t
  if $t < 0
    let ta = -$t
    set tn = m$&ta
  end
  echo "RES iq_ref_uA_$tn $&q"
  foreach o iqp_up iqp_dn ism_up isrc_up
    let v = a_{$o}[k]
    echo "RES {$o}_uA_$tn $&v"
  end
  let k = k + 1
end
let tcw = 0
foreach o iqp_up iqp_dn ism_up isrc_up
  let m = mean(a_{$o})
  let tc = (vecmax(a_{$o}) - vecmin(a_{$o})) / m * 100
  echo "RES {$o}_tc_pct $&tc"
  echo "RES {$o}_mean_uA $&m"
end
let tcw = (vecmax(a_iqp_up) - vecmin(a_iqp_up)) / mean(a_iqp_up) * 100
let tcd = (vecmax(a_iqp_dn) - vecmin(a_iqp_dn)) / mean(a_iqp_dn) * 100
if tcd > tcw
  let tcw = tcd
end
echo "RES tc_pct $&tcw"
.endc
.end
