*@group
* grouptest (tests/03_group): one lvt NMOS at Vgs = Vds = 0.75 VDD, a kit
* resistor from a supply-scaled pwl source, and an alter that the next
* corner's reset must undo.  Same figures grouped or one deck per corner.
@LIB@
.temp @TEMP@
.param vs=@VDD@
vdd vdd 0 @VDD@
vg g 0 {0.75*vs}
vd d 0 {0.75*vs}
xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
vr r 0 pwl(0 0 1n {vs})
xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
.control
set noaskquit
let early = 1
tran 10p 2n
let idn = -i(vd)[0]*1e6
meas tran ir find i(vr) at=2n
let irn = -ir*1e6
echo "RES idn_uA $&idn"
echo "RES ir_uA $&irn"
echo "RES vdd_V @VDD@"
echo "RES temp_C @TEMP@"
* undone by the next corner's reset (else its idn would be ~0)
alter vg dc = 0
alter vd dc = 0
.endc
.end
