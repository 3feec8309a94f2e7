* bias_linestep: +-100 mV supply steps around 1.2 V (10 ns edges):
*   1.2 -> 1.3 V at 10 us, -> 1.2 V at 30 us, -> 1.1 V at 50 us, -> 1.2 V at 70 us
* (the corner's own supply is not used: the steps are around 1.2 V).
* Pump side as in bias_supply (iqp_dn 0.55 V, ism_up 0.25 V, iqp_up 0.55 V,
* isrc_up 0.7 V).
*   <out>_pk_pct  peak |I - I(9.9 us)| / I(9.9 us) * 100 over 10..90 us
*   <out>_ts_us   worst, over the four steps, time from the step to the output
*                 staying within +-1 % of its value at the end of that window
*   ls_pk_pct, ls_ts_us  worst over outputs
@LIB@
.option seed=@SEED@
.option method=gear
.temp @TEMP@
.include "@NET:bias@"
vdd vdd 0 pwl(0 1.2 10u 1.2 10.01u 1.3 30u 1.3 30.01u 1.2 50u 1.2 50.01u 1.1 70u 1.1 70.01u 1.2 90u 1.2)
xb vdd 0 nb qu qd su ru bias
vqd qd 0 0.55
vsu su 0 0.25
vqu qu 0 0.55
vru ru 0 0.7
.control
tran 10n 90u 0 0.2u
let pkall = 0
let tsall = 0
let w = i(vqu)*1e6
meas tran b0 find w at=9.9u
let win = (time gt 10u)
let pk = vecmax(abs(w - b0) * win) / b0 * 100
let ts = 0
meas tran fin find w at=29.9u
let m = (time gt 10u) * (time lt 29.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 10u
if t > ts
  let ts = t
end
meas tran fin find w at=49.9u
let m = (time gt 30u) * (time lt 49.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 30u
if t > ts
  let ts = t
end
meas tran fin find w at=69.9u
let m = (time gt 50u) * (time lt 69.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 50u
if t > ts
  let ts = t
end
meas tran fin find w at=89.9u
let m = (time gt 70u) * (time lt 89.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 70u
if t > ts
  let ts = t
end
let tsu = ts*1e6
echo "RES iqp_up_pk_pct $&pk"
echo "RES iqp_up_ts_us $&tsu"
if pk > pkall
  let pkall = pk
end
if tsu > tsall
  let tsall = tsu
end
let w = -i(vqd)*1e6
meas tran b0 find w at=9.9u
let win = (time gt 10u)
let pk = vecmax(abs(w - b0) * win) / b0 * 100
let ts = 0
meas tran fin find w at=29.9u
let m = (time gt 10u) * (time lt 29.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 10u
if t > ts
  let ts = t
end
meas tran fin find w at=49.9u
let m = (time gt 30u) * (time lt 49.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 30u
if t > ts
  let ts = t
end
meas tran fin find w at=69.9u
let m = (time gt 50u) * (time lt 69.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 50u
if t > ts
  let ts = t
end
meas tran fin find w at=89.9u
let m = (time gt 70u) * (time lt 89.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 70u
if t > ts
  let ts = t
end
let tsu = ts*1e6
echo "RES iqp_dn_pk_pct $&pk"
echo "RES iqp_dn_ts_us $&tsu"
if pk > pkall
  let pkall = pk
end
if tsu > tsall
  let tsall = tsu
end
let w = -i(vsu)*1e6
meas tran b0 find w at=9.9u
let win = (time gt 10u)
let pk = vecmax(abs(w - b0) * win) / b0 * 100
let ts = 0
meas tran fin find w at=29.9u
let m = (time gt 10u) * (time lt 29.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 10u
if t > ts
  let ts = t
end
meas tran fin find w at=49.9u
let m = (time gt 30u) * (time lt 49.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 30u
if t > ts
  let ts = t
end
meas tran fin find w at=69.9u
let m = (time gt 50u) * (time lt 69.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 50u
if t > ts
  let ts = t
end
meas tran fin find w at=89.9u
let m = (time gt 70u) * (time lt 89.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 70u
if t > ts
  let ts = t
end
let tsu = ts*1e6
echo "RES ism_up_pk_pct $&pk"
echo "RES ism_up_ts_us $&tsu"
if pk > pkall
  let pkall = pk
end
if tsu > tsall
  let tsall = tsu
end
let w = i(vru)*1e6
meas tran b0 find w at=9.9u
let win = (time gt 10u)
let pk = vecmax(abs(w - b0) * win) / b0 * 100
let ts = 0
meas tran fin find w at=29.9u
let m = (time gt 10u) * (time lt 29.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 10u
if t > ts
  let ts = t
end
meas tran fin find w at=49.9u
let m = (time gt 30u) * (time lt 49.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 30u
if t > ts
  let ts = t
end
meas tran fin find w at=69.9u
let m = (time gt 50u) * (time lt 69.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 50u
if t > ts
  let ts = t
end
meas tran fin find w at=89.9u
let m = (time gt 70u) * (time lt 89.9u) * (abs(w - fin) gt 0.01*fin)
let t = vecmax(time * m) - 70u
if t > ts
  let ts = t
end
let tsu = ts*1e6
echo "RES isrc_up_pk_pct $&pk"
echo "RES isrc_up_ts_us $&tsu"
if pk > pkall
  let pkall = pk
end
if tsu > tsall
  let tsall = tsu
end
echo "RES ls_pk_pct $&pkall"
echo "RES ls_ts_us $&tsall"
.endc
.end
