.subckt coil p n ct
.param ldiff=1.0n coupling=0.5 cox=25f fq=9.8e9
.param lhalf={ldiff/(2*(1+coupling))}
.param wq={2*3.14159265*fq}
* series loss trimmed for the oxide shunt, so the port q is coil_q at fq
.param rhalf={wq*ldiff*(1-wq*wq*ldiff*cox/2)/(2*coil_q)}
* winding halves
lp p wp {lhalf}
rp wp ct {rhalf}
rn ct wn {rhalf}
ln wn n {lhalf}
kwinding lp ln {coupling}
* oxide capacitance of each half
cp p ct {cox}
cn n ct {cox}
.ends coil
