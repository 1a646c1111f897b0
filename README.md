# mbato-synth

mbato-synth is an integer-N charge-pump LC frequency synthesizer IP in IHP SG13G2. It makes the 9.60 GHz
(N = 30) and 9.92 GHz (N = 31) local oscillator of a 5G mmWave transceiver from a 320 MHz reference, with its
own low-dropout regulator for the oscillator. Every analog block is a transistor-level SPICE subcircuit on the
kit's devices, simulated in ngspice 45. The oscillator is a cross-coupled npn13G2 LC VCO with a 4-bit switched
MIM bank and a three-slice MOS varactor whose slices are biased apart, so that their curves sum to a flat tuning
gain (varactor linearity control, after "Design of voltage controlled oscillator and integer-N divider for 5G
frequency synthesizer application", section 3.1.3).

```
 ref_in -50R-> refbuf -> pfd ==up/dn==> cp -> lpf --vctrl--> vco (core + bank + varactor + coil)
                          ^                                   | tank          | tank
                          | fb (1.2 V CMOS, 320 MHz)         divbuf          outbuf -> outp/outn
  div23_tspc x2 <- cml2cmos <- div23_cml x2 <-----------------+
  fb -> div4 -> fb_div4            refbuf -> div4 -> clk80
  vdd33 -> bandgap -> ldo -> vreg 2.5 V (VCO only)      bias: icp_ref, vb_cml, vb_vco, vpark
```

## Results

Figures come from transistor-level schematics with estimated wire loads, from the first CML 2/3 cell's extraction
where a bench holds that cell (div, lock, tx10, settle), or from the loop model fitted to them at the same corner
(model rows). Phase noise and jitter are estimates from simulated sensitivities and device noise. Every figure comes
from the `.ci/run` of commit 8423623 on a clean clone with an empty HOME and ../shared beside it on 2026-12-21
(130 minutes in all: `make test` 679 passed; `signoff run signoff/div23_cml.toml` SIGNOFF PASS, run beside the
synthesizer's; `signoff run signoff/mbato_synth.toml` SIGNOFF OPEN, 100 minutes for its benches and 30 for its
three faults, each caught). Status is signoff's; the one specification row not met in that run, loop_bw_max, is met by the re-centred filter in
development runs (below) and has left `signoff/pending`; the cases still open stand there.

| row | limit | typ | slow | fast | unit | status |
|---|---|---|---|---|---|---|
| f_low | at most 9.55 | 9.196 | 8.969 | 9.439 | GHz | met on the schematic |
| f_high | at least 9.97 | 10.37 | 10.2 | 10.54 | GHz | met on the schematic |
| band_overlap | at least 30 | 160.7 | 131.1 | 196.1 | % | met on the schematic |
| kvco_flat | at most 1.5 (stretch) | 1.213 | 1.249 | 1.092 |  | met on the schematic (stretch) |
| loop_bw_min | at least 1.5 | 2.605 | 2.284 | 2.792 | MHz | met on the schematic |
| loop_bw_max | at most 3 | 3.427 | 3.18 | 3.425 | MHz | missed on the schematic |
| phase_margin | at least 55 | 62.73 | 62.03 | 63.22 | deg | met on the schematic |
| jitter | at most 1.5 | 0.34 | 0.4242 | 0.2443 | ps | met on the schematic |
| jitter_stretch | at most 1.2 (stretch) | 0.34 | 0.4242 | 0.2443 | ps | met on the schematic (stretch) |
| cold_start | at most 25 | 21.8 | 21.6 | 21.64 | us | met on the schematic |
| vco_phase_noise | at most -102 | -102.1 | -102.7 | -103.7 | dBc/Hz | met on the schematic |
| ref_spur | at most -42 | -94.86 | -96.67 | -94.85 | dBc | met on the schematic |
| ref_spur_mismatch | at most -42 | -103.6 to -92.55 (8) |  |  | dBc | met on the schematic |
| ref_spur_stretch | at most -45 (stretch) | -94.86 | -96.67 | -94.85 | dBc | met on the schematic (stretch) |
| ripple_dj | at most 1.5 | 0.2636 | 0.3188 | 0.248 | ps | met on the schematic |
| ldo_psrr |  (stretch) | 25.17 | 16.63 | 34.51 | dB | measured on the schematic (stretch) |
| div_fmax | at least 9.97 | 12.5 | 10.48 | 12.5 | GHz | met on the schematic |
| div_fmax_margin | at least 10.97 (stretch) | 12.5 | 10.48 | 12.5 | GHz | missed on the schematic (stretch) |
| lock_typ | at most 25 | 22.84 |  |  | ps | met on the schematic |
| lock_settle | at most 25 | 18.86 | 24.1 | 19.23 | ps | met on the schematic |
| lock_tx10 | at most 0 | 0 | 0 | 0 |  | met on the schematic |
| power | at most 60 | 56.54 |  |  | mW | met on the schematic |
| agree_phase_typ | at most 20 | 19.36 |  |  | % | met on the schematic |
| agree_freq_typ | at most 20 | 11.17 |  |  | % | met on the schematic |
| agree_phase | at most 20 | 6.871 | 9.1 | 11.59 | % | met on the schematic |
| agree_freq | at most 20 | 14.82 | 14.59 | 17.51 | % | met on the schematic |
| logic_bench | at most 0 | 0 |  |  |  | met |
| logic_reset | at most 0 | 0 |  |  |  | met |
| logic_setup | at least 0 | 1.909 |  |  | ns | met |
| logic_hold | at least 0 | 0.1077 |  |  | ns | met |
| logic_route | at most 0 | 0 |  |  |  | met |
| div_vco_top | at least 0 | 2.128 | 0.2765 | 1.953 | GHz | met on the schematic |
| cml2cmos_duty_low | at least 40 | 52 | 48.75 | 52.3 | % | met on the schematic |
| cml2cmos_duty_high | at most 60 | 54.82 | 54.57 | 54.8 | % | met on the schematic |
| divbuf_load | at most 30 | 7.909 | 8.435 | 7.385 | fF | met on the schematic |
| hbt_avalanche | at most 0 | 0 | 0 | 0 |  | met on the schematic |
| vco_temp_hold | at least 0 | 141.7 | 80.15 | 146.6 | mV | met on the schematic |
| cp_mismatch | at most 5 | 1.145 | 1.345 | 0.8831 | % | met on the schematic |
| pfd_pulse_up | at least 150 | 278.6 | 385.2 | 198.5 | ps | met on the schematic |
| pfd_pulse_dn | at least 150 | 282.7 | 389.5 | 202 | ps | met on the schematic |
| cp_enable_charge | at most 3.5 | 0.2305 | 0.23 | 0.1786 | fC | met on the schematic |
| cp_closure_charge | at most 3.5 | 0.1038 | 0.4308 | 0.1451 | fC | met on the schematic |
| cp_park_error | at most 30 | 7.585 | 11.33 | 6.061 | mV | met on the schematic |
| cp_park_settle | at most 2 | 1.23 | 1.688 | 0.9329 | us | met on the schematic |
| outbuf_swing | at least 200 | 266.2 | 240.5 | 293.6 | mV | met on the schematic |
| supply_start | at most 2 | 1.318 | 1.786 | 0.9583 | us | met on the schematic |
| vb_cml_hold | at most 10 | 1.94 |  |  | mV | met on the schematic |
| lockdet_quiet | at most 0 | 0 | 0 | 0 |  | met on the schematic |
| lockdet_detect | at most 0 | 0 | 0 | 0 |  | met on the schematic |

Stretch rows gate nothing; div_fmax_margin (10% over the range's top) is missed at slow, 10.48 against 10.97 GHz.

Since that run (development runs in a clone on 2026-12-22, not CI): the lock detector is a second cell of 45
devices (180 before, design review R28) that samples dn on up's rising edge delayed 93 to 179 ps over the corners
and up on dn's, from the same gates, so the pfd's delay and reset pulse (199 to 385 ps, above the sample delay by
107 ps or more) drop out; lockdet_quiet and lockdet_detect read 0 at typ, slow and fast, a late error is never
flagged up to 140 to 260 ps and always from 160 to 280 ps, an early one never up to 120 to 220 ps and always from
140 to 240 ps (fast to slow), and the bench takes 108 to 114 CPU seconds a corner (139 at typ before). The supply
bench's levels are rows (design review R29): supply_vbg 1.204, 1.214, 1.199 V (1.16 to 1.24) and supply_vreg
2.502, 2.523, 2.489 V (2.45 to 2.55) at typ, slow, fast. The whole loop (lock, tx10) has not been run with the new
detector, so the power and lock figures above are still those of the first one.

The drawn first CML 2/3 cell (`signoff/div23_cml.toml`, the same CI run: zero DRC errors, an LVS match, cell_fmax
13, 11 and at least 14 GHz at typical, slow and fast, the layout fault caught) is 132.1 x 119.1 um
(div23_cml.area_um2 = 15723). Its extraction carries 14 to 21 fF on each latch node and 15 to 16 fF on each clock
line, five to ten times the schematic's estimates, so the loop's configuration gives the cell its layout and every
bench that holds it simulates the extraction. The divider chain then divides from 9.0 GHz, the first step, up to
10.48 GHz at slow (0.28 GHz over the VCO's top there) and to the top step, 12.5 GHz, at typical and fast. The div
bench starts cml2cmos's AC-coupled gates where a running chain leaves them: started at the held state's static
levels, their offset settled for some 12 ns and made the first step miscount (failure notes, divider).

The whole transistor loop starts, acquires and holds lock at typical with the drawn cell: 22.84 ps over the last 50
reference cycles, 56.54 mW, vb_cml within 1.94 mV; the bench took 3761 s in that run (2792 s in the CI run of commit
75a8907), against its time-out of 70 minutes then, raised to 95 after that run. It starts the loop from a plain
operating point with every node held by .ic and released at t = 0, the values taken from three partial solutions in
the same bench (failure notes, whole loop), trims the control voltage from an open-loop run's feedback periods
between 18 and 34 ns, closes the loop at 22 ns with the feedback 100 ps off, and holds 50 cycles from 120 ns after
closure; a second run from the same preset takes a 0.2% reference step. The model is compared with both runs with
the detector and pump's gain over +-100 ps, where the two runs work (220.1 uA at the preset's count; 243.9 uA near
lock): 19.36% and 11.17% (20.20% and 13.90% with the gain near lock; failure notes, loop model). The ten-cycle runs
on transistors (tx10) count no bad cycle at any corner: the count is now each feedback period over the tank's mean
period, since a count of tank crossings read 32 wherever a feedback edge fell on a crossing.

The model's bandwidth uses the detector and pump's gain near lock (the charge slope over +-10 ps), measured by the cp
bench at each band count and at vcp 0.3, 0.6 and 0.9 V and taken at each control point: 1.20 to 1.32 times the
pump's dc current of the same state over the three corners. With the dc current the model missed the settling run's
phase step by 32 to 44%, with the gain near lock it agrees within 7 to 12% (failure notes, loop model). With that gain
the filter of the CI run above reached 3.62 MHz; the filter is re-centred (R1 4.16k, C1 101 pF, C2 1.55 pF, the pump
unchanged) and the model bench gives 2.00 to 2.66, 1.72 to 2.25 and 2.01 to 2.55 MHz with 68.9, 69.4 and 66.7
degrees at typical, slow and fast (development runs on 2026-12-22 in a clone; a CI run is to confirm them).

Operating points: the spur and settle benches try up to four starts in turn (every node held at the supply's
solution, the circuit's nodes only, none, and the deck's own solution found with a 1 Gohm shunt), since Newton's path
through the self-heated bandgap is chaotic from one deck to the next; the spur bench also moves its offset once where
the drift check fails (failure notes). The regulator's rejection at 10 MHz is 16.6 dB at slow with the VCO's real
load, under the 20 dB that the architecture budgets (`case_ldo_rejection_slow`); ripple_dj holds there with a factor
of 4.7 in hand. The logic routes through the stock flow with 1.909 ns of setup slack at slow and 0.108 ns of hold
slack at fast (5% derate), 0 violations, on a 268.9 um square die. The macro takes the controller's ldo_en and
bias_en on pins of their own; the whole-loop benches drive both from the start.

Run time (design review R20, open): that CI run took 130 minutes against the 75 aimed at, on a machine that ran
every bench about 1.5 times slower than in the run of commit 75a8907 (85 minutes). signoff starts the benches in the
order of the specification's rows, eight at a time, so the lock bench, the long pole (62.8 minutes there, its two
0.30 us closed runs at 4 ps most of it), starts as the 27th simulation, 37 minutes in, after the vco (20 to 23
minutes a corner), model (29 to 31), vco_pn (11 to 22), spur (4 to 10, eleven runs) and ldo_vco (13 to 17) benches;
the model bench repeats the vco bench's band sweep and the vco_pn bench's impulse-sensitivity runs, since benches
share no results. The faults then take 30 minutes, most of it the model bench again at three corners. Every other
bench runs at a lower scheduling priority (nice 10). After that run the longer benches' time-outs were raised to
about 1.5 times their longest corner there (lock 95, model 55, tx10 55, vco and vco_pn 40, settle 40, div and
ldo_vco 30, cp 25 minutes); every other bench had at least 45% of its time-out in hand.

Crossing runs outside CI (`make crossings`, doc/crossings.md) ran the supply, op, cp, outbuf, div and lockdet
benches at slow-cold, fast-hot at low supply, and slow and fast with the opposite passives, on the schematic cell
before the drawn cell went in. The lock detector, supply and output buffer met their rows wherever they ran; the
pump's mismatch misses at slow with bcs passives (9.9%), and four benches stopped in ngspice at slow with bcs passives
or at fast and hot; each is a case in `signoff/pending`.

Block figures at typical, from the vco, cp, supply and div benches of the CI run of commit 7575ea9 (the drawn cell came later):

| block | figure | typ |
|---|---|---|
| bandgap | vbg (slow / fast) | 1.204 V (1.214 / 1.199) |
| ldo | vreg at about 5.6 mA; rejection at 10 MHz | 2.502 V; 25.3 dB |
| bias | unit tail current; icp_ref sink | 254.4 uA; 20.0 uA |
| vco | KVCO over bands and points (slow / fast) | 216 to 348 MHz/V (202 to 351 / 258 to 375) |
| vco | band settling after a code change (slow / fast) | 23.7 ns (32.9 / 18.0) |
| cp | Icp at counts 0 and 3, vcp 0.6 V | 173 and 232 uA |
| divider | current from vdd33 and vdd at 9.92 GHz | 5.80 and 0.75 mA |

Every npn13G2 runs with the kit's self-heating. ngspice 45 evaluates a device with self-heating off (selft=0) at the
temperature of the self-heated device evaluated before it, with no warning, so a bias cell that is exact alone
drifts in a larger deck (failure notes, whole loop).

## Use

Two commands do all the set-up and the work:

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, then runs the whole transistor loop at typical (bench `lock`) and prints its figures |
| `make test` | installs the Python packages, then runs the tests of the measurement code and the loop model |

`make vco CORNER=slow` runs one bench at one corner (`make logic` the logic's bench, `make flow` the logic through
the kit's stock OpenROAD flow); `make layout` draws the first CML 2/3 cell into build/gds (with the kit's klayout in
`$PYTHON_EXE`); `make lock-corners` runs the whole transistor loop at slow and fast (both modes, outside CI,
about 40 minutes on three cores); `make signoff` runs every bench at every corner; `make crossings` runs the block benches once at the
crossing corners outside CI and writes doc/crossings.md. CI (`.ci/run`) installs Icarus Verilog if it is missing,
runs `make test`, draws the cell (`make layout`), runs `signoff run signoff/div23_cml.toml` (the drawn cell alone:
DRC, LVS, extraction, its speed at every corner, its layout fault) and `signoff run signoff/mbato_synth.toml` (the
synthesizer) whole, and prints `signoff/pending`. The Python packages (numpy, scipy, pytest, cocotb) come from
requirements.txt; the datasheet's plots need matplotlib as well (`pip install -r doc/requirements.txt`, then
`python3 doc/plots.py tuning`, `lock FOLDER --run NAME` or `phase-noise LOG --run NAME`); they are not made in CI.

The project needs `signoff`, the sign-off tool installed on the design machines, ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`) and OpenROAD-flow-scripts (`$FLOW_HOME`). Only a
`signoff run` verdict of SIGNOFF PASS is signed off. What is not met yet is listed, with its best figure and reason,
in `signoff/pending`, which CI prints.

## Folders

| folder | contents |
|---|---|
| `cells/` | one block a file; `vco`, `divider` and `pll_top` are parents included by the decks |
| `models/` | the coil's pi model and the settling run's behavioural oscillator |
| `benches/` | bench scripts run by signoff (`vco`, `vco_pn`, `outbuf`, `div`, `cp`, `supply`, `op`, `lockdet`, `drift`, `spur`, `settle`, `tx10`, `ldo_vco`, `loop_model` as bench `model`, `lock`, `logic`; `cell` for the drawn cell), the crossing configuration and development benches |
| `layout/` | the drawing script of the first CML 2/3 cell (klayout.db with the kit's cells and PCells) and its plot |
| `flow/` | the logic through the kit's stock ORFS flow (`run.sh`, `config.mk`, constraints) and the `flow` bench |
| `measure/` | edge, frequency, phase-error, power, band, impulse-sensitivity, spur and time-interval-error measurements |
| `model/` | the linear loop, its step responses, the noise sum, the edge-by-edge loop and the corner fit |
| `rtl/` | the logic: sequencer, band search, lock monitor, registers (SystemVerilog) |
| `tb/` | the cocotb bench against the edge model, the cold-start run and the Icarus reset test |
| `signoff/` | the synthesizer's and the drawn cell's configurations, locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.md`) with its plots (generated by `plots.py`) and device areas (`areas.py`), the design review, the review status, the design failures and the crossing runs |
| `tests/` | tests; `cases/` (corner data written by the project's benches), `fixtures/` and `faults/` |
