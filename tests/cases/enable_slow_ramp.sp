* @CELL@: TE_B falls from the slowest slew of the index and enables Z into the lightest load,
* Z starting at the other rail, with the time step held at 0.5 ps
.lib @MODELS@ @SECTION@
.temp @TEMP@
.include @NETLIST@
xdut @PORTS@ @CELL@
vsupply vdd 0 @VDD@
vground vss 0 0
vdata a 0 @DATA@
* a straight ramp whose 20 to 80 % time is the slew, so the rail to rail time is the slew over 0.6
venable te_b 0 pwl(0 @VDD@ 0.1n @VDD@ @END@ 0)
cload z 0 @LOAD@
.ic v(z)=@PRESET@
.option noinit klu method=gear reltol=1e-5
.control
set wr_singlescale
tran 0.5p @STOP@ 0 0.5p
wrdata @OUT@ v(te_b) v(z)
quit
.endc
.end
