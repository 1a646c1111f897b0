.subckt vco vreg vss vctrl b0 b1 b2 b3 vb_vco tankp tankn
xcoil tankp tankn vreg coil
xcore vreg vss tankp tankn vb_vco vco_core
xbank vreg vss tankp tankn b0 b1 b2 b3 vco_bank
xvaractor vreg vss tankp tankn vctrl vco_varactor
cw_tankp tankp vss 10f ; tank route, coil to the pair
cw_tankn tankn vss 10f ; tank route, coil to the pair
.ends vco
