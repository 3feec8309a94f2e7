* Closed-loop lock of the transistor-level opcrab block (PFD, chains, pump, bias):
* paper's filter as ideal passives; VCO/212 as an XSPICE d_osc whose
* frequency is the divided VCO frequency (kvco 3.05e9 rad/V, /212), so the
* bench never simulates 1.7 GHz cycles and edges are exact events.
* Reference steps 8.000 -> 8.040 MHz at 5 us (VCO +8.48 MHz).
@LIB@
* Numerics (issue 23): KLU and a step of at most 4 ns (was 2 ns): 792 -> 396
* CPU-s; tlock 55.8557 -> 55.8543 us, spur -104.11 -> -104.31 dBc, ferr_end
* 425 -> 430 Hz, iq 153.312 -> 153.313 uA, static phase 0 -> 0 ps.  At 8 ns
* the spur moved 3.7 dB and tlock 0.26 us: not taken.
.option klu
.temp @TEMP@
vdd vdd 0 @VDD@
* reference: d_osc, control 0 -> 1 V steps frequency 8.000 -> 8.040 MHz
vrc rc 0 pwl(0 0 5u 0 5.001u 1)
aref rc dref oref
.model oref d_osc(cntl_array=[0 1] freq_array=[8e6 8.04e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
* VCO/N: f = 8 MHz + kvco/(2 pi N) * (vc - 0.6) = 8 MHz + 2.28975 MHz/V * (vc - 0.6)
avco vc ddiv ovco
.model ovco d_osc(cntl_array=[0 1.2] freq_array=[6.62615e6 9.37385e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
abr [dref ddiv] [ref div] dac1
.model dac1 dac_bridge(out_low=0 out_high=@VDD@ t_rise=50p t_fall=50p)
.include @NET:pfd@
.include @NET:shoji@
.include @NET:cp@
.include @NET:bias@
.include @NET:opcrab@
xop vdd 0 ref div cpout nbias opcrab
* bias pin left open (internal reference)
rbias nbias 0 1e12
* loop filter (paper): Cp || (Rz + Cz) || (R3 + C3), VCO control on C3
cp cpout 0 450p
rz cpout z 1.6k
cz z 0 9n
r3 cpout vc 400
c3 vc 0 450p
.ic v(cpout)=0.6 v(z)=0.6 v(vc)=0.6
.csparam kvco=3.05e9 nd=212 dfref=40e3 vc0=0.6
.control
tran 0.5n 100u 0 4n uic
meas tran iavg avg i(vdd) from=90u to=100u
let iq = -iavg*1e6
echo "RES iq_lock_uA $&iq"
let ferr = kvco/(2*pi)*(v(vc)-vc0) - nd*dfref
let aferr = abs(ferr)
meas tran tlock when aferr=20e3 cross=LAST
let tl = (tlock - 5u)*1e6
echo "RES tlock_us $&tl"
meas tran vpp pp v(vc) from=95u to=100u
let sp = 20*log10(kvco*vpp/2/(2*pi*8.04e6)/2)
echo "RES spur_dBc $&sp"
meas tran fe avg ferr from=90u to=100u
echo "RES ferr_end_Hz $&fe"
meas tran tr when v(ref)=0.6 rise=LAST
meas tran td when v(div)=0.6 rise=LAST
let dtp = tr - td
let tp = 1/8.04e6
if dtp > tp/2
  let dtp = dtp - tp
end
if dtp < -tp/2
  let dtp = dtp + tp
end
let sp_ps = dtp*1e12
echo "RES static_phase_ps $&sp_ps"
wrdata @BUILD@/lock.txt v(vc) ferr
.endc
.end
