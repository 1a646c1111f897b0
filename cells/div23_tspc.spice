.subckt div23_tspc vdd vss ck mi p o mo
* prescaler flip-flop, rising edge: state next = not state and not swallow
xprescale_first_clock prescale_top ck vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series
xprescale_first_swallow prescale_upper swallow prescale_top vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xprescale_first_state prescale_first state prescale_upper vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xprescale_first_n_state prescale_first state vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; nor pull-down
xprescale_first_n_swallow prescale_first swallow vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprescale_second_charge prescale_second ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; precharge
xprescale_second_eval prescale_second prescale_first prescale_foot vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series
xprescale_second_clock prescale_foot ck vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprescale_third_p state prescale_second vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light internal load
xprescale_third_clock state ck prescale_tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series
xprescale_third_n prescale_tail prescale_second vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuffer_n state_n state vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, keeps the loop light
xbuffer_p state_n state vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_n o state_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the next clock
xout_p o state_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* modulus flip-flop, rising edge: mo = mi and o next (the prescaler's first stage)
xmodulus_first_clock modulus_upper ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series with either input
xmodulus_first_in modulus_first mi modulus_upper vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmodulus_first_next modulus_first prescale_first modulus_upper vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmodulus_first_n_in modulus_first mi modulus_stack vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; two in series
xmodulus_first_n_next modulus_stack prescale_first vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmodulus_second_charge modulus_second ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xmodulus_second_eval modulus_second modulus_first modulus_foot vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmodulus_second_clock modulus_foot ck vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmodulus_third_p mo_n modulus_second vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmodulus_third_clock mo_n ck modulus_tail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmodulus_third_n modulus_tail modulus_second vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo_n mo mo_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sharp edge into cmos2cml
xmo_p mo mo_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* swallow flip-flop, rising edge: swallow = mo and p
xswallow_first_mo swallow_upper mo vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; nand pull-up
xswallow_first_p swallow_upper p vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xswallow_first_clock swallow_first ck swallow_upper vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xswallow_first_n_mo swallow_first mo swallow_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series
xswallow_first_n_p swallow_stack p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswallow_second_charge swallow_second ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xswallow_second_eval swallow_second swallow_first swallow_foot vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswallow_second_clock swallow_foot ck vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswallow_third_p swallow_n swallow_second vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xswallow_third_clock swallow_n ck swallow_tail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswallow_third_n swallow_tail swallow_second vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswallow_n swallow swallow_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two gate loads
xswallow_p swallow swallow_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_ck ck vss 2f ; local node
cw_o o vss 2f ; local node
cw_state state vss 1f ; local node
cw_state_n state_n vss 1f ; local node
cw_mo mo vss 2f ; local node
cw_modulus_first modulus_first vss 1f ; local node
cw_mo_n mo_n vss 1f ; local node
cw_swallow swallow vss 1f ; local node
cw_prescale_second prescale_second vss 1f ; local node
.ends div23_tspc
