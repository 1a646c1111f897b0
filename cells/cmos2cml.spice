.subckt cmos2cml vdd33 vdd vss in outp outn vb_cml
* vb_cml is not used: the tail is vdd less vbe over a kit resistor, which needs no headroom
* the input on one base, its complement on the other: one gate delay
xinvert_n in_n in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives one base fast
xinvert_p in_n in vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u ; high threshold, balances the edges
* pair: the high base sets the emitters at vdd less vbe, about 0.38 V at every corner
xpair_p lower_n in common vss npn13G2 Nx=1
xpair_n lower_p in_n common vss npn13G2 Nx=1
* cascodes two vbe below vdd33 keep every conducting vce near 1.4 V, below avalanche
xcascode_p outn cascode lower_n vss npn13G2 Nx=1
xcascode_n outp cascode lower_p vss npn13G2 Nx=1
xcascode_diode vdd33 vdd33 cascode vss npn13G2 Nx=1
xcascode_sink cascode vss vss rppd w=0.5u l=115u ; 60k, about 40 uA
xcascode_filter cascode vdd33 cap_cmim w=8u l=8u ; 100 fF, follows vdd33
xtail common vss vss rppd w=1u l=4.65u ; 1.24k, about 300 uA
xload_p vdd33 outp vss rppd w=1u l=3.71u ; 1k, 0.3 V swing
xload_n vdd33 outn vss rppd w=1u l=3.71u
cw_in_n in_n vss 2f ; local node
cw_common common vss 1f ; local node
cw_lower_p lower_p vss 1f ; local node
cw_lower_n lower_n vss 1f ; local node
cw_outp outp vss 2f ; local node
cw_outn outn vss 2f ; local node
.ends cmos2cml
