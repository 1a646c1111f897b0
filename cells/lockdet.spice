.subckt lockdet vdd vss up dn clk80 pherr

* first stages: each side's inverse blocks the other side's stack
xup_first_n up_n up vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum: about 3 fF on up with the stack's gate
xup_first_p up_n up vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak: up_n rises after dn has fallen at the reset
xdn_first_n dn_n dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the up side: equal delays
xdn_first_p dn_n dn vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the up side

* delayed copies: a long pmos sets the threshold
xup_delay_p up_late up_n vdd vdd sg13_lv_pmos w=0.3u l=0.28u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long: up_late rises 130 ps after up at typical, 92 to 179 over the corners
xup_delay_n up_late up_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum: falls after the reset
xdn_delay_p dn_late dn_n vdd vdd sg13_lv_pmos w=0.3u l=0.28u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the up side
xdn_delay_n dn_late dn_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the up side

* samples: dn still low once up_late rises, or up still low once dn_late rises
xlate_top flag_n up late_upper vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; up itself: off from the reset on
xlate_mid late_upper up_late late_lower vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 um: three in series beat the keeper about 5 to 1
xlate_foot late_lower dn_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the mid device
xearly_top flag_n dn early_upper vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the late stack
xearly_mid early_upper dn_late early_lower vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the late stack
xearly_foot early_lower up_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the late stack

* sticky bit: a latch with a weak side, set by either stack
xflag_n flag flag_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow: trips near 0.7 V, so a short window sets the bit
xflag_p flag flag_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the register's input and the keepers
xkeep_p flag_n flag vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, about 25 uA: either stack overpowers it
xkeep_n flag_n flag vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, about 40 uA: the clear overpowers it

* register clock: clk80 delayed past every sample of its reference cycle
xclock1_n clock1 clk80 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum: about 2 fF on clk80
xclock1_p clock1 clk80 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as a minimum inverter
xclock2_n clock2 clock1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xclock2_p clock2 clock1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long: the register's edge 375 to 805 ps after clk80, past every sample
xclock3_n clock3 clock2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum: sharpens the edge
xclock3_p clock3 clock2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as a minimum inverter
xclock4_n clock4 clock3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the register's four clock gates
xclock4_p clock4 clock3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the nmos

* clear: from one stage after the register's edge until clock6 rises
xclock5_n clock5 clock4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xclock5_p clock5 clock4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as a minimum inverter
xclock6_n clock6 clock5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xclock6_p clock6 clock5 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long: the clear lasts 0.4 to 1 ns
xclear_a flag_n clock6 clear_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um: two in series beat the keeper about 4 to 1
xclear_b clear_mid clock5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as clear_a; off while clock6 is low

* register: TSPC on the delayed clock's rising edge as in div4, flag in, its complement out
xreg_in_p reg_upper flag vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum TSPC, as div4
xreg_clock_p reg_stage clock4 reg_upper vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreg_in_n reg_stage flag vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreg_charge reg_second clock4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreg_eval reg_second reg_stage reg_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreg_clock_n reg_foot clock4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreg_third_p reg_n reg_second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreg_third_clock reg_n clock4 reg_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreg_third_n reg_tail reg_second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output: static; a weak inverter back holds reg_n while the clock is low
xout_n pherr reg_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a logic input and about 80 um of wire
xout_p pherr reg_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos: equal edges
xback_n reg_n pherr vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak: the register's third stage overpowers it
xback_p reg_n pherr vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as back_n

cw_up_n up_n vss 1f ; local nodes, a few um each
cw_dn_n dn_n vss 1f
cw_up_late up_late vss 1f
cw_dn_late dn_late vss 1f
cw_flag_n flag_n vss 1f
cw_flag flag vss 1f
cw_clock1 clock1 vss 1f
cw_clock2 clock2 vss 1f
cw_clock3 clock3 vss 1f
cw_clock4 clock4 vss 1f
cw_clock5 clock5 vss 1f
cw_clock6 clock6 vss 1f
cw_reg_stage reg_stage vss 1f
cw_reg_second reg_second vss 1f
cw_reg_n reg_n vss 1f
.ends lockdet
