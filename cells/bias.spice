.subckt bias vdd33 vss vbg en icp_ref vb_cml vb_vco vpark
* enable level shift
xne enb en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; beats xpe at en 1.14 v
xpe enb vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; 1 uA pull-up
* vbg over rppd, 20 uA
xn1 o1 vbg tail vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input pair
xn2 og nr tail vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input pair
xp3 o1 o1 vdd33 vdd33 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load
xp4 og o1 vdd33 vdd33 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load
xnt tail en vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5-15 uA tail, off with en
xco og vss cap_cmim w=20u l=20u ; dominant pole
xnp pd og nr vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xrr nr vss vss rppd w=1u l=231.5u ; 60k, same width as the filter r1
xno og enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off
xpr pd pd vdd33 vdd33 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 20 uA reference
* pump park level: the reference current into half the v-to-i resistor, vpark = vbg/2
xpv vpark pd vdd33 vdd33 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 20 uA copy of xpr
xrv vpark vss vss rppd w=1u l=115.75u ; 30k, half of xrr and matched to it
* pump reference
xpc nd pd vdd33 vdd33 sg13_hv_pmos w=4.94u l=2u as=1.68p ad=1.68p ps=10.56u pd=10.56u ; 10 uA, trimmed for 20 uA at the pump diode
xnd nd nd vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA diode, also tail bias
xnc icp_ref nd vss vss sg13_hv_nmos w=8u l=4u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA sink, long for output resistance
* unit-tail replica: 25 uA through ten unit resistors
xpu c pd vdd33 vdd33 sg13_hv_pmos w=12.5u l=2u as=4.25p ad=4.25p ps=25.68u pd=25.68u ; 25 uA
xqr c vr e0 vss npn13G2 Nx=1 selft=0 ; a tenth of the unit density
xr0 e0 e1 vss rppd w=1u l=2u ; unit resistor
xr1 e1 e2 vss rppd w=1u l=2u ; unit resistor
xr2 e2 e3 vss rppd w=1u l=2u ; unit resistor
xr3 e3 e4 vss rppd w=1u l=2u ; unit resistor
xr4 e4 e5 vss rppd w=1u l=2u ; unit resistor
xr5 e5 e6 vss rppd w=1u l=2u ; unit resistor
xr6 e6 e7 vss rppd w=1u l=2u ; unit resistor
xr7 e7 e8 vss rppd w=1u l=2u ; unit resistor
xr8 e8 e9 vss rppd w=1u l=2u ; unit resistor
xr9 e9 vss vss rppd w=1u l=2u ; unit resistor
xnoc c enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off
xcc c vss cap_cmim w=20u l=20u ; replica loop pole
* qf and qg add back vt ln 10 (equal currents, 1 and 10 emitters)
xpk vk vk vdd33 vdd33 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; collectors near 2.2 v, below avalanche
xqf vk c vr vss npn13G2 Nx=1 selft=0 ; 8 uA
xrf vr vss vss rppd w=1u l=440u ; 8 uA
xqg vk c vref vss npn13G2 Nx=10 selft=0 ; 6 uA, trimmed for the unit 250 uA
xrg vref vss vss rppd w=1u l=647u ; 6 uA
* cml bias buffer
xa1 ga1 vref ta vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long, gain
xa2 ga vb_cml ta vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long, gain
xa3 ga1 ga1 vdd33 vdd33 sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ga1 near ga
xa4 ga ga1 vdd33 vdd33 sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ga1 near ga
xat ta nd vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA tail, slews 5 V/us
xcga ga vss cap_cmim w=30u l=30u ; dominant pole
xna vdd33 ga vb_cml vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; follower, no avalanche base current
xra vb_cml vss vss rppd w=1u l=81u ; 45 uA, sinks reverse base current
xca vb_cml vss cap_cmim w=58u l=58u ; 5 pF against cml kick-back
xnoa ga enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off
* vco bias buffer, apart so cml switching stays off the vco tail
xb1 gb1 vref tb vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long, gain
xb2 gb vb_vco tb vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long, gain
xb3 gb1 gb1 vdd33 vdd33 sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gb1 near gb
xb4 gb gb1 vdd33 vdd33 sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gb1 near gb
xbt tb nd vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA tail, slews 5 V/us
xcgb gb vss cap_cmim w=30u l=30u ; dominant pole
xnb vdd33 gb vb_vco vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; follower
xrb vb_vco vss vss rppd w=1u l=244u ; 15 uA
xcb vb_vco vss cap_cmim w=36u l=36u ; 2 pF
xnob gb enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off
cw_c c vss 2f ; local node
cw_vr vr vss 2f ; local node
cw_vref vref vss 2f ; local node
cw_og og vss 2f ; local node
cw_ga ga vss 2f ; local node
cw_gb gb vss 2f ; local node
cw_vb_cml vb_cml vss 50f ; routed to every cml cell
cw_vb_vco vb_vco vss 10f ; route to the vco
cw_vpark vpark vss 10f ; route to the pump
* operating-point hints: newton misses the high-gain loops from a cold guess.
* selft=0 on the hbts: microwatts each, and the thermal nodes upset newton
.nodeset v(c)=1.62 v(vr)=0.9 v(vref)=0.96 v(nr)=1.2 v(nd)=0.92 v(ga)=1.9 v(gb)=1.87 v(og)=2.4 v(pd)=2.1 v(vb_cml)=0.96 v(vb_vco)=0.96
.ends bias
