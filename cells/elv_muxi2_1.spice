.subckt elv_muxi2_1 Y A0 A1 S VDD VSS
* SELECT INVERTER
XMN0 SN S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP0 SN S VDD VDD sg13_lv_pmos w=0.705u l=0.13u

* CLOCKED INVERTER OF A0, ENABLED WHILE S IS LOW
XMN1 Y A0 N0 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMN2 N0 SN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP1 Y A0 P0 VDD sg13_lv_pmos w=2.09u l=0.13u ng=2
XMP2 P0 S VDD VDD sg13_lv_pmos w=2.09u l=0.13u ng=2

* CLOCKED INVERTER OF A1, ENABLED WHILE S IS HIGH
XMN3 Y A1 N1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMN4 N1 S VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP3 Y A1 P1 VDD sg13_lv_pmos w=2.09u l=0.13u ng=2
XMP4 P1 SN VDD VDD sg13_lv_pmos w=2.09u l=0.13u ng=2
.ends elv_muxi2_1
