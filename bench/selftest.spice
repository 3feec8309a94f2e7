* selftest: lvt NMOS drain current at Vgs=Vds=0.9 V; proves the runner
@LIB@
.temp @TEMP@
vg g 0 0.9
vd d 0 0.9
xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.control
op
let idn = -i(vd)*1e6
echo "RES idn_uA $&idn"
echo "RES vdd_V @VDD@"
.endc
.end
