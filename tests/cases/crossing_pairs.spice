.subckt elv_crossing_1 G DP VDD VSS
* EIGHT DRAIN NETS, EACH JOINING ONE X AND ONE Y DEVICE; A TEST CASE FOR THE DENSITY LIMIT
XMX1 D1 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMX2 D2 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMX3 D3 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMX4 D4 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMX5 D5 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMX6 D6 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMX7 D7 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMX8 D8 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMY1 D1 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMY2 D2 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMY3 D3 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMY4 D4 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMY5 D5 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMY6 D6 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMY7 D7 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMY8 D8 G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP DP G VDD VDD sg13_lv_pmos w=0.705u l=0.13u
.ends elv_crossing_1
