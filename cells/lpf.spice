.subckt lpf vcp vctrl vss

* zero: r1 with c1 to ground
* r1 is the same rppd width as the bias block's icp_ref resistor, so icp x r1 tracks over corners
xr1 vcp zero vss rppd w=1u l=16u b=0 ; 4.16k: loop on the detector-pump gain, 1.7 to 2.7 MHz
xc1_1 zero vss cap_cmim w=72u l=72u ; c1 101p: thirteen 7.8p plates, zero under the lower r1
xc1_2 zero vss cap_cmim w=72u l=72u
xc1_3 zero vss cap_cmim w=72u l=72u
xc1_4 zero vss cap_cmim w=72u l=72u
xc1_5 zero vss cap_cmim w=72u l=72u
xc1_6 zero vss cap_cmim w=72u l=72u
xc1_7 zero vss cap_cmim w=72u l=72u
xc1_8 zero vss cap_cmim w=72u l=72u
xc1_9 zero vss cap_cmim w=72u l=72u
xc1_10 zero vss cap_cmim w=72u l=72u
xc1_11 zero vss cap_cmim w=72u l=72u
xc1_12 zero vss cap_cmim w=72u l=72u
xc1_13 zero vss cap_cmim w=72u l=72u

* ripple shunt at the pump output
xc2 vcp vss cap_cmim w=32.2u l=32.2u ; 1.55p: pole above the crossing, margin over 65 deg

* third pole: r3 into c3 (the varactor adds about 0.2p at vctrl)
xr3 vcp vctrl vss rppd w=1u l=15.3u b=0 ; 4k
xc3 vctrl vss cap_cmim w=18.2u l=18.2u ; 0.5p

cw_zero zero vss 50f ; c1 array feed, about 380 um
cw_vcp vcp vss 30f ; pump to filter
cw_vctrl vctrl vss 20f ; filter to varactor
.ends lpf
