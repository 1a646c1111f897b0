.subckt refbuf vdd vss in out
xcouple in gate cap_cmim w=18u l=18u ; 0.49 pF, 20x the gate load: a 0.4 V pp input passes whole
xfeedback gate first vss rppd w=0.5u l=60u b=0 ; 31k: biases the gate at the trip point

* self-biased first stage, then three inverters: out in phase with in
xfirst_n first gate vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 80 uA idle at typ
xfirst_p first gate vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; trip point near vdd/2
xsecond_n second first vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond_p second first vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthird_n third second vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthird_p third second vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xfourth_n out third vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; pfd, div4 and wiring, about 30 fF
xfourth_p out third vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

cw_gate gate vss 2f
cw_first first vss 2f
cw_second second vss 2f
cw_third third vss 2f
cw_out out vss 10f ; to the pfd and the div4, about 100 um
.ends refbuf
