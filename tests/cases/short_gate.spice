* An inverter whose NMOS gate is 5 nm shorter than the kit allows.
.subckt elv_bad_1 Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.125u
XMP Y A VDD VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_bad_1
