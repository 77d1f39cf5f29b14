* elv_inv_1 and sg13g2_inv_1 from one input ramp, each into 0.039 pF
.lib @MODELS@ mos_tt
.temp 25
.include @OURS@
.include @KIT@
xours yours a vdd vss elv_inv_1
xkit ykit a vdd vss sg13g2_inv_1
vsupply vdd 0 1.2
vground vss 0 0
* 0.174 ns from 20 to 80 %, so 0.29 ns from rail to rail
vin a 0 pwl(0 0 0.1n 0 0.39n 1.2 5.1n 1.2 5.39n 0)
cours yours 0 0.039p
ckit ykit 0 0.039p
.option noinit klu method=gear reltol=1e-5
.control
tran 1p 10n 0 1p
meas tran ours_fall trig v(a) val=0.6 rise=1 targ v(yours) val=0.6 fall=1
meas tran kit_fall trig v(a) val=0.6 rise=1 targ v(ykit) val=0.6 fall=1
meas tran ours_rise trig v(a) val=0.6 fall=1 targ v(yours) val=0.6 rise=1
meas tran kit_rise trig v(a) val=0.6 fall=1 targ v(ykit) val=0.6 rise=1
meas tran ours_fall_transition trig v(yours) val=0.96 fall=1 targ v(yours) val=0.24 fall=1
meas tran kit_fall_transition trig v(ykit) val=0.96 fall=1 targ v(ykit) val=0.24 fall=1
meas tran ours_rise_transition trig v(yours) val=0.24 rise=1 targ v(yours) val=0.96 rise=1
meas tran kit_rise_transition trig v(ykit) val=0.24 rise=1 targ v(ykit) val=0.96 rise=1
quit
.endc
.end
