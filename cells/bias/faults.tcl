# Planted faults of the bias cell (see tools/faults.tcl).
faults::def bias_nostart bias/bias.spice {^xmsu  x   vn } {xmsu  x   vdd } \
    "start-up pull-up held off: the reference must stay in its zero-current state (bias_startup start_ok 0)"
faults::def bias_nocasc bias/bias.spice {^xmc2  vp  vnc d2 } {xmc2  vp  vp  d2 } \
    "core NMOS cascode made a diode: MN2 drain follows vdd, supply rejection lost (bias_supply dev_pct)"
faults::def bias_noctat bias/bias.spice {^xmrc  ar  o } {xmrc  ar  vdd } \
    "CTAT copy into the unit current switched off: outputs fall to the PTAT half and drift with temperature (bias_temp tc_pct)"
