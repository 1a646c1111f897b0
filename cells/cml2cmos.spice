.subckt cml2cmos vdd33 vdd vss inp inn out
* followers: clock level down one vbe, to about 0.7 V at every corner
xfollower_p vdd33 inp low_p vss npn13G2 Nx=1
xfollower_load_p low_p vss vss rppd w=1u l=23u ; 6k, about 120 uA
xfollower_n vdd33 inn low_n vss npn13G2 Nx=1
xfollower_load_n low_n vss vss rppd w=1u l=23u
* pair with mirror load in the 1.2 V domain
xpair_p diode low_p common vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; full steering at 0.3 V swing
xpair_n amplified low_n common vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail common vss vss rppd w=1u l=2.5u ; 0.7k, about 300 uA
xmirror_diode diode diode vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the pair
xmirror_out amplified diode vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* two inverters to full swing
xfirst_n sharp amplified vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fanout three from the amplifier
xfirst_p sharp amplified vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsecond_n out sharp vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the clock of a 2/3 cell
xsecond_p out sharp vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
cw_low_p low_p vss 2f ; local node
cw_low_n low_n vss 2f ; local node
cw_common common vss 1f ; local node
cw_diode diode vss 1f ; local node
cw_amplified amplified vss 1f ; local node
cw_sharp sharp vss 1f ; local node
.ends cml2cmos
