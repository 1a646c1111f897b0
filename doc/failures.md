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
- bandgap, core in avalanche. Symptom: Vce 2.18 V at fast with the core's base current at -0.78% of its collector
  current. Cause: the mirror held the collectors a Vsg below vdd33, and the base is fed from about 9 kohm. A narrower
  mirror pmos was tried first, and at slow Newton then found a second state with both core devices saturated (vbg
  1.73 V), since Vsg spreads 0.5 V over the corners. Fix: first a diode-connected npn13G2 under each mirror branch
  (see the next note), then hv nmos cascodes on the core collectors (below).
- bandgap, saturated-core latch. Symptom: with the diodes, a power-up at ff, 105 C, 3.135 V, 1.14 V latched at vbg
  2.10 V, base 1.76 V, collectors 0.96 and 1.14 V. Cause: the diodes let the collectors fall a Vbe below pg, under
  the base, and the start-up kick drove vbg up into that state, which holds itself. Fix: hv nmos cascodes on the core
  collectors, their gate one Vgs above vbg (a diode-connected hv nmos fed about 1 uA), so a collector sits near vbg
  less 50 mV and cannot stay under the base. 60 power-ups (typical, slow, fast and both crossings; ramps of 20 ns to
  10 us; enable before, with and after the supply) all reach 1.2 V, with the core's Vce at most 0.96 V after settling.
- bandgap, npn cascode. Symptom: an npn cascode with its base a Vbe over vbg started cleanly, but Newton found no
  operating point at slow with bias and regulator. Fix: the nmos cascodes, with hints for the collectors.
- bandgap, cascodes off during the kick. Symptom: "timestep too small" at a core collector, fast and hot, 10 us ramp
  with enable after. Cause: 1 uA charges the cascode gate too slowly, so the cascodes were off while the kick raised
  vbg. Fix: a small capacitor from the kick gate lifts the cascode gate at the kick; tied first to the level-shifted
  enable, it took vbg's rejection at 10 MHz from 27.5 to 13.9 dB, since that node rides vdd33.
- bandgap, slow start with the cascodes. Symptom: start_us 1.967 us at slow with a 10 by 10 um lift capacitor. Cause: it pushed the
  cascode gate down when the kick released. Fix: 5 by 5 um; 1.43 us.
- bias, park level. Symptom: vpark about 15 mV above vbg/2 and 2.4 us to settle at slow with a 60 uA follower of
  1 um length. Cause: drain-induced barrier lowering against its replica at a different Vds, and about 3 kohm out of a
  strongly inverted follower. Fix: a 320 um by 4 um hv nmos follower in weak inversion with a fifth-size replica and
  a 100 uA sink.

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
- vco_core, pair in avalanche. Symptom: the pair's bases sat 60 mV above their 1.30 V divider. Cause: the base current
  reverses near Vce 2 V, fed from 10 kohm. Fix: 1 kohm base resistors from a 0.52 kohm divider (1.2 mA from vreg):
  the bases now lift 7 mV and the base current is -0.3% of the collector current. 0.5 kohm resistors were tried and
  loaded the tank twice as hard (amplitude 0.99 to 0.88 V, +100 MHz at slow, code 15).
- vco_bank, settling. Symptom: a cleared bit's switch drain was still at 0.36 V 200 ns after the code change. Cause:
  1.6 uA charging about 1.2 pF. Fix: one 0.5 um by 1 um hv pmos pull-up (19 to 37 uA) for every two units of a bit and
  a 4 by 4 um pull-down: the band settles in 18 to 33 ns.
- divbuf, pair in avalanche. Symptom: the pair sat at Vce 2.0 V fed from 20 kohm. Cause: a base bias of 0.52 of vdd33
  with the collectors near vdd33. Fix: a common drop resistor above the loads, and the base bias taken from the load
  top.
- divbuf, saturation at fast and hot. Symptom: with a 500 ohm drop and the base at two thirds of vdd33, the collector
  sat 0.29 V below the base at ff, 105 C, 3.135 V, where the tails ran 37% high. Cause: the base bias did not follow
  the load's drop. Fix: base bias from the load top, 450 ohm loads.
- vco bench, held bias outputs. Symptom: vb_cml fell from 0.90 to 0.79 V within one run at slow, and vb_vco by 12 mV.
  Cause: .ic on a buffer's output drives its amplifier to a rail. Fix: the bench holds vbg and the two amplifiers'
  outputs (xbias.ga, xbias.gb) at the supply's operating point under the deck's own load currents; both outputs now
  hold within 1 mV. The outbuf bench takes the same values (its swing read 128 mV at slow while it held vb_cml).
- vco bench, clock load in avalanche. Symptom: the bench's stand-in for the first CML cell's clock pairs had -1.16% base
  current. Cause: their collectors were at vdd33. Fix: collectors two diodes below vdd33, as in the cell.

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
- cp, start at enable. Symptom: the first-cut pump put -887 fC into vcp from the enable edge through the tenth cycle
  at typical. Cause: cp_en low grounded vbn and lifted vgp, so at enable the down current came up at once while the
  replica amplifier slewed the up source. Fix: the bias is never shut off; an enable device between each cascode and
  its switch pair, and a bypass leg that carries each current into the dump node while disabled: 0.23 fC.
- cp, gating at the switch gates. Symptom: the static offset went from -0.7 to +12.8 ps at typical. Cause: transmission
  gates on the detector's four outputs loaded them, and wider gates made it worse. Fix: the switch gates stay on the
  detector; the current is gated between cascode and switches instead.
- cp, bypass drop. Symptom: 1 to 1.5 fC a cycle, decaying over about 30 ns after enable. Cause: the dump follower's load
  changed at enable. Fix: a bypass leg whose drops equal the enable device's plus the dump switch's.
- cp, enable device headroom. Symptom: 8.0% mismatch at slow with switch-sized enable devices. Cause: the extra drop in
  the up stack at vcp 0.9 V and vdd 1.14 V. Fix: the up enable device twice the switch (1.35%); the down one stays at
  switch size, since a wider one added 0.3 fC of offset.
- cp, park switch charge. Symptom: +7.9 fC at hold release with a 10 um nmos and a 20 um pmos, then -6.6 fC once hold
  came through a 1 kohm driver. Cause: unequal channel charge, and the nmos edge following the outside driver. Fix:
  both gates from local inverters, nmos 24 um, pmos 20 um: 0.40 fC at most over the three corners, 1.6 fC at ss, -40 C.
- cp bench, filter start. Symptom: the filter's initial 0.3 V was lost. Cause: cap_cmim's inner node behind 55 mohm
  starts at 0 under uic; a filter charged to 0.9 V also drooped through forward-biased pmos junctions while the
  pump's supply ramped. Fix: .ic on the inner nodes, a check of the start level, and the pump supply up from t = 0 in
  the park runs; hold ramps with the supply (hold above the supply stopped a run with "timestep too small").
- cp bench, park I-V. Symptom: vcp with hold set read 0.626 V against a real 0.607 V. Cause: the +-0.1 V points
  saturated the park buffer's sink. Fix: points at 0.55 and 0.65 V.

## Whole loop (pll_top, lock bench)

- whole loop, operating point. Symptom: the operating point of the whole transistor loop fails (gmin and source
  stepping, then ngspice's transient operating point, all end in "timestep too small"), although every block and
  the loop without its divider converge. Cause: the CML divider's latch loops have only their metastable middle as a
  DC state, and the TSPC cells hold nodes that only off transistors touch. Fix: every node is held by .ic for a plain
  operating point and released at t = 0, with values from three partial solutions in the same bench: the loop
  without its supply blocks and divider (those outputs and the pump's reference current from sources), the divider
  alone powered up with its clock held apart, and the supply blocks alone carrying the currents the other two draw.
  About 15 s in all; vb_cml starts within 0.1 mV of its operating point.
- whole loop, partial solution with the supply blocks pinned. Symptom: "timestep too small" with a NaN in the
  bandgap's core, at band 4, and at band 8 once a 6 uA load was added. Cause: pinning vbg and the bias amplifiers'
  outputs opens the bandgap and bias loops inside a large deck. Fix: the supply blocks are left out of that partial
  run and solved alone with the measured loads.
- whole loop, KLU and .ic. Symptom: "KLU mode cannot create a new element" and the run aborts. Cause: .ic on nodes
  that touch only rppd (the bias replica's resistor chain). Fix: the bench walks the netlist and leaves those nodes
  out.
- lock bench, open-loop edge check. Symptom: "too few reference or feedback edges before closure". Cause: the check
  wanted six feedback edges before 16 ns, where 320 MHz gives five; the check had never run before. Fix: frequency
  from the edges after 8 ns of the whole open-loop run, phase from the last edges before closure.
- whole loop, vb_cml at 1.3 V. Symptom: vb_cml rose to 1.3 V after release and stayed there. Cause: the earlier
  forced start, not reverse base current (with a consistent start every block draws forward base current from
  vb_cml: 2.6 uA for each divider cell, 3.6 uA for outbuf, 0.9 uA for divbuf). Holding vb_cml 66 mV under its
  reference for the operating point drove the buffer amplifier's output to 2.89 V, and after release vb_cml could
  only fall as fast as the 10 uA amplifier slews its 1.35 pF. Fix: the start pins no bias output, and the vb_cml
  buffer is class AB: a fifth-size copy of the follower's gate-source voltage against 10 uA idles the follower at
  50 uA and a sink device takes what the loads push in, in place of the 45 uA resistor. It holds vb_cml within 0.1 mV
  with 300 uA injected, where the old buffer rose 184 mV at 100 uA.
- bias, class AB on vb_vco. Symptom: the regulator's rejection at 10 MHz fell from 25.3 to 23.3 dB at typical and to
  20.3 dB at slow. Cause: a different phase of the vb_vco ripple into the oscillator tail's load on vreg. Fix: vb_vco
  keeps its follower and 15 uA resistor.
- whole loop, lopsided pump at closure. Symptom: with the first-cut pump vctrl fell from 0.594 to 0.41 V over 200 ns
  after closure with the feedback late, and the error grew to 772 ps. Cause: that pump grounded its bias while
  disabled (the pump's note under detector and pump). Fix: the repaired pump; the loop then acquires.
- whole loop, drift after the start. Symptom: the phase error crossed zero 100 ns after closure, overshot to about
  -47 ps and stayed there while vctrl fell steadily (about 160 mV/us, the VCO drifting about 47 MHz/us); the bias's
  internal reference settled 8.5 mV below its standalone operating point within 10 ns of release, and vb_vco and
  vb_cml followed over 0.3 us. Cause: ngspice 45 evaluates an npn13G2 with self-heating off (selft=0) at the
  temperature of the self-heated device evaluated before it, with no warning. In the whole loop the bandgap, bias
  replica, cmos2cml and divbuf devices took on the temperature of the VCO and buffer devices; a block alone never shows
  it. A two-device deck shows it: a selft=0 diode at 10 uA reads 0.7267 V alone and 0.5292 V when listed before a
  self-heated device. Fix: the kit's self-heating on every npn13G2 (no selft=0 anywhere). In a 100 ns open-loop run the
  reference then holds its starting value and the VCO drifts -0.1 MHz/us after the first 50 ns, against -5.2 MHz/us
  and growing before.
- whole loop, first guess with self-heating on. Symptom: once every npn13G2 self-heats, the operating point of the
  partial loop (without supply blocks and divider) failed ("timestep too small", trouble named at the VCO core's
  pair), where it had converged with divbuf's level diodes unheated. Cause: Newton's own first guess of the level
  diodes' thermal nodes. Fix: the same partial circuit with self-heating off is solved first, and its node voltages
  are given to the real partial run as .nodeset only, so the values that start the whole loop are still those of the
  self-heated circuit.
- whole loop, hidden frequency error at closure. Symptom: with the bias steady (vb_vco within 0.12 mV over the run),
  the phase error still fell from 114 ps to 0 at 100 ns, undershot to -47.6 ps and returned only to -45 ps by 344 ns;
  vctrl rose to 0.587 V at 70 ns and then relaxed to about 0.549 V, 18 mV below the preset of 0.565 V. Cause: the
  preset is trimmed from a 22 ns open-loop run, but the VCO settles faster than that over the following hundreds of
  nanoseconds (its devices' thermal nodes and bias start from a non-oscillating point): 18 mV at 296 MHz/V is about
  5 MHz. A linear model of the loop (Icp 173 uA, 296 MHz/V, the filter's values) gives -17 ps at most in the window
  for the 100 ps phase step alone, so most of the error is the loop's answer to that frequency step, held by the
  filter zero's 0.4 us tail. Fix: not made yet; the preset must come from the settled oscillator (a longer open-loop
  trim or a start from its oscillating state), within the bench's time budget.
- whole loop, simulation time. Symptom: 28 ms a time step for the whole loop with 2 ps steps, so a 0.35 us run would
  take about 80 minutes. Cause: about 700 kit devices (PSP, VBIC with self-heating and r3_cmc), 60% of the time in the
  divider chain. Fix: 4 ps steps for the lock run, with the preset search at the same step: 31 to 33 minutes at
  typical on a quiet machine.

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
- cml2cmos, input level. Symptom: with npn followers from vdd33 ahead of the nmos pair, fb never toggled at ss, -40 C,
  3.135 V. Cause: three Vbe below vdd33 set the pair's gates. Fix: the inputs are AC-coupled through 100 fF into the
  pair, whose gates are biased through 40 kohm from a replica fed from vdd.
- cmos2cml, pair in avalanche. Symptom: the conducting npn sat at Vce 2.4 to 2.7 V with reversed base current. Cause:
  its collector sat on the 1 kohm load with the emitters at 0.38 V. Fix: npn cascodes with their bases a Vbe below
  vdd33. The modulus return grew by 11 to 13 ps to 66 and 68 ps at slow, over the plan's 60 ps, and N = 31 still
  divides to 12.0 GHz there.
- div bench, false bandgap state. Symptom: at ff, 105 C, 3.135 V vbg read 2.10 V in the bias operating point and the
  unit tails ran 37% high. Cause: Newton found a second state of the bandgap. Fix: the bench powers up the bias side
  from discharged supplies and refuses a vbg outside 1.1 to 1.3 V (the bandgap's own fix is under supply and bias).
- div bench, duty at the start. Symptom: the duty read 60.2% in the first step at fast, falling to 53%. Cause: the
  coupling capacitors settle for about 4.4 ns from the held state. Fix: the duty is taken from the second step on.
- div bench, stops at 105 C. Symptom: "timestep too small" naming cmos2cml on the modulus return, at the second CML
  cell's clock edges (ff, 105 C, 1.14 V, N = 31) and near the chain's limit (slow, 0.6 V a side). Cause: not found;
  the stop moves with the largest step but not with gear, reltol or gmin, the previous cells stop at the same
  instants, and a lone npn13G2 at 105 C already reports a NaN in its temperature limiting. Fix so far: the bench
  counts the step it stopped in and every later step as failed, which can only lower fmax. Open.

## Operating-point bench (op)

- op bench, transient operating point. Symptom: -124 nA of base current on a device at slow, where a Newton solution
  from the same voltages gives +69 nA. Cause: ngspice's fallback to a transient operating point leaves device
  currents that are not a DC solution. Fix: the bench refuses such a point; a deck that Newton cannot solve is read at
  a point held by .ic.
- op bench, dead pump deck. Symptom: no device counted, with vbg at 0 V. Cause: the point was solved on ramped
  supplies, which read 0 V at t = 0. Fix: the op decks have their own steady supplies, and every deck is checked for a
  powered vbg.
- op bench, cold start at fast. Symptom: "timestep too small" at 203 ns with 5 ns largest steps. Fix: 1 ns largest
  step in the start run.
