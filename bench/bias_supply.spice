* bias_supply: output currents of the bias cell over vdd 1.1..1.3 V.
* Pump side emulated by voltage sources at the worst end of the compliance
* ranges in cells/cp/NEEDS.md: sinks iqp_dn 0.55 V, ism_up 0.25 V; sources
* iqp_up 0.55 V, isrc_up 0.7 V.  Pin bias open.
*   dev_pct   max over outputs of (max-min)/mean*100 over the sweep
*   <out>_uA  each output at vdd = 1.2 V
*   <out>_dev_pct  that output's deviation
*   trim_ratio iqp_dn with 5 uA sourced into pin bias / without (expect ~2)
*   iq_ref_uA supply current at 1.2 V minus the PMOS output currents
*             (reference, cascode biases, distribution, start-up)
@LIB@
.option seed=@SEED@
.temp @TEMP@
.include "@NET:bias@"
vdd vdd 0 1.2
xb vdd 0 nbias iqp_up iqp_dn ism_up isrc_up bias
vqd iqp_dn  0 0.55
vsu ism_up  0 0.25
vqu iqp_up  0 0.55
vru isrc_up 0 0.7
* external reference input (pin bias): 0 for the sweep, 5 uA for the trim check
ibx 0 nbias dc 0
.control
dc vdd 1.1 1.3 0.01
let iqp_dn  = -i(vqd)*1e6
let ism_up  = -i(vsu)*1e6
let iqp_up  = i(vqu)*1e6
let isrc_up = i(vru)*1e6
let iref = -i(vdd)*1e6 - iqp_up - isrc_up
let dev = 0
foreach o iqp_up iqp_dn ism_up isrc_up
  let d = (vecmax({$o}) - vecmin({$o})) / mean({$o}) * 100
  let v = {$o}[10]
  echo "RES {$o}_uA $&v"
  echo "RES {$o}_dev_pct $&d"
  if d > dev
    let dev = d
  end
end
let q = iref[10]
echo "RES dev_pct $&dev"
echo "RES iq_ref_uA $&q"
* trim check: 5 uA sourced into pin bias at 1.2 V should double every output
let base = iqp_dn[10]
set bv = "$&base"
alter vdd dc = 1.2
alter ibx dc = 5u
op
let tr = -i(vqd)*1e6 / $bv
echo "RES trim_ratio $&tr"
.endc
.end
