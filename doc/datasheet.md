# mbato-synth datasheet

mbato-synth is an integer-N charge-pump LC frequency synthesizer in IHP SG13G2. From a 320 MHz reference it
makes 9.60 GHz (N = 30) or 9.92 GHz (N = 31) as a differential output for the local oscillator of a 5G mmWave
transceiver. The oscillator runs from its own low-dropout regulator at 2.5 V, so that switching noise on the
shared 3.3 V rail reaches the tank only through the regulator's rejection. The oscillator is a cross-coupled
npn13G2 pair on an LC tank with a 4-bit switched MIM bank (16 bands) and a three-slice MOS varactor. The slices
are AC-coupled to the tank and biased apart from a resistor ladder, so that their capacitance curves add to a
nearly flat tuning gain over the control range of 0.3 to 0.9 V (varactor linearity control, after "Design of
voltage controlled oscillator and integer-N divider for 5G frequency synthesizer application", section 3.1.3).

The IP consists of an analog macro (`pll_top`, every block a transistor-level SPICE subcircuit on the kit's
devices) and a controller in SystemVerilog (`pll_ctrl`) that runs at 80 MHz. The controller sequences the
start-up, finds the band by counting the divided oscillator against the reference, closes the loop and
watches lock.

## Block diagram

```
 ref_in -50R-> refbuf -> pfd ==up/dn==> cp -> lpf --vctrl--> vco (core + bank + varactor + coil)
                          ^                                   | tank          | tank
                          | fb (1.2 V CMOS, 320 MHz)         divbuf          outbuf -> outp/outn
  div23_tspc x2 <- cml2cmos <- div23_cml x2 <-----------------+
  fb -> div4 -> fb_div4            refbuf -> div4 -> clk80             up, dn, clk80 -> lockdet -> pherr
  vdd33 -> bandgap -> ldo -> vreg 2.5 V (VCO only)      bias: icp_ref, vb_cml, vb_vco, vpark
```

| block | function |
|---|---|
| bandgap | Brokaw reference on npn13G2 with start-up circuit, vbg about 1.2 V |
| bias | pump reference current (vbg over an rppd resistor, 20 uA sink), CML and VCO tail bias, 0.6 V park level |
| ldo | 2.5 V regulator for the VCO, sg13_hv pmos pass device on vdd33 |
| vco | cross-coupled npn13G2 core, 16-band MIM bank, three-slice varactor, coil (pi model) |
| outbuf | npn13G2 cascode pair, AC-coupled from the tank, drives outp and outn |
| divbuf | isolates the tank from the divider and drives the first CML cell |
| divider | two CML 2/3 cells on npn13G2 at 3.3 V, a CML-to-CMOS converter, two TSPC 2/3 cells at 1.2 V; N = 30 + n31 |
| refbuf | AC-coupled self-biased inverter chain for the reference |
| pfd | NAND three-state phase-frequency detector with a reset pulse of at least 150 ps (no dead zone) |
| cp | cascoded current-steering pump, about 173 uA at count 0, four current steps, park switch to 0.6 V |
| lpf | third-order passive filter (rppd and cap_cmim) |
| lockdet | samples dn on up's rising edge delayed about 130 ps and up on dn's, so the pfd's delay and reset pulse drop out; flags a phase error of either sign beyond 130 to 280 ps over the corners, held for one clk80 cycle (45 devices) |
| div4 | two TSPC divide-by-2 stages: fb to fb_div4, reference to clk80 |

## Pins of the analog macro

`pll_top` ports, in order. Digital inputs and outputs are 1.2 V CMOS. The controller's outputs of the same
names are meant for ldo_en, bias_en, n31, hold and cp_en, and its band output for b0 to b3. The whole-loop benches
drive ldo_en and bias_en together from the start.

| name | direction | domain | level | function |
|---|---|---|---|---|
| vdd33 | supply | vdd33 | 3.3 V | bandgap, bias, regulator input, CML divider cells, divbuf, outbuf, level shifters |
| vdd | supply | vdd | 1.2 V | refbuf, pfd, cp, TSPC cells, div4, lockdet |
| vss | supply | | 0 V | ground |
| ref_in | input | vdd | 0 to 1.2 V square, AC-coupled inside | 320 MHz reference |
| ldo_en | input | vdd | 1.2 V CMOS, shifted inside | enables bandgap and regulator (the sequencer's first step) |
| bias_en | input | vdd | 1.2 V CMOS, shifted inside | enables the bias block's currents and levels (after the regulator's wait) |
| n31 | input | vdd | 1.2 V CMOS | 1: N = 31 (9.92 GHz); 0: N = 30 (9.60 GHz) |
| b0, b1, b2, b3 | input | vdd | 1.2 V CMOS, shifted to vreg inside | band code, 0 is the highest frequency; b2 and b3 also set the pump's current step |
| hold | input | vdd | 1.2 V CMOS | 1: vcp parked at 0.6 V (band search); 0: loop closed |
| cp_en | input | vdd | 1.2 V CMOS | 1: pump currents to the filter; 0: steered into the dump node, bias kept on |
| outp, outn | output | vdd33 | CML, 240 to 294 mV peak per side into 100 fF at 9.97 GHz over the corners | differential carrier, 9.60 or 9.92 GHz |
| fb_div4 | output | vdd | 1.2 V CMOS, 77 to 86 MHz | feedback divided by 4, to the controller's band counter |
| clk80 | output | vdd | 1.2 V CMOS, 80 MHz | reference divided by 4, the controller's clock |
| pherr | output | vdd | 1.2 V CMOS | 1: a phase error beyond about 200 ps (130 to 280 ps over the corners) in the four reference cycles that end with the one raising the previous clk80 edge; changes 0.4 to 0.9 ns after clk80 rises and holds for one clk80 cycle |

The regulator output (vreg), the control voltage (vctrl) and the bias nets are internal.

## Controller ports

`pll_ctrl` runs on clk80 with an asynchronous active-low reset, synchronised inside to each clock domain. The
band counter runs on fb_div4, which is asynchronous to clk80 until lock.

| name | direction | width | function |
|---|---|---|---|
| clk80 | input | 1 | controller clock, from the macro's clk80 |
| fb_div4 | input | 1 | divided feedback, from the macro |
| rst_n | input | 1 | asynchronous reset, active low |
| pherr | input | 1 | lock detector flag, from the macro |
| psel, penable, pwrite | input | 1 each | register bus control (APB style) |
| paddr | input | 4 | register address |
| pwdata | input | 8 | write data |
| prdata | output | 8 | read data, decoded from paddr without a wait state |
| ldo_en | output | 1 | high in every state but OFF |
| bias_en | output | 1 | high from the BIAS state on |
| hold | output | 1 | low in CLOSURE, LOCKED and TRACK |
| cp_en | output | 1 | high when hold is low and bias_en is high |
| band | output | 4 | band code to b3..b0 |
| b2, b3 | output | 1 each | pump current step, equal to band[3:2] |
| n31 | output | 1 | modulus, from CTRL |
| lock | output | 1 | high in the LOCKED state |

The macro takes the controller's ldo_en (bandgap and regulator) and bias_en (bias block) on pins of the same
names. No netlist joins the controller to the macro yet (see the last section).

## Registers

An access is a write when psel, penable and pwrite are high at a rising edge of clk80. Reads return the
addressed register at once. Unused bits and addresses read 0.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable | RW | 0 | 1 starts the sequence; 0 returns to OFF |
| 0 | CTRL | 1 n31 | RW | 0 | modulus; a write that changes it starts a new band search |
| 0 | CTRL | 2 manual | RW | 0 | 1: the band comes from BAND, no search |
| 0 | CTRL | 3 auto_relock | RW | 0 | 1: a loss of lock starts a new search; 0: the loop keeps tracking (TRACK) |
| 1 | BAND | 3:0 | W | 0 | manual band code |
| 1 | BAND | 3:0 | R | 0 | band code in use |
| 2 | STATUS | 0 lock | R | 0 | loop locked |
| 2 | STATUS | 1 lol | R, W1C | 0 | loss of lock since last cleared (sticky); writing 1 clears it |
| 2 | STATUS | 2 search_fail | R | 0 | no band reaches the target, or no lock 10 us after closure |
| 2 | STATUS | 5:3 state | R | 0 | sequencer state, in the table below |
| 3 | COUNT | 7:0 | R | 0 | low bits of the last search's final count |
| 4 | COUNT | 2:0 | R | 0 | high bits (10:8) of that count |

The count is 512 fvco / (N fref) over 256 clk80 cycles, so 512 at the target and one count is about 19 MHz of
output frequency.

| state | code | outputs and what ends it |
|---|---|---|
| OFF | 0 | everything off; left when enable is set |
| SUPPLY | 1 | ldo_en; 20 cycles (250 ns) |
| BIAS | 2 | bias_en; 200 cycles (2.5 us) for the supplies and the varactor taps to settle |
| SEARCH | 3 | hold set, vcp parked at 0.6 V; binary search MSB first with 250 ns settling after each code change, then the neighbour of the result, the band nearer the target kept |
| CLOSURE | 4 | hold released, pump enabled; LOCKED after 64 consecutive clk80 cycles with pherr low, FAILED after 800 cycles (10 us) |
| LOCKED | 5 | lock high; a loss of lock (a slip of 2 in the feedback count against the reference, or 4 consecutive cycles with pherr high) goes to SEARCH with auto_relock, else to TRACK |
| TRACK | 6 | loop closed without the lock flag; back to LOCKED on lock |
| FAILED | 7 | search_fail set; left by clearing enable or by a change of n31 |

## Operating conditions

| parameter | value |
|---|---|
| vdd | 1.2 V, 1.14 to 1.26 V |
| vdd33 | 3.3 V, 3.135 to 3.465 V |
| junction temperature | -40 to 105 C |
| reference | 320 MHz; every bench drives a 0 to 1.2 V square wave with 100 ps edges behind 50 ohm and a 0.5 pF pad |
| output load | 100 fF per side |
| coil | pi model, Q = 10 to 12 at 9.8 GHz |

The corners of the specification's rows:

| corner | process | vdd | vdd33 | temperature | passives and HBT | coil Q |
|---|---|---|---|---|---|---|
| typ | tt | 1.2 V | 3.3 V | 27 C | typical | 11 |
| slow | ss | 1.14 V | 3.135 V | 105 C | wcs | 10 |
| fast | ff | 1.26 V | 3.465 V | -40 C | bcs | 12 |

A smaller reference swing than 0 to 1.2 V has not been simulated.

## Performance

### Sources of the figures

The row tables below come from the CI run (`.ci/run` on a clean clone, `signoff run signoff/mbato_synth.toml`)
of commit adc57ae on 2026-12-22. Its verdict was SIGNOFF PASS, every row met (div_fmax_margin, a stretch row, missed) and its three faults caught; the drawn cell's own run gave SIGNOFF PASS.
Sections that name the CI run of commit e82ebb4 describe the design before the regulator's damped output
capacitors; the rows of the benches that hold the VCO's supply moved with them by the amounts in the tables
(lock_typ 18.42 to 18.43 ps, vco_phase_noise -102.13 to -102.07 dBc/Hz, ripple_dj at slow 0.319 to 0.289 ps), the
others not at all.
The later sections (tuning, lock transient, phase noise, regulator, power and area) name their own runs, some of
them earlier CI runs of 7575ea9 and 75a8907 on the schematic cell, and the lock at slow and fast from development
runs outside CI. The source column says what was simulated:

- schematic: transistor-level SPICE of the kit's devices with junction areas and estimated wire loads, ngspice 45;
- model: the loop model (linear loop, noise sum, edge-by-edge model) fitted at that corner to block benches of the
  same run;
- RTL: the controller in Icarus Verilog under cocotb, closed around the edge model;
- extracted: a drawn layout's extracted netlist: the drawn cell's own figures below; the loop's benches that hold
  that cell (div, lock, tx10, settle) simulate its extraction in the rows above.

Margin is the distance from the limit, positive when the row is met. Stretch rows gate nothing.

### Specification rows

| row | limit | typ | slow | fast | worst margin | source, bench |
|---|---|---|---|---|---|---|
| f_low: lowest output frequency, 16 bands, vctrl 0.3 to 0.9 V | at most 9.55 GHz | 9.196 | 8.969 | 9.439 | 0.1113 GHz at fast | schematic, vco |
| f_high: highest output frequency | at least 9.97 GHz | 10.37 | 10.2 | 10.54 | 0.2312 GHz at slow | schematic, vco |
| band_overlap: smallest overlap of adjacent bands, share of the step | at least 30% | 160.7 | 131.1 | 196.1 | 101.1 points at slow | schematic, vco |
| kvco_flat (stretch): KVCO max/min inside a band | at most 1.5 | 1.213 | 1.249 | 1.092 | 0.2514 at slow | schematic, vco |
| loop_bw_min: smallest closed-loop bandwidth | at least 1.5 MHz | 2.003 | 1.724 | 2.011 | 0.2236 MHz at slow | model, model |
| loop_bw_max: largest closed-loop bandwidth | at most 3.0 MHz | 2.657 | 2.25 | 2.548 | 0.3433 MHz at typ | model, model |
| phase_margin: smallest phase margin | at least 55 deg | 68.92 | 69.44 | 66.74 | 11.74 deg at fast | model, model |
| jitter: 10 kHz to 100 MHz at 9.92 GHz, estimate | at most 1.5 ps rms | 0.3419 | 0.4365 | 0.2603 | 1.064 ps rms at slow | model, model |
| jitter_stretch (stretch), estimate | at most 1.2 ps rms | 0.3419 | 0.4365 | 0.2603 | 0.7635 ps rms at slow | model, model |
| cold_start: enable to lock, RTL against the edge model | at most 25 us | 22.06 | 21.71 | 21.95 | 2.938 us at typ | model and RTL, model |
| vco_phase_noise: at 1 MHz from 9.92 GHz, estimate | at most -102 dBc/Hz | -102.1 | -102.8 | -103.7 | 0.066 dB at typ | schematic, vco_pn |
| ref_spur: reference spur | at most -42 dBc | -89.34 | -91.04 | -89.38 | 47.34 dB at typ | schematic, spur |
| ref_spur_mismatch: 8 fixed seeds at typ | at most -42 dBc | 8 fixed seeds: -98.02 to -86.74 |  |  | 44.74 dB at the worst seed (6) | schematic, spur |
| ref_spur_stretch (stretch) | at most -45 dBc | -89.34 | -91.04 | -89.38 | 44.34 dB at typ | schematic, spur |
| ripple_dj: deterministic jitter, 50 mV pp at 10 MHz on vdd33 | at most 1.5 ps pp | 0.2259 | 0.2891 | 0.2291 | 1.211 ps pp at slow | schematic, ldo_vco |
| ldo_psrr (stretch, no limit): regulator rejection at 10 MHz, with the VCO's load |  | 27.52 | 24.00 | 33.46 | 4.00 dB over the architecture's 20 dB at slow | schematic, ldo_vco |
| div_fmax: divider chain, N = 30 and 31 | at least 9.97 GHz | 12.5 | 10.48 | 12.5 | 0.51 GHz at slow | schematic, div |
| div_fmax_margin (stretch) | at least 10.97 GHz | 12.5 | 10.48 | 12.5 | -0.49 GHz at slow, **not met** | schematic, div |
| lock_typ: largest phase error over the last 50 reference cycles, whole loop | at most 25 ps | 18.43 | (typ only) | (typ only) | 6.567 ps at typ | schematic, lock |
| lock_settle: the same with behavioural oscillator and dividers | at most 25 ps | 19.08 | 24.06 | 20.12 | 0.9448 ps at slow | schematic and fitted behavioural blocks, settle |
| lock_tx10: bad cycles of ten on transistors, started in lock | at most 0 | 0 | 0 | 0 | met | schematic, tx10 |
| power: analog macro, both supplies in lock, regulator included, controller not included | at most 60 mW | 56.53 | (typ only) | (typ only) | 3.471 mW at typ | schematic, lock |
| agree_phase_typ: model against the whole loop, phase step | at most 20% | 13.29 | (typ only) | (typ only) | 6.714 points at typ | model against schematic, lock |
| agree_freq_typ: the same, 0.2% reference step | at most 20% | 14.72 | (typ only) | (typ only) | 5.285 points at typ | model against schematic, lock |
| agree_phase: model against the settling run, phase step | at most 20% | 12.45 | 11.86 | 17.81 | 2.191 points at fast | model against schematic, settle |
| agree_freq: the same, 0.2% reference step | at most 20% | 16.41 | 14.38 | 19.47 | 0.5274 points at fast | model against schematic, settle |
| logic_bench: failed cases of the self-checking bench | at most 0 | 0 | (no corner) | (no corner) | met | RTL, logic |
| logic_reset: outputs unknown after reset | at most 0 | 0 | (no corner) | (no corner) | met | RTL in Icarus, logic |
| logic_setup, logic_hold: slack at the flow's slow and fast corners, 5% derate | at least 0 ns | setup 1.909 (slow), hold 0.1077 (fast) |  |  | met | routed logic, flow |
| logic_route: router violations | at most 0 | 0 |  |  | met | routed logic, flow |

### Design rows

Rows that the project holds beside the specification, from its design review. All are on the schematic.

| row | limit | typ | slow | fast | worst margin | bench |
|---|---|---|---|---|---|---|
| div_vco_top: divider fmax less the VCO's top frequency | at least 0 GHz | 2.128 | 0.2765 | 1.953 | 0.2765 GHz at slow | div |
| cml2cmos_duty_low / high: converter output duty | 40 to 60% | 52 / 54.82 | 48.75 / 54.57 | 52.3 / 54.8 | 5.175 points at typ | div |
| divbuf_load: capacitance on each side of the tank at 9.97 GHz | at most 30 fF | 7.909 | 8.435 | 7.385 | 21.56 fF at slow | div |
| hbt_avalanche: npn13G2 with reversed base current | at most 0 | 0 | 0 | 0 | met | op |
| vco_temp_hold: vctrl inside 0.3 to 0.9 V after -40 to 105 C, band held | at least 0 mV | 141.7 | 80.16 | 146.6 | 80.16 mV at slow | drift |
| cp_mismatch: up/dn mismatch, vcp 0.3 to 0.9 V | at most 5% | 1.145 | 1.345 | 0.8831 | 3.655 points at slow | cp |
| pfd_pulse_up / dn: reset pulse | at least 150 ps | 278.7 / 282.6 | 385.2 / 389.6 | 198.3 / 201.9 | 48.33 ps at fast | cp |
| cp_enable_charge: net charge after enable | at most 3.5 fC | 0.2304 | 0.2184 | 0.1781 | 3.27 fC at typ | cp |
| cp_closure_charge: the same with hold released | at most 3.5 fC | 0.1047 | 0.4333 | 0.1438 | 3.067 fC at slow | cp |
| cp_park_error: vcp with hold set, from 0.6 V | at most 30 mV | 7.605 | 11.46 | 6.063 | 18.54 mV at slow | cp |
| cp_park_settle: park from vcp 0.3 and 0.9 V | at most 2 us | 1.343 | 1.857 | 1.012 | 0.1428 us at slow | cp |
| outbuf_swing: per side into 100 fF at 9.97 GHz | at least 200 mV | 266.2 | 240.5 | 293.6 | 40.5 mV at slow | outbuf |
| supply_start: bandgap, bias and regulator within 1% after enable | at most 2 us | 1.316 | 1.784 | 0.9593 | 0.2163 us at slow | supply |
| vb_cml_hold: vb_cml deviation in the whole loop | at most 10 mV | 1.951 | (typ only) | (typ only) | 8.049 mV at typ | lock |
| lockdet_quiet: flags at 0 and +-100 ps | at most 0 | 0 | 0 | 0 | met | lockdet |
| lockdet_detect: missed flags at +-400 ps | at most 0 | 0 | 0 | 0 | met | lockdet |
| preset_error: tank frequency less the target over the trim window, each closed run | at most 0.5 MHz | 0.3826 | (typ only) | (typ only) | 0.1174 MHz at typ | lock |
| supply_vbg: bandgap output after the cold start | 1.16 to 1.24 V | 1.204 | 1.214 | 1.199 | 0.026 V at slow | supply |
| supply_vreg: regulator output after the cold start | 2.45 to 2.55 V | 2.502 | 2.523 | 2.489 | 0.02667 V at slow | supply |
| ldo_headroom: lowest vdd33 with vreg within 1% at 6 mA | at most 3.135 V | 2.562 | 2.608 | 2.529 | 0.5273 V at slow | ldo |
| ldo_quiescent: regulator's own current at 6 mA | at most 300 uA | 223.5 | 192.5 | 263.6 | 36.43 uA at fast | ldo |
| ldo_rejection: vdd33 to vreg at 10 MHz, 6 mA electronic load | at least 20 dB | 27.12 | 23.22 | 30.95 | 3.222 dB at slow | ldo |

### Drawn cell

The first CML 2/3 cell (div23_cml) is drawn from the kit's cells and PCells by layout/div23_cml.py and judged alone
in its own configuration (`signoff/div23_cml.toml`) on its capacitance-only extraction, driven as in the first
divider position (divbuf from 100 ohm a side, bandgap and bias) and loaded by the second cell. Its
`signoff run signoff/div23_cml.toml` in the CI run of commit e82ebb4 ended SIGNOFF PASS: zero DRC errors, an LVS match, cell_fmax
13.0, 11.0 and at least 14.0 GHz (the top step) at typ, slow and fast against 9.97 (stretch 10.97) GHz, and the
layout fault (a tail emitter left open) caught by LVS. The extraction carries 419 fF of wiring in all, 14 to 21 fF on
each latch node and 15 to 16 fF on each clock line, where the schematic had estimated 1 to 3 fF. The loop's
configuration simulates this extraction in every bench that holds the cell; in the divider chain at slow it divides
from 9.0 GHz up to 10.48 GHz (N = 31) and 11.5 GHz (N = 30), and to the top step, 12.5 GHz, at typical and fast (CI
run of commit e82ebb4).

![div23_cml layout](div23_cml_layout.png)

The drawn cell, rendered by layout/plot.py from the layout that layout/div23_cml.py writes.

## Tuning

![VCO tuning curves](tuning.png)

Output frequency against vctrl for the 16 bands at typ, slow and fast (schematic, vco bench, with outbuf and
divbuf as loads). The tables come from the signoff run on commit 8ecc142 (tests/cases/vco_table_*.csv, each
naming its run in its first line). The varactor's bias ladder changed in 7575ea9 (lower resistance, larger tap
capacitors, the same tap voltages), and the extremes of these tables equal the 7575ea9 figures for f_low and
f_high at typ and slow, and the earlier fast figures. KVCO is 216 to 348 MHz/V over the bands and points at typ
(202 to 351 at slow, 258 to 375 at fast), and a band settles within 23.7 ns of a code change at typ (32.9 at
slow, 18.0 at fast), against the sequencer's 250 ns.

## Lock detector

lockdet samples dn on up's rising edge delayed by one inverter and a long pmos, and up on dn's rising edge through
the same gates, each as a stack of three nmos (the input itself, its delayed copy, the other side's inverse) on a
weakly held sticky bit; so the pfd's own delay and reset pulse drop out and both signs are seen. A TSPC register
takes the bit on clk80 delayed past every sample of the reference cycle that raised clk80, a clear follows, and a
static output holds pherr for the clk80 cycle. 45 devices, about 3 fF on up and on dn.

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| sample delay, up to its delayed copy at zero error (larger side) | 128 ps | 179 ps | 93 ps | lockdet |
| pfd reset pulse at zero error (narrower of up and dn) | 279 ps | 385 ps | 199 ps | lockdet |
| feedback late: never flagged up to / always flagged from | 200 / 220 ps | 260 / 280 ps | 140 / 160 ps | lockdet |
| feedback early: never flagged up to / always flagged from | 180 / 200 ps | 220 / 240 ps | 120 / 140 ps | lockdet |
| supply current in the bench | 13.1 uA | 12.2 uA | 14.3 uA | lockdet |

From the lockdet bench in the CI run of commit e82ebb4. The late side reads 20 to 40 ps above
the early one: in this bench up rises 7 to 13 ps after dn at zero error, and its feedback edge reaches the pfd up to 7 to 8 ps
off the reference's (error_skew_ps). The brackets come from the ramps; at typ the +200 ps case flags (pherr_p200 1)
while the late ramp read 200 ps quiet, so that threshold lies within this skew of 200 ps.

## Lock transient

![Lock transient](lock_transient.png)

The whole loop on transistors at typ in both modes, from the lock bench of the CI run of commit e82ebb4 (the plot
is made from its lock_closed_n31 and lock_closed_n30 cycles.csv by doc/plots.py). Each mode preset its band
and control point from the run's own VCO sweep (N = 31: band 4 at 0.551 V; N = 30: band 9 at 0.601 V), trimmed it
on the tank in a 36 ns open-loop run, started the loop from a held operating point and closed it at 36 ns with the
feedback about 100 ps off (late at N = 30, early at N = 31, the side the trim's residual gives). The N = 31
error rises through -18 ps at the start of the last 50 reference cycles (shaded) to +4 ps at the end; the N = 30
error crosses zero near 270 ns and ends near -17 ps: 18.42 and 18.16 ps at most over those cycles against 25 ps. The lower panel gives vctrl (solid) and the filter's C1 node (dashed)
against C1's final value: vctrl carries the proportional step through R1 at once, and C1 moves a few millivolts
over the run as the zero's 0.42 us time constant gives back the charge that the start step left on it.

| figure, typ | N = 31 (9.92 GHz) | N = 30 (9.60 GHz) |
|---|---|---|
| band, preset vctrl, KVCO there | 4, 0.551 V, 296 MHz/V | 9, 0.601 V, 262 MHz/V |
| tank residual over the trim window (preset_error) | +0.298 MHz | -0.085 MHz |
| start error at the first reference edge after closure | -101.8 ps | +101.9 ps |
| largest phase error over the last 50 cycles (lock_typ) | 18.42 ps | 18.16 ps |
| power, both supplies, last 50 cycles | 56.24 mW | 56.53 mW |
| pherr high over the held cycles / just after closure | 0 / 0 | 0 / 0 |

The lock at slow and fast, from development runs outside CI: 15.78 ps (N = 31) and 32.66 ps (N = 30, over the
limit that lock_typ sets at typical; case_lock_slow_n30) at slow, 47.5 mW (`make lock-corners` on commit
c8dcecc); 18.66 and 11.95 ps at fast, 67.1 mW (`signoff sim signoff/mbato_synth.toml lock --corner fast` on
commit 87d1a36).

The bench's third run steps the reference by 0.2% at N = 31: in the 0.31 us after the step vctrl moves 60.1 mV
and the error reaches 197 ps; the linear model, which agrees with that run within 14.71%, settles the step at
67.0 mV and within 10% of it in 0.62 us.

## Phase noise and jitter

Phase noise and jitter are estimates from simulated sensitivities and device noise. ngspice has no periodic
noise analysis, and its devices are silent in a transient. The VCO's phase noise is estimated from the impulse
sensitivity function, measured with charge kicks into the tank in a transient, and from .noise at 128 frozen
points of the cycle for the noise near the carrier. Noise near dc enters through the measured pushing gains
(vreg, tail bias, core base bias, varactor taps), and the supply blocks' output noise through their .ac
transfers. Left out are the core pair's flicker noise converted through the ISF's dc part, and noise near twice
the carrier beyond a white approximation.

| figure (estimate, 9.92 GHz, schematic) | typ | slow | fast | run |
|---|---|---|---|---|
| VCO phase noise at 1 MHz | -102.07 dBc/Hz | -102.81 dBc/Hz | -103.69 dBc/Hz | CI adc57ae, vco_pn |
| integrated jitter, 10 kHz to 100 MHz, closed loop, re-centred filter | 0.34 ps rms | 0.44 ps rms | 0.26 ps rms | CI e82ebb4, model |

![VCO phase noise by source](phase_noise_sources.png)

The plot shows the estimate by source at 1 MHz and the total at 100 kHz, 1 MHz and 10 MHz, from the vco_pn bench at
typ in the CI run of commit adc57ae (1364 s under CI's load): -102.07 dBc/Hz at 1 MHz, with -73.5 dBc/Hz at
100 kHz and -128.7 dBc/Hz at 10 MHz, in band 5 at vctrl 0.667 V (9.917 GHz). The sources are grouped by block:

| source | devices | share at 1 MHz, typ |
|---|---|---|
| regulator | the regulator's output noise, its reference included, through the pushing of vreg | 55.0% |
| bias | the bias block's vb_vco output noise, through the tail's pushing | 22.2% |
| tail | the core's tail transistors, their degeneration and RC noise filter, the base decoupling capacitors | 8.3% |
| varactor | varactor slices, coupling capacitors, ladder and tap capacitors | 5.2% |
| core | the cross-coupled pair | 4.7% |
| base | the pair's base bias resistors and divider | 2.2% |
| coil | the coil's series loss | 1.8% |
| bank | switched bank, drivers and fixed capacitor | 0.4% |
| loads | outbuf, divbuf and the first divider cell's clock input | 0.1% |
| control | the bench's rppd and cap_cmim source network on vctrl | 0.0% |

The regulator and the tail's bias set the row's margin, 0.066 dB at typical. The bench's pushing gains come from
small current steps into each node followed over a few nanoseconds, so they carry the supply's impedance at tens
of megahertz: with the regulator's damped capacitors the vreg gain read 16.9 against 14.4 MHz/V, and the estimate
moved from -102.13 (CI run of commit e82ebb4) to -102.07 dBc/Hz (failure notes, supply and bias).

The jitter estimate adds, as uncorrelated sources through the loop model's transfers at the band and control
voltage for 9.92 GHz, the free-running VCO (from the vco_pn estimate), the pump's current noise, the bandgap's
noise through the pump current, R1 and R3 of the filter, the regulator's output noise through the measured
pushing, and the edge noise of refbuf, pfd and the last divider stage. The external reference is taken as
noiseless; no figure with a stated reference profile has been computed yet.

## Regulator and references

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| vbg | 1.204 V | 1.214 V | 1.199 V | CI 7575ea9, supply |
| vreg at about 5.6 mA of VCO-like load | 2.502 V | | | CI 7575ea9, supply |
| regulator rejection at 10 MHz, vdd33 to vreg | 25.3 dB | | | CI 7575ea9, supply |
| start-up: bandgap, bias and vreg within 1% of final after enable, from a discharged state | 1.32 us | 1.79 us | 0.96 us | CI 7575ea9, supply |
| unit tail current; icp_ref sink | 254.4 uA; 20.0 uA | | | CI 7575ea9, supply |
| vbg; vreg after the cold start (rows supply_vbg, supply_vreg) | 1.204 V; 2.502 V | 1.214 V; 2.523 V | 1.199 V; 2.489 V | CI e82ebb4, supply |

The crossing runs outside CI (`make crossings`, doc/crossings.md, not a sign-off) ran the supply bench at four
more corners: vreg 2.480 to 2.536 V under 5.0 to 6.1 mA of load, regulator quiescent current 195 to 255 uA and
rejection at 10 MHz of 21.3 to 28.8 dB.

The regulator bench (benches/ldo.cir, bandgap and regulator on one vdd33 with an electronic load; CI run of
commit adc57ae, about 30 s a corner alone) gives the figures that a user of the regulator expects; the architecture's
headroom, quiescent current and rejection at 10 MHz are project rows (ldo_headroom, ldo_quiescent, ldo_rejection),
the others are printed. Its time-domain figures come from one cold start; vdd33 and the load are ramped and
stepped in it, so load and line regulation and dropout are read from slow ramps and held levels, not from .dc
sweeps (failure notes, supply and bias).

| figure | typ | slow | fast |
|---|---|---|---|
| vreg at 6 mA, corner's vdd33 | 2.5008 V | 2.5206 V | 2.4888 V |
| regulator's own current at 6 mA of load (row: at most 300 uA); bandgap's current | 224 uA; 51.9 uA | 192 uA; 53.8 uA | 264 uA; 51.7 uA |
| load regulation, 1 to 8 mA (levels held 2 us) | 0.23 mV/mA | 0.31 mV/mA | 0.19 mV/mA |
| vreg at no load less vreg at 1 mA | 1.7 mV | 2.8 mV | 1.2 mV |
| line regulation, vdd33 3.135 to 3.465 V, bandgap included | 0.84 mV/V | 1.28 mV/V | 0.67 mV/V |
| lowest vdd33 with vreg within 1% at 6 mA (row: at most 3.135 V) | 2.562 V | 2.608 V | 2.529 V |
| dropout at 6 mA: that vdd33 less vreg there | 86 mV | 112 mV | 66 mV |
| rejection, vdd33 to vreg, at 100 kHz / 1 MHz / 10 MHz / 100 MHz (row at 10 MHz: at least 20 dB) | 40.4 / 31.1 / 27.1 / 41.3 dB | 36.7 / 31.2 / 23.2 / 40.0 dB | 43.2 / 30.9 / 30.9 / 40.2 dB |
| lowest rejection, 10 kHz to 1 GHz | 26.8 dB | 22.1 dB | 27.4 dB |
| output impedance at 10 kHz / 1 MHz / 10 MHz | 0.25 / 14.5 / 80 ohm | 0.39 / 21.1 / 79 ohm | 0.18 / 10.1 / 55 ohm |
| output impedance's peak (frequency) | 80 ohm (10 MHz) | 96 ohm (7.9 MHz) | 66 ohm (14.1 MHz) |
| output noise density at 10 kHz / 100 kHz / 1 MHz / 10 MHz | 330 / 191 / 75 / 12 nV/rtHz | 410 / 229 / 66 / 9 nV/rtHz | 263 / 157 / 79 / 10 nV/rtHz |
| output noise, 10 kHz to 10 MHz | 155 uV rms | 168 uV rms | 142 uV rms |
| load step 5.5 to 6 mA in 10 ns: dip; left 200 ns later | 22.4 mV; 2.1 mV | 26.9 mV; 4.7 mV | 18.8 mV; 1.3 mV |
| load step 6 to 1 mA in 10 ns: rise | 341 mV | 414 mV | 267 mV |
| load step 1 to 6 mA in 10 ns: dip | 259 mV | 309 mV | 221 mV |

The loop's output impedance rises like an inductance of about 2.3 uH (typical) and peaks where it meets the output
capacitors. With the 200 pF alone the peak reached 196 ohm at 10 MHz at slow and the rejection there fell to
15.4 dB; the 150 pF behind 75 ohm damp it (failure notes, supply and bias: the attempts and their figures). A 5 mA
load release in 10 ns lifts vreg by 341 mV at typical and 414 mV at slow: the pass device's gate slews back
slowly. The noise figures are .noise estimates of the bandgap and regulator; the regulator's noise enters the
phase-noise estimate, where it is the largest share at typical.

## Power

| block | current | power | run |
|---|---|---|---|
| analog macro (pll_top) in lock, both supplies, regulator included; the controller is not included | | 56.24 mW (N = 31) and 56.53 mW (N = 30) at typ; 47.5 mW at slow, 67.1 mW at fast (worse mode) | CI e82ebb4, lock (limit 60 mW at typ); slow and fast: development runs on c8dcecc and 87d1a36 |
| divider chain (two CML cells, converters, two TSPC cells) at 9.92 GHz | 5.80 mA from vdd33, 0.75 mA from vdd | 19.1 mW and 0.9 mW at 3.3 V and 1.2 V | CI 7575ea9, div, typ |
| refbuf at 320 MHz | 48.5 uA (slow 43.7, fast 53.6) | 0.058 mW at typ | signoff run on commit 8ecc142, cp |
| pfd at zero phase error | 140.8 uA (slow 130.6, fast 152.2) | 0.169 mW at typ | signoff run on commit 8ecc142, cp |
| cp at zero phase error, count 0, vcp 0.6 V | 292.0 uA (slow 254.0, fast 334.2) | 0.350 mW at typ | signoff run on commit 8ecc142, cp |
| bandgap, bias, ldo, VCO core, bank and varactor ladder, outbuf, divbuf, lockdet, div4 | not measured by block | in the total | |

Power is current times the corner's supply. refbuf, pfd, cp and bias have not changed since 8ecc142. The power of
the analog macro is a row at typical only, as the specification sets it; at fast it is 67.1 mW. The controller's
power has not been simulated.

## Area

The drawn div23_cml cell measures 132.1 x 119.1 um; signoff reports div23_cml.area_um2 = 15723 um2 (development
`signoff run signoff/div23_cml.toml`, 2026-12-21, and the same in the CI run of commit e82ebb4). The 48 um resistors hanging below the latches set its height.

Every other block is given as the sum of its device areas from the schematics, by doc/areas.py. That sum counts
the MOS gate area (W x L x m), the rppd body (W x L x (bends + 1) x m), the cap_cmim plate (W x L x m) and the
npn13G2 emitter area (Nx x 0.96 x 0.12 um, the kit model card's emitter). It leaves out diffusion, contacts,
wells, guard rings, the HBTs' base and collector around the emitter, resistor heads, spacing and routing, so it
is a floor for each block and not its footprint. The coil is a model without a drawn shape and is not counted.

Sum of device areas in um2 for one instance of each block ("in pll_top" gives how many instances the macro
holds), from the schematics in cells/ (`python3 doc/areas.py`):

| block | in pll_top | MOS gate | resistor body | MIM plate | HBT emitter | sum, one instance |
|---|---|---|---|---|---|---|
| bandgap | 1 | 127 | 349 | 3430 | 1 | 3907 |
| bias | 1 | 2333 | 1698 | 7936 | 1 | 11969 |
| cml2cmos | 1 | 4 | 156 | 272 | 0 | 433 |
| cmos2cml | 2 | 1 | 70 | 64 | 1 | 135 |
| cp | 1 | 202 | 38 | 3601 | 0 | 3841 |
| div23_cml | 2 | 0 | 196 | 57 | 6 | 259 |
| div23_tspc | 2 | 9 | 0 | 0 | 0 | 9 |
| div4 | 2 | 2 | 0 | 0 | 0 | 2 |
| divbuf | 1 | 0 | 742 | 1314 | 1 | 2057 |
| ldo | 1 | 1650 | 9323 | 265893 | 0 | 276866 |
| lockdet | 1 | 5 | 0 | 0 | 0 | 5 |
| lpf | 1 | 0 | 31 | 68760 | 0 | 68791 |
| outbuf | 1 | 0 | 204 | 1340 | 2 | 1547 |
| pfd | 1 | 13 | 0 | 0 | 0 | 13 |
| refbuf | 1 | 3 | 30 | 324 | 0 | 357 |
| vco_bank | 1 | 289 | 1657 | 1575 | 0 | 3521 |
| vco_core | 1 | 12900 | 214 | 1028 | 3 | 14145 |
| vco_varactor | 1 | 48 | 5944 | 60920 | 0 | 66912 |
| divider, own devices | 1 | 0 | 4 | 0 | 0 | 4 |
| pll_top, every instance | | 17599 | 20922 | 416636 | 21 | 455178 |

The macro's device areas add up to about 0.46 mm2. About 60% of that is the regulator, whose output capacitors
(200 pF direct and 150 pF behind the damping resistor, fourteen 130 by 130 um MIM plates) alone are 0.237 mm2, and
the filter's 101 pF C1 is 0.067 mm2. The
div23_cml row is the sum of its schematic's devices; drawn, the cell takes 15723 um2 (above), 61 times that sum,
which shows how far the other rows stand below their footprints.

The controller (`pll_ctrl`) through the kit's stock ORFS flow (`make flow`, development run on 2026-12-21): 1,351
cells (170 flip-flops), cell area 20822 um2, core 47056 um2 and die 72326 um2 (268.9 um square), 0 routing
violations.

## Not yet measured or not met

Every row that is not met is listed in `signoff/pending` with its reason and best figure, and CI prints that list.
In the CI run of commit adc57ae:

- div_fmax_margin (stretch) is missed at slow, 10.48 against 10.97 GHz;
- the whole loop at slow holds 32.66 ps for N = 30 (development run, case_lock_slow_n30);
- the crossing cases found outside CI (`make crossings`) are listed as cases in the same file; the regulator's
  rejection at slow, once such a case, is now met (ldo_rejection);
- the VCO's own settling after its start is not yet in the edge model that the cold-start figure uses.

Not measured in any recorded run, and not rows: the power of each block other than the divider, refbuf, pfd and cp; the
controller's power; the jitter with a stated reference
noise profile; the IP's response to a reference swing below 0 to 1.2 V; and a netlist that joins the controller
to the analog macro.
