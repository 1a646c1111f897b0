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
  vdd33 -> bandgap -> ldo -> vreg 2.5 V (VCO only)      bias: icp_ref, vb_cml, vb_vco
```

## Results

All figures are from transistor-level schematics with estimated wire loads (none is from an extracted layout or
the model yet). The values at each corner come from one `signoff run signoff/mbato_synth.toml` on 2026-12-20; "met"
means met on the schematic, and "pending" rows are listed with their reasons in `signoff/pending`.

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| f_low: lowest frequency reached (vco) | at most 9.55 GHz | 9.143 | 8.920 | 9.379 | met |
| f_high: highest frequency reached (vco) | at least 9.97 GHz | 10.315 | 10.159 | 10.470 | met |
| band_overlap: smallest overlap of adjacent bands (vco) | at least 30% | 155.7 | 127.4 | 191.3 | met |
| kvco_flat: KVCO max/min in a band (vco, stretch) | at most 1.5 | 1.13 | 1.30 | 1.21 | met |
| div_fmax: divider chain speed (div) | at least 9.97 GHz | | | | pending: div bench not built |
| lock_typ: phase error over the last 50 cycles, whole loop (lock) | at most 25 ps | | | | pending: not measured |
| power: both supplies in lock (lock) | at most 60 mW | | | | pending: not measured |
| loop bandwidth, phase margin, jitter, cold start (model) | specification | | | | pending: model not built |
| VCO phase noise, reference spur, supply-ripple jitter | specification | | | | pending: benches not built |
| cp_mismatch: pump up/dn mismatch, vcp 0.3 to 0.9 V (cp) | at most 5% | 0.76 | 1.40 | 0.46 | met (project row) |
| pfd_pulse_up / dn: reset pulse (cp) | at least 150 ps | 279 / 282 | 386 / 390 | 199 / 202 | met (project row) |
| outbuf_swing: per side into 100 fF at 9.97 GHz (outbuf) | at least 200 mV | 256 | 232 | 277 | met (project row) |
| supply_start: bandgap, bias, regulator after enable (supply) | at most 2 us | 1.08 | 1.52 | 0.82 | met (project row) |

The whole transistor loop does not reach lock at typical yet. Every block exists on transistors and `cells/pll_top.spice`
wires them, but the operating point of the whole loop does not converge with the netlist that signoff writes, so the
`lock` bench stops before its closed-loop run and `lock_typ` and `power` are not measured (see "Whole loop" in
`docs/failures.md`). A development run of the whole loop at typical, outside the project's benches and with its operating point forced,
divided by 31 and showed vb_cml rising to 1.3 V, a bias fault that is listed as well. The
lock run's cost was measured at 28 ms a 2 ps step (about 80 minutes for the run), so the bench uses 4 ps steps,
which still needs about 45 minutes against the 30-minute budget of a corner. The behavioural loop
(`python3 benches/behavioural_loop.py`, a development bench) settles from 100 ps to under 25 ps in 0.16 us at 200 MHz/V and
0.11 us at 340 MHz/V with the first-cut filter.

Block figures at typical, from the same run:

| block | figure | typ |
|---|---|---|
| bandgap | vbg (slow / fast) | 1.204 V (1.215 / 1.197) |
| ldo | vreg at about 5.5 mA; rejection at 10 MHz | 2.501 V; 25.3 dB |
| bias | unit tail current; icp_ref sink | 249.6 uA; 20.0 uA |
| vco | KVCO over bands and points (slow / fast) | 233 to 357 MHz/V (201 to 333 / 245 to 367) |
| vco | band span; step between bands | 149 to 199 MHz; 57 to 77 MHz |
| cp | Icp at counts 0 and 3, vcp 0.6 V | 174 and 234 uA |
| cp | static phase offset of pfd and pump | -0.7 ps |
| refbuf, pfd, cp | current from 1.2 V | 480 uA |

## Use

Two commands do all the set-up and the work:

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, then runs the whole transistor loop at typical (bench `lock`) and prints its figures |
| `make test` | installs the Python packages, then runs the tests of the measurement code and the loop model |

`make vco CORNER=slow` runs one bench at one corner; `make signoff` runs every bench at every corner. CI
(`.ci/run`) runs `make test` and then `signoff run signoff/mbato_synth.toml` whole, and prints `signoff/pending`;
on 2026-12-20 a run on a fresh clone with an empty HOME took 24 minutes on 8 cores and ended SIGNOFF OPEN, with the
planted bank fault caught.

The project needs `signoff`, the sign-off tool installed on the design machines, and ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` verdict of SIGNOFF PASS is signed off. What is not met yet is
listed, with its best figure and reason, in `signoff/pending`, which CI prints.

## Folders

| folder | contents |
|---|---|
| `cells/` | one block a file; `vco`, `divider` and `pll_top` are parents included by the decks |
| `models/` | the coil's pi model |
| `benches/` | bench scripts run by signoff (`vco`, `div`, `lock`) and development benches |
| `measure/` | edge, frequency, phase-error, power and band measurements |
| `model/` | the linear loop model |
| `signoff/` | configuration, locked limits and the pending list |
| `docs/` | design failures, review status; `doc/` the design review |
| `tests/` | tests; `cases/`, `fixtures/` and `faults/` |
