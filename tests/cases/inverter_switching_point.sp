operating point of elv_inv_1 with its input at the switching point
xdut y a vdd vss elv_inv_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vin a 0 {vm}
.control
op
* each kit transistor is a subcircuit holding one PSP103 instance named after it
let gm_n = @n.xdut.xmn.nsg13_lv_nmos[gm]
let gds_n = @n.xdut.xmn.nsg13_lv_nmos[gds]
let gm_p = @n.xdut.xmp.nsg13_lv_pmos[gm]
let gds_p = @n.xdut.xmp.nsg13_lv_pmos[gds]
echo gm_n = $&gm_n
echo gds_n = $&gds_n
echo gm_p = $&gm_p
echo gds_p = $&gds_p
quit
.endc
.end
