.subckt bandgap vdd33 vss en vbg
* brokaw core
xq1 c1 b e vss npn13G2 Nx=1 ; 15 uA
xq2 c2 b e2 vss npn13G2 Nx=8 ; 8:1 density, vt ln 8 over r1
xr1 e2 e vss rppd w=1u l=13u ; 3.6k, 15 uA a side
xr2 e vss vss rppd w=1u l=36u ; ptat gain, zero tc at 1.04 v
* cascodes: the core collectors sit near vbg, above the base in any state.
* hazard: with a vbe below the mirror instead, the kick could saturate the core
* and latch vbg near 2.1 v (fast, 105 c, 3.135 v); above about 1.7 v of vce
* avalanche reverses the base current that the 9k feed carries
xc1 pg k c1 vss sg13_hv_nmos w=15u l=1u as=5.1p ad=5.1p ps=30.68u pd=30.68u ; xdk's density at 15 uA
xc2 x k c2 vss sg13_hv_nmos w=15u l=1u as=5.1p ad=5.1p ps=30.68u pd=30.68u ; matches xc1
xdk k k vbg vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; k one vgs over vbg
xck k vbg cap_cmim w=5u l=5u ; k follows the kick
xce k t cap_cmim w=5u l=5u ; the kick lifts k, quiet after
xpk k enb vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; about 1 uA, on with enable
* mirror and output stage
xp1 pg pg vdd33 vdd33 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; vsg 1.1 v
xp2 x pg vdd33 vdd33 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xp1
xpo vbg x vdd33 vdd33 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same density, x sits near pg
xra vbg b vss rppd w=1u l=40u ; 1.2 v from 1.04 v
xrb b vss vss rppd w=1u l=260u ; 15 uA output load
xcc x vdd33 cap_cmim w=58u l=58u ; dominant pole, x rides vdd33
* start-up: pulls x low until the core current is up
xps s pg vdd33 vdd33 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; core current copy
xnw s en vss vss sg13_hv_nmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; 2 uA release threshold
xpt t s en33 vdd33 sg13_hv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum
xnt t s vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum
xnk x t vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong kick, the core takes over fast
* enable level shift
xne enb en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; beats xpe at en 1.14 v
xpe enb vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; 1 uA pull-up
xpi en33 enb vdd33 vdd33 sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xni en33 enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xpx x en33 vdd33 vdd33 sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off: output stage off
cw_x x vss 2f ; local node
cw_b b vss 2f ; local node
cw_c1 c1 vss 4f ; core to cascode route
cw_c2 c2 vss 4f ; core to cascode route
cw_k k vss 2f ; local node
xcs s vss cap_cmim w=4u l=4u ; 25 ff, holds s through the kick
cw_t t vss 2f ; local node
cw_vbg vbg vss 10f ; route to ldo and bias
* operating-point hints: newton misses the high-gain loops from a cold guess.
* kit self-heating on every hbt: ngspice 45 evaluates a selft=0 vbic at the temperature
* of the self-heated one loaded before it (vco, cml and buffer devices)
.nodeset v(en33)=3.3 v(s)=3.3 v(x)=2.2 v(pg)=2.2 v(b)=1.04 v(e)=0.3 v(e2)=0.35 v(vbg)=1.2 v(c1)=1.17 v(c2)=1.17
.ends bandgap
