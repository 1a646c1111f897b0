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

RESULTS_TABLE

## Use

Two commands do all the set-up and the work:

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, then runs the whole transistor loop at typical (bench `lock`) and prints its figures |
| `make test` | installs the Python packages, then runs the tests of the measurement code and the loop model |

`make vco CORNER=slow` and `make div CORNER=fast` run one bench at one corner; `make signoff` runs every bench at
every corner.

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
