*@group
* pfd_pulse: PFD minimum (reset) pulse width at zero phase error, and the
* UP-DN width difference at +-0.05 pi phase error at 7.824 / 8.0 / 8.176 MHz
* (the paper's DDS range).  Each PFD instance has its own ideal stimulus
* (bench-only parts): a common "sync" edge at 1 ns clears any power-up state
* (both flip-flops set -> reset), then periodic ref/div edges start at 10 ns;
* widths are measured on the second periodic cycle at VDD/2.  Each output is
* loaded with 20 fF (stand-in for the Shoji chain input).
* RES tmin_ns / tmax_ns  min / max of (UP, DN) width at zero error (pfd_pulse)
* RES dw_ns_<k>          UP-DN width difference, instance k (see table below)
* RES gain_err_pct       worst |dw - dt| / |dt| over k = 1..6
@LIB@
.temp @TEMP@
.include @NET:pfd@
.param vsup=@VDD@
vdd vdd 0 {vsup}
vsync psync 0 pulse(0 {vsup} 1n 30p 30p 3n 1)
.subckt stim ref div psync params: per=125n dr=0 dd=0
vpr pr 0 pulse(0 {vsup} {10n+dr} 30p 30p {per/2} {per})
vpd pd 0 pulse(0 {vsup} {10n+dd} 30p 30p {per/2} {per})
bref ref 0 v = max(v(pr), v(psync))
bdiv div 0 v = max(v(pd), v(psync))
.ends
.subckt dut vdd ref div up dn
xp vdd 0 ref div up dn pfd
cu up 0 20f
cd dn 0 20f
.ends
* k  f/MHz   T/ns     dt (ref leads +)
* 0  8.000   125      0
* 1  7.824   127.81   +0.05pi = +3.1953 ns     2  7.824  -3.1953 ns
* 3  8.000   125      +3.125 ns                4  8.000  -3.125 ns
* 5  8.176   122.31   +3.0577 ns               6  8.176  -3.0577 ns
xs0 r0 d0 psync stim per=125n
xp0 vdd r0 d0 u0 n0 dut
xs1 r1 d1 psync stim per=127.81n dr=0 dd=3.1953n
xp1 vdd r1 d1 u1 n1 dut
xs2 r2 d2 psync stim per=127.81n dr=3.1953n dd=0
xp2 vdd r2 d2 u2 n2 dut
xs3 r3 d3 psync stim per=125n dr=0 dd=3.125n
xp3 vdd r3 d3 u3 n3 dut
xs4 r4 d4 psync stim per=125n dr=3.125n dd=0
xp4 vdd r4 d4 u4 n4 dut
xs5 r5 d5 psync stim per=122.31n dr=0 dd=3.0577n
xp5 vdd r5 d5 u5 n5 dut
xs6 r6 d6 psync stim per=122.31n dr=3.0577n dd=0
xp6 vdd r6 d6 u6 n6 dut
.control
set noaskquit
tran 5p 145n 0 2n
let vh = @VDD@/2
let per = vector(7)
let dt = vector(7)
let per[0] = 125e-9
let per[1] = 127.81e-9
let per[2] = 127.81e-9
let per[3] = 125e-9
let per[4] = 125e-9
let per[5] = 122.31e-9
let per[6] = 122.31e-9
let dt[1] = 3.1953e-9
let dt[2] = -3.1953e-9
let dt[3] = 3.125e-9
let dt[4] = -3.125e-9
let dt[5] = 3.0577e-9
let dt[6] = -3.0577e-9
let gerr = 0
foreach k 0 1 2 3 4 5 6
  let t2 = 10e-9 + per[$k] - 1e-9
  meas tran wu trig v(u$k) val=vh rise=1 td=t2 targ v(u$k) val=vh fall=1 td=t2
  meas tran wd trig v(n$k) val=vh rise=1 td=t2 targ v(n$k) val=vh fall=1 td=t2
  if $k = 0
    let tmin = min(wu,wd)*1e9
    let tmax = max(wu,wd)*1e9
    echo "RES tmin_ns $&tmin"
    echo "RES tmax_ns $&tmax"
  else
    let dw = (wu-wd)*1e9
    let e = abs((wu-wd)-dt[$k])/abs(dt[$k])*100
    if e > gerr
      let gerr = e
    end
    echo "RES dw_ns_$k $&dw"
  end
end
echo "RES gain_err_pct $&gerr"
.endc
.end
