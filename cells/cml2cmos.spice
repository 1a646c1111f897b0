.subckt cml2cmos vdd33 vdd vss inp inn out
* input coupling: the cml level never reaches the gates
xcouple_p inp gate_p cap_cmim w=8u l=8u ; 100 fF against 10 fF of gate
xcouple_n inn gate_n cap_cmim w=8u l=8u
xfeed_p gate_p bias vss rppd w=0.5u l=77u ; 40k, corner near 36 MHz
xfeed_n gate_n bias vss rppd w=0.5u l=77u

* gate bias: a quarter-width replica of one pair device on an eighth of the tail
xreplica_top vdd bias vss rppd w=1u l=56u ; 14.6k, about 37 uA
xreplica bias bias replica_source vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pair density
xreplica_tail replica_source vss vss rppd w=1u l=21u ; eight tails in series, 5.5k
xbias_filter bias vss cap_cmim w=12u l=12u ; 220 fF

* pair with mirror load
xpair_p diode gate_p common vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; full steering at 0.3 V swing
xpair_n amplified gate_n common vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail common vss vss rppd w=1u l=2.5u ; 0.7k, about 300 uA
xmirror_diode diode diode vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the pair
xmirror_out amplified diode vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* two inverters to full swing
xfirst_n sharp amplified vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fanout three from the amplifier
xfirst_p sharp amplified vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsecond_n out sharp vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the clock of a 2/3 cell
xsecond_p out sharp vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
cw_gate_p gate_p vss 2f ; local node
cw_gate_n gate_n vss 2f ; local node
cw_common common vss 1f ; local node
cw_diode diode vss 1f ; local node
cw_amplified amplified vss 1f ; local node
cw_sharp sharp vss 1f ; local node
.ends cml2cmos
