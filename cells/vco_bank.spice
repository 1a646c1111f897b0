.subckt vco_bank_unit tankp tankn gate bias vss
xcp tankp drain cap_cmim w=3.08u l=3.08u ; 15 fF, one step of about 67 MHz
xcn tankn source cap_cmim w=3.08u l=3.08u
* differential switch, in parts: the kit's gate resistance is per instance
xswitch drain gate source vss sg13_hv_nmos w=2.77u l=0.45u m=7 as=0.94p ad=0.94p ps=6.22u pd=6.22u ; on q near 25, off 0.75 of the cap
xrdrain drain bias vss rppd w=0.5u l=40u ; 21k junction bias
xrsource source bias vss rppd w=0.5u l=40u
cw_drain drain vss 2f ; local node
cw_source source vss 2f ; local node
.ends vco_bank_unit

.subckt vco_bank_driver vreg vss bit gate bias
* level shift and bias inverter: the 1.2 V bit pulls down against a load to vreg
* the load charges the bank's junction bias when the bit clears: two units hold about
* 0.3 pF of junction and plate, so 19 to 37 uA settles them in about 30 ns
xbiasn bias bit vss vss sg13_hv_nmos w=4u l=0.45u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats four loads at 1.14 V
xbiasp bias vss vreg vreg sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one load
* gate inverter, high when the bit is set
xgatep gate bias vreg vreg sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static, small
xgaten gate bias vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_gate gate vss 5f ; gate route along the bank
cw_bias bias vss 5f ; bias route along the bank
.ends vco_bank_driver

.subckt vco_bank vreg vss tankp tankn b0 b1 b2 b3
* fixed part: an inversion mos capacitor behind a mim capacitor twice its size
* thick oxide moves opposite to mim at the corners, so the bands move about 2%, not 4.5%
xcfixedp tankp fixedp cap_cmim w=21.1u l=21.1u ; 670 fF
xcfixedn tankn fixedn cap_cmim w=21.1u l=21.1u
xmfixedp vss fixedp vss vss sg13_hv_nmos w=2u l=0.5u m=60 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 330 fF, q near 60
xmfixedn vss fixedn vss vss sg13_hv_nmos w=2u l=0.5u m=60 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrfixedp fixedp fixedbias vss rppd w=0.5u l=96u ; 50k
xrfixedn fixedn fixedbias vss rppd w=0.5u l=96u
xrfixedtop vreg fixedbias vss rppd w=1u l=192u ; 2 V gate bias, 10 uA
xrfixedbot fixedbias vss vss rppd w=1u l=769u
xcfixedbias fixedbias vss cap_cmim w=20u l=20u ; 0.6 pF
cw_fixedp fixedp vss 3f ; local node
cw_fixedn fixedn vss 3f ; local node
xdriver0 vreg vss b0 gate0 bias0 vco_bank_driver
xdriver1 vreg vss b1 gate1 bias1 vco_bank_driver
xdriver2 vreg vss b2 gate2 bias2 vco_bank_driver
xdriver3 vreg vss b3 gate3 bias3 vco_bank_driver
* bit 0: one unit
xunit0 tankp tankn gate0 bias0 vss vco_bank_unit
* bit 1: two units
xunit1a tankp tankn gate1 bias1 vss vco_bank_unit
xunit1b tankp tankn gate1 bias1 vss vco_bank_unit
* bit 2: four units
xunit2a tankp tankn gate2 bias2 vss vco_bank_unit
xunit2b tankp tankn gate2 bias2 vss vco_bank_unit
xunit2c tankp tankn gate2 bias2 vss vco_bank_unit
xunit2d tankp tankn gate2 bias2 vss vco_bank_unit
* bit 3: eight units
xunit3a tankp tankn gate3 bias3 vss vco_bank_unit
xunit3b tankp tankn gate3 bias3 vss vco_bank_unit
xunit3c tankp tankn gate3 bias3 vss vco_bank_unit
xunit3d tankp tankn gate3 bias3 vss vco_bank_unit
xunit3e tankp tankn gate3 bias3 vss vco_bank_unit
xunit3f tankp tankn gate3 bias3 vss vco_bank_unit
xunit3g tankp tankn gate3 bias3 vss vco_bank_unit
xunit3h tankp tankn gate3 bias3 vss vco_bank_unit
* more load on the wider bits' bias, one for every two units, so each bit settles alike
xload2 bias2 vss vreg vreg sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one more
xload3 bias3 vss vreg vreg sg13_hv_pmos w=0.5u l=1u m=3 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; three more
.ends vco_bank
