* An inverter at the kit's least width, whose 150 nm fingers are too narrow for the generator's contact rows.
.subckt elv_bad_1 Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends elv_bad_1
