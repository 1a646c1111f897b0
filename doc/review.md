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
| R8 bias in every deck | instance lists of the `vco`, `outbuf`, `cp`, `supply` and `lock` decks | bandgap and bias are in each; the `div` deck is listed with its own status |
| R9 output swing | `outbuf` bench, row `outbuf_swing` (at least 200 mV at 9.97 GHz) | met (see README) |
| R10 cold-start sum | model cold start with the RTL | open: the model and the logic are not built yet |
