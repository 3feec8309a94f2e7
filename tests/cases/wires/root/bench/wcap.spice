* wcap (tests/02_wires.test.tcl): the capacitance at the cell's port, from
* the AC current at 1 MHz (the 1 ohm in series is negligible)
.include "@NET:wcap@"
vin in 0 dc 0 ac 1
xt in 0 wcap
.control
ac lin 1 1meg 1meg
let c = -imag(i(vin))/(2*pi*1e6)*1e15
echo "RES c_fF $&c"
.endc
.end
