* synthesizer top level: reference path, detector, pump, filter, oscillator, dividers
.subckt pll_top vdd33 vdd vss ref_in ldo_en bias_en n31 b0 b1 b2 b3 hold cp_en outp outn fb_div4 clk80 pherr

* references and regulator: the sequencer raises ldo_en (bandgap and regulator) first and
* bias_en (bias currents and levels) after its wait
xbandgap vdd33 vss ldo_en vbg bandgap
xbias vdd33 vss vbg bias_en icp_ref vb_cml vb_vco vpark bias
xldo vdd33 vss vbg ldo_en vreg ldo

* oscillator and its loads
xvco vreg vss vctrl b0 b1 b2 b3 vb_vco tankp tankn vco
xoutbuf vdd33 vss tankp tankn outp outn vb_cml outbuf
xdivbuf vdd33 vss tankp tankn ckp ckn vb_cml divbuf

* feedback divider
xdivider vdd33 vdd vss ckp ckn n31 vb_cml fb divider
xfbdiv4 vdd vss fb fb_div4 div4

* reference path and detector
xrefbuf vdd vss ref_in ref refbuf
xrefdiv4 vdd vss ref clk80 div4
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb icp_ref vpark hold cp_en b2 b3 vcp cp
xlockdet vdd vss up dn clk80 pherr lockdet
xlpf vcp vctrl vss lpf

* wire loads
cw_vbg vbg vss 10f $ bandgap to ldo and bias, about 150 um
cw_vbcml vb_cml vss 30f $ bias to five cml tails across the divider, about 400 um
cw_vbvco vb_vco vss 10f $ bias to the vco tail filter, about 150 um
cw_icpref icp_ref vss 10f $ bias to the pump mirror, about 150 um
cw_ref ref vss 5f $ refbuf to pfd and div4
cw_fb fb vss 5f $ divider to pfd and div4, about 60 um
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_vcp vcp vss 15f $ pump to filter, about 200 um
cw_vctrl vctrl vss 15f $ filter to varactor, about 200 um
cw_pherr pherr vss 5f $ lockdet to the logic, about 80 um
cw_ckp ckp vss 8f $ divbuf to first cml cell, about 100 um
cw_ckn ckn vss 8f $ divbuf to first cml cell, about 100 um
.ends pll_top
