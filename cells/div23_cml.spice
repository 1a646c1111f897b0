.subckt div23_cml vdd33 vss ckp ckn mip min p op on mop mon vb_cml
* levels: top = vdd33 less 0.3 V swing; middle one vbe lower; clock two vbe lower
* first latch: transparent on clock low, d = not second and not fourth
xfirst_tail first_tail vb_cml first_emitter vss npn13G2 Nx=2 ; two units, 500 uA
xfirst_degeneration first_emitter vss vss rppd w=2u l=2u ; unit tail density
xfirst_clock_sense first_sense ckn first_tail vss npn13G2 Nx=1 ; smallest device, least load
xfirst_clock_hold first_hold ckp first_tail vss npn13G2 Nx=1
xfirst_middle_low first_upper second_middle_n first_sense vss npn13G2 Nx=1
xfirst_middle_high first_p second_middle_p first_sense vss npn13G2 Nx=1
xfirst_top_low first_n fourth_n first_upper vss npn13G2 Nx=1
xfirst_top_high first_p fourth_p first_upper vss npn13G2 Nx=1
xfirst_hold_p first_n first_p first_hold vss npn13G2 Nx=1
xfirst_hold_n first_p first_n first_hold vss npn13G2 Nx=1
xfirst_load_p vdd33 first_p vss rppd w=1u l=2.17u ; 600 ohm, 0.3 V swing
xfirst_load_n vdd33 first_n vss rppd w=1u l=2.17u
* second latch: transparent on clock high, d = first; its output is the divided clock
xsecond_tail second_tail vb_cml second_emitter vss npn13G2 Nx=2 ; two units, 500 uA
xsecond_degeneration second_emitter vss vss rppd w=2u l=2u
xsecond_clock_sense second_sense ckp second_tail vss npn13G2 Nx=1
xsecond_clock_hold second_hold ckn second_tail vss npn13G2 Nx=1
xsecond_data_p second_n first_p second_sense vss npn13G2 Nx=1
xsecond_data_n second_p first_n second_sense vss npn13G2 Nx=1
xsecond_hold_p second_n second_p second_hold vss npn13G2 Nx=1
xsecond_hold_n second_p second_n second_hold vss npn13G2 Nx=1
xsecond_load_p vdd33 second_p vss rppd w=1u l=2.17u ; 600 ohm, 0.3 V swing
xsecond_load_n vdd33 second_n vss rppd w=1u l=2.17u
* third latch: transparent on clock low, d = modulus in and second; output is modulus out
xthird_tail third_tail vb_cml third_emitter vss npn13G2 Nx=1 ; one unit, 250 uA
xthird_degeneration third_emitter vss vss rppd w=1u l=2u
xthird_clock_sense third_sense ckn third_tail vss npn13G2 Nx=1
xthird_clock_hold third_hold ckp third_tail vss npn13G2 Nx=1
xthird_middle_high third_upper second_middle_p third_sense vss npn13G2 Nx=1
xthird_middle_low mop second_middle_n third_sense vss npn13G2 Nx=1
xthird_top_high mon mip third_upper vss npn13G2 Nx=1
xthird_top_low mop min third_upper vss npn13G2 Nx=1
xthird_hold_p mon mop third_hold vss npn13G2 Nx=1
xthird_hold_n mop mon third_hold vss npn13G2 Nx=1
xthird_load_p vdd33 mop vss rppd w=1u l=4.48u ; 1.2k, 0.3 V swing
xthird_load_n vdd33 mon vss rppd w=1u l=4.48u
* fourth latch: transparent on clock high, d = third and p; it makes the swallow
xfourth_tail fourth_tail vb_cml fourth_emitter vss npn13G2 Nx=1 ; one unit, 250 uA
xfourth_degeneration fourth_emitter vss vss rppd w=1u l=2u
xfourth_clock_sense fourth_sense ckp fourth_tail vss npn13G2 Nx=1
xfourth_clock_hold fourth_hold ckn fourth_tail vss npn13G2 Nx=1
xfourth_middle_high fourth_upper p_middle fourth_sense vss npn13G2 Nx=1
xfourth_middle_low fourth_p reference_middle fourth_sense vss npn13G2 Nx=1
xfourth_top_high fourth_n mop fourth_upper vss npn13G2 Nx=1
xfourth_top_low fourth_p mon fourth_upper vss npn13G2 Nx=1
xfourth_hold_p fourth_n fourth_p fourth_hold vss npn13G2 Nx=1
xfourth_hold_n fourth_p fourth_n fourth_hold vss npn13G2 Nx=1
xfourth_load_p vdd33 fourth_p vss rppd w=1u l=4.48u ; 1.2k, 0.3 V swing
xfourth_load_n vdd33 fourth_n vss rppd w=1u l=4.48u
* p threshold: midpoint of the fourth latch outputs, half a swing below vdd33
xreference_p fourth_p reference vss rppd w=0.5u l=19u ; 10k, 2% swing loss
xreference_n fourth_n reference vss rppd w=0.5u l=19u
xreference_filter reference vss cap_cmim w=5u l=5u ; 37 fF, 370 ps
* static followers to the middle level for p and its threshold
xp_follower vdd33 p p_middle vss npn13G2 Nx=1
xp_drop p_middle p_sink_collector vss rppd w=0.5u l=48u ; 25k, keeps vce under 1.9 V
xp_sink p_sink_collector vb_cml p_sink vss npn13G2 Nx=1
xp_sink_degeneration p_sink vss vss rppd w=1u l=30u ; about 30 uA, static
xp_filter p_middle vss cap_cmim w=4u l=4u ; 24 fF against kickback
xreference_follower vdd33 reference reference_middle vss npn13G2 Nx=1
xreference_drop reference_middle reference_sink_collector vss rppd w=0.5u l=48u ; 25k, keeps vce under 1.9 V
xreference_sink reference_sink_collector vb_cml reference_sink vss npn13G2 Nx=1
xreference_sink_degeneration reference_sink vss vss rppd w=1u l=30u ; about 30 uA, static
xreference_middle_filter reference_middle vss cap_cmim w=4u l=4u ; 24 fF against kickback
* followers: second latch to the middle level, then to the clock level out
xmiddle_follower_p vdd33 second_p second_middle_p vss npn13G2 Nx=1
xmiddle_drop_p second_middle_p middle_collector_p vss rppd w=1u l=11.4u ; 3k, keeps vce under 1.9 V
xmiddle_sink_p middle_collector_p vb_cml middle_sink_p vss npn13G2 Nx=1 ; one unit
xmiddle_sink_degeneration_p middle_sink_p vss vss rppd w=1u l=2u
xmiddle_follower_n vdd33 second_n second_middle_n vss npn13G2 Nx=1
xmiddle_drop_n second_middle_n middle_collector_n vss rppd w=1u l=11.4u
xmiddle_sink_n middle_collector_n vb_cml middle_sink_n vss npn13G2 Nx=1 ; one unit
xmiddle_sink_degeneration_n middle_sink_n vss vss rppd w=1u l=2u
xout_follower_p vdd33 second_middle_p op vss npn13G2 Nx=1
xout_sink_p op vb_cml out_sink_p vss npn13G2 Nx=1 ; one unit, drives next clock
xout_sink_degeneration_p out_sink_p vss vss rppd w=1u l=2u
xout_follower_n vdd33 second_middle_n on vss npn13G2 Nx=1
xout_sink_n on vb_cml out_sink_n vss npn13G2 Nx=1 ; one unit, drives next clock
xout_sink_degeneration_n out_sink_n vss vss rppd w=1u l=2u
* no wire-load estimates: the cell is drawn, and its extraction carries its wiring
.ends div23_cml
