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
* pump park level: vbg/2 across half the v-to-i resistor, buffered by a follower and its replica
* the follower drives c1 (101 pF) behind r1 through the park switch; weak inversion keeps it near 1 kohm
xpv park_gate pd vdd33 vdd33 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 20 uA copy of xpr
xpark_replica park_gate park_gate park_ref vss sg13_hv_nmos w=64u l=4u ng=8 as=10.9p ad=10.9p ps=73.4u pd=73.4u ; a fifth of the follower: equal vgs
xrv park_ref vss vss rppd w=1u l=115.75u ; 30k, half of xrr and matched to it
xpark_gate_c park_gate vss cap_cmim w=26u l=26u ; 1 pF: holds the gate against the follower's kick
xpark_follower vdd33 park_gate vpark vss sg13_hv_nmos w=320u l=4u ng=32 as=54.4p ad=54.4p ps=365u pd=365u ; 100 uA, long: little dibl offset
xpark_sink vpark nd vss vss sg13_hv_nmos w=80u l=4u ng=10 as=13.6p ad=13.6p ps=85.6u pd=85.6u ; 100 uA, ten of xnd: discharges c1
* pump reference
xpc nd pd vdd33 vdd33 sg13_hv_pmos w=4.94u l=2u as=1.68p ad=1.68p ps=10.56u pd=10.56u ; 10 uA, trimmed for 20 uA at the pump diode
xnd nd nd vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA diode, also tail bias
xnc icp_ref nd vss vss sg13_hv_nmos w=8u l=4u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA sink, long for output resistance
* unit-tail replica: 25 uA through ten unit resistors
xpu c pd vdd33 vdd33 sg13_hv_pmos w=12.5u l=2u as=4.25p ad=4.25p ps=25.68u pd=25.68u ; 25 uA
xqr c vr e0 vss npn13G2 Nx=1 ; a tenth of the unit density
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
xqf vk c vr vss npn13G2 Nx=1 ; 8 uA
xrf vr vss vss rppd w=1u l=440u ; 8 uA
xqg vk c vref vss npn13G2 Nx=10 ; 6 uA, trimmed for the unit 250 uA
xrg vref vss vss rppd w=1u l=647u ; 6 uA
* cml bias buffer
xa1 ga1 vref ta vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long, gain
xa2 ga vb_cml ta vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long, gain
xa3 ga1 ga1 vdd33 vdd33 sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ga1 near ga
xa4 ga ga1 vdd33 vdd33 sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ga1 near ga
xat ta nd vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA tail, slews 5 V/us
xcga ga vss cap_cmim w=30u l=30u ; dominant pole
* class ab output: xnx copies xna's gate-source voltage at a fifth of the size against 10 uA,
* so xna idles at 50 uA and xns sinks whatever the loads push in
xna vdd33 ga vb_cml vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sources, no avalanche base current
xnx sense_cml ga vb_cml vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a fifth of xna
xpx sense_cml pd vdd33 vdd33 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 10 uA from the reference
xns vb_cml sense_cml vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks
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
cw_sense_cml sense_cml vss 2f ; local node
cw_vb_cml vb_cml vss 50f ; routed to every cml cell
cw_vb_vco vb_vco vss 10f ; route to the vco
cw_vpark vpark vss 10f ; route to the pump
cw_park_ref park_ref vss 2f ; local node
* operating-point hints: newton misses the high-gain loops from a cold guess.
* kit self-heating on every hbt: ngspice 45 evaluates a selft=0 vbic at the temperature
* of the self-heated one loaded before it (vco, cml and buffer devices)
.nodeset v(c)=1.62 v(vr)=0.9 v(vref)=0.96 v(nr)=1.2 v(nd)=0.92 v(ga)=1.9 v(gb)=1.87 v(og)=2.4 v(pd)=2.1 v(vb_cml)=0.96 v(vb_vco)=0.96
.ends bias
