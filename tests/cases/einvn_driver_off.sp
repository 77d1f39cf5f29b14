* elv_einvn_1 driver current while TE_B rises, with Z held at half the supply
.lib @MODELS@ mos_tt
.temp 25
.include @NETLIST@
xdriver z a te_b vdd vss elv_einvn_1
vsupply vdd 0 1.2
vground vss 0 0
vdata a 0 @DATA@
* 0.174 ns from 20 to 80 %, so 0.29 ns from rail to rail
venable te_b 0 pwl(0 0 0.1n 0 0.39n 1.2)
vmeter z held 0
vheld held 0 0.6
.option noinit klu method=gear reltol=1e-5
.control
set wr_singlescale
tran 0.5p 1.5n 0 0.5p
wrdata @OUT@ v(te_b) i(vmeter)
quit
.endc
.end
