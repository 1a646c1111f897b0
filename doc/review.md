# Review status

Each finding of the design review, with the test or run that shows it and where it stands. Runs named here are
`signoff sim signoff/mbato_synth.toml BENCH --corner CORNER` unless said otherwise.

| finding | shown by | status |
|---|---|---|
| R1 feedback count aliases | cocotb search bench against the model | open: the logic and its bench are not built yet |
| R2 count too coarse, one-sided band | `vco` bench prints each band's span and step; cocotb target sweep | span and step printed at every corner (the table below); the search side is open with the logic |
| R3 lock detector blind | lockdet bench at 0, 100, 200, 400 ps; cocotb lock cases | open: lockdet is not built yet |
| R4 filter ratio and phase margin | `tests/test_loop.py` (linear check of the lpf values); `model.loop.band_loop` on measured KVCO and Icp | C1/(C2 + C3 + varactor) = 20.5; first cut at 200 uA: PM 61.6 to 63.9 degrees, BW 1.58 to 2.73 MHz; with the slow corner's KVCO table from the `vco` bench and its pump currents per count from the `cp` bench (154, 172, 189, 205 uA): PM 61.9 degrees or more, BW 1.62 to 2.23 MHz (linear model run by hand on those two runs' figures, not the model bench) |
| R5 Icp x KVCO spread | `vco` bench KVCO per band and point, `cp` bench Icp per count | 1.35 at slow from the same two runs (linear model); typical and fast are not yet combined |
| R6 overlap at slow | `vco` bench, `band_overlap` row | met at every corner (see README) |
| R7 pump headroom and mismatch | `cp` bench, row `cp_mismatch` (at most 5%), at every corner; slow is vdd 1.14 V and 105 C | met (see README) |
| R8 bias in every deck | instance lists of the `vco`, `outbuf`, `cp`, `supply`, `div`, `op` and `lock` decks | bandgap and bias are in each |
| R9 output swing | `outbuf` bench, row `outbuf_swing` (at least 200 mV at 9.97 GHz) | met (see README) |
| R10 cold-start sum | model cold start with the RTL | open: the model and the logic are not built yet |
| R11 whole loop has no start | `lock` bench at typical: a plain operating point with .ic on every node from three partial solutions | the loop starts, acquires and draws 55.2 mW; lock_typ still pending at 47.6 ps: a frequency error hidden from the preset's short open-loop trim (failure notes, whole loop) |
| R12 pump starts lopsided | `cp` bench, rows `cp_enable_charge` and `cp_closure_charge` (at most 3.5 fC) at every corner | met: 0.23, 0.23, 0.18 fC and 0.10, 0.43, 0.15 fC at typical, slow, fast (the first-cut pump gave -887 fC at typical) |
| R13 search parks vcp at ground | `cp` bench, row `cp_park_error` (0.6 V within 30 mV, en 0 and en 1) and `cp_park_settle` (at most 2 us) | met: 7.6, 11.3, 6.1 mV; 1.23, 1.69, 0.93 us from the worse start at typical, slow, fast |
| R14 vb_cml rises in the whole loop | `lock` bench, row `vb_cml_hold` (at most 10 mV) | met at 2.1 mV with a class-AB vb_cml buffer; the causes were the forced start and bias devices simulated without self-heating beside self-heated ones (failure notes, whole loop) |
| R15 HBTs in avalanche | `op` bench, row `hbt_avalanche` (`hbt_reversed` at most 0) at every corner | met: 0 at typical, slow, fast; vco_core's pair keeps Vce 2.0 V behind a 1.5 kohm feed with -0.3% base current |
| R16 cml2cmos stops at slow and cold | `div` bench at every corner; crossing runs outside CI | met at the three corners (N = 31 at fast and hot is listed); slow-cold divides to 12.0 GHz with duty 49.5 to 54.4% (the earlier cell gave no output there) |
| R17 modulus return | `div` bench, rows `div_fmax` and `div_vco_top` at N = 30 and 31 | met: fmax 12.5, 12.0, 12.5 GHz against VCO tops of 10.32, 10.16, 10.48 GHz at typical, slow, fast |
| R18 phase-noise row without margin | `vco_pn` bench | open: the bench is not built yet |
| R19 bank settles slower than the wait | `vco` bench prints `band_settle_ns` at every corner | 23.7, 32.9, 18.0 ns at typical, slow, fast against the sequencer's 200 ns wait |
| R20 CI time budget | wall times printed by the `lock` bench | 1825 to 2292 s at typical (five runs), inside the bench's 55 minutes |
| R21 varactor taps settle slower than the search | model cold start with measured tap settling | open: the model is not built yet |
| R22 op row could never read 0 | `op` bench counts only devices over 1 uA below -1% | met: 0 at every corner; cmos2cml's pair is cascoded and sits at Vce 1.1 to 1.6 V |
| R23 park at half of vdd | `cp` bench park rows | met: vpark is vbg/2 from the bias block, and vcp parks within 7.6, 11.3, 6.1 mV of 0.6 V at typical, slow, fast |
| S1 lock detector blind to an early fb | lockdet bench at both signs | open: lockdet is not built yet |
| S2 divider slower than the VCO's top | `div` bench, row `div_vco_top` | met at every corner (R17) |
| S3 temperature drift after calibration | drift row | open: not built yet (`case_temperature_drift`) |
| S4 analog start-up not measured | `supply` bench, row `supply_start` | regulator and bias start in 1.02, 1.44, 0.72 us; the VCO's settling and the model are open (`case_cold_start_analog`) |
