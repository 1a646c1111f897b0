# Design failures

Each note gives the symptom, its cause and the fix, under the block where it was met.

## Supply and bias (bandgap, bias, ldo)

- bandgap, zero state. Symptom: the first Brokaw cut rested at vbg = 0 over most of a temperature sweep. Cause: no start-up
  path. Fix: a copy of the core current releases an nmos that pulls the output-stage gate low while the core is off.
- bandgap, early release. Symptom: vbg stuck near 0.55 V after enable. Cause: the release threshold (0.5 uA) was below the
  sub-threshold current of the wide mirror copy with the core almost off. Fix: threshold raised to about 2 uA.
- bandgap, start-up limit cycle. Symptom: vbg swung 0.6 to 2.3 V with a 100 ns period after enable. Cause: the kick
  overshot, Q1's collector fell below its base and the Miller capacitor from x to vbg slewed the loop back into the
  off state, where the start-up kicked again. Fix: the dominant pole moved to a 5 pF capacitor from x to vdd33; the
  same change took the 10 MHz supply rejection of vbg from +6 dB to -19 dB.
- bias, buffer offset. Symptom: vb_cml sat 27 mV above its reference. Cause: the npn follower ran at Vce 2.3 V, where
  avalanche reverses the base current of npn13G2 (it reverses above about 1.9 V at typical); the buffer had to sink it.
  Fix: nmos source followers on vb_cml and vb_vco, and the reference followers' collectors on a pmos diode near 2.2 V.
  Unit tails in other blocks that run above about 1.9 V source base current into vb_cml and vb_vco.
- bias, replica density. Symptom: a replica at a tenth of the unit-tail current gave 175 uA in the unit, not 250.
  Cause: its Vbe is VT ln 10 low. Fix: two followers at equal current, one and ten emitters, add VT ln 10 back.
- ldo, supply rejection. Symptom: ripple gain of +6 dB at 10 MHz in the first cut. Cause: vbg and the cascode gate
  (biased through a resistor from vdd33) carried the ripple into the error amplifier. Fix: RC filters on the
  reference (0.25 us) and on the cascode gate, cascode on both sides of the pair (it also removed a 12 mV offset).
- all three, operating point. Symptom: Newton and gmin stepping failed, with NaN in the self-heating nodes of the HBTs
  and rppd. Cause: high-gain loops started from a zero guess. Fix: .nodeset hints inside each cell; a cold start with
  uic has to set those nodes to zero with .ic, as benches/supply.py does.
- ldo, current when disabled. Symptom: 22 to 33 uA from vdd33 with en = 0. Cause: the bias resistor fed the diode
  stack into the pull-down that held the tail off. Fix: a pmos switch above the resistor opens the path.
- ldo, cold start from an instant supply. Symptom: vreg jumped to vdd33 before enable, then dipped to 0.9 V when the
  vco tail came on. Cause: the deck started with vdd33 already up and the gate at 0 V, so the 8 pF gate capacitor
  began charged; no real supply does this. Fix: the start-up deck ramps vdd33 from zero with every capacitor empty.
- ldo, supply rejection at fast. Symptom: 20 dB at 10 MHz, with a peak in the ripple gain there. Cause: a 15 pF gate
  capacitor and a weak cascode put the second loop pole near 9 MHz. Fix: gate capacitor 8 pF, tail 90 uA, wider
  cascodes, 15 pF compensation: 30 dB at fast, 24 dB at slow.
- bandgap, slow start. Symptom: 2.05 us from enable to vreg within 1% at slow. Cause: a weak start-up kick let vbg
  overshoot and decay through the ldo's reference filter. Fix: a stronger kick; 1.5 us at slow.

## Oscillator (vco_core, vco_bank, vco_varactor, outbuf, divbuf)

- vco, band plan over corners. Symptom: with a fixed MIM capacitor across the tank the bands moved 4 to 5% between
  slow and fast, so the fast corner no longer reached 9.55 GHz. Cause: about 60% of the tank was MIM, which moves 10%
  with the capacitor corner, and the HBT junctions move the same way. Fix: the fixed part is an inversion-mode hv nmos
  capacitor behind a MIM capacitor twice its size; the thick oxide moves the other way at slow, and the corner shift
  fell to about 1.5% (code 0) and 2.5% (code 15).
- vco, lossy MOS capacitors. Symptom: a 50 um wide hv nmos capacitor showed a Q near 1 at 10 GHz. Cause: the kit's hv
  model carries a fixed gate resistance of about 35 ohm per instance, whatever the width. Fix: tank MOS devices are
  1 to 2 um units in parallel with m=, which divides that resistance (Q 60 to 95 in inversion).
- vco_core, tail current. Symptom: 10% (typical) and 22% (slow) less tail current than 20 units with a 2 kohm, 80 pF
  noise filter. Cause: the 5 mA tail's base current (beta near 300 at 105 C) flowing through the filter resistor.
  Fix: 1 kohm and 160 pF, the capacitor a thin-oxide mos capacitor to keep its area near 13000 um2.
- vco bench, repeated transients. Symptom: the second of two identical points in one ngspice run read 54 MHz higher.
  Cause: a transient after a transient in the same run did not start from a fresh operating point. Fix: reset before
  each point.
- vco bench, start-up kick. Symptom: frequencies 1 to 5 MHz off that decayed over tens of nanoseconds, and 90 MHz off
  with a large kick. Cause: initial conditions on inner nodes with slow bias networks left offsets there; a 1.3 V
  current kick pulled vctrl down 60 mV through the varactors' nonlinear charge. Fix: a 2 mA, 40 ps current pulse
  across the tank, and each frequency referred to the control voltage averaged over its own counting window.
- vco_varactor, gain flatness. Symptom: kvco ratio 1.55 in a band with taps 1.2, 1.45, 1.7 V. Cause: the large gate
  swing widens each slice's curve, so closely spaced slices add to a hump. Fix: taps 0.8, 1.35, 1.9 V and the outer
  slices larger (12, 10, 12 units): ratio 1.1 to 1.3 over corners.
- divbuf, output level. Symptom: clock inputs of the first CML cell 0.75 V above their level. Cause: that cell's clock
  pairs sit two vbe below its top level. Fix: AC-coupled outputs biased from a two-diode string that tracks vbe.
- outbuf, bias at slow. Symptom: the tail at Vce 0.27 V at slow. Cause: the 40 uA ladder sagged under the pair's
  base current. Fix: 120 uA ladder.
- vco, operating point at slow. Symptom: a singular matrix on the first Newton pass. Cause: a zero guess for the
  tail and buffer nodes. Fix: .nodeset hints in vco_core, outbuf and divbuf.
- vco bench, operating point at slow. Symptom: "DC solution failed" at the slow corner with the regulator, bias and
  vco together, for some band codes, also at 27 C with the slow models; each part converges alone, the regulator
  also with a 500 ohm load. A 100 Mohm shunt on every node (ngspice rshunt) let some bands converge but not all, and
  gmin stepping prints "singular matrix" on the way, which the bench library treats as fatal. Open: the slow corner
  of the vco bench does not run yet.

## Detector and pump (refbuf, pfd, cp, lpf)

- cp, wide single fingers. Symptom: the first pump gave 22 uA of up current where 185 uA was expected. Cause: a
  40 um single-finger sg13_lv_pmos carried a fifth of the current of four 10 um ones in the kit's PSP model (it falls
  beyond about 15 um a finger), and narrow nmos fingers carry less current per micron than wide ones. Fix: every
  pump and mirror device is built of equal fingers of 0.6 to 4 um with ng, and ratios are finger counts.
- cp, amplifier range. Symptom: up and down currents 8 to 19% apart at vcp 0.9 V, vdd 1.14 V, 105 C. Cause: the
  symmetrical OTA's diode loads left the nmos input pair in triode at a 0.9 V common mode; the replica sat 50 to
  140 mV below vcp. Fix: a folded cascode with pmos current sources (pair drains near vdd - 0.15 V): 1.0% worst.
- cp, charge at each cascode turn-on. Symptom: 6.5 fC net charge a cycle at zero phase error (38 ps of static
  phase offset against a 25 ps lock row). Cause: with the steering pair at the sources, the output cascode turned off
  between pulses and its source node collapsed and recovered through vcp. Fix: source and cascode stay on and the
  steering pair sits after the cascode, dumping into a node held at vcp by a unity follower.
- pfd, driver skew. Symptom: 7 to 9 fC net charge at zero phase error with the steering pump, unchanged by the
  crossing point of up and upb. Cause: one output of each pair came through a pass gate and edges 70 to 85 ps long,
  the other through an inverter in 20 ps; the pmos and nmos switches turn at different points of those edges. Fix:
  every pump gate driven by an inverter of the same size, one pair path through a pass gate from the nand state node
  and the other through an inverter, with the out switch of the up side on the two-inverter path and of the down
  side on the pass-gate path: under 0.9 fC at typical, slow and fast (cp bench).
- cp, replica loop ringing. Symptom: 11 dB peaking at 63 MHz in the replica's response to vcp and a 20 mV step
  ringing for 40 ns. Cause: two integrators (amplifier output and replica node) with the zero of a 5k, 0.6 pF network
  above the crossing. Fix: 10k with 3 pF and 1 pF on the replica node: under 1.7 dB peaking at every corner.
- pfd and cp bench, breakpoints. Symptom: "timestep too small" at a reference edge with tran 1p. Cause: coincident
  pulse breakpoints of the reference and feedback sources with a 1 ps step. Fix: tran 2p with a 4 ps maximum step.
- cp bench, operating point. Symptom: Newton failed for some pump states at the fast corner with the bias block in
  the deck. Cause: the bias block's high-gain loops. Fix: pump currents come from a cold-start transient that visits
  every state, and the detector transient starts cold too, with a 20 ps breakpoint grid once the clocks start.
- pfd, slow-cold crossing. Symptom: 3.2 fC at zero phase error (16 ps static offset) at ss, -40 C, 1.14 V, against
  1.3 fC or less at the three corners. Cause: the pass gate slows faster than an inverter at low supply and low
  temperature. Fix: pass gates 0.6 to 0.7 um, which spreads the offset over the crossings: -10 ps at ss -40 C,
  -6 and -7 ps at tt and ff at 105 C, 1.14 V, and within 4.5 ps at typical, slow and fast. Left as it is.

## Whole loop (pll_top, lock bench)

- whole loop, operating point. Symptom: the operating point of the whole transistor loop fails (gmin and source
  stepping, then ngspice's transient operating point, all end in "timestep too small"), although every block and
  the loop without its divider converge. Whether a deck converges turns on the order of the cells in the netlist and
  on millivolts in the values held for it. Cause: the CML divider's latches, followers and modulus return, loaded on
  one vb_cml, have no well-conditioned first guess. Pinning the divider's loop nodes with .ic, nodesets taken from
  converged parts, a 1e10 ohm shunt on every node, KLU, a uic start from a converged partial state and a
  pseudo-transient operating point did not make it converge with the netlist that signoff writes. Fix: not made
  yet; the lock row stays pending.
- whole loop, vb_cml at 1.3 V. Symptom: in a whole-loop transient whose operating point was forced with vb_cml held
  at 0.9 V, vb_cml rose to 1.3 V after release and stayed there, while the divider still divided by 31. Cause: the
  divider's follower sinks run their npn13G2 at a Vce near 2.3 V, where the base current reverses, and their sum
  exceeds the 45 uA that the vb_cml follower's resistor can sink. Fix: not made yet (a stronger sink on vb_cml, or
  follower sinks kept under about 1.9 V of Vce); it is listed with the lock row.
- whole loop, simulation time. Symptom: 28 ms a time step for the whole loop with 2 ps steps (1529 steps of 3 ns in
  43 s), so the 0.35 us lock run would take about 80 minutes. Cause: about 700 kit devices (PSP, VBIC with
  self-heating and r3_cmc), 60% of the time in the divider chain. Fix: 4 ps steps for the lock run, with the preset
  search at the same step; still about 45 minutes, over the 30-minute budget of a corner.

## Divider (div23_cml, cml2cmos, cmos2cml, div23_tspc, div4, divider, div bench)

- div23_tspc, modulus latch. Symptom: cells 3 and 4 divided by 8 or 6 instead of 7 at 2.75 GHz at slow, and at
  typical. Cause: the Vaucher cell's modulus latch (open while the clock is low) needs the prescaler output settled
  inside the high phase; the TSPC clock-to-output is 150 to 215 ps at slow against a 182 ps half period, so the
  latch passed a stale output and the swallow lasted two cycles. Fix: every register on the rising edge, with
  mo = mi and the prescaler's next state (its first stage), so each path has a whole period; the prescaler's
  last stage drives only the loop and a two-inverter buffer drives the next clock. Toggles to 3.0 GHz at slow.
- cmos2cml, switch pair. Symptom: 150 ps from the cmos input to the CML output at slow, 60 ps wanted. Cause: thin
  nmos switches on the unit tail under npn cascodes; while both gates crossed, the tail's collector fell to 0.1 V
  and the npn saturated. Fix: an npn pair whose bases take the input and its inverse at full 1.2 V swing, with a
  resistor tail (its emitters sit at vdd less vbe, about 0.38 V at every corner): 50 ps at typical.
- cml2cmos, swing at slow. Symptom: at 2.6 GHz and slow the output reached 0.23 to 1.2 V with a 72% duty cycle.
  Cause: a 100 uA mirror amplifier and three inverters; a fanout-4 inverter takes 88 ps at slow. Fix: 300 uA in
  the amplifier and two inverters.
- div23_cml, vb_cml lifted. Symptom: vb_cml rose above its reference when the divider ran from the bias block.
  Cause: the followers' unit sinks sat at a Vce near 2.3 V, where npn13G2's base current reverses. Fix: a kit
  resistor in each sink's collector keeps its Vce under 1.9 V.
- divider, operating point. Symptom: Newton, gmin and source stepping and ngspice's pseudo-transient all fail on
  the divider with the bias block and divbuf, although each cell converges alone. Cause: divbuf is AC-coupled, so
  at DC the clock is balanced and the latch loops have only their metastable middle as a DC state; the TSPC cells
  hold nodes that only off transistors touch. Fix (div bench): each run is prepared from three small runs (bias
  operating point, the divider powered up from ideal sources with its clock held apart, the bias again with the
  divider's vb_cml current) and every node is held at those values by .ic for the operating point and released at
  t = 0. Open for the whole-loop decks.
- div bench, run time. Symptom: the first bench took 8 minutes for one ratio at typical. Cause: the stepped input was
  a PWL source, and each of its points was a time-step breakpoint (59 000 steps where 15 000 were planned). Fix: the
  input is a chain of sine sources, each step's sine cancelled a whole number of cycles later by one of opposite sign.
