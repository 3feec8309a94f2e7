* pfd_freqdet: frequency detection.  ref 8 MHz; div 6 MHz in instance a
* (VCO too slow -> UP must dominate) and 10.67 MHz in instance b (too fast ->
* DN must dominate).  Ideal sources (bench-only).  Duty of UP-DN averaged
* over 100..600 ns (several beat cycles).
* RES duty_slow  mean(up-dn)/VDD, div slow (want > +0.1)
* RES duty_fast  mean(up-dn)/VDD, div fast (want < -0.1)
* RES freqdet_ok 1 if both hold, else 0
@LIB@
.temp @TEMP@
.include @NET:pfd@
.param vsup=@VDD@
vdd vdd 0 {vsup}
vref ref 0 pulse(0 {vsup} 2n 30p 30p 62.5n 125n)
vdva diva 0 pulse(0 {vsup} 5n 30p 30p 83.33n 166.67n)
vdvb divb 0 pulse(0 {vsup} 5n 30p 30p 46.85n 93.75n)
xa vdd 0 ref diva upa dna pfd
xb vdd 0 ref divb upb dnb pfd
cua upa 0 20f
cda dna 0 20f
cub upb 0 20f
cdb dnb 0 20f
.control
set noaskquit
tran 10p 600n 0 2n
let xa = v(upa)-v(dna)
let xb = v(upb)-v(dnb)
meas tran sa avg xa from=100n to=600n
meas tran sb avg xb from=100n to=600n
let da = sa/@VDD@
let db = sb/@VDD@
let ok = 0
if da > 0.1
  if db < -0.1
    let ok = 1
  end
end
echo "RES duty_slow $&da"
echo "RES duty_fast $&db"
echo "RES freqdet_ok $&ok"
.endc
.end
