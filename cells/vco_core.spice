.subckt vco_core vreg vss tankp tankn vb_vco
* cross-coupled pair
xq1 tankp basep emitter vss npn13G2 Nx=4 ; 1.25 mA a unit at the 5 mA peak, near peak ft
xq2 tankn basen emitter vss npn13G2 Nx=4
* bases ac-coupled, biased below the collectors for swing headroom
xcd1 tankn basep cap_cmim w=8u l=8u ; 98 fF, about twice the base input
xcd2 tankp basen cap_cmim w=8u l=8u
* avalanche reverses the base current near vce 2 V: a low base feed keeps it from
* lifting the base, so the bias holds over temperature and life
xrb1 basep vbase vss rppd w=2u l=7.56u ; 1k, about 2.3k across the tank side
xrb2 basen vbase vss rppd w=2u l=7.56u
xrtop vreg vbase vss rppd w=4u l=15.4u ; 1k over 1.09k: 1.3 V, 1.2 mA, 0.52k feed
xrbot vbase vss vss rppd w=4u l=16.7u
xcbase vbase vss cap_cmim w=30u l=30u ; 1.35 pF
* tail, 20 units
xqt1 emitter tailbase tailemit1 vss npn13G2 Nx=10 ; ten units
xret1 tailemit1 vss vss rppd w=10u l=2u ; unit density
xqt2 emitter tailbase tailemit2 vss npn13G2 Nx=10 ; ten units
xret2 tailemit2 vss vss rppd w=10u l=2u
* noise filter, 1 MHz
* the 5 mA tail's base current flows through the resistor, so it is kept at 1 kohm
* (5 to 9 mV drop) and the capacitor is a thin-oxide mos capacitor to keep 160 pF small
xrfilter vb_vco tailbase vss rppd w=2u l=7.56u ; 1k
xcfilter vss tailbase vss vss sg13_lv_nmos w=10u l=10u m=129 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 160 pF
cw_basep basep vss 3f ; base route
cw_basen basen vss 3f ; base route
cw_emitter emitter vss 5f ; emitter and tail route
* operating-point hints: newton from zero meets a singular matrix at the hot corner
.nodeset v(basep)=1.32 v(basen)=1.32 v(vbase)=1.31 v(emitter)=0.55 v(tailbase)=0.95 v(tailemit1)=0.14 v(tailemit2)=0.14
.ends vco_core
