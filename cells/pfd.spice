.subckt pfd vdd vss ref fb up upb dn dnb

* up flip-flop: fires on the rising ref edge, cleared by reset_n
xup_in_n ref_n ref vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; input load about 3 fF
xup_in_p ref_n ref vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xup_capture_na up_capture ref_n up_capture_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; speed path
xup_capture_nb up_capture_mid up_state_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xup_capture_pa up_capture ref_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xup_capture_pb up_capture up_state_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xup_arm_na up_arm up_capture up_arm_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; re-arm latch, minimum
xup_arm_nb up_arm_mid up_block vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xup_arm_pa up_arm up_capture vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xup_arm_pb up_arm up_block vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xup_block_na up_block up_arm up_block_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xup_block_nb up_block_mid reset_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xup_block_pa up_block up_arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xup_block_pb up_block reset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xup_state_na up_state_n up_capture up_state_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series: wide for sharp state edges
xup_state_nb up_state_mid1 up_arm up_state_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xup_state_nc up_state_mid2 reset_n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xup_state_pa up_state_n up_capture vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup_state_pb up_state_n up_arm vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup_state_pc up_state_n reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* up outputs: two inverters against pass gate and inverter, edges aligned
xup_drive_n up_early up_state_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; also feeds the reset
xup_drive_p up_early up_state_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xup_hold_n upb up_early vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pump switch gates, about 15 fF
xup_hold_p upb up_early vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xup_pass_n up_state_n vdd up_late vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; delay of one inverter: sets the skew to the hold path
xup_pass_p up_state_n vss up_late vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xup_out_n up up_late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the hold inverter
xup_out_p up up_late vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* dn flip-flop: fires on the rising fb edge, cleared by reset_n
xdn_in_n fb_n fb vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; input load about 3 fF
xdn_in_p fb_n fb vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdn_capture_na dn_capture fb_n dn_capture_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; speed path
xdn_capture_nb dn_capture_mid dn_state_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdn_capture_pa dn_capture fb_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdn_capture_pb dn_capture dn_state_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdn_arm_na dn_arm dn_capture dn_arm_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; re-arm latch, minimum
xdn_arm_nb dn_arm_mid dn_block vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_arm_pa dn_arm dn_capture vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_arm_pb dn_arm dn_block vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_block_na dn_block dn_arm dn_block_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_block_nb dn_block_mid reset_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_block_pa dn_block dn_arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_block_pb dn_block reset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_state_na dn_state_n dn_capture dn_state_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series: wide for sharp state edges
xdn_state_nb dn_state_mid1 dn_arm dn_state_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdn_state_nc dn_state_mid2 reset_n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdn_state_pa dn_state_n dn_capture vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn_state_pb dn_state_n dn_arm vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn_state_pc dn_state_n reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dn outputs: two inverters against pass gate and inverter, edges aligned
xdn_drive_n dn_early dn_state_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; also feeds the reset
xdn_drive_p dn_early dn_state_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdn_hold_n dnb dn_early vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pump switch gates, about 15 fF
xdn_hold_p dnb dn_early vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdn_pass_n dn_state_n vdd dn_late vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; delay of one inverter: sets the skew to the hold path
xdn_pass_p dn_state_n vss dn_late vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xdn_out_n dn dn_late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the hold inverter
xdn_out_p dn dn_late vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reset: both early outputs high; the loop delay sets the pulse
xreset_na reset_n up_early reset_mid vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; pulse 200 ps fast, 390 ps slow
xreset_nb reset_mid dn_early vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xreset_pa reset_n up_early vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xreset_pb reset_n dn_early vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

cw_ref_n ref_n vss 2f
cw_up_capture up_capture vss 2f
cw_up_arm up_arm vss 2f
cw_up_block up_block vss 2f
cw_up_state_n up_state_n vss 2f
cw_up_early up_early vss 2f
cw_up_late up_late vss 2f
cw_fb_n fb_n vss 2f
cw_dn_capture dn_capture vss 2f
cw_dn_arm dn_arm vss 2f
cw_dn_block dn_block vss 2f
cw_dn_state_n dn_state_n vss 2f
cw_dn_early dn_early vss 2f
cw_dn_late dn_late vss 2f
cw_reset_n reset_n vss 3f ; eight gate inputs
cw_up up vss 5f ; route to the pump, about 50 um
cw_upb upb vss 5f ; route to the pump, about 50 um
cw_dn dn vss 5f ; route to the pump, about 50 um
cw_dnb dnb vss 5f ; route to the pump, about 50 um
.ends pfd
