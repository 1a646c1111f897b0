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
(model rows). Phase noise and jitter are estimates from simulated sensitivities and device noise. Every figure of
the table comes from the `.ci/run` of commit df31642 on a clean clone with an empty HOME and ../shared beside it on
2026-12-23 (62.0 minutes and 313.9 CPU-minutes in all: `make test` 812 passed; `signoff run
signoff/div23_cml.toml` SIGNOFF PASS; `signoff run signoff/mbato_synth.toml` SIGNOFF PASS, 51 of 51 items in 39.6
minutes, its three faults each caught). Rows of the benches that this commit changed moved within a tenth of their
margins against the CI run of commit adc57ae (the model's rows by its shorter runs, settle's by its supply start),
except div_fmax and div_vco_top at slow, where bisection replaced the step below the first failure (10.48 GHz) by the
limit itself (10.9675 GHz). Status is signoff's; the cases still open stand in `signoff/pending`.

| row | limit | typ | slow | fast | unit | status |
|---|---|---|---|---|---|---|
| f_low | at most 9.55 | 9.196 | 8.969 | 9.439 | GHz | met on the schematic |
| f_high | at least 9.97 | 10.37 | 10.2 | 10.54 | GHz | met on the schematic |
| band_overlap | at least 30 | 160.7 | 131.1 | 196.1 | % | met on the schematic |
| kvco_flat | at most 1.5 (stretch) | 1.213 | 1.249 | 1.092 |  | met on the schematic (stretch) |
| loop_bw_min | at least 1.5 | 2.009 | 1.726 | 2.021 | MHz | met on the schematic |
| loop_bw_max | at most 3 | 2.665 | 2.299 | 2.572 | MHz | met on the schematic |
| phase_margin | at least 55 | 68.94 | 69.44 | 66.79 | deg | met on the schematic |
| jitter | at most 1.5 | 0.331 | 0.4482 | 0.2537 | ps | met on the schematic |
| jitter_stretch | at most 1.2 (stretch) | 0.331 | 0.4482 | 0.2537 | ps | met on the schematic (stretch) |
| cold_start | at most 25 | 22.08 | 21.73 | 21.88 | us | met on the schematic |
| vco_phase_noise | at most -102 | -102.1 | -102.8 | -103.7 | dBc/Hz | met on the schematic |
| ref_spur | at most -42 | -89.34 | -91.04 | -89.38 | dBc | met on the schematic |
| ref_spur_mismatch | at most -42 | -98.02 to -86.74 (8) |  |  | dBc | met on the schematic |
| ref_spur_stretch | at most -45 (stretch) | -89.34 | -91.04 | -89.38 | dBc | met on the schematic (stretch) |
| ripple_dj | at most 1.5 | 0.2259 | 0.2891 | 0.2291 | ps | met on the schematic |
| ldo_psrr | (stretch) | 27.52 | 24.00 | 33.46 | dB | measured on the schematic (stretch) |
| div_fmax | at least 9.97 | 12.5 | 10.97 | 12.5 | GHz | met on the schematic |
| div_fmax_margin | at least 10.97 (stretch) | 12.5 | 10.9675 | 12.5 | GHz | missed on the schematic (stretch) |
| lock_typ | at most 25 | 18.43 |  |  | ps | met on the schematic |
| lock_settle | at most 25 | 19.08 | 24.01 | 20.18 | ps | met on the schematic |
| lock_tx10 | at most 0 | 0 | 0 | 0 |  | met on the schematic |
| power (analog macro, controller not included) | at most 60 | 56.53 |  |  | mW | met on the schematic |
| agree_phase_typ | at most 20 | 13.29 |  |  | % | met on the schematic |
| agree_freq_typ | at most 20 | 14.72 |  |  | % | met on the schematic |
| agree_phase | at most 20 | 12.62 | 12.47 | 17.93 | % | met on the schematic |
| agree_freq | at most 20 | 16.41 | 14.32 | 19.47 | % | met on the schematic |
| logic_bench | at most 0 | 0 |  |  |  | met |
| logic_reset | at most 0 | 0 |  |  |  | met |
| logic_setup | at least 0 | 1.909 |  |  | ns | met |
| logic_hold | at least 0 | 0.1077 |  |  | ns | met |
| logic_route | at most 0 | 0 |  |  |  | met |
| div_vco_top | at least 0 | 2.128 | 0.764 | 1.953 | GHz | met on the schematic |
| cml2cmos_duty_low | at least 40 | 52 | 48.63 | 52.3 | % | met on the schematic |
| cml2cmos_duty_high | at most 60 | 54.82 | 54.55 | 54.83 | % | met on the schematic |
| divbuf_load | at most 30 | 7.909 | 8.435 | 7.385 | fF | met on the schematic |
| hbt_avalanche | at most 0 | 0 | 0 | 0 |  | met on the schematic |
| band_order | at most 0 | 0 | 0 | 0 |  | met on the schematic |
| vco_temp_hold | at least 0 | 141.8 | 80.16 | 146.7 | mV | met on the schematic |
| cp_mismatch | at most 5 | 1.145 | 1.345 | 0.8831 | % | met on the schematic |
| pfd_pulse_up | at least 150 | 278.7 | 385.2 | 198.3 | ps | met on the schematic |
| pfd_pulse_dn | at least 150 | 282.6 | 389.6 | 201.9 | ps | met on the schematic |
| cp_enable_charge | at most 3.5 | 0.2304 | 0.2184 | 0.1781 | fC | met on the schematic |
| cp_closure_charge | at most 3.5 | 0.1047 | 0.4333 | 0.1438 | fC | met on the schematic |
| cp_park_error | at most 30 | 7.605 | 11.46 | 6.063 | mV | met on the schematic |
| cp_park_settle | at most 2 | 1.343 | 1.857 | 1.012 | us | met on the schematic |
| outbuf_swing | at least 200 | 266.2 | 240.5 | 293.6 | mV | met on the schematic |
| supply_start | at most 2 | 1.316 | 1.784 | 0.9593 | us | met on the schematic |
| vb_cml_hold | at most 10 | 1.951 |  |  | mV | met on the schematic |
| lockdet_quiet | at most 0 | 0 | 0 | 0 |  | met on the schematic |
| lockdet_detect | at most 0 | 0 | 0 | 0 |  | met on the schematic |
| preset_error | at most 0.5 | 0.3826 |  |  | MHz | met on the schematic |
| supply_vbg | 1.16 to 1.24 | 1.204 | 1.214 | 1.199 | V | met on the schematic |
| supply_vreg | 2.45 to 2.55 | 2.502 | 2.523 | 2.489 | V | met on the schematic |
| ldo_headroom | at most 3.135 | 2.562 | 2.608 | 2.529 | V | met on the schematic |
| ldo_quiescent | at most 300 | 223.5 | 192.5 | 263.6 | uA | met on the schematic |
| ldo_rejection | at least 20 | 27.12 | 23.22 | 30.95 | dB | met on the schematic |
| ldo_dropout | (stretch) | 85.8 | 112.3 | 65.57 | mV | measured on the schematic (stretch) |
| ldo_load_regulation | (stretch) | 0.2284 | 0.3087 | 0.1914 | mV/mA | measured on the schematic (stretch) |
| ldo_line_regulation | (stretch) | 0.8364 | 1.285 | 0.6697 | mV/V | measured on the schematic (stretch) |
| ldo_rejection_min | (stretch) | 26.77 | 22.11 | 27.4 | dB | measured on the schematic (stretch) |
| ldo_zout_peak | (stretch) | 80.26 | 96.21 | 66.46 | ohm | measured on the schematic (stretch) |
| ldo_noise | (stretch) | 155.3 | 168.3 | 142.1 | uV | measured on the schematic (stretch) |

Stretch rows gate nothing; div_fmax_margin (10% over the range's top) is missed at slow, 10.9675 against 10.97 GHz.

The whole transistor loop locks in both modes at typical, with the drawn cell's extraction and the second lock
detector in the loop (same run). Each mode takes its own band and control point from the bench's own VCO sweep at
the loop's 4 ps step (N = 31: band 4 at 0.551 V, 296 MHz/V; N = 30: band 9 at 0.601 V, 262 MHz/V), trims them in
a 36 ns open-loop run on the tank's zero crossings and the mean vctrl over its last 12 ns (design review R24), and
closes at the end of that window with the feedback about 100 ps off, on the side the trim's residual gives:

| mode | phase error, last 50 cycles | start error | preset residual (tank, trim window) | power | pherr held / just after closure |
|---|---|---|---|---|---|
| N = 31, 9.92 GHz | 18.42 ps | -101.8 ps | +0.298 MHz | 56.24 mW | 0 of the held cycles / 0 (errors to 102 ps) |
| N = 30, 9.60 GHz | 18.16 ps | +101.9 ps | -0.085 MHz | 56.53 mW | 0 / 0 (errors to 101 ps) |

A third run at N = 31 starts with no phase error (-2.0 ps) and steps the reference by 0.2% at 61 ns; in its 0.31
us after the step vctrl rises by 60.1 mV and the phase error reaches 197 ps, where the detector flags 8 of its
periods (its threshold at typical lies between 200 and 220 ps). The run is too short for that step to settle;
the linear model that it is compared with gives the settled step as 67.0 mV and its settling to 10% as 0.62 us.
The three runs ran side by side in 24.5 minutes (each closed run about 25 minutes); vb_cml stays within 1.95
mV and vb_vco within 0.12 mV. The model is compared with the N = 31 runs at the detector and pump's gain near lock
(243.9 uA at the band's count, as the model bench takes it): 13.29% for the phase step and 14.71% for the frequency
step (8.35% and 12.05% with the chord over +-100 ps, 220.1 uA, printed beside them).

Lock at slow and fast (design review R26; development runs outside CI, both modes):

| corner | N = 31 | N = 30 | preset residual, worst run | power, worse mode | agreement, phase / frequency | run |
|---|---|---|---|---|---|---|
| slow | 15.78 ps | 32.66 ps, over the 25 that lock_typ sets at typical | 0.441 MHz (N = 30) | 47.5 mW | 9.63% / 14.72% | `make lock-corners` on commit c8dcecc, 27 minutes |
| fast | 18.66 ps | 11.95 ps | 0.188 MHz (N = 31) | 67.1 mW | 10.65% / 18.06% | `signoff sim signoff/mbato_synth.toml lock --corner fast` on commit 87d1a36, 39 minutes |

At slow the N = 30 error still falls through the window without overshoot: the slow tail of its start step, whose
charge on the filter's C1 comes back through the zero's 0.42 us (failure notes, whole loop; `case_lock_slow_n30`
in `signoff/pending`). The power row is set at typical; at fast the analog macro draws 67.1 mW. The first `make lock-corners`
run stopped at fast in the preset search, on a 4 ps grid beat at 9.60 GHz; the preset points are since counted
over 2 to 8 ns (failure notes, whole loop), and the fast run above is the run after that repair. At slow the
detector, whose threshold there is 260 to 280 ps, flags none of the frequency run's periods (errors to 226 ps);
at fast it flags 15 (errors to 180 ps, threshold 140 to 160 ps).

The lock detector (design review R28) samples dn on up's rising edge delayed 128, 179 and 93 ps at typical, slow
and fast, and up on dn's, from the same gates, so the pfd's delay and reset pulse (279, 385 and 199 ps) drop out:
a late error is never flagged up to 200, 260, 140 ps and always from 220, 280, 160 ps, an early one never up to
180, 220, 120 ps and always from 200, 240, 140 ps (these thresholds from the lockdet bench's ramps in the CI run of
commit e82ebb4; the bench now runs only its rows' cases, 0, +-100 and +-400 ps). lockdet_quiet and lockdet_detect
read 0 at every corner, in 13.1, 12.0 and 14.4 uA (CI run of commit df31642). The supply bench's levels are rows (R29): vbg 1.204, 1.214, 1.199 V and vreg
2.502, 2.523, 2.489 V.

The model's bandwidth uses the detector and pump's gain near lock (the charge slope over +-10 ps), which the model
bench measures with the gain deck at each band count at vcp 0.3 and 0.9 V and at count 3 at 0.6 V; counts 0 to 2 at
0.6 V take their own dc current times count 3's ratio of gain to dc current there (within 0.8% of their own reads
at typical, development run). The gain is 1.20 to 1.32 times the pump's dc current of the same state over the corners
(R27, CI run of commit e82ebb4, when the cp bench measured every state). On it the filter is re-centred (R1 4.16 kohm,
C1 101 pF, C2 1.55 pF, the pump unchanged): 2.01 to 2.67, 1.73 to 2.30 and 2.02 to 2.57 MHz with at least 68.9,
69.4 and 66.8 degrees (CI run of commit df31642). The model bench also counts codes 0, 7 and 15 settled, 12 to 15 ns
after the kick, and takes the settled table (R25; the early count is off by about -1 MHz at typical). The settling
runs (behavioural oscillator and dividers fitted at the corner) agree with the model within 12.6, 12.5 and 17.9% for
the phase step and 16.4, 14.3 and 19.5% for the frequency step at typical, slow and fast; at fast the latter has
0.53 points in hand (same run). The jitter estimate takes the oscillator's own noise from the impulse-sensitivity
method on a lighter plan than the vco_pn bench's (8 kick phases, 32 frozen points), at band 7 and 0.6 V and taken
to 9.92 GHz by the square of the frequency ratio: 97 fs of the 331 fs at typical (development run).

The drawn first CML 2/3 cell (`signoff/div23_cml.toml`, the same CI run: zero DRC errors, an LVS match, cell_fmax
13, 11 and at least 14 GHz at typical, slow and fast, the layout fault caught) is 132.1 x 119.1 um
(div23_cml.area_um2 = 15723). Its extraction carries 14 to 21 fF on each latch node and 15 to 16 fF on each clock
line, five to ten times the schematic's estimates, so the loop's configuration gives the cell its layout and every
bench that holds it simulates the extraction. The divider chain then divides from 9.0 GHz, the first step, up to
10.9675 GHz at slow (bisection between the 10.48 and 11.0 GHz steps to 16 MHz, 10.98375 GHz failing; 0.76 GHz over
the VCO's top there) and to the top step, 12.5 GHz, a lower bound, at typical and fast (CI run of commit df31642).
The div bench starts cml2cmos's AC-coupled gates where a running chain leaves them (failure notes, divider). The ten-cycle
runs on transistors (tx10) count no bad cycle at any corner.

Operating points: the spur and settle benches try up to four starts in turn (every node held at the supply's
solution, the circuit's nodes only, none, and the deck's own solution found with a 1 Gohm shunt), since Newton's
path through the self-heated bandgap is chaotic from one deck to the next, and a bench's later runs begin with the
start that last ran; where Newton misses the supply blocks' loaded operating point from both of its guesses, the
benches take it from those blocks' own cold start. The regulator's rejection at 10 MHz was 16.6 dB at slow with the
VCO's real load (CI run of commit e82ebb4), under the 20 dB that the architecture budgets. The regulator bench
(benches/ldo.cir, a plain deck) found the cause: the loop's output impedance peaked where it meets the 200 pF of
output capacitors, 196 ohm at 10 MHz at slow. 150 pF more behind 75 ohm damp it (failure notes, supply and bias):
the rejection at 10 MHz is now 23.2 dB at slow with an electronic load (row ldo_rejection) and 24.0 dB with the
VCO (ldo_psrr), ripple_dj 0.289 ps there (CI run of commit adc57ae, as the figures that follow). The same bench gives the regulator's dropout at 6 mA (86, 112 and 66 mV
at typ, slow, fast), load regulation (0.19 to 0.31 mV/mA), line regulation (0.67 to 1.28 mV/V), output noise (142
to 168 uV rms over 10 kHz to 10 MHz) and load steps, tabled in the datasheet.
The logic routes through the stock flow with 1.909 ns of setup slack at slow and 0.108 ns of hold slack at fast
(5% derate), 0 violations, on a 268.9 um square die. The macro takes the controller's ldo_en and bias_en on pins
of their own; the whole-loop benches drive both from the start.

Run time (design review R20, R33, R38): the CI run of commit df31642 on this 8-core machine took 62.0 minutes
from `make test` to the cost table and 313.9 CPU-minutes (the children's user and system time that `.ci/run`
prints; the benches' own exit lines add up to 310.5 of them). signoff starts six runs at once (`signoff run -j 6`):
the lock bench's three ngspice jobs at full priority and five one-job benches at nice 10, never more jobs than cores.
The synthesizer's benches took 39.6 minutes; the lock bench 27.6 minutes of its then 55 (78.0 CPU-minutes), after which
tx10's three corners, ordered late by their rows, were the tail; the three faults then took 22.0 minutes: the
filter fault's model runs (10 to 12 CPU-minutes each) did not all start together, fast only after typical ended. Against the aims: under 60 minutes missed by 2;
at most 250 CPU-minutes not met; within the lock bench's wall time plus 12 minutes (39.6) not met. The model bench
is the cause: cut from 17.9 to 8.4 CPU-minutes at typical, short of the quarter aimed at, it runs six times, and its
fault reruns wait for the last spec run. The CI run of commit 9a4ccf2 on a slower machine of this kind failed on
time-outs after 104 minutes and about 780 CPU-minutes, with every run of the phase started at once (`-j 32`) at a
load of about 50 (failure notes, CI run of commit 9a4ccf2).

Each bench's cost at one corner, from development profiling on this machine (`make cost BENCH=NAME CORNER=typ`, or
the same through signoff sim; several benches side by side, never more ngspice jobs than cores, CPU counted per
process), before the cuts (commit 9a4ccf2) and after (commits 53db075 and df31642), and in the CI run of commit
df31642 (CPU-minutes at typ / slow / fast, under CI's full load):

| bench | CPU min at typ, before | after | CI run, typ / slow / fast | runs in CI |
|---|---|---|---|---|
| lock | 80.8 (not changed) | 80.8 | 78.0 | 1 |
| model | 17.9 | 8.4 (slow 10.1, fast 9.2) | 9.2 / 10.4 / 10.7 | 3, and 3 under its fault |
| vco | 8.9 | 3.2 | 3.1 / 3.6 / 3.7 | 3 |
| order (new) |  | 0.7 | 0.8 / 0.9 / 1.0 | 3, and 3 under its fault |
| tx10 | 7.4 (not changed) | 7.4 | 8.6 / 9.0 / 12.0 | 3 |
| cp | 7.3 | 2.8 | 3.8 / 4.0 / 3.7 | 3 |
| div | 5.7 | 2.9 (slow 7.0) | 4.3 / 8.0 / 5.2 | 3 |
| settle | 5.1 | 5.6 (slow 5.4, 7.1 before) | 5.8 / 5.3 / 6.1 | 3 |
| flow | 4.8 (two cores) | 4.8 | 5.3 (one core) | 1 |
| ldo_vco | 4.4 (not changed) | 4.4 | 5.9 / 5.8 / 7.1 | 3 |
| vco_pn | 3.6 (not changed) | 3.6 | 3.0 / 4.2 / 4.2 | 3 |
| logic | 3.1 (not changed) | 3.1 | 3.9 | 1, and 1 under its fault |
| drift | 2.1 | 1.1 | 1.3 / 1.2 / 1.0 | 3 |
| spur | 1.8 a run (not changed) | 1.8 | 2.3 / 2.2 / 1.7; 1.5 to 2.2 a sample | 3 and 8 samples |
| lockdet | 1.5 | 0.5 | 0.6 / 0.6 / 0.7 | 3 |
| op, outbuf, supply | 0.7, 0.2, 0.15 | same | under 1.1 each | 3 each |
| ldo (a plain deck: no cost line) | 0.5 | same |  | 3 |
| the drawn cell's configuration (cell bench) | 4.8 in all |  | 1.5 / 1.6 / 1.5 | 1 |

After that run the time-outs were raised so that each keeps a third in hand on a machine 1.7 times slower (at
least 2.55 times the bench's slowest wall time in that run): lock 75 minutes, model and tx10 35, div 25, cp and logic
15; the run was not repeated with them, and a time-out changes no figure. A later part adds its bench's row here with
its measured cost.

Crossing runs outside CI (`make crossings`, doc/crossings.md) ran the supply, op, cp, outbuf, div and lockdet
benches at slow-cold, fast-hot at low supply, and slow and fast with the opposite passives, on the schematic cell
before the drawn cell went in and with the first lock detector. The lock detector, supply and output buffer met
their rows wherever they ran; the pump's mismatch misses at slow with bcs passives (9.9%), and four benches stopped
in ngspice at slow with bcs passives or at fast and hot; each is a case in `signoff/pending`.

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
| `make cost BENCH=vco CORNER=typ` | runs one bench at one corner and prints its wall and CPU time (benches/cost.py) |

`make vco CORNER=slow` runs one bench at one corner (`make logic` the logic's bench, `make flow` the logic through
the kit's stock OpenROAD flow); `make layout` draws the first CML 2/3 cell into build/gds (with the kit's klayout in
`$PYTHON_EXE`); `make lock-corners` runs the whole transistor loop at slow and fast (both modes, outside CI,
about 40 minutes on three cores); `make signoff` runs every bench at every corner; `make crossings` runs the block benches once at the
crossing corners outside CI and writes doc/crossings.md. CI (`.ci/run`) installs Icarus Verilog if it is missing,
runs `make test`, draws the cell (`make layout`), runs `signoff run signoff/div23_cml.toml` (the drawn cell alone:
DRC, LVS, extraction, its speed at every corner, its layout fault) and `signoff run signoff/mbato_synth.toml` (the
synthesizer) whole, prints `signoff/pending`, then each bench's wall and CPU (benches/cost.py) and its own CPU-minutes. The Python packages (numpy, scipy, pytest, cocotb) come from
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
| `benches/` | bench scripts run by signoff (`vco`, `order`, `vco_pn`, `outbuf`, `div`, `cp`, `supply`, `op`, `lockdet`, `drift`, `spur`, `settle`, `tx10`, `ldo_vco`, `loop_model` as bench `model`, `lock`, `logic`; `cell` for the drawn cell), the regulator's plain deck `ldo.cir`, the cost table `cost.py`, the crossing configuration and development benches |
| `layout/` | the drawing script of the first CML 2/3 cell (klayout.db with the kit's cells and PCells) and its plot |
| `flow/` | the logic through the kit's stock ORFS flow (`run.sh`, `config.mk`, constraints) and the `flow` bench |
| `measure/` | edge, frequency, phase-error, power, band, impulse-sensitivity, spur and time-interval-error measurements |
| `model/` | the linear loop, its step responses, the noise sum, the edge-by-edge loop and the corner fit |
| `rtl/` | the logic: sequencer, band search, lock monitor, registers (SystemVerilog) |
| `tb/` | the cocotb bench against the edge model, the cold-start run and the Icarus reset test |
| `signoff/` | the synthesizer's and the drawn cell's configurations, locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.md`) with its plots (generated by `plots.py`) and device areas (`areas.py`), the design review, the review status, the design failures and the crossing runs |
| `tests/` | tests; `cases/` (corner data written by the project's benches), `fixtures/` and `faults/` |
