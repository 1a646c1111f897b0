# Review status

Each finding of the design review, with the test or run that shows it and where it stands. Runs named here are
`signoff sim signoff/mbato_synth.toml BENCH --corner CORNER` unless said otherwise.

| finding | shown by | status |
|---|---|---|
| R1 feedback count aliases | `logic` bench (cocotb against the edge model at each corner's fit) | met: 78 targets a fifth of a band apart at each corner, COUNT within 0.96 counts of the model's exact count, the stopped VCO reads 0 and sets search_fail (`signoff sim ... logic`) |
| R2 count too coarse, one-sided band | `vco` bench prints each band's span and step; `logic` target sweep | met: every one of the 234 targets locked in one of the two bands around it (`logic`), span and step printed at every corner |
| R3 lock detector blind | `lockdet` bench at 0, +-100 and +-400 ps (its +-200 ps cases and ramps, which set the thresholds quoted here, ran until the CI run of commit e82ebb4); cocotb lock, loss-of-lock and n31 cases | met: no flag at 0 and +-100 ps and a flag at +-400 ps at typical, slow and fast with the second cell (R28; `lockdet`, CI run of commit e82ebb4); the first cell met the same at the four crossings (crossing runs), which have not been run with the second; lock, loss of lock (2% step, stopped VCO, slip) and an n31 write that recalibrates pass in `logic` (logic_bench 0, same run), against an edge model that flags errors over 140 ps, the fast corner's lowest threshold; the cell's pherr is a clk80-domain level set a fraction of a nanosecond after clk80 rises, as the model's |
| R4 filter ratio and phase margin | `model` bench: pm_min and the lpf's impedance against its formula at every corner | met: pm_min 68.92, 69.44, 66.74 degrees at typical, slow, fast (model bench with the detector-pump gain of each count at each control point and the re-centred filter of R27, CI run of commit e82ebb4); lpf fitted within 0.009 to 0.029% of its formula; C1/(C2 + C3 + varactor) 41.5 to 43.1 with the measured varactor load, against the plan's 20 |
| R5 Icp x KVCO spread | `model` bench prints icp_kvco_spread | 1.31, 1.28, 1.26 at typical, slow, fast with the detector-pump gain of each count at each control point in place of Icp (CI run of commit e82ebb4); the bandwidth rows hold it: 1.72 to 2.66 MHz over every band, point, mode and corner |
| R6 overlap at slow | `vco` bench, `band_overlap` row | met at every corner (see README) |
| R7 pump headroom and mismatch | `cp` bench, row `cp_mismatch` (at most 5%), at every corner; slow is vdd 1.14 V and 105 C | met (see README) |
| R8 bias in every deck | instance lists of the `vco`, `outbuf`, `cp`, `supply`, `div`, `op` and `lock` decks | bandgap and bias are in each |
| R9 output swing | `outbuf` bench, row `outbuf_swing` (at least 200 mV at 9.97 GHz) | met (see README) |
| R10 cold-start sum | `model` bench: the RTL in cocotb against the edge model at the corner's measured fit | met: 21.93, 22.07 and 21.95 us at typical, slow and fast (CI run of commit e82ebb4) |
| R11 whole loop has no start | `lock` bench at typical: a plain operating point with .ic on every node from partial solutions (the detector side first); `tx10` at every corner | met: the loop starts at typical, slow and fast (tx10, 0 bad cycles at each), and at typical holds 18.42 ps (N = 31) and 18.16 ps (N = 30) over the last 50 cycles and draws 56.53 mW with the drawn cell's extraction (CI run of commit e82ebb4); at slow and fast it starts and locks in both modes (development runs, R26) |
| R12 pump starts lopsided | `cp` bench, rows `cp_enable_charge` and `cp_closure_charge` (at most 3.5 fC) at every corner | met: 0.23, 0.22, 0.18 fC and 0.10, 0.43, 0.14 fC at typical, slow, fast (CI run of commit e82ebb4; the first-cut pump gave -887 fC at typical) |
| R13 search parks vcp at ground | `cp` bench, row `cp_park_error` (0.6 V within 30 mV, en 0 and en 1) and `cp_park_settle` (at most 2 us) | met: 7.6, 11.5, 6.1 mV; 1.34, 1.86, 1.01 us from the worse start at typical, slow, fast (CI run of commit e82ebb4, with the re-centred filter) |
| R14 vb_cml rises in the whole loop | `lock` bench, row `vb_cml_hold` (at most 10 mV) | met at 1.95 mV over the three closed runs with a class-AB vb_cml buffer (CI run of commit e82ebb4); the causes were the forced start and bias devices simulated without self-heating beside self-heated ones (failure notes, whole loop) |
| R15 HBTs in avalanche | `op` bench, row `hbt_avalanche` (`hbt_reversed` at most 0) at every corner | met: 0 at typical, slow, fast; vco_core's pair keeps Vce 2.0 V behind a 1.5 kohm feed with -0.3% base current |
| R16 cml2cmos stops at slow and cold | `div` bench at every corner; crossing runs outside CI | met at the three corners (N = 31 at fast and hot is listed); slow-cold divides to 12.0 GHz with duty 49.5 to 54.4% on the schematic cell (crossing runs); with the drawn first cell's extraction the div bench divides from its first step, 9.0 GHz, to 12.5, 10.48 and 12.5 GHz at typical, slow and fast, duty 48.75 to 54.82% (CI run of commit e82ebb4) |
| R17 modulus return | `div` bench, rows `div_fmax` and `div_vco_top` at N = 30 and 31 | met: with the drawn first cell, fmax 12.5, 10.48, 12.5 GHz against the VCO's tops, 2.13, 0.28 and 1.95 GHz over them at typical, slow, fast (CI run of commit e82ebb4) |
| R18 phase-noise row without margin | `vco_pn` bench prints each source's share | met with little margin: -102.07, -102.81, -103.69 dBc/Hz at 1 MHz at typical, slow, fast (estimates from the ISF and .noise, CI run of commit adc57ae; -102.13 at typical before the regulator's damped capacitors); 30 pF taps on a 10 kohm ladder and a feed-forward capacitor across the regulator's upper divider resistor; the regulator path (55% at typical) and the tail's bias (22%) come first |
| R19 bank settles slower than the wait | `model` bench prints `band_settle_ns` (the vco bench did until commit 53db075) at every corner (the change 8 to 7, which flips every bit and clears b3) | met: 24.8, 35.0, 18.0 ns at typical, slow, fast (CI run of commit e82ebb4) against the sequencer's 250 ns wait (20 clk80 cycles, rtl/pll_ctrl.sv) |
| R20 CI time budget | wall times printed by the `lock` bench and every bench's `# run NAME: s` lines | met in the CI run of commit adc57ae: 60 minutes in all on 8 cores against 75 (the synthesizer's benches 44.6 minutes at signoff run -j 32, its three faults 14.7, the drawn cell's run and the tests about 3), the lock bench 28.3 minutes of its 55; in that of e82ebb4, 51 minutes, the lock bench 24.5 minutes; every other bench runs at nice 10 and, sharing the cores, until near the phase's end (model 38 to 39 minutes a corner, vco 34 to 36, settle 34 to 35). The CI runs of 603641e and 7768a3b failed on time-outs set at a multiple of a bench's time alone (failure notes); the longer benches' time-outs are now 70 minutes and the benches' own runner has no limit in seconds |
| R21 varactor taps settle slower than the search | `model` bench prints tap_settle_us (the vco bench printed tap_settle_ns until commit 53db075); `model` cold start with the measured tap settling | taps within 3 mV in 1.78, 2.35, 1.33 us at typical, slow, fast with a 10 kohm ladder (no precharge switch); the sequencer now waits 2.5 us before the first count |
| R22 op row could never read 0 | `op` bench counts only devices over 1 uA below -1% | met: 0 at every corner; cmos2cml's pair is cascoded and sits at Vce 1.1 to 1.6 V |
| R23 park at half of vdd | `cp` bench park rows | met: vpark is vbg/2 from the bias block, and vcp parks within 7.6, 11.5, 6.1 mV of 0.6 V at typical, slow, fast (CI run of commit e82ebb4) |
| R24 preset trimmed from the divider's first periods | `lock` bench: each mode's 36 ns open-loop trim on the tank's differential zero crossings and the mean vctrl over its last 12 ns, the start error's sign from that figure; the closed runs close at the end of that window and print the tank's residual over it (`preset_error_mhz`, a project row at most 0.5 MHz) and save C1 beside vctrl | met (CI run of commit e82ebb4): residuals +0.298 MHz (N = 31), -0.085 MHz (N = 30) and +0.383 MHz (the frequency run), and lock_typ 18.42 ps against 25 (the run that the design review read held 47.6 ps with the feedback-period trim); at slow 0.441 MHz and at fast 0.188 MHz at most (development runs, R26). The failure note on a drift after the start is corrected: no slow node moves, and the earlier trim read the divider's stretched first periods |
| R25 vco bench counts an oscillator 1 ns old | since commit df31642 the `model` bench alone: codes 0, 7 and 15 at 0.6 V run on to 15 ns and counted again over 12 to 15 ns, its table shifted by the offsets, early_offset_mhz printed; until then the `vco` bench: codes 0, 7 and 15 at 0.6 V, each the sweep's own deck run on to 60.1 ns at 2 ps, counted again over 40 to 60 ns; it prints early_offset_mhz (settled less early, each referred to 0.6 V from its window's mean vctrl; the largest with its sign, each code's beside it), the settled table's f_min, f_max and overlap, and how far a step moves; `model` bench runs the same three runs and shifts its table by the offsets, linear over the code | early_offset_mhz -1.05, +0.87, -3.10 MHz at typical, slow, fast (codes 0, 7, 15: -1.05, -0.54, -0.35; +0.87, +0.53, +0.60; -3.10, -2.40, -2.21), CI run of commit e82ebb4 (development runs of the vco and model benches in a clone printed the same offsets). Raw, the early count is 4.9 to 7.9 MHz above the late one at fast, with vctrl 10.5 to 13.4 mV high in the early window. The late window's halves agree within 0.07 MHz at fast; a 200 ns run at typical (4 ps, codes 7 and 15) read 100 to 200 ns within 0.03 MHz of 40 to 60 ns. So at typical the bench's oscillator settles 0.35 to 1.05 MHz slower, not 3.5 to 3.8 MHz faster: the whole loop's offset has another cause. The rows stay on the early sweep: the settled table moves f_min by -0.35, +0.61, -2.21 MHz and f_max by -1.05, +0.87, -3.10 MHz against 111 MHz of margin or more, band_overlap by +0.25, -0.13, +0.42 points, a step by at most 0.07, 0.05, 0.10 MHz and no span (one shift a band), so no row's verdict moves and the span rule keeps at least 9.9 of its 10 MHz. With the settled table the model's cold start is 21.43, 21.68, 21.41 us (21.80, 21.60, 21.64 with the early table: cocotb on the same fit less the offsets), its closure 0.90, 1.18, 0.64 us (0.91, 1.18, 0.66), the search picks the same bands, and bandwidth and phase margin do not move (bw_max 3.427, 3.180, 3.425 MHz; pm_min 62.73, 62.03, 63.22 deg). At 4 ps the counts did not cancel (failure notes). Cost: vco bench 517, 560, 686 CPU-s at typical, slow, fast (294 at typical before); model bench 931, 1111, 1189 CPU-s with two jobs |
| R26 9.60 GHz never in the whole loop | `lock` bench: N = 30 and N = 31 as parallel closed runs, each with its own band and preset from the same run's VCO sweep; phase_err_ps is the worse, each mode's phase error, preset error and power beside it; `make lock-corners` at slow and fast | met at typical (CI run of commit e82ebb4): N = 31 band 4, 18.42 ps, 56.24 mW; N = 30 band 9, 18.16 ps, 56.53 mW. At fast 18.66 and 11.95 ps, 67.1 mW (development run on commit 87d1a36); at slow N = 31 15.78 ps and N = 30 32.66 ps, over 25, the slow tail of its start step through the filter zero (development run on commit c8dcecc; failure notes, whole loop; case_lock_slow_n30) |
| R27 pump gain above the dc current | `cp` bench until commit 53db075: gain_ua_kK_vV beside gain_ratio_kK_vV at each count and vcp 0.3, 0.6, 0.9 V, stopping on a gain that is not positive; since then the `model` bench alone runs the gain deck (counts 0 to 2 at 0.6 V from count 3's ratio) and prints pump_gain_ua and its ratio range; `model` bench takes it at each control point: bw_min, bw_max, pm_min | met (CI run of commit e82ebb4): the gain is 1.24 to 1.32, 1.22 to 1.31, 1.20 to 1.25 times the dc current at typical, slow, fast; with R1 4.16k, C1 101 pF, C2 1.55 pF and the pump unchanged the model gives loop_bw_max 2.66, 2.25, 2.55 MHz, loop_bw_min 2.00, 1.72, 2.01 MHz and 68.9, 69.4, 66.7 degrees; cp_park_settle 1.34, 1.86, 1.01 us; ref_spur -89.3, -91.0, -89.4 dBc and -98.0 to -86.7 dBc over the eight mismatch samples; lock_settle 19.12, 23.99, 20.16 ps; agree_phase 12.8, 12.5, 18.1% and agree_freq 16.4, 14.4, 19.5% (0.49 points inside its limit at fast; failure notes, loop model); the whole-loop lock bench on the re-centred loop meets lock_typ in both modes (R26) |
| R28 lock detector timed from the reference edge | `lockdet` bench at 0, +-100, +-200, +-400 ps and its two ramps at every corner; the lock bench's flag in the loop | met on the cell and read in the loop (CI run of commit e82ebb4). The second cell (45 devices, 180 before) samples dn on up's rising edge delayed 128, 179, 93 ps at typical, slow, fast and up on dn's, from the same gates, against reset pulses of 279, 385, 199 ps (margin 150, 206, 107 ps); a late error is never flagged up to 200, 260, 140 ps and always from 220, 280, 160 ps, an early one never up to 180, 220, 120 and always from 200, 240, 140 ps; 0 false and 0 missed flags; 13.1, 12.2, 14.3 uA against 257 uA. At typical the +200 ps case flags while the late ramp read 200 ps quiet: that threshold lies within the bench's input skew (error_skew_ps 7.4) of 200 ps. In the lock bench at typical pherr reads 0 over both modes' held cycles (errors to 18.4 ps) and over the periods just after closure (errors to 102 ps, under the threshold), and 8 of the frequency run's periods after its step, where the error reaches 197 ps; the edge model flags errors over 140 ps |
| R29 supply bench passes a latched bandgap | `supply` bench, rows `supply_vbg` (1.16 to 1.24 V) and `supply_vreg` (2.45 to 2.55 V) at every corner; tests/test_supply.py reads a latched waveform | met: vbg 1.204, 1.214, 1.199 V and vreg 2.502, 2.523, 2.489 V at typical, slow, fast (CI run of commit e82ebb4); a waveform settling at 2.10 V reads 2.10 V, with a start time of 0.23 us |
| R33 the sign-off does not land on a slower machine | `.ci/run` prints its children's CPU minutes and, through benches/cost.py, each bench's wall and CPU by corner and fault; signoff run -j 6 with one ngspice job a bench but the lock bench's three; time-outs at least twice each bench's time alone | CI run of commit df31642 on this machine (8 cores, clean clone, empty HOME): SIGNOFF PASS on both configurations, 62.0 minutes and 313.9 CPU-minutes in all (the benches 39.6 minutes, the faults 22.0; from 780 CPU-minutes and a failed run on a slower machine, about 390 by development profiling of commit 9a4ccf2 on this one). Not met: the bounds of 250 CPU-minutes, of 60 minutes, and of the lock bench's own wall time plus 12 minutes (27.6 + 12); the model bench, 9 to 11 CPU-minutes a corner, runs six times (three under its fault, after every spec run has ended) |
| R38 the wall-time bound and per-bench cost | the README's per-bench table (development profiling at typical, one ngspice job a core on this machine) and the cost table that `.ci/run` prints | lock 80.8 CPU-minutes alone at typical (28.4 minutes of wall time, three closed runs side by side), 78.0 in the CI run of commit df31642 (27.6 minutes, half of its then 55-minute time-out in hand; 75 minutes since, a third in hand on a machine 1.7 times slower); every other bench under 11 CPU-minutes a corner |
| datasheet power counted the controller | datasheet Power section, README results table | corrected: the lock bench drives the controller's pins from sources, so its 56.24 and 56.53 mW (CI run of commit e82ebb4) are the analog macro's; controller power not measured |
| S1 lock detector blind to an early fb | `lockdet` bench at both signs, its early ramp | met: up is sampled on dn's delayed rising edge (R28); the early ramp is never flagged up to 180, 220, 120 ps and always from 200, 240, 140 ps at typical, slow, fast, and -400 ps is flagged at each (CI run of commit e82ebb4) |
| S2 divider slower than the VCO's top | `div` bench, row `div_vco_top` | met at every corner (R17) |
| S3 temperature drift after calibration | `drift` bench, row `vco_temp_hold` | met: band chosen at one end of -40 to 105 C, the control voltage at the other stays 142, 80, 147 mV inside 0.3 to 0.9 V at typical, slow, fast |
| S4 analog start-up not measured | `supply` bench, row `supply_start`; `model` bench start and tap settling | regulator and bias start in 1.32, 1.79, 0.96 us; taps as R21; the VCO's own settling is not yet in the edge model (`case_cold_start_analog`) |
