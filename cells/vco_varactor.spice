.subckt vco_varactor vreg vss tankp tankn vctrl
* linearity ladder from vreg, 240 uA
* the gate swing widens each slice's curve, so the taps are spread past the control
* range and the outer slices are larger: the sum is flat from 0.3 to 0.9 V
* the ladder is low in resistance and its taps are decoupled at 2 to 2.8 MHz, so that
* its noise stays off the varactors and the taps still follow vreg within about 0.1 us
* from a discharged start, ahead of the band search's first count, with no precharge
xrtop vreg bias3 vss rppd w=12u l=116.5u ; 2.5k
xr32 bias3 bias2 vss rppd w=12u l=106.7u ; 2.29k
xr21 bias2 bias1 vss rppd w=12u l=106.7u ; 2.29k
xrbot bias1 vss vss rppd w=12u l=155.4u ; 3.33k
xcb1 bias1 vss cap_cmim w=142u l=142u ; 30 pF
xcb2 bias2 vss cap_cmim w=142u l=142u ; 30 pF
xcb3 bias3 vss cap_cmim w=142u l=142u ; 30 pF
xslice1 tankp tankn vctrl bias1 vss vco_varactor_slice fingers=12 ; 0.8 V tap
xslice2 tankp tankn vctrl bias2 vss vco_varactor_slice fingers=10 ; 1.35 V tap
xslice3 tankp tankn vctrl bias3 vss vco_varactor_slice fingers=12 ; 1.9 V tap
.ends vco_varactor

.subckt vco_varactor_slice tankp tankn vctrl bias vss fingers=8
xccp tankp gatep cap_cmim w={7.1u*sqrt(fingers/8)} l={7.1u*sqrt(fingers/8)} ; about twice the varactor
xccn tankn gaten cap_cmim w={7.1u*sqrt(fingers/8)} l={7.1u*sqrt(fingers/8)}
* inversion-mode varactor, source and drain on vctrl: capacitance falls as vctrl rises
xvarp vctrl gatep vctrl vss sg13_hv_nmos w=1u l=0.7u m={fingers} as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 um units for q, 0.7 um for range
xvarn vctrl gaten vctrl vss sg13_hv_nmos w=1u l=0.7u m={fingers} as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrgp gatep bias vss rppd w=0.5u l=40u ; 21k gate bias
xrgn gaten bias vss rppd w=0.5u l=40u
cw_gatep gatep vss 2f ; local node
cw_gaten gaten vss 2f ; local node
.ends vco_varactor_slice
