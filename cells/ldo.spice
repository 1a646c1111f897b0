.subckt ldo vdd33 vss vbg en vreg
* enable level shift
xne enb en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; beats xpe at en 1.14 v
xpe enb vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; 1 uA pull-up
xpi en33 enb vdd33 vdd33 sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xni en33 enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
* bias
xsw rtop enb vdd33 vdd33 sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; off with en
xrbias rtop vc vss rppd w=1u l=330u ; 20 uA
xd2 vc vc nb vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode gate at two vgs
xd1 nb nb vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; tail reference
xnb nb enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off
xrf vc vcf vss rppd w=1u l=380u ; cascode gate filter
xcf vcf vss cap_cmim w=50u l=50u ; 400 kHz with xrf
* reference filter
xrv vbg vref vss rppd w=1u l=192u ; 50k
xcv vref vss cap_cmim w=58u l=58u ; 0.25 us, bandgap ripple above 1 MHz
* error amplifier
xt tail nb vss vss sg13_hv_nmos w=48u l=1u as=16.3p ad=16.3p ps=96.68u pd=96.68u ; 90 uA
xm1 y fb tail vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; gm sets the loop bandwidth
xm2 x vref tail vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; gm sets the loop bandwidth
xmd m vcf y vss sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; cascode, equal pair vds
xmc g vcf x vss sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; wide, x pole above 20 MHz
xm3 m m vdd33 vdd33 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror from vdd33, gate rides it
xm4 g m vdd33 vdd33 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror from vdd33, gate rides it
xcc vreg x cap_cmim w=100u l=100u ; 15 pF cascode compensation, 2.2 MHz unity gain
xcg g vdd33 cap_cmim w=73u l=73u ; 8 pF, gate follows vdd33; more lowers the output pole
xpu g en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off
* pass device
xpass vreg g vdd33 vdd33 sg13_hv_pmos w=1500u l=1u ng=150 as=510p ad=510p ps=3000.68u pd=3000.68u ; saturated at 0.6 v and 6 mA, low gds
* divider 2.5 v from 1.2 v, low in resistance for its noise
xra vreg fb vss rppd w=10u l=430.5u ; 11.2k, 2.50 v from 1.204 v
xcff vreg fb cap_cmim w=90u l=90u ; 12 pF feed-forward, zero at 1.2 MHz
xrb fb vss vss rppd w=10u l=400u ; 10.4k, 116 uA
* output capacitor: 200 pF direct, the core's decoupling up to the carrier's harmonics, and 150 pF
* behind 75 ohm, which damps the resonance of the loop's inductive output impedance (about 2.3 uH
* at typical) with the direct capacitors (undamped: a 196 ohm peak and 15.4 dB of rejection at
* 10 MHz at slow, regulator bench)
xco1 vreg vss cap_cmim w=130u l=130u ; 25 pF
xco2 vreg vss cap_cmim w=130u l=130u ; 25 pF
xco3 vreg vss cap_cmim w=130u l=130u ; 25 pF
xco4 vreg vss cap_cmim w=130u l=130u ; 25 pF
xco5 vreg vss cap_cmim w=130u l=130u ; 25 pF
xco6 vreg vss cap_cmim w=130u l=130u ; 25 pF
xco7 vreg vss cap_cmim w=130u l=130u ; 25 pF
xco8 vreg vss cap_cmim w=130u l=130u ; 25 pF
xcd1 vreg dmp cap_cmim w=130u l=130u ; 25 pF, damped
xcd2 vreg dmp cap_cmim w=130u l=130u ; 25 pF, damped
xcd3 vreg dmp cap_cmim w=130u l=130u ; 25 pF, damped
xcd4 vreg dmp cap_cmim w=130u l=130u ; 25 pF, damped
xcd5 vreg dmp cap_cmim w=130u l=130u ; 25 pF, damped
xcd6 vreg dmp cap_cmim w=130u l=130u ; 25 pF, damped
xrd dmp vss vss rppd w=20u l=5.8u ; 75 ohm, under the resonance's sqrt(L/C) of about 107 ohm at typical
cw_g g vss 5f ; wide pass gate
cw_x x vss 2f ; local node
cw_y y vss 2f ; local node
cw_fb fb vss 2f ; local node
cw_vreg vreg vss 50f ; route to the vco
cw_dmp dmp vss 5f ; local node
* operating-point hints: newton misses the high-gain loops from a cold guess
.nodeset v(en33)=3.3 v(vc)=1.85 v(vcf)=1.85 v(nb)=0.84 v(tail)=0.31 v(m)=2.0 v(y)=0.88 v(x)=0.88 v(g)=2.05 v(fb)=1.2 v(vref)=1.2 v(vreg)=2.5 v(dmp)=0
.ends ldo
