* bias_supply: output currents of the bias cell over vdd 1.1..1.3 V.
* Pump side emulated by voltage sources at compliance: NMOS sinks 0.4 V,
* PMOS sources 0.7 V.  Pin bias open.
*   dev_pct   max over outputs of (max-min)/mean*100 over the sweep
*   <out>_uA  each output at vdd = 1.2 V
*   trim_ratio iqp_dn with 5 uA sourced into pin bias / without (expect ~2)
*   iq_ref_uA supply current at 1.2 V minus the PMOS output currents
*             (reference, cascode biases, distribution, start-up)
@LIB@
.option seed=@SEED@
.temp @TEMP@
.include "@NET:bias@"
vdd vdd 0 1.2
xb vdd 0 nbias iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn bias
* sinks: drain held at 0.4 V (isrc_dn is a source, see below)
vqd iqp_dn  0 0.4
vsu ism_up  0 0.4
vrd isrc_dn 0 0.7
* sources: drain held at 0.7 V
vqu iqp_up  0 0.7
vsd ism_dn  0 0.7
vru isrc_up 0 0.7
* external reference input (pin bias): 0 for the sweep, 5 uA for the trim check
ibx 0 nbias dc 0
.control
dc vdd 1.1 1.3 0.01
let iqp_dn  = -i(vqd)*1e6
let ism_up  = -i(vsu)*1e6
let isrc_dn = i(vrd)*1e6
let iqp_up  = i(vqu)*1e6
let ism_dn  = i(vsd)*1e6
let isrc_up = i(vru)*1e6
let iref = -i(vdd)*1e6 - iqp_up - ism_dn - isrc_up - isrc_dn
let dev = 0
let d_iqp_up = (vecmax(iqp_up) - vecmin(iqp_up)) / mean(iqp_up) * 100
let v_iqp_up = iqp_up[10]
echo "RES iqp_up_uA $&v_iqp_up"
echo "RES iqp_up_dev_pct $&d_iqp_up"
if d_iqp_up > dev
  let dev = d_iqp_up
end
let d_iqp_dn = (vecmax(iqp_dn) - vecmin(iqp_dn)) / mean(iqp_dn) * 100
let v_iqp_dn = iqp_dn[10]
echo "RES iqp_dn_uA $&v_iqp_dn"
echo "RES iqp_dn_dev_pct $&d_iqp_dn"
if d_iqp_dn > dev
  let dev = d_iqp_dn
end
let d_ism_up = (vecmax(ism_up) - vecmin(ism_up)) / mean(ism_up) * 100
let v_ism_up = ism_up[10]
echo "RES ism_up_uA $&v_ism_up"
echo "RES ism_up_dev_pct $&d_ism_up"
if d_ism_up > dev
  let dev = d_ism_up
end
let d_ism_dn = (vecmax(ism_dn) - vecmin(ism_dn)) / mean(ism_dn) * 100
let v_ism_dn = ism_dn[10]
echo "RES ism_dn_uA $&v_ism_dn"
echo "RES ism_dn_dev_pct $&d_ism_dn"
if d_ism_dn > dev
  let dev = d_ism_dn
end
let d_isrc_up = (vecmax(isrc_up) - vecmin(isrc_up)) / mean(isrc_up) * 100
let v_isrc_up = isrc_up[10]
echo "RES isrc_up_uA $&v_isrc_up"
echo "RES isrc_up_dev_pct $&d_isrc_up"
if d_isrc_up > dev
  let dev = d_isrc_up
end
let d_isrc_dn = (vecmax(isrc_dn) - vecmin(isrc_dn)) / mean(isrc_dn) * 100
let v_isrc_dn = isrc_dn[10]
echo "RES isrc_dn_uA $&v_isrc_dn"
echo "RES isrc_dn_dev_pct $&d_isrc_dn"
if d_isrc_dn > dev
  let dev = d_isrc_dn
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
