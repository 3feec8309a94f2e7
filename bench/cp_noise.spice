* cp_noise -- output current noise of the pump at the locked operating point,
* through the whole block (opcrab: PFD, Shoji chains, pump, bias; bias pin
* open), for the hand analysis's L_CP (analysis/loop.tcl).
*
* Locked, the pump conducts into cpout only during the ~0.5 ns reset pulse of
* each reference cycle (UP and DN both steered to cpout); the rest of the
* cycle both sources run into the dump node and cpout sees only off switches.
* The paper's L_CP takes the noise of the conducting pump times the fraction
* dt*fref of the time it conducts; this bench gives the conducting pump's
* noise, loop.tcl applies dt*fref.  .noise needs a DC state, so:
*  1. op with the PFD outputs (x1.up_p, x1.dn_p: internal nodes of the block,
*     driven by ideal sources of this bench) at 0: idle, the calibration loop
*     closed in DC; read its trim voltage vca.
*  2. hold vca at that value (rca 1 ohm, noiseless, to an ideal source: the
*     amplifier is disconnected from vca during a pulse, vca then holds on
*     its capacitor), set both PFD outputs to VDD: the Shoji chains and the
*     pump switches are in the reset-pulse state, both sources into cpout.
*  3. .noise: output = the current in vo (cpout held at 0.6 V), read as a
*     voltage by the CCVS hn (1 V per A), so onoise is in A/sqrt(Hz); squared
*     to A^2/Hz.  The noise of the bias cell, mirrors, switches and trim is all
*     in it (correlated UP/DN noise from the shared reference is handled by
*     the small-signal analysis itself).
* ref/div are held at 0: an 8 MHz clock has no meaning for a small-signal
* analysis about one DC state.
* Figures: in2_600k_A2Hz, in2_3M_A2Hz (A^2/Hz at the two offsets),
* inet_on_uA (DC net current into cpout with both sources on), vca_V.
* noise.txt: frequency (Hz), i_n^2 (A^2/Hz); contrib_600k.txt: per-device
* contributions at 600 kHz (ngspice summary, A/sqrt(Hz)).
@LIB@
.option seed=@SEED@
.temp @TEMP@
.include @NET:pfd@
.include @NET:shoji@
.include @NET:cp@
.include @NET:bias@
.include @NET:opcrab@
vdd vdd 0 @VDD@
vref ref 0 0
vdiv div 0 0
vo cpout 0 dc 0.6 ac 1
x1 vdd 0 ref div cpout nbias opcrab
vfu x1.up_p 0 0
vfd x1.dn_p 0 0
vca vcaf 0 0.6
rca x1.xcp.vca vcaf 1e15 noisy=0
hn nout 0 vo 1
.control
op
let vc = v(x1.xcp.vca)
set s_vc = "$&vc"
destroy all
alter vca dc = $s_vc
alter rca = 1
alter vfu dc = @VDD@
alter vfd dc = @VDD@
op
let inet = -i(vo)*1e6
set s_in = "$&inet"
destroy all
noise v(nout) vo lin 1 6e5 6e5 1
setplot noise1
let n600 = onoise_spectrum^2
set s_n6 = "$&n600"
print all > @BUILD@/contrib_600k.txt
destroy all
noise v(nout) vo lin 1 3e6 3e6
setplot noise1
let n3m = onoise_spectrum^2
set s_n3 = "$&n3m"
destroy all
noise v(nout) vo dec 10 1e3 1e8
setplot noise1
let in2 = onoise_spectrum^2
wrdata @BUILD@/noise.txt in2
echo "RES in2_600k_A2Hz $s_n6"
echo "RES in2_3M_A2Hz $s_n3"
echo "RES inet_on_uA $s_in"
echo "RES vca_V $s_vc"
.endc
.end
