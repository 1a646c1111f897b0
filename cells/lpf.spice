.subckt lpf vcp vctrl vss

* zero: r1 with c1 to ground
* r1 is the same rppd width as the bias block's icp_ref resistor, so icp x r1 tracks over corners
xr1 vcp zero vss rppd w=1u l=20u b=0 ; 5.2k
xc1_1 zero vss cap_cmim w=72u l=72u ; c1 78p: ten 7.8p plates, 72 um a side
xc1_2 zero vss cap_cmim w=72u l=72u
xc1_3 zero vss cap_cmim w=72u l=72u
xc1_4 zero vss cap_cmim w=72u l=72u
xc1_5 zero vss cap_cmim w=72u l=72u
xc1_6 zero vss cap_cmim w=72u l=72u
xc1_7 zero vss cap_cmim w=72u l=72u
xc1_8 zero vss cap_cmim w=72u l=72u
xc1_9 zero vss cap_cmim w=72u l=72u
xc1_10 zero vss cap_cmim w=72u l=72u

* ripple shunt at the pump output
xc2 vcp vss cap_cmim w=45.5u l=45.5u ; 3.1p

* third pole: r3 into c3 (the varactor adds about 0.2p at vctrl)
xr3 vcp vctrl vss rppd w=1u l=15.3u b=0 ; 4k
xc3 vctrl vss cap_cmim w=18.2u l=18.2u ; 0.5p

cw_zero zero vss 40f ; c1 array feed, about 300 um
cw_vcp vcp vss 30f ; pump to filter
cw_vctrl vctrl vss 20f ; filter to varactor
.ends lpf
