* elv_inv_1 supply and ground current of one input edge into 0.3 pF
.lib @MODELS@ mos_tt
.temp 25
.include @NETLIST@
xinv y a vdd vss elv_inv_1
vsupply vdd 0 1.2
vground vss 0 0
* 0.174 ns from 20 to 80 %, so 0.29 ns from rail to rail
vin a 0 pwl(0 @FROM@ 0.1n @FROM@ 0.39n @TO@)
cout y 0 0.3p
.option noinit klu method=gear reltol=1e-5
.control
set wr_singlescale
tran 1p 20n 0 2p
wrdata @OUT@ i(vsupply) i(vground) v(y)
quit
.endc
.end
