*@group
* cp_switch -- does each steering pair switch fully inside the minimum reset
* pulse?  Whole block (opcrab: PFD, Shoji chains, pump with its switch
* drivers, bias; bias pin open), ref and div the same ideal 8 MHz clock (zero
* phase error: UP and DN both give the minimum pulse), cpout held at 0.6 V.
* From the operating point; the pulse of the first edge (70 ns) is taken; it
* ends before 73 ns at every corner in both views.  The third edge (320 ns,
* until issue 23) gave the same pair peaks within 0.1 percentage point and
* the same charges within 0.7 fC at all 7 corners in sch and sch+wire, for a
* third of the CPU.
* The NMOS pair conducts only with its gate near the top of the swing
* (pd + Vth ~ 0.9-1.0 V at 1.1 V), so a slow or loaded drive can leave it
* nearly shut for the whole 0.5-0.8 ns pulse (the first drive delivered 5 fC
* of DN charge against 58 fC of UP at ss_1v1_m40).
* Figures (device currents of XSUO/XSUD, XSDO/XSDD):
*   iup_uA, idn_uA     the pair currents just before the pulse (idle, to dump)
*   sw_up_pct          peak of i(XSUO) inside the pulse / iup (>= 90: full)
*   sw_dn_pct          peak of i(XSDO) / idn
*   q_up_fC, q_dn_fC   charge through XSUO, XSDO over the pulse
*   tw_ns              the pulse width at the PFD output up_p (VDD/2)
* switch.txt: t (s), the four switch gate voltages (XSUO XSUD XSDO XSDD) and
* the four switch currents (A), 70-73.5 ns on a 20 ps grid (README plot).
@LIB@
.option seed=@SEED@ method=gear reltol=1e-5 trtol=1 klu
.temp @TEMP@
.include @NET:pfd@
.include @NET:shoji@
.include @NET:cp@
.include @NET:bias@
.include @NET:opcrab@
vdd vdd 0 @VDD@
vref ref 0 pulse(0 @VDD@ 70n 50p 50p 62.45n 125n)
vdiv div 0 pulse(0 @VDD@ 70n 50p 50p 62.45n 125n)
vo cpout 0 0.6
x1 vdd 0 ref div cpout nbias opcrab
* PFD held idle in the op (.ic, released at t=0): why in bench/cp_locked.spice
.ic v(x1.up_p)=0 v(x1.dn_p)=0
.save v(x1.up_p) v(x1.xcp.wu) v(x1.xcp.wub) v(x1.xcp.wd) v(x1.xcp.wdb)
+ @m.x1.xcp.xsuo.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcp.xsud.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xcp.xsdo.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xcp.xsdd.msky130_fd_pr__nfet_01v8_lvt[id]
.control
tran 20p 73.5n 70n
let vh = @VDD@/2
let iuo = @m.x1.xcp.xsuo.msky130_fd_pr__pfet_01v8_lvt[id]
let iud = @m.x1.xcp.xsud.msky130_fd_pr__pfet_01v8_lvt[id]
let ido = @m.x1.xcp.xsdo.msky130_fd_pr__nfet_01v8_lvt[id]
let idd = @m.x1.xcp.xsdd.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran iup find iud at=70.02n
meas tran idn find idd at=70.02n
meas tran pu max iuo from=70n to=73.5n
meas tran pd max ido from=70n to=73.5n
meas tran qu integ iuo from=70n to=73.5n
meas tran qd integ ido from=70n to=73.5n
meas tran tw trig v(x1.up_p) val=vh rise=1 td=70n targ v(x1.up_p) val=vh fall=1 td=70n
let r1 = iup*1e6
let r2 = idn*1e6
let r3 = 100*pu/iup
let r4 = 100*pd/idn
let r5 = qu*1e15
let r6 = qd*1e15
let r7 = tw*1e9
echo "RES iup_uA $&r1"
echo "RES idn_uA $&r2"
echo "RES sw_up_pct $&r3"
echo "RES sw_dn_pct $&r4"
echo "RES q_up_fC $&r5"
echo "RES q_dn_fC $&r6"
echo "RES tw_ns $&r7"
linearize v(x1.xcp.wu) v(x1.xcp.wub) v(x1.xcp.wd) v(x1.xcp.wdb) iuo iud ido idd
wrdata @BUILD@/switch.txt v(x1.xcp.wu) v(x1.xcp.wub) v(x1.xcp.wd) v(x1.xcp.wdb) iuo iud ido idd
.endc
.end
