.subckt lockdet vdd vss ref fb up dn clk80 pherr

* reference delay line: the pfd's stages from its input to the end of its reset pulse
xref_in_n ref_n ref vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as the pfd's input: same load on ref, same first delay
xref_in_p ref_n ref vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xref_capture_na ref_capture ref_n ref_capture_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; the pfd's sizes throughout, idle inputs tied on
xref_capture_nb ref_capture_mid vdd vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xref_capture_pa ref_capture ref_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xref_state_na ref_state_n ref_capture ref_state_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series, as the pfd's state
xref_state_nb ref_state_mid1 vdd ref_state_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_state_nc ref_state_mid2 vdd vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_state_pa ref_state_n ref_capture vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_drive_n ref_early ref_state_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_drive_p ref_early ref_state_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xref_reset_na ref_reset_n ref_early ref_reset_mid vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_reset_nb ref_reset_mid vdd vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_reset_pa ref_reset_n ref_early vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_restore_na ref_restore vdd ref_restore_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_restore_nb ref_restore_mid1 vdd ref_restore_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_restore_nc ref_restore_mid2 ref_reset_n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; rises on its bottom input, as the pfd's state at reset
xref_restore_pc ref_restore ref_reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_pass_n ref_restore vdd ref_late vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; as the pfd's late path
xref_pass_p ref_restore vss ref_late vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xref_out_n ref_end ref_late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as the pfd's output inverter
xref_out_p ref_end ref_late vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reference margin: the threshold beyond the reset pulse, about 200 ps at typical
xref_margin1_na ref_margin1 ref_end ref_margin1_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; the same stages again, so the margin scales with the pfd's delay
xref_margin1_nb ref_margin1_mid vdd vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xref_margin1_pa ref_margin1 ref_end vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xref_margin2_na ref_margin2 ref_margin1 ref_margin2_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin2_nb ref_margin2_mid1 vdd ref_margin2_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin2_nc ref_margin2_mid2 vdd vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin2_pa ref_margin2 ref_margin1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_margin3_n ref_margin3 ref_margin2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_margin3_p ref_margin3 ref_margin2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xref_margin4_na ref_margin4 ref_margin3 ref_margin4_mid vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_margin4_nb ref_margin4_mid vdd vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_margin4_pa ref_margin4 ref_margin3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_margin5_na ref_margin5 vdd ref_margin5_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin5_nb ref_margin5_mid1 vdd ref_margin5_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin5_nc ref_margin5_mid2 ref_margin4 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin5_pc ref_margin5 ref_margin4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_margin6_na ref_margin6 ref_margin5 ref_margin6_mid vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_margin6_nb ref_margin6_mid vdd vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_margin6_pa ref_margin6 ref_margin5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_margin7_na ref_margin7 vdd ref_margin7_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin7_nb ref_margin7_mid1 vdd ref_margin7_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin7_nc ref_margin7_mid2 ref_margin6 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin7_pc ref_margin7 ref_margin6 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_margin8_na ref_margin8 vdd ref_margin8_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin8_nb ref_margin8_mid1 vdd ref_margin8_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin8_nc ref_margin8_mid2 ref_margin7 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xref_margin8_pc ref_margin8 ref_margin7 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feedback delay line, equal to the reference line
xfb_in_n fb_n fb vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as the reference line: equal delay
xfb_in_p fb_n fb vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xfb_capture_na fb_capture fb_n fb_capture_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfb_capture_nb fb_capture_mid vdd vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfb_capture_pa fb_capture fb_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfb_state_na fb_state_n fb_capture fb_state_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_state_nb fb_state_mid1 vdd fb_state_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_state_nc fb_state_mid2 vdd vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_state_pa fb_state_n fb_capture vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfb_drive_n fb_early fb_state_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfb_drive_p fb_early fb_state_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xfb_reset_na fb_reset_n fb_early fb_reset_mid vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_reset_nb fb_reset_mid vdd vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_reset_pa fb_reset_n fb_early vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_restore_na fb_restore vdd fb_restore_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_restore_nb fb_restore_mid1 vdd fb_restore_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_restore_nc fb_restore_mid2 fb_reset_n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_restore_pc fb_restore fb_reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfb_pass_n fb_restore vdd fb_late vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xfb_pass_p fb_restore vss fb_late vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xfb_out_n fb_end fb_late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfb_out_p fb_end fb_late vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* feedback margin
xfb_margin1_na fb_margin1 fb_end fb_margin1_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfb_margin1_nb fb_margin1_mid vdd vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfb_margin1_pa fb_margin1 fb_end vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfb_margin2_na fb_margin2 fb_margin1 fb_margin2_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin2_nb fb_margin2_mid1 vdd fb_margin2_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin2_nc fb_margin2_mid2 vdd vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin2_pa fb_margin2 fb_margin1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfb_margin3_n fb_margin3 fb_margin2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfb_margin3_p fb_margin3 fb_margin2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xfb_margin4_na fb_margin4 fb_margin3 fb_margin4_mid vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_margin4_nb fb_margin4_mid vdd vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_margin4_pa fb_margin4 fb_margin3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_margin5_na fb_margin5 vdd fb_margin5_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin5_nb fb_margin5_mid1 vdd fb_margin5_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin5_nc fb_margin5_mid2 fb_margin4 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin5_pc fb_margin5 fb_margin4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfb_margin6_na fb_margin6 fb_margin5 fb_margin6_mid vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_margin6_nb fb_margin6_mid vdd vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_margin6_pa fb_margin6 fb_margin5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfb_margin7_na fb_margin7 vdd fb_margin7_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin7_nb fb_margin7_mid1 vdd fb_margin7_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin7_nc fb_margin7_mid2 fb_margin6 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin7_pc fb_margin7 fb_margin6 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfb_margin8_na fb_margin8 vdd fb_margin8_mid1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin8_nb fb_margin8_mid1 vdd fb_margin8_mid2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin8_nc fb_margin8_mid2 fb_margin7 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfb_margin8_pc fb_margin8 fb_margin7 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sample clocks
xref_clock_n ref_sample ref_margin8 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; four sampler gates and the store inverter
xref_clock_p ref_sample ref_margin8 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xfb_clock_n fb_sample fb_margin8 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfb_clock_p fb_sample fb_margin8 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xstore_n store_clock ref_sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stores on the falling sample edge, half a period after both samples
xstore_p store_clock ref_sample vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfb_dummy_n fb_dummy fb_sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the store inverter: equal clock loads
xfb_dummy_p fb_dummy fb_sample vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up sampled on the delayed reference edge, dn on the delayed feedback edge
xup_sample_in_p up_sample_upper up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum TSPC as in div4: about 2.5 fF on up
xup_sample_clock_p up_sample_stage ref_sample up_sample_upper vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_sample_in_n up_sample_stage up vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_sample_charge up_sample_second ref_sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_sample_eval up_sample_second up_sample_stage up_sample_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_sample_clock_n up_sample_foot ref_sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_sample_third_p up_seen_n up_sample_second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_sample_third_clock up_seen_n ref_sample up_sample_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_sample_third_n up_sample_tail up_sample_second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_sample_in_p dn_sample_upper dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 2.5 fF on dn
xdn_sample_clock_p dn_sample_stage fb_sample dn_sample_upper vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_sample_in_n dn_sample_stage dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_sample_charge dn_sample_second fb_sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_sample_eval dn_sample_second dn_sample_stage dn_sample_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_sample_clock_n dn_sample_foot fb_sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_sample_third_p dn_seen_n dn_sample_second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_sample_third_clock dn_seen_n fb_sample dn_sample_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_sample_third_n dn_sample_tail dn_sample_second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sticky bit: set by either sample, cleared by the first store after a clk80 rising edge
xprevious_in_p previous_upper clk80 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clk80 at the last store
xprevious_clock_p previous_stage store_clock previous_upper vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprevious_in_n previous_stage clk80 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprevious_charge previous_second store_clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprevious_eval previous_second previous_stage previous_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprevious_clock_n previous_foot store_clock vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprevious_third_p previous_n previous_second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprevious_third_clock previous_n store_clock previous_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprevious_third_n previous_tail previous_second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_na clear_n clk80 clear_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low once: clk80 rose since the last store
xclear_nb clear_mid previous_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_pa clear_n clk80 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_pb clear_n previous_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_na hold_n sticky hold_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_nb hold_mid clear_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_pa hold_n sticky vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_pb hold_n clear_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_na set up_seen_n set_mid1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; three in series: settles well inside half a period
xset_nb set_mid1 dn_seen_n set_mid2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xset_nc set_mid2 hold_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xset_pa set up_seen_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_pb set dn_seen_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_pc set hold_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsticky_in_p sticky_upper set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsticky_clock_p sticky_stage store_clock sticky_upper vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsticky_in_n sticky_stage set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsticky_charge sticky_second store_clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsticky_eval sticky_second sticky_stage sticky_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsticky_clock_n sticky_foot store_clock vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsticky_third_p sticky_n sticky_second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsticky_third_clock sticky_n store_clock sticky_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsticky_third_n sticky_tail sticky_second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsticky_n sticky sticky_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsticky_p sticky sticky_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output register on clk80, static so that pherr holds for the whole period
* it has no reset, so pherr is valid from the second clk80 period after power-up
xclock_n_n clock_n clk80 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum: about 8 fF on clk80 in all
xclock_n_p clock_n clk80 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclock_p_n clock_p clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclock_p_p clock_p clock_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmaster_in_n sticky clock_n master vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmaster_in_p sticky clock_p master vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmaster_n master_n master vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmaster_p master_n master vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmaster_back_n master_back master_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, switched opposite to the input
xmaster_back_p master_back master_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmaster_keep_n master_back clock_p master vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmaster_keep_p master_back clock_n master vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xslave_in_n master_n clock_p slave vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xslave_in_p master_n clock_n slave vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xslave_n slave_n slave vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xslave_p slave_n slave vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslave_back_n slave_back slave_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, switched opposite to the input
xslave_back_p slave_back slave_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xslave_keep_n slave_back clock_n slave vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xslave_keep_p slave_back clock_p slave vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutput_n pherr slave vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a logic input and about 80 um of wire
xoutput_p pherr slave vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads: delay line nodes as the pfd's
cw_ref_capture ref_capture vss 2f
cw_ref_early ref_early vss 2f
cw_ref_end ref_end vss 2f
cw_ref_late ref_late vss 2f
cw_ref_margin1 ref_margin1 vss 2f
cw_ref_margin2 ref_margin2 vss 2f
cw_ref_margin3 ref_margin3 vss 2f
cw_ref_margin4 ref_margin4 vss 2f
cw_ref_margin5 ref_margin5 vss 2f
cw_ref_margin6 ref_margin6 vss 2f
cw_ref_margin7 ref_margin7 vss 2f
cw_ref_margin8 ref_margin8 vss 2f
cw_ref_n ref_n vss 2f
cw_ref_reset_n ref_reset_n vss 2f
cw_ref_restore ref_restore vss 2f
cw_ref_state_n ref_state_n vss 2f
cw_fb_capture fb_capture vss 2f
cw_fb_early fb_early vss 2f
cw_fb_end fb_end vss 2f
cw_fb_late fb_late vss 2f
cw_fb_margin1 fb_margin1 vss 2f
cw_fb_margin2 fb_margin2 vss 2f
cw_fb_margin3 fb_margin3 vss 2f
cw_fb_margin4 fb_margin4 vss 2f
cw_fb_margin5 fb_margin5 vss 2f
cw_fb_margin6 fb_margin6 vss 2f
cw_fb_margin7 fb_margin7 vss 2f
cw_fb_margin8 fb_margin8 vss 2f
cw_fb_n fb_n vss 2f
cw_fb_reset_n fb_reset_n vss 2f
cw_fb_restore fb_restore vss 2f
cw_fb_state_n fb_state_n vss 2f

* wire loads: local flip-flop and gate nodes
cw_clear_n clear_n vss 1f
cw_clock_n clock_n vss 1f
cw_clock_p clock_p vss 1f
cw_dn_sample_second dn_sample_second vss 1f
cw_dn_sample_stage dn_sample_stage vss 1f
cw_dn_seen_n dn_seen_n vss 1f
cw_fb_dummy fb_dummy vss 1f
cw_fb_sample fb_sample vss 1f
cw_hold_n hold_n vss 1f
cw_master master vss 1f
cw_master_back master_back vss 1f
cw_master_n master_n vss 1f
cw_previous_n previous_n vss 1f
cw_previous_second previous_second vss 1f
cw_previous_stage previous_stage vss 1f
cw_ref_sample ref_sample vss 1f
cw_set set vss 1f
cw_slave slave vss 1f
cw_slave_back slave_back vss 1f
cw_slave_n slave_n vss 1f
cw_sticky sticky vss 1f
cw_sticky_n sticky_n vss 1f
cw_sticky_second sticky_second vss 1f
cw_sticky_stage sticky_stage vss 1f
cw_store_clock store_clock vss 1f
cw_up_sample_second up_sample_second vss 1f
cw_up_sample_stage up_sample_stage vss 1f
cw_up_seen_n up_seen_n vss 1f
.ends lockdet
