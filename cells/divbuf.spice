.subckt divbuf vdd33 vss inp inn outp outn vb_cml
* input coupling
xcinp inp basep cap_cmim w=3.5u l=3.5u ; 19 fF: about 9 fF on the tank
xcinn inn basen cap_cmim w=3.5u l=3.5u
* pair
xqpairp colln basep emitter vss npn13G2 Nx=1 ; 0.75 mA switched
xqpairn collp basen emitter vss npn13G2 Nx=1
xrloadp loadtop collp vss rppd w=2u l=3.3u ; 450 ohm
xrloadn loadtop colln vss rppd w=2u l=3.3u
xrdrop vdd33 loadtop vss rppd w=2u l=2.2u ; 300 ohm common drop
xqtail emitter vb_cml tailemit vss npn13G2 Nx=3 ; three units
xrtail tailemit vss vss rppd w=3u l=2u ; unit density
* base bias, three quarters of the load top: vce 1.2 to 1.6 V, below avalanche, and the
* collector stays above the base at full swing when the tail current runs high
xrtop loadtop pairbias vss rppd w=0.5u l=69u ; 36k, 20 uA
xrbot pairbias vss vss rppd w=0.5u l=210u ; 109k
xcpairbias pairbias vss cap_cmim w=20u l=20u ; 0.6 pF
xrbasep basep pairbias vss rppd w=1u l=77u ; 20k keeps the tank loss low
xrbasen basen pairbias vss rppd w=1u l=77u
* outputs ac-coupled to the clock level of the cml cells
xcoutp collp outp cap_cmim w=11.5u l=11.5u ; 200 fF against the cell's 40 fF
xcoutn colln outn cap_cmim w=11.5u l=11.5u
xroutp outp clock vss rppd w=1u l=38.6u ; 10k
xroutn outn clock vss rppd w=1u l=38.6u
* clock level: vdd33 less half a swing and two vbe, as the cells' follower outputs,
* so it tracks vbe over temperature; at 20 uA each diode sits 66 mV below a 250 uA
* follower, so the resistor takes 0.28 V
xrlevel vdd33 level vss rppd w=1u l=54.2u ; 14k
xqlevel1 level level middle vss npn13G2 Nx=1
xqlevel2 middle middle clock vss npn13G2 Nx=1 ; second vbe of the level stack
xrsink clock vss vss rppd w=1u l=293.5u ; 75k, 20 uA
xcclock clock vss cap_cmim w=25u l=25u ; 0.9 pF
cw_basep basep vss 2f ; local node
cw_basen basen vss 2f ; local node
cw_emitter emitter vss 2f ; local node
cw_collp collp vss 3f ; local node and coupling plate
cw_colln colln vss 3f ; local node and coupling plate
cw_loadtop loadtop vss 2f ; local node
* operating-point hints
.nodeset v(basep)=2.3 v(basen)=2.3 v(pairbias)=2.3 v(emitter)=1.43 v(loadtop)=3.07 v(collp)=2.9 v(colln)=2.9 v(tailemit)=0.14 v(level)=3.0 v(middle)=2.25 v(clock)=1.5
.ends divbuf
