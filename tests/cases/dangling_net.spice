* The three-state inverter with the NMOS stack's middle node spelt N1 at one end and N2 at the other.
.subckt elv_bad_1 Z A TE_B VDD VSS
XMN0 TE TE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP0 TE TE_B VDD VDD sg13_lv_pmos w=0.705u l=0.13u
XMN1 Z A N1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMN2 N2 TE VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP1 Z A P1 VDD sg13_lv_pmos w=2.09u l=0.13u ng=2
XMP2 P1 TE_B VDD VDD sg13_lv_pmos w=2.09u l=0.13u ng=2
.ends elv_bad_1
