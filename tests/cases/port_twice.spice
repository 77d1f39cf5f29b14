.subckt elv_bad_1 Y A A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_bad_1
