* shoji_skew: cell-level diagnostic of the chains alone; it no longer feeds
* the spec row skew, which is measured on the real load (the pump inside the
* whole block, both views) by bench/block_skew.spice.  The ideal load below
* reads low: tt 3.7 ps here against 45 ps at the pump's inputs (schematic).
* PFD -> two Shoji chains (on UP and on DN), each output loaded
* with CL = 20 fF, an ideal capacitor standing in for the first pump design's
* input-pair gates (13..25 fF; the present pump is heavier and unbalanced:
* cells/shoji/README.md, "The real load").  Ideal
* ref/div PWL sources: sync pair at 0.2 ns, then ref at 3 ns, div at 5 ns
* (UP ~2.5 ns wide, DN ~0.5 ns = min pulse).  Skew = t(out) - t(outb) at VDD/2.
* RES skew_<chain>_<edge>_ps   up/dn chain, r (in rising) / f (in falling)
* RES skew_ps                  worst |skew| (diagnostic)
@LIB@
.temp @TEMP@
.include @NET:pfd@
.include @NET:shoji@
.param vsup=@VDD@
vdd vdd 0 {vsup}
vr r 0 pwl(0 0 0.2n 0 0.23n {vsup} 1n {vsup} 1.03n 0 3n 0 3.03n {vsup} 8n {vsup} 8.03n 0)
vd d 0 pwl(0 0 0.2n 0 0.23n {vsup} 1n {vsup} 1.03n 0 5n 0 5.03n {vsup} 8n {vsup} 8.03n 0)
xp vdd 0 r d u n pfd
xsu vdd 0 u uo uob shoji
xsd vdd 0 n no nob shoji
c1 uo 0 20f
c2 uob 0 20f
c3 no 0 20f
c4 nob 0 20f
.control
set noaskquit
tran 1p 9n 0 10p
let vh = @VDD@/2
meas tran s1 when v(uo)=vh rise=1 td=2.5n
meas tran s2 when v(uob)=vh fall=1 td=2.5n
meas tran s3 when v(uo)=vh fall=1 td=2.5n
meas tran s4 when v(uob)=vh rise=1 td=2.5n
meas tran s5 when v(no)=vh rise=1 td=2.5n
meas tran s6 when v(nob)=vh fall=1 td=2.5n
meas tran s7 when v(no)=vh fall=1 td=2.5n
meas tran s8 when v(nob)=vh rise=1 td=2.5n
let k1 = (s1-s2)*1e12
let k2 = (s3-s4)*1e12
let k3 = (s5-s6)*1e12
let k4 = (s7-s8)*1e12
let w = max(max(abs(k1),abs(k2)),max(abs(k3),abs(k4)))
echo "RES skew_up_r_ps $&k1"
echo "RES skew_up_f_ps $&k2"
echo "RES skew_dn_r_ps $&k3"
echo "RES skew_dn_f_ps $&k4"
echo "RES skew_ps $&w"
.endc
.end
