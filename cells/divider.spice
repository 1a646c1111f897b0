.subckt divider vdd33 vdd vss ckp ckn n31 vb_cml fb
* n = 16 + 8 p3 + 4 p2 + 2 p1 + p0 with p0 = n31 and p1 to p3 high: 30 + n31
xprogram vdd33 vdd vss n31 program program_unused vb_cml cmos2cml
xfirst vdd33 vss ckp ckn modulus_first_p modulus_first_n program half_p half_n modulus_out_p modulus_out_n vb_cml div23_cml
xsecond vdd33 vss half_p half_n modulus_second_p modulus_second_n high quarter_p quarter_n modulus_first_p modulus_first_n vb_cml div23_cml
xhigh vdd33 high vss rppd w=1u l=4u ; 1k tie, static base current
xconvert vdd33 vdd vss quarter_p quarter_n quarter cml2cmos
xthird vdd vss quarter modulus_third vdd eighth modulus_back div23_tspc
xreturn vdd33 vdd vss modulus_back modulus_second_p modulus_second_n vb_cml cmos2cml
xfourth vdd vss eighth vdd vdd fb modulus_third div23_tspc
cw_half_p half_p vss 5f ; cell to cell, 20 um
cw_half_n half_n vss 5f
cw_quarter_p quarter_p vss 3f
cw_quarter_n quarter_n vss 3f
cw_modulus_first_p modulus_first_p vss 5f ; cell to cell, 20 um
cw_modulus_first_n modulus_first_n vss 5f
cw_modulus_second_p modulus_second_p vss 5f
cw_modulus_second_n modulus_second_n vss 5f
cw_modulus_back modulus_back vss 3f
cw_quarter quarter vss 3f
cw_eighth eighth vss 2f
cw_modulus_third modulus_third vss 2f
cw_fb fb vss 5f ; to the pfd and div4
.ends divider
