.subckt elv_ebufn_1 Z A TE_B VDD VSS
* INPUT AND ENABLE INVERTERS
XMN0 AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP0 AN A VDD VDD sg13_lv_pmos w=0.705u l=0.13u
XMN1 TE TE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1 TE TE_B VDD VDD sg13_lv_pmos w=0.705u l=0.13u

* CLOCKED OUTPUT INVERTER
XMN2 Z AN N1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMN3 N1 TE VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP2 Z AN P1 VDD sg13_lv_pmos w=2.09u l=0.13u ng=2
XMP3 P1 TE_B VDD VDD sg13_lv_pmos w=2.09u l=0.13u ng=2
.ends elv_ebufn_1
