* Two inverters on one input, so the cell has the outputs Y and Z.
.subckt elv_inv_1 Y Z A VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.045u l=0.13u
XMN1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Z A VDD VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_inv_1
