* A buffer whose second stage's PMOS gate is on NB, which nothing drives.
.subckt elv_bad_1 Y A VDD VSS
XMN0 AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP0 AN A VDD VDD sg13_lv_pmos w=0.705u l=0.13u
XMN1 Y AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y NB VDD VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_bad_1
