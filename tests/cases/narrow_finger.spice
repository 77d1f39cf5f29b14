* An inverter whose PMOS is folded into two fingers of 145 nm, 5 nm under the kit's least width.
.subckt elv_bad_1 Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.29u l=0.13u ng=2
.ends elv_bad_1
