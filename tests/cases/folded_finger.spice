.subckt elv_wide_1 Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.49u l=0.13u ng=2
XMP Y A VDD VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_wide_1
