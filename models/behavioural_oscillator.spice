* oscillator and feedback divider as one phase integrator, for the settling bench
* f(vctrl) = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2, fitted to the loaded vco at the corner
* fb rises delay after the oscillator's phase passes a whole multiple of n
.subckt behavioural_oscillator vctrl vdd vss fb f0=9.92e9 k1=300e6 k2=0 v0=0.6 n=31 fref=320e6
+ delay=500p phase=0 duty=0.5 sharpness=20 start=20p

* offset from n fref, one volt a gigahertz
boffset offset vss v=1e-9*({f0}-{n}*{fref}+{k1}*(v(vctrl)-{v0})+{k2}*(v(vctrl)-{v0})*(v(vctrl)-{v0}))

* excess phase over n fref, one volt an oscillator cycle
bexcess vss excess i=1e-3*v(offset)
cexcess excess vss 1p
rexcess excess vss 1e15 ; dc path only

* divided phase in reference cycles at time - delay; the excess taken back to first order
bcycles cycles vss v={fref}*(time-{delay})+{phase}+(v(excess)-{delay}*1e9*v(offset))/{n}

* cmos edges: high for the first duty of each cycle, 20-80% rise set by sharpness
* held low for the operating point, whatever the phase, so that every run starts alike
bfb fb vss v=v(vdd,vss)*min(time/{start},1)*(0.5+0.5*tanh({sharpness}*(cos(2*pi*(v(cycles)-{duty}/2))-cos(pi*{duty}))))
.ends behavioural_oscillator
