* bias_startup: start-up of the bias cell from the zero-current state (uic,
* every node at 0 V).  Four copies, each with its own supply ramp from 0 V:
*   a: 0->1.1 V in 1 ns   b: 0->1.3 V in 1 ns   c: 0->1.1 V in 1 ms   d: 0->1.3 V in 1 ms
* Pump side held by sources at the worst compliance ends of cells/cp/NEEDS.md
* (iqp_dn 0.55 V, ism_up 0.25 V, iqp_up 0.55 V, isrc_up 0.7 V).
* tstart (us) = for each copy and output: last time the output is outside
* +-2 % of its final value (value at tstop), minus the time the ramp reaches
* its final value (clipped at 0); worst over copies and outputs.
* start_ok = 1 if every output of every copy (16) ends above 50 % of its
* nominal and settled before the last 2 us.  n_out_ok = outputs above 50 %.
@LIB@
.option seed=@SEED@
* gear: trapezoidal rings in source branch currents at large steps
.option method=gear
.temp @TEMP@
.include "@NET:bias@"
.subckt tb vdd
xb vdd 0 nb qu qd su ru bias
vqd qd 0 0.55
vsu su 0 0.25
vqu qu 0 0.55
vru ru 0 0.7
.ends
vda da 0 pwl(0 0 1n 1.1)
vdb db 0 pwl(0 0 1n 1.3)
vdc dc 0 pwl(0 0 1m 1.1)
vdd dd 0 pwl(0 0 1m 1.3)
xa da tb
xb db tb
xc dc tb
xd dd tb
.control
tran 0.1u 1.04m 0 2u uic
let tw = 0
let npass = 0
let w = i(v.xa.vqu)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-9
if tl > tw
  let tw = tl
end
if f > 5.0
  let npass = npass + 1
end
let w = -i(v.xa.vqd)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-9
if tl > tw
  let tw = tl
end
if f > 5.0
  let npass = npass + 1
end
let w = -i(v.xa.vsu)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-9
if tl > tw
  let tw = tl
end
if f > 2.5
  let npass = npass + 1
end
let w = i(v.xa.vru)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-9
if tl > tw
  let tw = tl
end
if f > 2.5
  let npass = npass + 1
end
let w = i(v.xb.vqu)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-9
if tl > tw
  let tw = tl
end
if f > 5.0
  let npass = npass + 1
end
let w = -i(v.xb.vqd)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-9
if tl > tw
  let tw = tl
end
if f > 5.0
  let npass = npass + 1
end
let w = -i(v.xb.vsu)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-9
if tl > tw
  let tw = tl
end
if f > 2.5
  let npass = npass + 1
end
let w = i(v.xb.vru)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-9
if tl > tw
  let tw = tl
end
if f > 2.5
  let npass = npass + 1
end
let w = i(v.xc.vqu)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-3
if tl > tw
  let tw = tl
end
if f > 5.0
  let npass = npass + 1
end
let w = -i(v.xc.vqd)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-3
if tl > tw
  let tw = tl
end
if f > 5.0
  let npass = npass + 1
end
let w = -i(v.xc.vsu)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-3
if tl > tw
  let tw = tl
end
if f > 2.5
  let npass = npass + 1
end
let w = i(v.xc.vru)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-3
if tl > tw
  let tw = tl
end
if f > 2.5
  let npass = npass + 1
end
let w = i(v.xd.vqu)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-3
if tl > tw
  let tw = tl
end
if f > 5.0
  let npass = npass + 1
end
let w = -i(v.xd.vqd)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-3
if tl > tw
  let tw = tl
end
if f > 5.0
  let npass = npass + 1
end
let w = -i(v.xd.vsu)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-3
if tl > tw
  let tw = tl
end
if f > 2.5
  let npass = npass + 1
end
let w = i(v.xd.vru)*1e6
let f = w[length(w)-1]
let m = abs(w - f) gt 0.02*abs(f)
let tl = vecmax(time * m) - 1e-3
if tl > tw
  let tw = tl
end
if f > 2.5
  let npass = npass + 1
end
* a copy that settles only in the last microseconds has not started
let tend = time[length(time)-1]
let ok = 0
if npass = 16
  let ok = 1
end
if tw > tend - 1.002m
  let ok = 0
end
if tw < 0
  let tw = 0
end
let tus = tw*1e6
echo "RES tstart_us $&tus"
echo "RES start_ok $&ok"
echo "RES n_out_ok $&npass"
.endc
.end
