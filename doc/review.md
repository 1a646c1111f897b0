# Review status

Each finding of the design review, with the test or run that shows it and where it stands. Runs named here are
`signoff sim signoff/mbato_synth.toml BENCH --corner CORNER` unless said otherwise.

| finding | shown by | status |
|---|---|---|
| R1 feedback count aliases | `logic` bench (cocotb against the edge model at each corner's fit) | met: 78 targets a fifth of a band apart at each corner, COUNT within 0.96 counts of the model's exact count, the stopped VCO reads 0 and sets search_fail (`signoff sim ... logic`) |
| R2 count too coarse, one-sided band | `vco` bench prints each band's span and step; `logic` target sweep | met: every one of the 234 targets locked in one of the two bands around it (`logic`), span and step printed at every corner |
| R3 lock detector blind | `lockdet` bench at 0, +-100, +-200, +-400 ps and its two ramps; cocotb lock, loss-of-lock and n31 cases | met: no flag at 0 and +-100 ps and a flag at +-400 ps at typical, slow and fast with the second cell (R28; `lockdet`, development runs in a clone on 2026-12-22, not CI); the first cell met the same at the four crossings (crossing runs), which have not been run with the second; lock, loss of lock (2% step, stopped VCO, slip) and an n31 write that recalibrates pass in `logic` (not rerun: pherr is still a clk80-domain level set a fraction of a nanosecond after clk80 rises) |
| R4 filter ratio and phase margin | `model` bench: pm_min and the lpf's impedance against its formula at every corner | pm_min 68.92, 69.44, 66.74 degrees at typical, slow, fast (model bench with the detector-pump gain of each count at each control point and the re-centred filter of R27, development runs on 2026-12-22 in a clone); lpf fitted within 0.009 to 0.029% of its formula; C1/(C2 + C3 + varactor) 41.5 to 43.1 with the measured varactor load, against the plan's 20 |
| R5 Icp x KVCO spread | `model` bench prints icp_kvco_spread | 1.31, 1.28, 1.26 at typical, slow, fast with the detector-pump gain of each count at each control point in place of Icp (development runs on 2026-12-22 in a clone; 1.33, 1.38, 1.21 with the dc current in the CI run of commit 8423623) |
| R6 overlap at slow | `vco` bench, `band_overlap` row | met at every corner (see README) |
| R7 pump headroom and mismatch | `cp` bench, row `cp_mismatch` (at most 5%), at every corner; slow is vdd 1.14 V and 105 C | met (see README) |
| R8 bias in every deck | instance lists of the `vco`, `outbuf`, `cp`, `supply`, `div`, `op` and `lock` decks | bandgap and bias are in each |
| R9 output swing | `outbuf` bench, row `outbuf_swing` (at least 200 mV at 9.97 GHz) | met (see README) |
| R10 cold-start sum | `model` bench: the RTL in cocotb against the edge model at the corner's measured fit | met: 21.8, 21.6 and 21.64 us at typical, slow and fast (CI run of commit 8423623) |
| R11 whole loop has no start | `lock` bench at typical: a plain operating point with .ic on every node from three partial solutions; `tx10` at every corner | met: the loop starts at typical, slow and fast (tx10, 0 bad cycles at each), and at typical holds 22.84 ps over the last 50 cycles and draws 56.54 mW with the drawn cell's extraction (CI run of commit 8423623) |
| R12 pump starts lopsided | `cp` bench, rows `cp_enable_charge` and `cp_closure_charge` (at most 3.5 fC) at every corner | met: 0.23, 0.23, 0.18 fC and 0.10, 0.43, 0.15 fC at typical, slow, fast (the first-cut pump gave -887 fC at typical) |
| R13 search parks vcp at ground | `cp` bench, row `cp_park_error` (0.6 V within 30 mV, en 0 and en 1) and `cp_park_settle` (at most 2 us) | met: 7.6, 11.3, 6.1 mV; 1.23, 1.69, 0.93 us from the worse start at typical, slow, fast |
| R14 vb_cml rises in the whole loop | `lock` bench, row `vb_cml_hold` (at most 10 mV) | met at 2.1 mV with a class-AB vb_cml buffer; the causes were the forced start and bias devices simulated without self-heating beside self-heated ones (failure notes, whole loop) |
| R15 HBTs in avalanche | `op` bench, row `hbt_avalanche` (`hbt_reversed` at most 0) at every corner | met: 0 at typical, slow, fast; vco_core's pair keeps Vce 2.0 V behind a 1.5 kohm feed with -0.3% base current |
| R16 cml2cmos stops at slow and cold | `div` bench at every corner; crossing runs outside CI | met at the three corners (N = 31 at fast and hot is listed); slow-cold divides to 12.0 GHz with duty 49.5 to 54.4% on the schematic cell (crossing runs); with the drawn first cell's extraction the div bench divides from its first step, 9.0 GHz, to 12.5, 10.48 and 12.5 GHz at typical, slow and fast, duty 48.75 to 54.82% (CI run of commit 8423623) |
| R17 modulus return | `div` bench, rows `div_fmax` and `div_vco_top` at N = 30 and 31 | met: with the drawn first cell, fmax 12.5, 10.48, 12.5 GHz against the VCO's tops, 2.13, 0.28 and 1.95 GHz over them at typical, slow, fast (CI run of commit 8423623) |
| R18 phase-noise row without margin | `vco_pn` bench prints each source's share | met with little margin: -102.13, -102.70, -103.67 dBc/Hz at 1 MHz at typical, slow, fast (estimates from the ISF and .noise); 30 pF taps on a 10 kohm ladder and a feed-forward capacitor across the regulator's upper divider resistor; the regulator path (54% at typical) and the tail's bias (23%) come first |
| R19 bank settles slower than the wait | `vco` bench prints `band_settle_ns` at every corner (the change 8 to 7, which flips every bit and clears b3) | met: 24.8, 35.0, 18.0 ns at typical, slow, fast (CI run of commit 8423623) against the sequencer's 250 ns wait (20 clk80 cycles, rtl/pll_ctrl.sv) |
| R20 CI time budget | wall times printed by the `lock` bench and every bench's `# run NAME: s` lines | open: the CI run of commit 8423623 took 130 minutes against 75 (100 for the synthesizer's benches, 30 for its faults, the drawn cell's run beside them), on a machine about 1.5 times slower than that of commit 75a8907 (85 minutes). The lock bench (62.8 minutes, two 0.30 us closed runs at 4 ps) is the long pole and the 27th simulation that signoff starts, 37 minutes in, after the vco, model, vco_pn, spur and ldo_vco benches; the model bench (29 to 31 minutes a corner) repeats the vco bench's sweep and the vco_pn bench's impulse-sensitivity runs and runs again under fault_filter_zero_cap. Not yet reduced |
| R21 varactor taps settle slower than the search | `vco` bench prints tap_settle_ns; `model` cold start with the measured tap settling | taps within 3 mV in 1.78, 2.35, 1.33 us at typical, slow, fast with a 10 kohm ladder (no precharge switch); the sequencer now waits 2.5 us before the first count |
| R22 op row could never read 0 | `op` bench counts only devices over 1 uA below -1% | met: 0 at every corner; cmos2cml's pair is cascoded and sits at Vce 1.1 to 1.6 V |
| R23 park at half of vdd | `cp` bench park rows | met: vpark is vbg/2 from the bias block, and vcp parks within 7.6, 11.3, 6.1 mV of 0.6 V at typical, slow, fast |
| R25 vco bench counts an oscillator 1 ns old | `vco` bench: codes 0, 7 and 15 at 0.6 V, each the sweep's own deck run on to 60.1 ns at 2 ps, counted again over 40 to 60 ns; it prints early_offset_mhz (settled less early, each referred to 0.6 V from its window's mean vctrl; the largest with its sign, each code's beside it), the settled table's f_min, f_max and overlap, and how far a step moves; `model` bench runs the same three runs and shifts its table by the offsets, linear over the code | early_offset_mhz -1.05, +0.87, -3.10 MHz at typical, slow, fast (codes 0, 7, 15: -1.05, -0.54, -0.35; +0.87, +0.53, +0.60; -3.10, -2.40, -2.21), development runs of the vco and model benches in a clone on 2026-12-22 (both print the same offsets). Raw, the early count is 4.9 to 7.9 MHz above the late one at fast, with vctrl 10.5 to 13.4 mV high in the early window. The late window's halves agree within 0.07 MHz at fast; a 200 ns run at typical (4 ps, codes 7 and 15) read 100 to 200 ns within 0.03 MHz of 40 to 60 ns. So at typical the bench's oscillator settles 0.35 to 1.05 MHz slower, not 3.5 to 3.8 MHz faster: the whole loop's offset has another cause. The rows stay on the early sweep: the settled table moves f_min by -0.35, +0.61, -2.21 MHz and f_max by -1.05, +0.87, -3.10 MHz against 111 MHz of margin or more, band_overlap by +0.25, -0.13, +0.42 points, a step by at most 0.07, 0.05, 0.10 MHz and no span (one shift a band), so no row's verdict moves and the span rule keeps at least 9.9 of its 10 MHz. With the settled table the model's cold start is 21.43, 21.68, 21.41 us (21.80, 21.60, 21.64 with the early table: cocotb on the same fit less the offsets), its closure 0.90, 1.18, 0.64 us (0.91, 1.18, 0.66), the search picks the same bands, and bandwidth and phase margin do not move (bw_max 3.427, 3.180, 3.425 MHz; pm_min 62.73, 62.03, 63.22 deg). At 4 ps the counts did not cancel (failure notes). Cost: vco bench 517, 560, 686 CPU-s at typical, slow, fast (294 at typical before); model bench 931, 1111, 1189 CPU-s with two jobs |
| R27 pump gain above the dc current | `cp` bench: gain_ua_kK_vV beside gain_ratio_kK_vV at each count and vcp 0.3, 0.6, 0.9 V, stopping on a gain that is not positive; `model` bench takes it at each control point: bw_min, bw_max, pm_min | met in development runs on 2026-12-22 in a clone (`signoff sim ... cp`, `model`, `settle`, `spur`): the gain is 1.24 to 1.32, 1.22 to 1.31, 1.20 to 1.25 times the dc current at typical, slow, fast; with R1 4.16k, C1 101 pF, C2 1.55 pF and the pump unchanged the model gives loop_bw_max 2.66, 2.25, 2.55 MHz, loop_bw_min 2.00, 1.72, 2.01 MHz and 68.9, 69.4, 66.7 degrees; cp_park_settle 1.34, 1.86, 1.01 us; lock_settle 19.12, 23.99, 20.16 ps; agree_phase 12.8, 12.5, 18.1% and agree_freq 16.4, 14.4, 19.5% (failure notes, loop model); ref_spur -89.3 dBc at typical and -98.1 to -87.0 dBc over the eight mismatch samples; the whole-loop lock bench is to settle about 150 ns after closure (model) |
| R28 lock detector timed from the reference edge | `lockdet` bench at 0, +-100, +-200, +-400 ps and its two ramps at every corner; the lock bench's flag in the loop | met on the cell, open in the loop. The second cell (45 devices, 180 before) samples dn on up's rising edge delayed 128, 179, 93 ps at typical, slow, fast and up on dn's, from the same gates, against reset pulses of 279, 385, 199 ps (margin 150, 206, 107 ps); a late error is never flagged up to 200, 260, 140 ps and always from 220, 280, 160 ps, an early one never up to 180, 220, 120 and always from 200, 240, 140 ps; 0 false and 0 missed flags; 13.1, 12.2, 14.3 uA against 257 uA; 108, 114, 112 CPU seconds against 139 at typical. At typical the +200 ps case flags while the late ramp read 200 ps quiet: that threshold lies within the bench's input skew (error_skew_ps 7.4) of 200 ps (`lockdet`, development runs in a clone on 2026-12-22, not CI). The lock bench does not print pherr yet and has not been run with this cell; the edge model keeps a 300 ps threshold |
| R29 supply bench passes a latched bandgap | `supply` bench, rows `supply_vbg` (1.16 to 1.24 V) and `supply_vreg` (2.45 to 2.55 V) at every corner; tests/test_supply.py reads a latched waveform | met: vbg 1.204, 1.214, 1.199 V and vreg 2.502, 2.523, 2.489 V at typical, slow, fast (`supply`, development runs in a clone on 2026-12-22, 9 CPU seconds a corner); a waveform settling at 2.10 V reads 2.10 V, with a start time of 0.23 us |
| S1 lock detector blind to an early fb | `lockdet` bench at both signs, its early ramp | met: up is sampled on dn's delayed rising edge (R28); the early ramp is never flagged up to 180, 220, 120 ps and always from 200, 240, 140 ps at typical, slow, fast, and -400 ps is flagged at each (`lockdet`, development runs in a clone on 2026-12-22) |
| S2 divider slower than the VCO's top | `div` bench, row `div_vco_top` | met at every corner (R17) |
| S3 temperature drift after calibration | `drift` bench, row `vco_temp_hold` | met: band chosen at one end of -40 to 105 C, the control voltage at the other stays 142, 80, 147 mV inside 0.3 to 0.9 V at typical, slow, fast |
| S4 analog start-up not measured | `supply` bench, row `supply_start`; `model` bench start and tap settling | regulator and bias start in 1.32, 1.79, 0.96 us; taps as R21; the VCO's own settling is not yet in the edge model (`case_cold_start_analog`) |
