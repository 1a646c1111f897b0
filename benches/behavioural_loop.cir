behavioural reference loop: phase-integrator vco, divide-by-n from phase, three-state pfd, ideal pump, first-cut lpf

.param fref=320e6
.param n=31
.param kvco=200e6
.param f0=9.92e9
.param v0=0.6
.param icp=200e-6
.param perr=100e-12
.param tstop=4e-6
.param tmax=2e-12

* logic level of a 0..1.2 v input and of a 0..1 v internal node
.func logic_in(x) {0.5*(1+tanh((x-0.6)*30))}
.func logic(x) {0.5*(1+tanh((x-0.5)*40))}

* reference: 0 to 1.2 v, 100 ps edges, mid-edge at 1 ns + k/fref
vref ref 0 pulse(0 1.2 {1e-9-50e-12} 100p 100p {0.5/fref-100e-12} {1/fref})

* vco: excess phase (vco cycles) integrated on a capacitor
bexcess 0 excess i={1e-12*(f0-n*fref+kvco*(v(vctrl)-v0))}
cexcess excess 0 1e-12
bvco vco 0 v={sin(2*pi*(n*fref*time+v(excess)))}
rvco vco 0 1k

* divide by n from the integrated phase; rising edge where the divided phase is whole
bfb fb 0 v={0.6+0.6*tanh(30*sin(2*pi*(fref*(time-1e-9-perr)+v(excess)/n)))}

* pfd: two set-reset latches armed by a low input, reset by up and dn through a delay
bup upset 0 v={(1-logic(v(rst)))*(logic_in(v(ref))*logic(v(armup))+(1-logic_in(v(ref))*logic(v(armup)))*logic(v(up)))}
rup upset up 1k
cup up 0 5f
barmup armupset 0 v={(1-logic(v(up)))*(1-logic_in(v(ref))*logic(v(rst)))*((1-logic_in(v(ref)))+logic_in(v(ref))*logic(v(armup)))}
rarmup armupset armup 1k
carmup armup 0 20f
bdn dnset 0 v={(1-logic(v(rst)))*(logic_in(v(fb))*logic(v(armdn))+(1-logic_in(v(fb))*logic(v(armdn)))*logic(v(dn)))}
rdn dnset dn 1k
cdn dn 0 5f
barmdn armdnset 0 v={(1-logic(v(dn)))*(1-logic_in(v(fb))*logic(v(rst)))*((1-logic_in(v(fb)))+logic_in(v(fb))*logic(v(armdn)))}
rarmdn armdnset armdn 1k
carmdn armdn 0 20f
* reset delay: rc of 200 ps, then a threshold
bboth both 0 v={logic(v(up))*logic(v(dn))}
rboth both rst 1k
crst rst 0 0.2p

* pump: 200 ua up and down
bpump 0 vcp i={icp*(logic(v(up))-logic(v(dn)))}

* first-cut loop filter and the varactor load
r1 vcp zero 5.2k
c1 zero 0 78p
c2 vcp 0 3.1p
r3 vcp vctrl 4k
c3 vctrl 0 0.5p
cvaractor vctrl 0 0.2p

.ic v(excess)=0 v(vcp)={v0} v(zero)={v0} v(vctrl)={v0} v(up)=0 v(dn)=0 v(armup)=1 v(armdn)=1 v(rst)=0
.options method=gear reltol=1e-4
.csparam tstop={tstop}
.csparam tmax={tmax}

.control
set filetype=binary
tran 1p $&tstop 0 $&tmax uic
write behavioural_loop.raw time v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
.end
