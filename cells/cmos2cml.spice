.subckt cmos2cml vdd33 vdd vss in outp outn vb_cml
* the input on one base, its complement on the other: one gate delay
xinvert_n in_n in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one base fast
xinvert_p in_n in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; high threshold, balances the edges
* pair: the high base sets the emitters at vdd less vbe, about 0.38 V at every corner
xpair_p outn in common vss npn13G2 Nx=1
xpair_n outp in_n common vss npn13G2 Nx=1
xtail common vss vss rppd w=1u l=5.65u ; 1.5k, about 250 uA
xload_p vdd33 outp vss rppd w=1u l=4.48u ; 1.2k, 0.3 V swing
xload_n vdd33 outn vss rppd w=1u l=4.48u
cw_in_n in_n vss 2f
cw_common common vss 1f
cw_outp outp vss 2f
cw_outn outn vss 2f
.ends cmos2cml
