.subckt cp vdd vss up upb dn dnb icp_ref vpark hold en b2 b3 vcp

* mode: pump active when en and not hold; its bias stays up either way
xhold_inv_n hold_n hold vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; park pmos gate
xhold_inv_p hold_n hold vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpark_on_n park_on hold_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; park nmos gate: both edges local, whatever drives hold
xpark_on_p park_on hold_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xactive_gate_na idle en active_gate_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum
xactive_gate_nb active_gate_mid hold_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xactive_gate_pa idle en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xactive_gate_pb idle hold_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xactive_inv_n active idle vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; four static gates
xactive_inv_p active idle vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xactive_n_inv_n active_n active vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xactive_n_inv_p active_n active vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference: the bias block sinks 20 uA from this diode; 0.6u x 1u units
xreference icp_ref icp_ref vdd vdd sg13_lv_pmos w=12u l=1u ng=20 as=2.142p ad=2.142p ps=19.74u pd=19.74u ; 20 units, icp_ref near vdd - 0.55 V
xmirror_base vbn icp_ref vdd vdd sg13_lv_pmos w=10.2u l=1u ng=17 as=1.836p ad=1.836p ps=16.92u pd=16.92u ; 17 units: 170 uA pump at k = 0
xmirror_b2 code_b2 icp_ref vdd vdd sg13_lv_pmos w=1.2u l=1u ng=2 as=0.306p ad=0.306p ps=2.82u pd=2.82u ; 2 units: one 12% step
xmirror_b3 code_b3 icp_ref vdd vdd sg13_lv_pmos w=2.4u l=1u ng=4 as=0.51p ad=0.51p ps=4.7u pd=4.7u ; 4 units: two steps
xswitch_b2 code_b2 b2 vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_b3 code_b3 b3 vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias_n_cascode vbn vbnc bias_n_mid vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one cascode finger: same drain voltage as the pump
xbias_n bias_n_mid vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one source finger: pump is 10 of these

* cascode gates
xmirror_cascode vbnc icp_ref vdd vdd sg13_lv_pmos w=6u l=1u ng=10 as=1.122p ad=1.122p ps=10.34u pd=10.34u ; 10 units
xbias_nc vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; vbnc about vbn + 0.3 V
xmirror_pc vbpc vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one source finger, 17-23 uA
xbias_pc vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; vbpc 0.33 to 0.56 V: up stack fits 240 mV at slow
xmirror_pa vbpa vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 4 uA
xbias_pa vbpa vbpa vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; folded cascode gate

* replica: a fifth of the pump with enable and switches on
xreplica_up_source replica_up_x vgp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; 2 of the 10 up source fingers
xreplica_up_cascode replica_up_c vbpc replica_up_x vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 of 5
xreplica_up_enable replica_up_w vss replica_up_c vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; 1 of 5
xreplica_up_switch replica vss replica_up_w vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 of 5
xreplica_dn_switch replica vdd replica_dn_w vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 of 5
xreplica_dn_enable replica_dn_w vdd replica_dn_c vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 of 5
xreplica_dn_cascode replica_dn_c vbnc replica_dn_x vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; 2 of 10
xreplica_dn_source replica_dn_x vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; 2 of 10
xreplica_c replica vss cap_cmim w=26u l=26u ; 1 pF: sets the loop crossing

* amplifier: folded cascode, nmos pair works from vcp 0.3 to 0.9 V at 1.14 V supply
xamp_tail amp_tail vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 8 uA
xamp_in_replica amp_fold_a replica amp_tail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion at vcp 0.3 V
xamp_in_vcp amp_fold_b vcp amp_tail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xamp_source_a amp_fold_a icp_ref vdd vdd sg13_lv_pmos w=4.8u l=1u ng=8 as=0.918p ad=0.918p ps=8.46u pd=8.46u ; 8 units
xamp_source_b amp_fold_b icp_ref vdd vdd sg13_lv_pmos w=4.8u l=1u ng=8 as=0.918p ad=0.918p ps=8.46u pd=8.46u ; 8 units
xamp_cascode_a amp_c vbpa amp_fold_a vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_cascode_b vgp vbpa amp_fold_b vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_sink_c amp_c amp_c vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long: low offset
xamp_sink_out vgp amp_c vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp_r vgp comp vss rppd w=1u l=38u b=0 ; 10k: zero at 5 MHz
xcomp_c comp vdd cap_cmim w=45u l=45u ; 3 pF to vdd: gate follows supply

* up: source and cascode always on; the enable leg or, while idle, the bypass leg to the dump node
xup_source up_x vgp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=7.48p ad=7.48p ps=47.74u pd=47.74u ; 4u fingers: wide single fingers model badly
xup_cascode up_c vbpc up_x vdd sg13_lv_pmos w=20u l=0.3u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u ; triode at vcp 0.9 V, slow: replica covers it
xup_enable up_w active_n up_c vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.08p ad=4.08p ps=28.08u pd=28.08u ; twice the switch: headroom at vcp 0.9 V, slow
xup_bypass up_bypass active up_c vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.08p ad=4.08p ps=28.08u pd=28.08u ; same as the enable
xup_bypass_dump dump vss up_bypass vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u ; same as the dump switch: dump load unchanged at enable
xup_switch vcp upb up_w vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u ; about 1 kohm on
xup_dump dump up up_w vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u ; same as the switch

* down: source and cascode always on; enable and bypass legs as the up side
xdn_source dn_x vbn vss vss sg13_lv_nmos w=40u l=1u ng=10 as=7.48p ad=7.48p ps=47.74u pd=47.74u ; 10 fingers of the bias_n finger
xdn_cascode dn_c vbnc dn_x vss sg13_lv_nmos w=20u l=0.5u ng=10 as=3.74p ad=3.74p ps=25.74u pd=25.74u ; 10 fingers
xdn_enable dn_w active dn_c vss sg13_lv_nmos w=5u l=0.13u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; same as the switch: a wider one shifts the offset
xdn_bypass dn_bypass active_n dn_c vss sg13_lv_nmos w=5u l=0.13u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; same as the enable
xdn_bypass_dump dump vdd dn_bypass vss sg13_lv_nmos w=5u l=0.13u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; same as the dump switch
xdn_switch vcp dn dn_w vss sg13_lv_nmos w=5u l=0.13u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u
xdn_dump dump dnb dn_w vss sg13_lv_nmos w=5u l=0.13u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; same as the switch

* dump node follows vcp: same folded cascode as a unity follower
xdump_tail dump_tail vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdump_in_vcp dump_fold_a vcp dump_tail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_in_dump dump_fold_b dump dump_tail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_source_a dump_fold_a icp_ref vdd vdd sg13_lv_pmos w=4.8u l=1u ng=8 as=0.918p ad=0.918p ps=8.46u pd=8.46u
xdump_source_b dump_fold_b icp_ref vdd vdd sg13_lv_pmos w=4.8u l=1u ng=8 as=0.918p ad=0.918p ps=8.46u pd=8.46u
xdump_cascode_a dump_c vbpa dump_fold_a vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdump_cascode_b dump vbpa dump_fold_b vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdump_sink_c dump_c dump_c vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdump_sink_out dump dump_c vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdump_c dump vss cap_cmim w=30u l=30u ; 1.35 pF: holds the dump node between pulses

* hold alone parks vcp at vpark (vbg/2 from the bias block)
xpark_n vcp park_on vpark vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.9p ad=4.9p ps=33.7u pd=33.7u ; both half on at 0.6 V; this width cancels the p charge as hold falls
xpark_p vcp hold_n vpark vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.08p ad=4.08p ps=28.08u pd=28.08u

cw_vbn vbn vss 2f
cw_vbnc vbnc vss 2f
cw_vbpc vbpc vss 2f
cw_vbpa vbpa vss 2f
cw_vgp vgp vss 2f
cw_replica replica vss 2f
cw_dump dump vss 2f
cw_amp_fold_a amp_fold_a vss 2f
cw_amp_fold_b amp_fold_b vss 2f
cw_amp_c amp_c vss 2f
cw_dump_fold_a dump_fold_a vss 2f
cw_dump_fold_b dump_fold_b vss 2f
cw_dump_c dump_c vss 2f
cw_up_c up_c vss 4f ; across the pump fingers
cw_dn_c dn_c vss 4f ; across the pump fingers
cw_up_bypass up_bypass vss 2f
cw_dn_bypass dn_bypass vss 2f
cw_active active vss 3f ; across the pump
cw_active_n active_n vss 3f ; across the pump
cw_hold_n hold_n vss 2f
cw_park_on park_on vss 2f
cw_up_x up_x vss 4f ; across the pump fingers
cw_up_w up_w vss 4f ; across the pump fingers
cw_dn_x dn_x vss 4f ; across the pump fingers
cw_dn_w dn_w vss 4f ; across the pump fingers
.ends cp
