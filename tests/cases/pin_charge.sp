* @CELL@: charge into @PIN@ over a rising and a falling 100 ps edge, the other pins held
.lib @MODELS@ @SECTION@
.temp @TEMP@
.include @NETLIST@
xdut @PORTS@ @CELL@
vsupply vdd 0 @VDD@
vground vss 0 0
@HELD@
vpin @NODE@ 0 pwl(0 0 0.1n 0 0.2n @VDD@ 2.2n @VDD@ 2.3n 0 4.4n 0)
.option noinit klu method=gear reltol=1e-5
.control
set wr_singlescale
tran 1p 4.4n 0 1p
wrdata @OUT@ i(vpin)
quit
.endc
.end
