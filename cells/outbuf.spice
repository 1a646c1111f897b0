.subckt outbuf vdd33 vss inp inn outp outn vb_cml
* input coupling
xcinp inp basep cap_cmim w=4.5u l=4.5u ; 31 fF, about 0.4 V at the bases
xcinn inn basen cap_cmim w=4.5u l=4.5u
* switching pair and cascode
xqpairp collp basep emitter vss npn13G2 Nx=2 ; 1.5 mA a unit at peak, near peak ft
xqpairn colln basen emitter vss npn13G2 Nx=2
xqcascp outn cascode collp vss npn13G2 Nx=2
xqcascn outp cascode colln vss npn13G2 Nx=2
xrloadp vdd33 outp vss rppd w=4u l=4.48u ; 300 ohm: with 100 fF, 200 mV of fundamental needs it
xrloadn vdd33 outn vss rppd w=4u l=4.48u
* tail, 12 units
xqtail1 emitter vb_cml tailemit1 vss npn13G2 Nx=6 ; six units
xrtail1 tailemit1 vss vss rppd w=6u l=2u ; unit density
xqtail2 emitter vb_cml tailemit2 vss npn13G2 Nx=6 ; six units
xrtail2 tailemit2 vss vss rppd w=6u l=2u
* bias ladder: cascode 0.76 and pair 0.52 of vdd33
xrtop vdd33 cascode vss rppd w=1u l=25.4u ; 6.6k, 120 uA against the base currents
xrmid cascode pairbias vss rppd w=1u l=25.4u ; 6.6k
xrbot pairbias vss vss rppd w=1u l=55.4u ; 14.3k
xccascode cascode vss cap_cmim w=30u l=30u ; 1.35 pF
xcpairbias pairbias vss cap_cmim w=20u l=20u ; 0.6 pF
xrbasep basep pairbias vss rppd w=1u l=19u ; 5k
xrbasen basen pairbias vss rppd w=1u l=19u
cw_basep basep vss 2f ; local node
cw_basen basen vss 2f ; local node
cw_collp collp vss 2f ; local node
cw_colln colln vss 2f ; local node
cw_emitter emitter vss 3f ; pair and tail route
* operating-point hints
.nodeset v(basep)=1.66 v(basen)=1.66 v(pairbias)=1.67 v(cascode)=2.47 v(emitter)=0.8 v(collp)=1.61 v(colln)=1.61 v(tailemit1)=0.14 v(tailemit2)=0.14
.ends outbuf
