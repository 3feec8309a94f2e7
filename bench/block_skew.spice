*@group
* block_skew: skew of the Shoji complementary clocks at the charge pump's
* inputs inside the whole block (opcrab: PFD, chains, pump with its logic,
* bias; bias pin open), so each chain drives its real load -- the pump's
* steering pair and cp_logic gates, plus the top's wiring in the pex view --
* instead of the ideal 20 fF of bench/shoji_skew.spice (now a cell-level
* diagnostic).  The top's layout labels up_p dn_p up upb dn dnb (cells/opcrab/
* opcrab.tcl), so the same probes work on the extracted netlist.
* Ideal bench sources: vdd; cpout held at 0.6 V by vo; ref rises at 0.5 ns,
* div at 2.5 ns (ref leads: UP ~2.5 ns wide, DN the minimum reset pulse).
* The transient starts from the operating point (idle PFD, bias and pump
* calibration settled in DC).  No sync pair as in shoji_skew: its 0.8 ns
* clock did not set the flip-flops at ss_1v1_m40 and left them recovering
* at the ref edge at ss_1v1_27 (UP 0.6 ns short), and it did not clear the
* balanced op either; instead the op holds up_p/dn_p idle (.ic below) and
* blk_idle checks it.  12 ns: the last measured edge comes at most ~4.5 ns
* after t = 0 in every view (tlast_ns; pex ss_1v1_m40: UP ~3.5 ns wide); an
* edge the window misses leaves its figure out, so the row fails.
* Skew = t(x) - t(xb) at VDD/2 (x = up or dn, xb its complement).
* Numerics: gear, reltol 1e-5, trtol 1, step at most 20 ps, KLU: the same
* figures within 0.015 ps as Sparse at every corner with a figure in all three
* views, at 40-60 % of the cost on the extracted netlist (45 pex corners: ~1040
* -> ~430 CPU-s).  fs_1v1_125 (pex) sits on a knife edge: its operating
* point can leave the DN flip-flop set (dn_p 1.07 V at the ref edge:
* blk_idle 0, no skew_ps), depending on the solver and on the extraction's
* node order, which changes from one extraction to the next: with KLU two of
* three clean-clone extractions did so and one gave 58.139 ps, the Sparse
* figure (three of three).  The corner fails the skew row either way (it is
* on spec/unmet.tcl, as fs_1v1_m40 is for the same reason).
* Halving the
* step moved no figure by more than 0.06 ps (sch) or 0.09 ps (pex) at
* tt_1v2_27 and ss_1v1_m40; reltol 1e-6 at 1-2 ps steps: within 0.22 ps.
* RES skew_up_r_ps / skew_up_f_ps   UP chain, up rising / falling edge
* RES skew_dn_r_ps / skew_dn_f_ps   DN chain, dn rising / falling edge
* RES skew_ps                       worst |skew| of the four (spec row skew);
*                                   written only if blk_idle is 1
* RES blk_idle                      1 if PFD and chains were idle at the ref edge
* RES tup_blk_ns                    UP pulse width at up_p (info)
* RES tmin_blk_ns                   DN (minimum reset) pulse width at dn_p (info)
* RES tlast_ns                      time of the last measured edge (info)
@LIB@
.option seed=@SEED@ method=gear reltol=1e-5 trtol=1 klu
.temp @TEMP@
.include @NET:pfd@
.include @NET:shoji@
.include @NET:cp@
.include @NET:bias@
.include @NET:opcrab@
.param vsup=@VDD@
vdd vdd 0 {vsup}
vr ref 0 pwl(0 0 0.5n 0 0.53n {vsup})
vd div 0 pwl(0 0 2.5n 0 2.53n {vsup})
vo cpout 0 0.6
x1 vdd 0 ref div cpout nbias opcrab
* the PFD's reset loop has a balanced DC solution (tt_1v1_27 found it: UP
* and DN high, no reset): the op holds up_p/dn_p at idle (.ic, released at
* t=0).  A .nodeset instead let the pex op run away at fs_1v3_m40 (a bias
* RC node at 1e15 V; the transient failed at its first step).
.ic v(x1.up_p)=0 v(x1.dn_p)=0
.control
set noaskquit
tran 1p 12n 0 20p
let vh = @VDD@/2
meas tran s1 when v(x1.up)=vh rise=1 td=0.5n
meas tran s2 when v(x1.upb)=vh fall=1 td=0.5n
meas tran s3 when v(x1.up)=vh fall=1 td=0.5n
meas tran s4 when v(x1.upb)=vh rise=1 td=0.5n
meas tran s5 when v(x1.dn)=vh rise=1 td=0.5n
meas tran s6 when v(x1.dnb)=vh fall=1 td=0.5n
meas tran s7 when v(x1.dn)=vh fall=1 td=0.5n
meas tran s8 when v(x1.dnb)=vh rise=1 td=0.5n
meas tran wu trig v(x1.up_p) val=vh rise=1 td=0.5n targ v(x1.up_p) val=vh fall=1 td=0.5n
meas tran wd trig v(x1.dn_p) val=vh rise=1 td=0.5n targ v(x1.dn_p) val=vh fall=1 td=0.5n
* idle at the ref edge, else the edges above are not the intended ones
meas tran i1 find v(x1.up_p) at=0.5n
meas tran i2 find v(x1.dn_p) at=0.5n
meas tran i3 find v(x1.up) at=0.5n
meas tran i4 find v(x1.dn) at=0.5n
meas tran i5 find v(x1.upb) at=0.5n
meas tran i6 find v(x1.dnb) at=0.5n
let idle = (max(max(i1,i2),max(i3,i4)) lt vh/2) and (min(i5,i6) gt 1.5*vh)
let k1 = (s1-s2)*1e12
let k2 = (s3-s4)*1e12
let k3 = (s5-s6)*1e12
let k4 = (s7-s8)*1e12
let w = max(max(abs(k1),abs(k2)),max(abs(k3),abs(k4)))
let tu = wu*1e9
let tl = max(max(max(s1,s2),max(s3,s4)),max(max(s5,s6),max(s7,s8)))*1e9
let tm = wd*1e9
echo "RES skew_up_r_ps $&k1"
echo "RES skew_up_f_ps $&k2"
echo "RES skew_dn_r_ps $&k3"
echo "RES skew_dn_f_ps $&k4"
if idle
  echo "RES skew_ps $&w"
end
echo "RES blk_idle $&idle"
echo "RES tup_blk_ns $&tu"
echo "RES tmin_blk_ns $&tm"
echo "RES tlast_ns $&tl"
.endc
.end
