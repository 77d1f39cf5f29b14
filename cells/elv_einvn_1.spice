.subckt elv_einvn_1 Z A TE_B VDD VSS
* ENABLE INVERTER
XMN0 TE TE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP0 TE TE_B VDD VDD sg13_lv_pmos w=0.705u l=0.13u

* OUTPUT STACK, ONE LEG A FINGER
XMN1 Z A N1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 N1 TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Z A N2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 N2 TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Z A P1 VDD sg13_lv_pmos w=1.045u l=0.13u
XMP2 P1 TE_B VDD VDD sg13_lv_pmos w=1.045u l=0.13u
XMP3 Z A P2 VDD sg13_lv_pmos w=1.045u l=0.13u
XMP4 P2 TE_B VDD VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_einvn_1
