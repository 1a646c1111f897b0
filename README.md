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

All figures are from transistor-level schematics with estimated wire loads (none is from an extracted layout or
the model yet). They come from two `.ci/run`s on a clean clone with an empty HOME on 2026-12-21 (`signoff run
signoff/mbato_synth.toml`): the vco and div figures at fast from the first, on commit 4fc00c5, and all the others
from the second, on commit 8ecc142, whose cells and benches are the same. "met" means met on the schematic, and the
rows still open are listed with their reasons in `signoff/pending`.

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| f_low: lowest frequency reached (vco) | at most 9.55 GHz | 9.196 | 8.969 | 9.439 | met |
| f_high: highest frequency reached (vco) | at least 9.97 GHz | 10.369 | 10.201 | 10.542 | met |
| band_overlap: smallest overlap of adjacent bands (vco) | at least 30% | 160.7 | 131.1 | 196.1 | met |
| kvco_flat: KVCO max/min in a band (vco, stretch) | at most 1.5 | 1.28 | 1.31 | 1.13 | met |
| div_fmax: divider chain, N = 30 and 31 (div) | at least 9.97 GHz | 12.5 | 12.0 | 12.5 | met (12.5 is the highest step tried) |
| div_fmax_margin (div, stretch) | at least 10.97 GHz | 12.5 | 12.0 | 12.5 | met |
| lock_typ: phase error over the last 50 cycles, whole loop (lock) | at most 25 ps | 47.6 | | | pending |
| power: both supplies in lock (lock) | at most 60 mW | 55.2 | | | met |
| loop bandwidth, phase margin, jitter, cold start (model) | specification | | | | pending: model not built |
| VCO phase noise, reference spur, supply-ripple jitter | specification | | | | pending: benches not built |
| cp_mismatch: pump up/dn mismatch, vcp 0.3 to 0.9 V (cp) | at most 5% | 1.14 | 1.34 | 0.88 | met (project row) |
| pfd_pulse_up / dn: reset pulse (cp) | at least 150 ps | 279 / 283 | 385 / 389 | 198 / 202 | met (project row) |
| cp_enable_charge: net charge after enable (cp) | at most 3.5 fC | 0.23 | 0.23 | 0.18 | met (project row) |
| cp_closure_charge: the same with hold released (cp) | at most 3.5 fC | 0.10 | 0.43 | 0.15 | met (project row) |
| cp_park_error: vcp with hold set, from 0.6 V (cp) | at most 30 mV | 7.6 | 11.3 | 6.1 | met (project row) |
| cp_park_settle: park from vcp 0.3 and 0.9 V (cp) | at most 2 us | 1.23 | 1.69 | 0.93 | met (project row) |
| div_vco_top: fmax less the VCO's top frequency (div) | at least 0 GHz | 2.13 | 1.80 | 1.95 | met (project row) |
| cml2cmos_duty_low / high (div) | 40 to 60% | 52.1 / 54.9 | 49.4 / 55.5 | 52.3 / 54.5 | met (project row) |
| divbuf_load: per side on the tank (div) | at most 30 fF | 8.0 | 8.6 | 7.5 | met (project row) |
| hbt_avalanche: npn13G2 with reversed base current (op) | at most 0 | 0 | 0 | 0 | met (project row) |
| vb_cml_hold: vb_cml deviation in the whole loop (lock) | at most 10 mV | 2.1 | | | met (project row) |
| outbuf_swing: per side into 100 fF at 9.97 GHz (outbuf) | at least 200 mV | 266 | 240 | 294 | met (project row) |
| supply_start: bandgap, bias, regulator after enable (supply) | at most 2 us | 1.02 | 1.44 | 0.72 | met (project row) |

The whole transistor loop starts and acquires at typical but does not yet hold lock_typ. The lock bench starts it
from a plain operating point with every node held by .ic and released at t = 0, the values taken from three partial
solutions in the same bench (failure notes, whole loop). From a 100 ps start error the phase error crosses zero
100 ns after closure, undershoots to -47.6 ps and returns only slowly: the VCO settles about 5 MHz faster over the
run than the short open-loop run that trims the preset measured, and the loop's answer to that frequency step has
the filter zero's 0.4 us tail. The lock bench takes about 38 minutes at typical at 4 ps steps (2292 s in the run
named above). The behavioural loop (`python3 benches/behavioural_loop.py`, a development bench)
settles from 100 ps to under 25 ps in 0.16 us at 200 MHz/V and 0.11 us at 340 MHz/V with the first-cut filter.

Block figures at typical, from the same run:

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

`make vco CORNER=slow` runs one bench at one corner; `make signoff` runs every bench at every corner. CI
(`.ci/run`) runs `make test` and then `signoff run signoff/mbato_synth.toml` whole, and prints `signoff/pending`;
the second run named above took 47 minutes on 8 cores and ended SIGNOFF FAIL. The first run's benches, left
running when that run was stopped (it had shown three stale pending rows, since removed), slowed the vco and div
benches at fast past their time-outs of 15 and 10 minutes, and with them the reference run of the bank fault, which
then could not be judged. Those two time-outs were raised to 20 and 15 minutes afterwards (alone the benches take
about 8 and 5 minutes at fast); the whole CI has not been run again since.

The project needs `signoff`, the sign-off tool installed on the design machines, and ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` verdict of SIGNOFF PASS is signed off. What is not met yet is
listed, with its best figure and reason, in `signoff/pending`, which CI prints.

## Folders

| folder | contents |
|---|---|
| `cells/` | one block a file; `vco`, `divider` and `pll_top` are parents included by the decks |
| `models/` | the coil's pi model |
| `benches/` | bench scripts run by signoff (`vco`, `outbuf`, `div`, `cp`, `supply`, `op`, `lock`) and development benches |
| `measure/` | edge, frequency, phase-error, power and band measurements |
| `model/` | the linear loop model |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | the design review, the review status and the design failures |
| `tests/` | tests; `cases/`, `fixtures/` and `faults/` |
