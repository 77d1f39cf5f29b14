* An inverter whose PMOS has its drain and source both on Y.
.subckt elv_bad_1 Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A Y VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_bad_1
