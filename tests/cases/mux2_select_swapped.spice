* elv_mux2_1 with the nets S and A0 swapped in every device line: A0 selects and S is a data input.
.subckt elv_mux2_1 X A0 A1 S VDD VSS
* INPUT AND SELECT INVERTERS
XMN0 A0N S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP0 A0N S VDD VDD sg13_lv_pmos w=0.705u l=0.13u
XMN1 A1N A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1 A1N A1 VDD VDD sg13_lv_pmos w=0.705u l=0.13u
XMN2 SN A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP2 SN A0 VDD VDD sg13_lv_pmos w=0.705u l=0.13u

* TRANSMISSION GATES
XMN3 M SN A0N VSS sg13_lv_nmos w=0.5u l=0.13u
XMP3 M A0 A0N VDD sg13_lv_pmos w=0.705u l=0.13u
XMN4 M A0 A1N VSS sg13_lv_nmos w=0.5u l=0.13u
XMP4 M SN A1N VDD sg13_lv_pmos w=0.705u l=0.13u

* OUTPUT INVERTER
XMN5 X M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 X M VDD VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_mux2_1
