* Each input and each supply reaches one terminal only.
.subckt elv_good_1 Y A B VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y B VDD VDD sg13_lv_pmos w=1.045u l=0.13u
.ends elv_good_1
