* Verilog-A model (models/opcrab.va) on the transfer and locked-charge
* measurements of the transistor benches: ref/div 8 MHz pulses, div delayed by
* the phase error, cpout held at 0.6 V, average current over the 3rd cycle.
* (max step 20 ps: at 50 ps one point in 29 carried a 38 fC integration
* glitch.)  Model parameters come from the transistor results (tools/fit_va.tcl writes
* build/models/opcrab_fit.inc).
@LIB@
.temp @TEMP@
.include @ROOT@/build/models/opcrab_fit.inc
vdd vdd 0 @VDD@
vref ref 0 pulse(0 @VDD@ 70n 50p 50p 62.45n 125n)
vdiv div 0 pulse(0 @VDD@ 70n 50p 50p 62.45n 125n)
vo cpout 0 0.6
nva vdd 0 ref div cpout opm
.control
pre_osdi @ROOT@/build/models/opcrab.osdi
let tp = 125e-9
let npt = 29
let k = 0
let phis = vector(npt)
let iav = vector(npt)
while k < npt
  let phi = -0.9*pi + 1.8*pi*k/(npt-1)
  let dl = 70e-9 + phi/(2*pi)*tp
  alter @vdiv[pulse] = [ 0 @VDD@ $&dl 50p 50p 62.45n 125n ]
  tran 10p 400n 0 20p
  meas tran q integ i(vo) from=250n to=375n
  let phis[k] = phi
  let iav[k] = q/tp
  let k = k + 1
end
let fs = icpfit*0.9/2
let err = 0
let k = 0
while k < npt
  let e = abs(iav[k] - icpfit*phis[k]/(2*pi))/fs*100
  if e > err
    let err = e
  end
  let k = k + 1
end
echo "RES lin_err_pct $&err"
wrdata @BUILD@/transfer.txt phis iav
setplot const
let qw = 0
alter @vdiv[pulse] = [ 0 @VDD@ 70n 50p 50p 62.45n 125n ]
foreach vv 0.25 0.6 0.95
  alter vo dc = $vv
  tran 10p 400n 0 20p
  meas tran q integ i(vo) from=250n to=375n
  let qa = abs(q)*1e15
  if qa > qw
    let qw = qa
  end
end
echo "RES qnet_fC $&qw"
.endc
.end
