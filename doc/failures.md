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
- supply bench, levels unbounded (design review R29). Symptom: a bandgap latched at 2.10 V (the saturated-core
  latch above) settles fast and would pass supply_start, which times each output to 1% of its own final value.
  Cause: vbg and vreg were printed with no row. Fix: rows supply_vbg (1.16 to 1.24 V) and supply_vreg (2.45 to
  2.55 V) on the bench's steady levels, and a test in which a latched waveform reads 2.10 V while its start time
  stays short.
- regulator bench, dropout by .dc. Symptom: at fast, a .dc sweep of the regulator's input down from 3.465 V read a
  dropout of 995 mV: vreg fell 25 mV for the first 6 mV of the sweep. Cause: the sweep jumped to a second solution
  in which vbg sat at 1.08 to 1.13 V, although the bandgap had its own fixed supply, and jumped back below 3.12 V.
  Fix: vdd33 ramped in a transient (0.05 V/us, then 0.01 V/us below 2.9 V), bandgap and regulator on it together.
- regulator bench, operating points at slow. Symptom: the transient's operating point failed at slow ("timestep
  too small", singular matrix at the bandgap's npn), after the first operating point and the .ac and .noise ones
  had converged in the same deck. Cause: Newton's path through the self-heated bandgap, as in the operating-point
  note above. Fix: the time-domain figures come from one cold start with every node at zero (uic); the bench also
  prints vreg at 6 mA in that run less its operating point (-0.003, -0.076, -0.004 mV at typ, slow, fast).
- regulator bench, load regulation by a ramp. Symptom: a 0.5 mA/us ramp of the load read vreg 4 mV low at 1 mA and
  gave a negative load regulation. Cause: at light load the pass device's small transconductance makes the loop
  slow, and vreg lags the ramp for microseconds after the load leaves zero. Fix: load levels held 2 us or more.
- regulator bench, left out of CI. Symptom: the CI run of commit e8ee495 passed with the note "not run, as no row
  uses them: ldo", so none of the bench's figures reached the run. Cause: signoff runs only the benches that a row
  reads. Fix: rows on the bench's figures: ldo_headroom, ldo_quiescent and ldo_rejection with the architecture's
  limits, the others as stretch rows.
- ldo, rejection dip near 10 MHz. Symptom: 15.4 dB from vdd33 to vreg at 10 MHz at slow with an electronic load
  (16.6 dB in the ldo_vco bench with the VCO, CI run of commit e82ebb4), under the architecture's 20 dB. Cause,
  from the regulator bench: the loop's output impedance rises like an inductance (about 2.3 uH at typical) and
  resonates with the 200 pF of output capacitors; the peak is 196 ohm at 10 MHz at slow against the capacitors' 80
  ohm (170 ohm at 12.6 MHz at typical, 136 ohm at 17.8 MHz at fast), and the rejection's minimum sits on it.
  Attempts, in development .ac runs of bandgap and regulator under the bench's 6 mA load: (1) six of the eight
  output capacitors behind 75 ohm: 21.3 dB at 10 MHz at slow and a 101 ohm peak; but the vco_pn bench's pushing
  gains, taken over a few nanoseconds after small current steps, rose (vreg 14.4 to 19.6 MHz/V, tail base 207 to
  235 MHz/V at typical), its phase-noise estimate at typical moved from -102.13 to -101.33 dBc/Hz, past
  vco_phase_noise, and the ldo_vco bench's loaded supply operating point at slow failed Newton with the added node;
  reverted. (2) 150 pF more, behind 75 ohm, the 200 pF kept direct: 24.0 dB at slow with the reference from an
  ideal source, at about 0.1 mm2 more. (3) 100 pF more, direct: 22.3 dB at 10 MHz but a 19.0 dB minimum at
  7.9 MHz; the dip moves and stays. The gate and compensation capacitors alone (8 pF to 12 pF on the gate, 15 pF
  to 20 pF of cascode compensation, the feed-forward at 6 or 24 pF) left 14.6 to 19.2 dB. Attempt 3 and the
  capacitor changes ran at slow only, with the reference from an ideal source. Fix: attempt 2. In development runs
  on commit 3b44a6d the regulator bench gives 23.2 dB at 10 MHz at slow (lowest over 10 kHz to 1 GHz 22.1 dB, peak
  96 ohm), the ldo_vco bench 24.0 dB at slow with the VCO, and the vco_pn bench's estimate at typical -102.07
  dBc/Hz (vreg pushing 16.9 MHz/V); the rejection is now a project row, ldo_rejection (at least 20 dB).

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

- vco_varactor, tap precharge. Symptom: with 40 pF taps the taps were still 0.5 V low 2 us after enable. Cause:
  precharge switches powered from vreg barely conduct near the tap voltages, and a release timed from vreg came before
  vreg had settled. Fix: no switch; a 10 kohm ladder with 30 pF on each tap (2.0 to 2.8 MHz), within 3 mV in 1.78,
  2.35, 1.33 us at typical, slow, fast, and the sequencer waits 2.5 us before the first count.
- ldo, feed-forward capacitor. Symptom: 10 pF across the 112 kohm upper divider resistor gave supply_start 2.48 us.
  Cause: vreg approaches its final value with the time constant of that resistor and capacitor (1.1 us). Fix: a
  divider ten times lower (11.2k over 10.4k) with 12 pF, the same 1.2 MHz zero and a 0.13 us tail.
- ldo, reference filter. Symptom: an 80 kHz filter on the regulator's reference (vreg noise 25 against 74 nV/rtHz)
  made the bandgap's operating point fail with NaN at slow and fast; a bypass switch across it made vbg spike to
  2.6 V at start. Cause: Newton's path (not found) and the bandgap driving the filter's capacitor directly. Fix:
  reverted; the phase-noise row is met with 0.13 dB to spare at typical, the regulator path leading (54%).
- vco_pn bench, frozen operating points. Symptom: the bandgap failed to converge again after each `alter` of the
  tank's frozen voltage. Cause: the whole supply was solved again at every point. Fix: ideal supply outputs in the
  frozen decks, the supply outputs' own noise from a separate deck through an .ac transfer.
- vco_pn bench, too few frozen points. Symptom: with 16 points along the cycle the pair's share was 2.7% and its noise
  flat over the cycle. Cause: the pair switches within a few ps of each crossing. Fix: 128 points.
- vco_pn bench, node name. Symptom: supply transfers read 1e6. Cause: the summing node was named `frequency`, the
  name of the .ac scale vector. Fix: renamed.
- vco bench, early offset on two grids. Symptom: the first early-offset run stopped with "the counts stand on
  different time grids: steps 0.4 to 4 ps early". Cause: code 7's count shared the band change's reference run, whose
  bit sources put breakpoints at 1.0 and 1.1 ns inside the early window; by the trapezoidal rule's phase lag the cut
  steps move a 7-cycle count by about 0.7 MHz. Fix: each offset code has its own run; the bench checks that both
  counts stand on one grid.
- vco bench, early offset at 4 ps. Symptom: at fast, code 0's late window (40 to 60 ns) had halves 1.41 MHz apart,
  and 10-cycle counts swung about 7 MHz either way with a period of about 25 cycles. Cause: at 4 ps a 10.40 GHz period
  is 24.04 steps, so the grid slides slowly along the waveform and the integration's error a cycle beats with it;
  in 12 ns runs at code 0, fast, the 7-cycle early count less a 6 to 12 ns count read 12.40 MHz at 4 ps against
  7.58 and 7.68 at 2 and 1.9 ps, and 6.1 to 8.1 MHz at five other steps from 3.7 to 4.2 ps. Near 4 ps the
  trapezoidal rule's error does not cancel between a short and a long window. Fix: the offset runs on the sweep's
  own 2 ps grid (the sweep's 0.6 V deck run on to 60.1 ns), whose early count is the sweep's own to the last digit;
  the late halves then agree within 0.07 MHz at fast. A 4 ps count of a few cycles near a whole number of steps a
  period (9.60 GHz is 26.04 steps) carries the same error.
- drift bench, repeated bands. Symptom: 26 runs at typical, two of them the same deck as an earlier one (band 7 at
  0.6 V at each temperature, where both outputs' searches start). Fix: a band run once at a temperature and set of
  control points is not run again in the same bench run; 24 runs, the same figures.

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
- cp bench, gain at every count and vcp, first cut. Symptom: one detector run that stepped the count and the held vcp
  after its error steps, reading a +10 and a -10 ps block ten cycles after each state, gave 57 uA at count 0 and
  0.3 V and 255 uA at count 0 and 0.9 V at typical, where the neighbouring states gave 204 to 297 uA. Cause: the
  replica amplifier follows a 0.3 V step of vcp over about 20 cycles, with up to 30 fC a cycle of mismatch (ringing
  at 0.3 V, where its input pair is in weak inversion), and the blocks read that settling. Fix: forty cycles after
  a vcp step and a third block (+10, -10, +10 ps), so that a drift linear in time drops out.
- cp bench, grid on the read cycles only. Symptom: count 0 at 0.6 V read 211 uA in the gain section against 220 uA
  in the error steps of the same run at typical; at slow the 0.6 V column read 1.30 to 1.44 times the dc current
  against 1.29 in the error steps. Cause: the first three cycles of each block ran without the 20 ps breakpoint
  grid, to save time; their coarse steps left the pump's state off, and each block's charge jumped by about 2 fC
  where the grid began. Fix: every cycle of a block on the grid (then the two fixtures below).
- cp bench, drift between blocks. Symptom: with whole blocks on the grid, count 0 at 0.6 V read 216 uA at slow
  against 194 uA in the error steps; the first block's charges fell from 3.4 to 1.5 fC over its five cycles while
  the third's held. Cause: after a count step at slow the pump's offset settles over some 20 cycles and not
  linearly, so the third block does not take it out; each block also carries the memory of the error step before
  it (243, 225, 221, 215, 211 uA over the first ten cycles after a step at typical), which differs between a
  block after zero error and one after the opposite error. Fix: two equal fixtures in one run (bias block, refbufs,
  pfd and pump each, one bandgap) whose errors are opposite and swap at each state: both carry the same settling
  and memory, so their difference holds the gain alone; the fifth cycle after the swap is read, on the grid with the
  cycle before it, and the two fixtures' div4 alternation cancels. Count 0 at 0.6 V then reads 226.3 uA at typical
  and 191.9 uA at slow, against 220.2 and 194.0 in the error steps (a +10 ps step from zero there, a -10 ps step
  from +10 ps).
- cp bench, cost of the grid. Symptom: the single detector run with a gain section cost 294 to 434 CPU-s at
  typical, where the whole bench had cost 231. Cause: the 20 ps breakpoint grid over every cycle costs about
  2.4 CPU-s a cycle, since each breakpoint restarts the step at a tenth; 0.37 without it. A 40 ps grid or a tighter
  truncation limit without the grid moved the charges a cycle by 0.2 to 0.6 fC. Fix: the grid around the pulses
  only (0.2 ns before to 1.6 ns after each reference edge at the source: 1.1 CPU-s a cycle, the charges within
  0.03 fC of a 10 ps grid's), in the three detector runs from the cycle after the enable edge, and in the gain run
  on each read and the cycle before it. The gain run still costs 255 to 269 s a corner, and the cp bench 434 to 470
  CPU-s against 231 before (development runs on 2026-12-22 in a clone); the model bench runs the same deck.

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
  preset was trimmed from the divider's first feedback periods, which the divider's own start stretches (3137.9,
  3130.1, 3125.9 ps against a settled 3123.6 ps): four feedback edges read the VCO 0.5 MHz slow where its tank's zero
  crossings in the same window read it 5.0 MHz fast, so the loop closed about 4 MHz fast with the start error's sign
  chosen for a slow VCO and answered that hidden step through the filter zero's 0.4 us tail. This note first gave the
  cause as an oscillator that keeps settling for hundreds of nanoseconds; that does not hold: saved over a whole run
  with the pump never enabled, the tail filter's base, the fixed capacitor's bias, the varactor taps and vreg each
  moved under 1 mV (design review, second landing). A later trim on the feedback periods from 18 to 34 ns brought the
  error to 22.84 ps, still with the feedback's own start in it. Fix: the trim counts the tank's differential zero
  crossings and averages vctrl over the last 12 ns of a 36 ns open-loop run, takes the start error's sign from that
  figure, and the closed run closes at the end of that window and counts the tank over it (preset_error_mhz).
- lock bench, first guess at N = 31 with the re-centred filter. Symptom: "partial loop, every first guess failed":
  the unheated partial loop's operating point failed at 0, +4, -4, +10 and -10 mV from the N = 31 preset (gmin
  stepping, source stepping and the transient operating point, trouble named at the VCO core's pair), 50 to 66 s
  each, where N = 30 held. Cause: Newton's path through the detector side's latches (pfd, lock detector, the
  reference's div4), as found first in the tx10 bench; the trouble is only named at the core. Fix: the detector side
  is solved alone first (the guess deck without the oscillator side) and the guess starts from its node voltages,
  then plain, then shunted (lock.first_guess, shared with tx10): 1 to 4 s at typical for both modes.
- lock bench, phase-step agreement on the re-centred loop. Symptom: agree_phase_typ 22.2% against 20 (freq 11.3%) in
  the first lock run on the re-centred filter, with the model's gain taken as the chord over +-100 ps (220 uA at the
  band's count); 15.3% on the earlier filter. Cause: the transistor loop's vctrl rises to 30.4 mV within about 30 ns
  of closure, where the linear model with that gain peaks at 25.5 mV; with the lower R1 and half the C2 the first
  cycles' proportional step (about Icp x 100 ps x f_ref x R1, 29 mV) carries more of the response, and the later
  response (after 60 ns) matched either gain within 1 mV. Fix: the comparison takes the model's own gain, the chord
  near lock (244 uA at that count), as the model bench's bandwidth and the settle bench's comparison do (design review
  R27): 11.5% and 14.1% on the same run's records; the chord over +-100 ps is printed beside it.
- lock bench at fast, preset point on the grid's beat. Symptom: at fast the N = 30 preset search stopped at band 13,
  0.45 V: "frequency still moving by 11.98 MHz from 0.7 to 1.4 ns". Cause: the preset's vco points run at the loop's
  4 ps step, where a period near a whole number of steps (9.60 GHz is 26.04 steps) beats with the grid over about 25
  periods, and the vco bench's 7-period window (0.7 to 1.4 ns) saw a part of one beat in each half (the same beat that
  the vco bench's early offset met at 4 ps). Fix: the lock and tx10 benches count their preset points over 2 to 8 ns,
  about 60 periods, each half more than a beat; the tank trim takes out what is left.
- lock bench at slow, N = 30. Symptom: 32.66 ps in the last 50 cycles against the 25 that lock_typ sets at
  typical (N = 31 at slow 15.78 ps; `make lock-corners` on commit c8dcecc, 2026-12-22, a development run outside
  CI). Cause: the slow tail of the 100 ps start step. The error decays without overshoot, -80 ps at 98 ns, -41 at
  192, -20 at 267, -5.5 at 360 ns (about 0.14 us a factor of e), and enters the window (from 216 ns) near 33 ps;
  the filter's C1 node moves 6 mV over the run (598 to 592 mV; +5.4 mV at N = 31, whose start step has the other
  sign), the charge that the step leaves on C1 and that only the zero's time constant (R1 C1, 0.42 us) gives back;
  at slow the loop's gain is lowest (model bandwidth 1.72 MHz in its lowest band), and the settle bench's
  behavioural run at slow gives 23.99 ps for N = 31 (lock_settle). The tank's residual at closure, 0.44 MHz,
  is too small to carry it (1.7 mV at the band's 253 MHz/V). Fix: none yet; listed as case_lock_slow_n30 in
  signoff/pending.
- whole loop, partial operating point at some presets. Symptom: the partial loop's operating point failed at a
  trimmed vctrl of 0.549 V and passed at 0.556 V, and with other cells the other way round; the same deck fails every
  time, so it is not chance. Cause: Newton's path through the VCO core's pair. Fix: first guesses in turn, a solution
  at a nearby preset (the open-loop run's), the circuit with self-heating off at the preset or 4 and 10 mV away, and
  from a point a few millivolts away the self-heated solution there.
- whole loop, cost of the lock bench. Symptom: 54 minutes for the lock bench at typical with the lock detector in the
  loop, closure at 30 ns and 180 ns to settle (two closed runs side by side, machine load 6 to 8), against the bench's
  55. Cause: 28 ms a time step with the lock detector's 180 devices (7% more than without them) and 91.5k steps a
  run. Fix: closure at 22 ns and 120 ns to settle, 298 ns a run (the transistor loop crosses zero about 120 ns after
  closure, faster than the model with the pump's dc current); the model's decks run beside the open-loop run. A 5 ps
  step was tried and refused: the VCO's 1.4 ns preset points no longer settle inside their window.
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
- div bench with the drawn cell, first step. Symptom: the first step, 9.0 GHz just after the chain's held start, failed
  at slow (29.615 and 30.108 input cycles a period for N = 30, 30.608 and 31.100 for N = 31) and at fast (29.648,
  29.936, 29.969 and 30.635, 30.939, 30.965), the same with the step 4 ns long; every step from 9.6 GHz up passed.
  Cause: the bench's start, not the divider. The preparation holds the clock apart, so cml2cmos's coupling
  capacitors charge to the static quarter-rate levels (0.306 V apart at slow); released, the gates start about
  170 mV apart and settle with the coupling's 100 fF and 40 kohm (4.4 ns), which delays the first feedback edge by
  about 3 ns at slow and moves the next edges by up to 0.4 input cycle, never a whole cycle. Read off a development
  run with the first step 16 ns long: from about 12 ns the periods at 9.0 GHz are N within 0.05 at slow and fast.
  Fix: the bench starts cml2cmos's gates where a running chain leaves them, the gates' bias plus 0.89 (the coupling
  against the gate's own capacitance) of each output's offset from the middle; the first step then reads 30.048,
  30.027, 29.993 at slow and 30.019, 30.008, 29.992 at fast (31.034, 31.018, 30.988 and 31.006, 31.007, 30.993 for
  N = 31), low_failures 0, the same timepoints as before (development runs, slow and fast; typical not run). The
  lock, tx10 and settle benches release the chain the same way and were not changed: the lock bench closes its
  loop at 22 ns, after this settling; tx10 counts from about 10 to 12 ns, near its end, whole tank periods only; the
  settle bench reads the chain alone from 10 ns for its delay.

- div bench, cost of the bias power-up. Symptom: each of the bench's four bias-side power-ups (4 us) took about 15 CPU
  seconds and 20 011 time points where its 2 ns step planned about 2 000. Cause: `tran 2n 4u 3.99u` gives no largest
  step, and ngspice then takes a fiftieth of the written span, 0.2 ns, over the whole run. Fix: the largest step is
  given as 2 ns: 2 016 time points and 3.2 CPU seconds against 14.8 (the two decks run side by side at typical), every
  node of the end state within 7 nV. The unloaded power-up, the same deck for both ratios, runs once. The settle and
  op benches, which prepare the divider with the same function, and the cell bench share the gain. The figures at
  typical came out as before, every step's counts included (development runs in a clone, 2026-12-22).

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

## Lock detector (lockdet)

- lockdet, store clock. Symptom: pherr stuck at 1 in the first draft. Cause: one node name served both a delay-line
  node and the store clock, so the sample clock never toggled. Fix: the store clock has its own node.
- lockdet, sample landing in the next period. Symptom: at fast, a flag for errors of -60 to -90 ps right after a
  +450 ps cycle. Cause: the sticky bit was stored about 120 ps after the sample, before the sampler's output had
  settled. Fix: the store is on the falling edge of the sample clock, half a reference period later.
- lockdet, threshold after trimming idle devices. Symptom: the threshold fell to about 155 ps at typical. Cause:
  less load on the delay line than on the pfd's own path. Fix: the pfd's 2 fF wire loads restored in the copied
  path and the margin retuned (eight stages ending in a three-input NAND).
- lockdet bench, small steps. Symptom: "timestep too small" on the pump supply at 302.5 ns with a 5 ps largest
  step, on the first cycle after a jump from -400 to +50 ps error. Cause: not found. Fix: a 20 ps largest step,
  which runs cleanly and no slower.

The notes above are of the first cell, which timed its samples from copies of the pfd's reference and feedback
paths (180 devices). The second cell (design review R28) samples dn on up's delayed rising edge and up on dn's, from
the same gates (45 devices); the notes below are of its development runs in a clone, 2026-12-22.

- lockdet, register on clk80 itself. Symptom: in the first draft the clear never let the bit fall (pherr stuck
  at 1), and once it did, near-threshold negative errors were lost. Cause: clk80 rises only 8 to 17 ps after up
  (div4's delay from the reference about equals the pfd's), and a negative error is decided when up arrives, so
  its flag was set at the register's edge and then cleared. Fix: the register's clock is clk80 delayed by a
  narrow long pmos, 375 to 805 ps (fast to slow), past every sample of the reference cycle that raised clk80; the
  clear follows the register's edge.
- lockdet, clear too weak. Symptom: the sticky bit stayed at 1 after the first flag (every period flagged). Cause:
  the clear pulse was limited by a slowly rising gate that started at once, and the clear's pmos next to flag_n
  shared its charge with it. Fix: the device next to flag_n is gated by the slow clock6 (off while the clock is
  high), the other by clock5; 2 um each, and clock6's pmos 0.15 by 1 um, so the clear lasts 0.4 to 1 ns. A
  narrower, shorter clock6 pmos (0.15 by 0.6 um) let the bit stay set at typical again.
- lockdet, slow set and mid-level stores. Symptom: thresholds near 290 ps at typical, and the register read 0.15
  to 0.35 of vdd after a near-threshold error at slow. Cause: long, wide keepers loaded the flag node's inverter
  and fought the 0.5 um stacks; the latch left a near-threshold window at its trip point for hundreds of ps.
  Fix: 1 um stacks, keepers 0.15 um wide (0.2 and 0.4 um long), the flag inverter's nmos at 0.3 um so it trips
  near 0.7 V, and the register's edge at least 400 ps after the latest flag (slow).
- lockdet, tail race at the reset. Symptom: a set of the early stack at every reset in a first draft. Cause: dn
  falls about 15 ps after up at the reset, and up_n rose within a minimum inverter's delay. Fix: the first
  stages' pmos are weak (0.3 by 0.25 um), so the opposite side's inverse rises after the direct input has fallen.
- lockdet, coupling over the rail. Symptom: 0.2 to 0.25 V above vdd on the clock chain's slow nodes. Cause: the
  gate-drain charge of long 0.3 and 0.5 um wide pmos. Fix: 0.15 um wide, shorter for the same current: 0.14 V at
  most.
- lockdet bench, ramps too coarse and too high. Symptom: "0 quiet and 4 flagged periods" at fast (early ramp),
  and brackets 60 ps wide. Cause: the ramp moved 15 ps a cycle from 60 ps, so a period held four errors and its
  first whole period could read 150 ps. Fix: each ramp error is held for four cycles (a period sees at most two),
  20 ps steps from 60 to 380 ps; the bench prints the largest error read quiet and the smallest read flagged.

## Logic and edge model (rtl, tb, model)

- band counter, resolution. Symptom (from analysis before any run): the count was always even, a resolution of
  2 counts (38 MHz). Cause: one synchroniser on fb_div4's rising edge gave both half-counters the same window.
  Fix: the falling-edge counter has its own synchroniser.
- reset test. Symptom: every check counted an unknown output while the outputs showed 0 or 1. Cause: Icarus 13
  evaluates `$isunknown(value & mask)` wrongly. Fix: the reduction XOR compared with `1'bx`; a forced Z is caught.
- band search, dead VCO. Symptom: with every count 0 the search ended on code 1, and search_fail came only from
  the 10 us closure time-out. Cause: a tie between the two neighbours kept the first one counted. Fix: a tie keeps
  the lower code.
- cocotb bench, speed. Symptom: 41 us of loop took 6.3 s. Cause: the model integrated per event in small chunks.
  Fix: an unrolled eigenbasis step, one Newton step for each crossing, chunks aligned to clk80 (about 1 s a case).
- cocotb bench under the search fault. Symptom: 6 min 50 s, near the bench's time-out, where a time-out would not
  count as a catch. Cause: failed calibrations waited for the lock time-out. Fix: a sweep case fails at the end of
  the search when the band is wrong (4 min 17 s).
- loss-of-lock case. Symptom: the slip case failed once. Cause: in band 4 the loop follows a 2% step to within 0.2%
  on the rail, so two slips take about 11 us. Fix: a 5% step with a 10 us wait.

## Loop model and its benches (model, settle, spur, tx10)

- model bench, title in the log. Symptom: a clean detector run failed. Cause: the deck title contained "error",
  which the log check took for a message. Fix: the log check skips ngspice's title echo ("Circuit: ...").
- model bench, noise decks. Symptom: .noise aborted. Cause: no ac value on the input source, and `{vdd}` used inside
  .control. Fix: `ac 1` on the source, numeric levels in .control.
- model bench, divider stage noise. Symptom: the last stage's .noise taken with its clock at 4.6 mV. Cause: a TSPC
  flip-flop has no static trip point. Fix: its inner state node is held by a source and swept, which puts the
  output inverter at its trip point.
- model bench, operating points at slow. Symptom: Newton, gmin and source stepping and the transient operating point
  all failed on the bandgap in the pump noise deck. Fix: .nodeset of the bandgap and bias from the supply's
  operating point.
- model bench, divider delay. Symptom: 129 ps at slow against 376 ps at typical. Cause: the delay is longer than one
  input period and was matched to the wrong edge. Fix: measured stage by stage, each from the clock edge before it.
- model, pump gain. Symptom: the settling run's phase step missed the model by 32 to 44% with the pump's dc current,
  and the whole loop crossed zero 123 ns after closure against the model's 190 ns. Cause: the detector and pump
  deliver 1.37 times their dc current per unit of phase error near lock (the charge of each turn-on comes with the
  extra width) and about 1.15 times at 100 ps. Fix: the model takes the gain measured at +-10 ps, scaling every
  count's dc current by the ratio at count 0; the settling run then agrees within 7 to 12%.
- lock bench, model against the whole loop's phase step (agree_phase_typ). Symptom: 20.20% against 20% with the drawn
  cell (20.83% with the schematic cell); the transistor loop's vctrl peaked at 29.1 mV against the model's 31.8 and fell
  back sooner, 6.6 mV apart at 80 ns. Read off the CI run of commit 75a8907's waveforms, one candidate at a time: the
  tuning gain is not the cause (296.2 MHz/V over 0.45 to 0.6 V and 296.2 over 0.6 to 0.75 V at band 4, straight); the
  varactor taps, vreg and vb_vco hold within 0.3 mV. Cause: the detector and pump's gain. The model took the chord of
  the charge a cycle over +-10 ps (218.9 uA at count 0), the gain near lock, while the phase run starts at 100 ps and
  the frequency run's error grows to about 160 ps; over +-100 ps the same transient gives 197.5 uA, a tenth less, as
  the lower peak says. Fix: the lock bench's model takes the chord over +-100 ps for both step runs (model_icp_ua,
  with the chord near lock beside it as model_icp_lock_ua); the loop's bandwidth and margin in the model bench keep
  the chord near lock. The same waveforms then give 19.36% for the phase step and 11.20% for the frequency step
  (19.36% and 11.17% in the CI run of commit 8423623). The chord is one value for a curve, chosen after the chord
  near lock had missed: the phase run spends the later part of its window within about 30 ps of lock, where the
  chord near lock holds, so the row is met by 0.64 points with a gain right for the run's first half. A model that
  takes the measured charge against the phase error (as the edge model does) would need no such choice; not done.
- loop bandwidth above 3 MHz (loop_bw_max), a repair tried and not taken. Symptom: 3.43 MHz at typical and fast in the
  model. Cause: the pump's gain near lock (1.26 times its dc current) on the highest local KVCO; the pump table
  already holds Icp x KVCO within 1.09 from band to band, so the spread is over the control range and N, and only a
  weaker pump lowers the top. Tried in a copy of the tree (development runs on 2026-12-21): the pump's reference
  diode at 24 units instead of 20, so every mirror gives 5/6 (145 uA at count 0, typical), with C1 at thirteen
  plates (101 pF) to keep the zero below the slower crossing, and the lock bench settling 150 ns. The model gave 2.13
  to 2.83 MHz at typical and 2.27 to 2.79 at fast, 65.9 and 66.2 degrees; lock_settle 17.71 ps at typical and 23.52
  at slow (19.22 and 24.61 before). Not taken: the settling run's frequency step agreed only within 19.77% at
  typical (14.83 before); cp_park_settle at slow became 2.21 us against 2, since C1 charges through R1 (a park
  switch twice as wide gave 2.11 us, and with twelve plates 1.95); and the model bench at slow stopped in its
  pump-noise deck's operating point, the self-heated bandgap's Newton path moved by the changed pump. Each needs
  its own repair before the pump and filter can move (signoff/pending).
- model, one gain ratio for every state. Symptom: the model scaled every count's dc current at 0.6 V by the gain over
  dc measured at count 0 and vcp 0.6 V (1.26 to 1.29). Cause: the gain follows the pump's current over vcp (9 to 14%
  of span) and its ratio to the dc current moves too: measured at each count and at 0.3, 0.6 and 0.9 V (cp bench's
  gain run, development runs on 2026-12-22 in a clone) it runs from 1.24 to 1.32 at typical, 1.22 to 1.31 at slow,
  and the loop's top sits where the largest gain meets the largest local KVCO, at 0.9 V and count 3. On the filter of
  that time, scaled from the model bench's fits, the loop reaches 3.62, 3.08, 3.40 MHz at typical, slow, fast with
  these gains (2.67, 2.31, 2.61 at the bottom), against 3.43, 3.18, 3.43 with one ratio. Fix: the model takes the
  gain of each count at each control point, interpolated over 0.3, 0.6 and 0.9 V.
- loop bandwidth above 3 MHz (loop_bw_max), third attempt, taken. Symptom: as above, up to 3.62 MHz. Cause: the
  detector-pump gain. Worked out on the linear model over the model bench's fits of the three corners (development
  runs on 2026-12-22 in a clone), with the settling run's window (the largest error 96 to 146 cycles after a 100 ps
  step, N = 31, slow) and the park time constant (R1 plus the park path, times C1) beside the band: a pump at 0.8
  of its current gives 1.84 to 2.87 MHz and 61.7 degrees but 16.5 ps in the settling window (14.9 before, where the
  settling run measured 24.1 ps); with C1 1.3 times larger 13.4 ps but the park time constant 1.30 times longer
  (cp_park_settle 1.69 us at slow before: past 2 us, as the second attempt found); R1 at 0.8 alone 59.4 degrees and
  18.7 ps; R1 at 0.8 with C1 1.3 times 15.3 ps and 1.09 times the park time; halving C2 as well lifts the margin
  to 66.9 degrees and brings the window to 14.2 ps. Fix: R1 4.16k (l 16 um), C1 thirteen plates (101 pF), C2 1.55 pF
  (32.2 um), the pump unchanged: the model bench gives 2.00 to 2.66, 1.72 to 2.25 and 2.01 to 2.55 MHz with 68.9,
  69.4 and 66.7 degrees at typical, slow and fast. The window of about 1.75 to 2.75 MHz that was aimed at needs a
  spread of at most 1.57 and the loop's is 1.54, so it sits 1.5% low at slow. cp_park_settle became 1.34, 1.86,
  1.01 us and lock_settle 19.12, 23.99, 20.16 ps at typical, slow, fast (1.23, 1.69, 0.93 us and 18.86, 24.10,
  19.23 ps in the CI run of commit 8423623).
- settling run's agreement after the re-centring (found, not mended). Symptom: agree_phase 18.06% and agree_freq
  19.51% at fast (11.59 and 17.51 in the CI run of commit 8423623), 12.82 and 16.42% at typical (6.87 and 14.82),
  12.46 and 14.37% at slow (9.10 and 14.59), development runs on 2026-12-22 in a clone. Cause, as far as analysed:
  the slower loop spends longer at errors where the pump's gain lies below the near-lock chord that the model takes
  (275 against 333 uA over +-100 ps at fast), and each cycle's ripple on half the C2 is a larger share of the
  smaller vctrl excursion that the lower R1 gives; an edge-by-edge loop on the measured charge curve puts 2.5 to 3
  points of agree_phase on the filter change and about 1.5 back with C2 at 2.3 pF, which costs about 0.5 ps of the
  settling window at slow. Fix: none yet; both rows are met.
- settle bench, operating point. Symptom: NaN in the self-heated bandgap in some runs and not others. Cause: Newton
  cannot find the bandgap and bias loops with the detector's latches in the deck. Fix: fb held low at t = 0 and every
  node started from two partial operating points, released at t = 0.
- settle bench, jump at release. Symptom: vctrl jumped 46 mV at release. Cause: ngspice honours .ic only in a
  transient's operating point, so the partial `op` left the filter floating. Fix: the preparation run holds vcp,
  vctrl, C1 and the excess phase with sources.
- settle and spur benches, refbuf drift. Symptom: the pfd's offset drifted 30 ps in 7 cycles at a fixed source
  offset, and the pump gain read 141 uA instead of about 220 uA. Cause: refbuf's input coupling capacitor charging
  from a 0 V input (15 ns). Fix: the reference rests at its mean level before its first edge.
- spur bench, cold start. Symptom: "timestep too small" in the bias block after trivial deck changes. Cause: starting
  bandgap and bias from zero is numerically fragile. Fix: a plain operating point with the supply nodes held by .ic
  at the supply's operating point and released at t = 0.
- spur bench, settling. Symptom: vctrl drifted 4.25 uV a cycle at slow against 3 allowed. Cause: the 0.9 mV start
  kick decays through R1 into C1 (about 23 ns at slow). Fix: 40 settling cycles.
- supply operating point under load. Symptom: the loaded supply operating point at slow passed with a 5.40585 mA load
  on vreg and failed at 5.40587 mA; at -40 and 105 C at typical it failed outright. Cause: Newton's own first guess.
  Fix: on failure the loaded point is solved again from the unloaded one as .nodeset.
- tx10 bench, reference placement. Symptom: the first errors came out 7 ps off their aim, the same way in both runs.
  Cause: refbuf's delay still settling from the reference's first edge, with the closed runs starting their
  reference up to a period later than the open-loop run. Fix: the open-loop reference starts half a period later and
  the closed runs move it by at most half a period either way (within 0.3 ps of the aim).
- tx10 bench, drift misjudged. Symptom: at slow the open-loop cycle gave +1.0 ps of drift and the late run fell from
  39.9 to 22.7 ps. Cause: the VCO still settling in the counted cycles, and the pump's own correction. Fix: the far run
  assumes at least 5 ps a cycle and the near run starts at 50 ps (the smallest error in any cycle is 31.7 ps).
- tx10 bench, loaded supply point and partial loop at slow. Symptom: "timestep too small" with NaN at the bandgap's
  xq1, and the partial loop's first guess failing at the VCO core's xq1. Cause: Newton's path. Fix: in the bench, the
  loaded supply point from the end of a 1.5 us transient with the loads ramped in, and `.option rshunt=1e9` on the
  first-guess run only.
- lock bench, phase-step comparison. Symptom: 20.8% against the model in CI, where the same comparison on a development
  run's waveforms (closure at 30 ns, 180 ns to settle) gave 9.1%. Cause: with closure at 22 ns the VCO still settles its
  last megahertz inside the comparison window (the held window's feedback ran 1.7 MHz fast), a frequency step the model
  does not carry. Fix: not made yet; the comparison is to start after the VCO has settled, or the model to take the
  measured settling.
- CI run of commit 7575ea9, load. Symptom: the vco bench at fast and the tx10 bench at typical ran past their 20-minute
  time-outs (about 8 and 6 minutes alone), with the machine's load up to 17 while the model, vco_pn and vco benches ran
  side by side at three corners. Cause: benches that each start two or three ngspice jobs at three corners at once.
  Fix: not made yet; fewer jobs a bench, or shorter benches.
- CI run of commit 7575ea9, bandgap operating points. Symptom: "timestep too small" at the bandgap's xq1 in the spur
  bench's first search run at slow and in mismatch sample 3, and at the bias block's xqr in the settle bench's block run
  at fast; each ran cleanly before the regulator's divider changed. Cause: Newton's path through the self-heated
  bandgap and bias from each bench's own start, which moves with small changes elsewhere in the deck. Fix: see the two entries below.
- spur bench at slow, operating point (rerun of the CI failure). Symptom: "timestep too small" at the bandgap's xq1
  after NaN from the transistor's temperature limiting, in the search run; the same deck's plain operating point
  without its .ic converged. Cause: .ic held the kit devices' own inner nodes too (the self-heated npn13G2's
  temperature and excess-phase nodes, the resistors' thermal nodes) at another deck's values. Fix: the held values
  leave out every kit device's inner nodes (spice.circuit_nodes); each device solves them from its terminals. The
  rerun at slow gave -96.67 dBc, as before the regulator's divider changed.
- settle bench at fast, block deck (rerun of the CI failure). Symptom: NaN in the bandgap and "timestep too small" at
  the bias block in the deck that measures the pump, varactor and filter, with or without .nodeset from the supply's
  own operating point (with it, every fallback failed). Cause: the regulator there carried only the varactor's ladder,
  240 uA, where in every other deck it carries the oscillator's 5 mA. Fix: the oscillator's current in a kit resistor
  on vreg, as in the spur bench; the deck then converged in 44 s.
- spur bench at typical after that fix. Symptom: the search run at typical and in mismatch samples 3 and 6 stopped
  with NaN in the bandgap, where the start with every node held had run at typical before. Cause: Newton's path from a
  held start through the self-heated bandgap and bias is chaotic: holding the devices' inner nodes stops it at slow,
  leaving them free stops it at typical. Fix: the spur and settle benches try three starts in turn (every node held,
  the circuit's nodes only, none) and keep the first that runs (spice.run_started); each failure is printed.
- spur bench, mismatch samples 3 and 6 at typical (the CI run of commit 7575ea9 and again on 2026-12-21). Symptom:
  sample 3 stopped with NaN at the bandgap's xq1 from every one of those three starts; sample 6 failed the bench's own
  drift check (3.70 uV a cycle at -17.50 ps against 3). Cause: sample 3's operating point needs a shunt on every node
  for Newton to get through (a 1 Gohm shunt found it; held by .ic it still stopped in the first time point without a
  shunt); in sample 6 the offset search's two-point fit left a net charge of about 0.3 fC a cycle. Fix: a fourth
  start, the deck's own operating point found with a 1 Gohm shunt and held, its run keeping a 1 Tohm shunt (about
  1 pA at 1.2 V); and where the drift check fails, the offset moves by the drift's charge over the charge gain and the
  ripple is read once more (-1.37 ps in sample 6). All eight samples then gave -103.59 to -92.55 dBc.
- tx10 bench at typical, CI runs of commits 7575ea9 and 75a8907. Symptom: past its time-out (20, then 30 minutes)
  under the run's load, where slow and fast took 19 to 20 minutes. Cause: the partial loop's self-heated solution
  fails from the unheated first guess at typical's preset (NaN, about 4 minutes a failure under load) for several
  control offsets before one holds, about 17 minutes before the open-loop run; a 1 Tohm shunt on that solve did not
  help (development run, 2026-12-21). Fix: not found yet; the bench's time-out is 45 minutes, so the path that holds
  is waited for.
- tx10 bench at typical, cost of the first guess. Symptom: in the run of the tree of commit 9207661 at typical the
  unheated first guess of the partial loop failed plain (94 s) and shunted (75 s) at the preset before the plain one
  at +4 mV held in 8 s; the failed plain deck alone took 82 CPU seconds (dynamic and true gmin stepping, source
  stepping and ngspice's transient operating point, then "timestep too small" named at the VCO core's xq1). Cause:
  the detector side's latches, not the oscillator. The same deck converged in 1 s with only the pfd, pump, filter
  and reference div4 (or only the lock detector) given a nearby solution's node voltages as .nodeset, and failed as
  before with only the oscillator side's. Fix: the bench solves the guess deck without its oscillator side first
  (the nets that side drove held at 0 V; 2 s, through dynamic gmin stepping) and gives the guess those node voltages
  as .nodeset (1 s, plain Newton); plain and shunted follow only where that fails. Every figure came out as before
  at typical, at slow and at fast, where the plain guess had held at once (5 and 19 s) and the detector's run and the
  hinted guess took 9 and 10 s, and 11 and 2 s (development runs in a clone, 2026-12-22).
- tx10 and div benches, Newton from the held start. Symptom: before its first time step each whole-loop run of the tx10
  bench spent about 23 CPU seconds in its operating point, each run of the div bench about 11: Newton's own 100
  iterations from the held values never converged, and dynamic gmin stepping then held. Cause: ngspice tries Newton
  alone first. Fix: `.option noopiter` in those decks (tx10's whole-loop runs, the div bench's runs and the settle
  bench's divider run): 15 and 7 CPU seconds, and the first written points equal to the last digit (the open-loop
  deck and the N = 30 deck at typical, run alone side by side).
- spur bench, gmin stepping before source stepping (tried, not taken). Symptom: the ripple run at typical spent about
  14 of the 21 CPU seconds before its first step in dynamic and true gmin stepping, which both failed, before source
  stepping held; the search run the same, and mismatch samples 2 and 6 (in samples 1, 4, 5, 7 and 8 dynamic gmin
  stepping held; in sample 3 nothing held from the held starts). Cause: ngspice's fixed order. Tried: each held start
  of spice.run_started with source stepping alone first (`.option gminsteps=0`), then in ngspice's order. At typical
  the same figures and 97 CPU seconds against 139 (with the first pair below, side by side); at fast source stepping
  held where dynamic gmin stepping had, at the same cost; at slow source stepping alone failed from the held and the
  circuit starts before ngspice's order held from the circuit start as before, 179 CPU seconds against 154; and in
  sample 3 each failed start would cost 10 s more. Not taken: the gain is at typical (and in a few samples) alone.
- spur bench, second pair. Symptom: at typical the first pair of points (0.55 and 0.65 V) did not straddle the lock
  voltage (0.676 V), so a second pair was run. Cause: the first pair sat on the search's 0.6 V. Fix: the first pair
  is centred on the band's 0.6 V point moved by a typical gain (280 MHz/V), two runs fewer; at typical the pair sits
  7.7 mV off the lock voltage (1.6 mV before, within the bench's 50 mV), KVCO 288.9 against 290.5 MHz/V and
  ref_spur -94.90 against -94.86 dBc (development runs in a clone, 2026-12-22).

## Stock flow (flow)

- flow, routing time. Symptom: pin access took 277 s in global routing and about 4.5 minutes again in detailed
  routing, for about 1,300 cells. Cause: the platform's routing tracks miss the cells' grid (pins on 0.48 um across
  and 0.42 um up). Fix: own tracks on that grid on Metal1 to Metal5 and a global-routing layer adjustment of 0.3; pin
  access fell to 36 to 44 s and the whole flow to about 5.5 minutes.
- flow, violation at the die's edge. Symptom: the detailed router kept one or two Metal3 spacing violations between
  VDD and the clk80 and prdata[1] pins on the east edge through 15 or more iterations. Cause: with the platform's
  17.5 um core margin the edge pins sit next to the power rings' connections. Fix: a core margin of 25 um; the route
  ends with 0 violations.
- flow bench, parasitics check. Symptom: a first cut failed on 15 drivers without parasitics. Cause: the clock tree's
  dummy loads and the unread pwdata[7:4] drive no wire, so extraction writes nothing for them. Fix: only drivers that
  connect to something must carry parasitics; the others are checked against the routed netlist.

## Drawn CML cell (layout)

- div23_cml layout, wiring load. Symptom: the first drawing (one channel 263 um long, tracks at 0.6 um pitch) divided
  only to 10.25 GHz at typical in the cell bench, where the schematic reached 14 GHz. Cause: 15 to 45 fF of wiring on
  the latch outputs against the schematic's 1 to 3 fF estimates, 9 to 14 fF of it coupling between Metal3 tracks
  0.3 um apart. Fix: a 1.0 um track pitch (12.5 GHz typical, 9.97 GHz slow), then two channels of half the length with
  the swallow latches in their own channel (13.0 GHz typical, 11.0 GHz slow, at least 14 GHz fast).
- div23_cml layout, track order. Symptom: in the single-channel plan a track order that cut the latch outputs' summed
  wiring by 6% dropped the slow corner from 9.97 to 9.5 GHz. Cause: not isolated; fourth_p then ran beside p_middle
  (3.9 fF), the static level that the fourth latch compares at half a swing. Fix: replaced by the two-channel plan.
- div23_cml LVS, wire loads. Symptom: LVS refused the schematic for its cw_* capacitors. Cause: a wire-load estimate is
  an ideal element that can't be drawn. Fix: the estimates left the schematic; the loop's configuration simulates the
  cell's extraction, which carries its wiring (14 to 21 fF a latch node, 15 to 16 fF a clock line).
- div bench with the drawn cell. Symptom: fmax 0 GHz at slow: the first step, 9.0 GHz, failed (29.615 and 30.108
  input cycles a period for N = 30, 30.608 and 31.1 for N = 31), where every later step passed to 11.5 GHz (N = 30) and
  10.48 GHz (N = 31); at fast the first step failed too, its counts creeping towards N (30.635, 30.939, 30.965 for
  N = 31). Cause: most likely the chain still settling from its held start (cml2cmos's coupling capacitors), slower
  with the drawn cell's wiring; at slow a first step twice as long gave the same counts, so that is not settled.
  Fix of the bench: fmax is the top of the unbroken run of passing steps from 9.60 GHz, the loop's lower output, up
  (a 9.60 GHz step added), and failing steps below it are printed and counted (low_failures); the first step's
  failure is a listed case.
- ldo_vco bench, ripple onset. Symptom: with the ripple switched on at the VCO run's start, vreg's ripple read 0.99 mV
  peak over the first cycle and 1.45 mV over the second at typical (dj 0.20 then 0.24 ps). Cause: the regulator's
  output ripple builds up over several cycles, and each ripple cycle of the VCO deck costs about 5 minutes at 50 steps a
  cycle. Fix: the supply blocks alone carry the soft-started ripple for 2 us under the VCO deck's dc loads, and the VCO
  runs start from that state at the sine's zero crossing.
- ldo_vco bench, frequency offset after the presettled start. Symptom: the ripple run's edges fell 2.7 ps behind the
  quiet run's over 200 ns, and the line-only peak-to-peak depended on the window (0.166, 0.357, 0.179 ps from 3, 53 and
  103 ns). Cause: the VCO's slow nodes start at their operating point, off their path under ripple (vb_vco's mean 0.3 mV
  low, recovering over about 150 ns through the tail filter). Fix: a linearly drifting frequency is removed with the
  mean frequency, fitted beside three ripple harmonics: 0.264, 0.261, 0.250 ps over the same windows.
- ldo_vco bench, regulator-alone operating point at slow. Symptom: "timestep too small" at the bandgap's xq1. Cause:
  Newton from its own guess. Fix: .nodeset on the blocks' nodes from the loaded operating point.
- regulator rejection at slow (finding, not mended). Symptom: 16.6 dB at 10 MHz at slow with the VCO's real load
  (25.2 dB typical, 34.5 dB fast), below the 20 dB that the architecture budgets for the regulator; the pass device
  keeps 203 mV above its saturation voltage at the ripple's trough. Cause: not analysed yet (headroom at 1.14 V and
  105 C is the first suspect). Fix: not made; ripple_dj is still met there (0.319 ps against 1.5).

## CI run of commit 75a8907

- model bench, fit. Symptom: the bench stopped at every corner after its loop figures with "vctrl_v: expected 7
  values". Cause: the corner fit (model/fit.py) took exactly seven control points a band, and the vco table went to
  five. Fix: the fit takes any common grid of at least three points; a five-point fit loads, and the RTL's cold start
  against the edge model at such a fit locked in 21.98 us (development run).
- settle bench at slow and fast, divider timing. Symptom: "fb periods of [23.447] input cycles" from the divider-alone
  run. Cause: it read the chain 3 ns after its held start, and the chain with the drawn cell's wiring counts right only
  some 6 ns after it (the div bench's first steps). Fix: the read starts at 10 ns; the divider-alone run then gave
  813 ps of delay at slow and 451 ps at fast (development runs on that commit's netlists).
- tx10 bench at typical with the drawn cell. Symptom: 2 bad cycles (development run on the tree of commit f86b1cc):
  both the late and the early run count 32 tank cycles in their fourth counted cycle, every other count 31 and every
  correction of the right sign; 0 at slow and fast with the drawn cell in CI. Cause: the count, not the divider. The
  feedback edges of that run were 3.1252 ns apart, 31.01 tank periods of 100.78 ps, and the bench counted the tank's
  rising crossings between two feedback edges: with the divider's edge a near multiple of the tank period after the
  tank edge that makes it, a period of 31.01 holds 31 or 32 crossings as the edges happen to sit, and in the fourth
  cycle a crossing fell just after the feedback edge. The phase errors of the same cycles run smoothly (50.08, 48.06,
  45.50, 42.45, 39.69 ps), which a 32-cycle period (100 ps more) could not give. Fix: the count is the feedback
  period over the tank's mean period inside it, rounded; the same waveforms then give 31 in every cycle and 0 bad
  cycles at typical, and the CI run of commit 75a8907's slow and fast waveforms give 0 as before (read again with the
  new count); a pytest case puts the feedback edges 0.005 of a tank cycle before a crossing.

## CI run of commit 8423623

- bench time-outs. Symptom: the run took 130 minutes and exited 0, but the settle bench at fast took 24.9 of its
  25 minutes, the lock bench 62.8 of 70, div 18.9 of 20, ldo_vco 17.4 of 20 and cp 12.2 of 15; every bench ran
  about 1.5 times as long as in the run of commit 75a8907 (vco 20 to 23 minutes a corner against 13 to 15), and the
  model bench, which stopped early in that run, now ran its cold start and noise in full (29 to 31 minutes). Cause:
  time-outs set from one run on a faster machine. Fix: the longer benches' time-outs are about 1.5 times their
  longest corner in this run (lock 95, model and tx10 55, vco, vco_pn and settle 40, div and ldo_vco 30, cp 25).

## CI run of commit ce1cf5e

- lock bench, time-out. Symptom: the whole CI run took 118 minutes (85 for commit 75a8907) and the lock bench had not
  finished after its 55 minutes, so lock_typ, power, vb_cml_hold and the agreement rows had no value. Cause: the bench
  took 46.6 minutes in the run before (its two closed runs 38 minutes each at 4 ps after 8 minutes of preparation),
  too close to its time-out for a run on a more loaded or slower machine. Fix: the time-out is 70 minutes; the run's
  length is set by the last 50 reference cycles after 120 ns of settling (see the lock bench's tail below), so it was
  not shortened.
- tx10 bench at typical, start. Symptom: about 13 minutes of failed partial operating points before the run (the
  shunted first guess failed at 0 and +4 mV, the partial loop from the one at -4 mV failed twice, and the one at
  +10 mV held); the lock bench at the same preset needs about 2 minutes. Cause: the 1 Gohm shunt that the slow corner
  needs moves Newton's path at typical, where the plain guess holds at +4 mV. Fix: each guess is run plain first and
  shunted only after the plain one fails.
- model bench under a fault. Symptom: the faults took 1413 s in that run, 732 in the one before, where the model
  bench stopped early. Cause: the whole model bench runs at every corner under fault_filter_zero_cap (its band
  sweep, pump, noise and the VCO's impulse-sensitivity runs); a development run of it at typical with the fault's
  patch shows the cold start locking as usual (22.07 us), so no part of it waits on a time-out. Fix: none; the time
  is the bench's own.


## CI run of commit 603641e

- spur bench, one mismatch sample at typical. Symptom: sample 3 had not finished after its 30 minutes, so
  ref_spur_mismatch had no value; the other ten runs took 18 to 25 minutes. Cause: in that sample Newton gave NaN
  in the self-heated bandgap from the held, circuit and free starts of both its runs (about 240, 200 and 100 s
  under CI's load each), and only the shunted start ran; each run went through every failing start again. Fix:
  spice.run_started tries first the start that last ran at the corner, so the sample's second run begins shunted;
  the bench's time-out is 45 minutes.
- ldo_vco bench at fast. Symptom: "ripple: ngspice ran past 1800 s", so ripple_dj and ldo_psrr had no value at
  fast; the quiet and ripple runs at slow and typical took 1457 to 1521 s. Cause: a limit in seconds inside the
  bench's own runner (spice.Corner.run), below what a sound run takes on CI's shared cores. Fix: a run has no limit
  of its own; the bench's time-out in the configuration bounds it (signoff stops the command's process group), and
  that time-out is 60 minutes.

## CI run of commit 7768a3b

- settle bench at typical and fast, time-out. Symptom: neither had finished after its 45 minutes, so lock_settle,
  agree_phase and agree_freq had no value there; at slow its closed run alone took 1660 s. Cause: with every run of
  the phase started at once (signoff run -j 32, a load of about 50 on 8 cores), each bench shares the cores until
  about the end of the phase (50 minutes in this run and in that of 603641e), so a time-out of four times a bench's
  time alone is no bound for a sound run. Fix: the longer benches (vco, vco_pn, tx10, settle, div, spur, cp,
  ldo_vco) have 70 minutes; the spur sample and ldo_vco runs that had timed out in the run of 603641e finished
  here (spur typ sample 3 began its second run at the shunted start that had run in its first).

## CI run of commit 3b44a6d

- settle bench at slow and drift bench at typical, supply operating point. Symptom: both stopped with "Transient op
  failed, timestep too small" in the supply blocks' loaded operating point (settle: after Newton from its own guess
  and from the unloaded point; drift: at -40 C), so lock_settle, agree_phase and agree_freq at slow and
  vco_temp_hold at typical had no value; every other bench met its rows. Cause: the regulator's damped output
  capacitors (supply and bias, rejection dip) add a node, and Newton's path through the self-heated bandgap is
  chaotic from one netlist to the next, as in the operating-point notes. Fix: where Newton misses the point from
  both guesses, spice.supply_state runs the supply blocks' own cold start (the supply bench's power-up, loads
  ramped in over 3 to 4 us, state read at 12 us). In development runs on commit adc57ae the drift bench at typical
  took it at 105 C and met vco_temp_hold (141.7 mV), and the settle bench at slow took it for its loaded point.
- supply operating point by a cold start, first cut. Symptom: the cold start stopped at 0.365 us ("timestep too
  small" at an npn of the bias block) in the drift bench at typical, 105 C. Cause: the enables were the 1.2 V supply
  itself, ramped in 10 ns, with steps up to 10 ns; the supply bench, which starts cleanly at every corner, holds
  vdd from the start and raises en through 1 kohm with a 100 ps edge, at steps of at most 0.5 ns. Fix: the same
  sources and step limit as the supply bench.

## CI run of commit 9a4ccf2 (a slower machine) and the cost of the sign-off

- whole run, time-outs. Symptom: `.ci/run` of commit 9a4ccf2 on a clean clone of another machine of the same kind
  (design review R33): `spec` ERROR, 28 of 50 items after 4697 s; the vco bench at slow, the model bench at every
  corner, settle at typical, div at fast (its own 3000 s ngspice limit) and even the logic, flow and drift benches
  ran past their time-outs; the faults phase then failed all three faults; 104 minutes and about 780 CPU-minutes in
  all. Cause: every run of the phase started at once (`signoff run -j 32`) at nice 10 on 8 cores, a load of about
  50, with time-outs set from one run on a faster machine with little in hand; the benches also measured far more
  than their rows: development profiling of that commit at typical on this machine (every bench at one corner, never
  more ngspice jobs than cores, CPU counted per process) gave about 390 CPU-minutes for a whole run, a third of it the
  model bench and its fault reruns, which swept the bands and ran the oscillator's phase-noise estimate again. Fix:
  `signoff run -j 6` (the lock bench's three jobs and five one-job benches fill the 8 cores, never more), one ngspice
  job a bench elsewhere, time-outs at least twice each bench's time alone at its slowest corner, and the cuts below.
  Every ngspice run now prints its own CPU time (from its own wait) and every bench its wall and CPU at exit;
  benches/cost.py tables them after the run and `.ci/run` prints its children's CPU.
- vco bench. Symptom: 535 CPU s at typical for four rows. Cause: its early offsets (three 60 ns runs at 2 ps), band
  settling (two 66 ns runs) and varactor taps (10 us) fed no row of the bench and were run again by the model bench
  for its fit. Fix: the vco bench runs only its sweep (192 CPU s at typical; every figure identical to the digit, its
  decks unchanged); the model bench keeps those runs and prints early_offset_mhz, band_settle_ns and tap_settle_us.
  The settled table's range figures (settled_f_min and the rest) are no longer printed by any bench.
- bank fault on the vco bench. Symptom: fault_bank_bits_swapped reran the whole vco sweep at every corner (about 27
  CPU-minutes) to fail band_overlap. Fix: a short bench of its own, `order`: the 16 codes at 0.6 V counted over the
  sweep's early window on its 2 ps grid (41 to 50 CPU s a corner), row band_order (no adjacent pair out of order);
  with the fault's patch code 7 reads 9.508 GHz and code 8 9.972 GHz, misordered 1 (development run at typical).
- cp bench, gain run. Symptom: 438 CPU s at typical, 243 of them in the detector-and-pump gain run, which feeds no
  cp row. Cause: the model bench takes the same gain for its bandwidth rows and ran the same deck. Fix: the cp bench
  no longer runs it (168 CPU s, every row's figure identical); the model bench runs it and prints it.
- div bench, stepped search. Symptom: at slow fmax read 10.48 GHz, the step below the first failure at 11.0 GHz,
  with nothing known between them; the fast corner's stepped runs hit the bench's 3000 s ngspice limit under CI's
  load. Cause: eleven steps in one long transient a modulus, their spacing the figure's resolution. Fix: six steps
  (9.0 to 12.5 GHz) bracket the limit, then bisection with a fixed count of probes to 25 MHz or finer (4 to 6 probes
  a modulus, each from the held start); at slow fmax is 10.9675 GHz (10.98375 failed), at typical and fast every
  step divides and 12.5 GHz stands as a lower bound with no probe. CPU 172, 421 and 218 s at typical, slow and fast
  (310, 312, 366 before): slow costs more, since each probe's operating point from the held start takes about 7 s of
  gmin stepping (.nodeset, uic, gminfactor and fewer gmin steps were tried: slower or failing).
- div bench, a swallow missed near the limit. Symptom: at slow N = 31 passed 10.9675 GHz as a probe (two counted
  periods), while a development staircase from 10.48 GHz failed there in its third period (30.004 cycles). Cause:
  near its limit the chain misses a swallow now and then, not every period. Fix: none; fmax counts two periods as the
  steps did, so it may sit up to about 48 MHz above the frequency at which the chain never misses; div_vco_top keeps
  0.76 GHz at slow.
- lockdet bench. Symptom: 90 to 128 CPU s a corner. Cause: its +-200 ps cases and both threshold ramps (136 of its
  228 cycles) fed no row. Fix: the run holds the rows' cases (0, +-100, +-400 ps): 29 to 41 CPU s, lockdet_quiet and
  lockdet_detect 0 at every corner as before. The thresholds the README and datasheet give come from the CI run of
  commit e82ebb4 and are no longer measured in CI.
- drift bench. Symptom: 128 CPU s at typical. Cause: the held band ran three points at the other temperature where
  its figure uses one segment, and at 105 C typical Newton missed the unloaded supply point (12 s) before a 23 s cold
  start. Fix: only the end point on the target's side of 0.6 V is run beside the 0.6 V point that the search runs
  anyway, and the hot supply point starts from the cold one as a hint: 60 to 68 CPU s, vco_temp_hold within 0.11 mV.
- settle bench. Symptom: at slow 75 CPU s went in failed Newton attempts at the supply blocks' loaded points (twice
  from its own guess, once from the unloaded point) before their cold start. Fix: the loaded points come from the
  short transient with the loads ramped in that the whole-loop benches use (lock.LoopCorner); the detector run drops
  its +-100 ps pair (a printed figure, no row). 324 CPU s at slow (425 before); at typical and fast the transient
  costs a few seconds more. Figures moved within a tenth of their margins (agree_phase at slow 11.86 to 12.47%, 0.81
  allowed; development runs).
- tried and not taken: ldo_vco at 4 ps (dj_pp_ps 0.275, 0.260, 0.433 ps at typical, slow, fast against 0.226, 0.289,
  0.229 at 2 ps, and no faster at fast); the settle bench's divider read from 6 ns (phase_err_ps 19.08 to 19.62 ps);
  tx10's first counted edge earlier (at slow the first feedback period is a partial count of 2369 ps); spur's
  settling shorter (at 32 cycles the slow corner's drift check reads 3.90 uV a cycle against its 3 uV).
- model bench. Symptom: 1072 CPU s at typical (17.9 minutes, three times a run and three times again under
  fault_filter_zero_cap). Cause: it swept the bands as the vco bench does, ran 60 ns offset and 66 ns settling runs,
  a separate detector run, the cp bench's whole gain sequence and the vco_pn bench's whole phase-noise estimate.
  Fix: 503, 609 and 552 CPU s at typical, slow and fast (47% of before at typical, short of the quarter aimed at):
  the table keeps 16 bands x 5 points from their own operating points at 2 ps, counted over 0.7 to 1.05 ns with each
  zero crossing placed on a cubic through four samples (a straight line between two samples errs by up to 20 fs,
  0.8 MHz over that window); the early offsets run to 15 ns and count over 12 to 15 ns (within 0.05 MHz of the 40 to
  60 ns count at typical); band settling is the change 8 to 7 alone, referred to its own level over its last 5 ns
  (24.77 ns at typical either way) with a check that those 5 ns no longer move; the gain run drops counts 0 to 2 at
  0.6 V, which take their own dc current times count 3's gain-to-current ratio there (within 0.8% at typical), and
  gives the detector's reset pulse and edges from three cycles at zero error after its reads; the vco's own noise
  comes from vco_pn's lighter plan (8 kick phases, 32 frozen points, vreg not pushed since the model adds the
  regulator's own term) at band 7 and 0.6 V, taken to 9.92 GHz by the square of the frequency ratio (an estimate:
  97 fs of the jitter against 116 fs before). Every model row moved within a tenth of its margin (bw_max at slow the
  most: 2.250 to 2.299 MHz, 0.075 allowed); the planted filter fault still fails phase_margin (17.6 degrees at
  typical, development run). The gain deck is now the largest part (193 CPU s at typical).
- model bench, tried and not taken: one transient a band with vctrl stepped through its points read 7 to 19 MHz low
  on the later points (the varactor gates' bias relaxes over about 3 ns after each step); a 3 ps table moved 13 MHz
  and scattered KVCO by up to 2% from point to point; offsets counted on a 4 ps grid beat with it by up to 1.1 MHz;
  the gain run from an operating point failed Newton at count 0 and 0.3 V (kept its cold start); the gain from its
  extreme states alone gave the bandwidth 5% low at slow (a read moves 2 to 5% with its history, and a 2.5 us start
  with a 0.8 ns grid cut the pump's tail at slow); band settling on 6 ps stopped on a time step too small in the
  output buffer at slow; the settling end check failed at slow on 0.3 MHz of straight-line crossing noise until the
  crossings were placed on a cubic; dc holds of 1 and 1.5 us left the pump unsettled at slow (a test deck had run
  2 us unseen, so the shorter holds had looked safe); the phase-noise carrier deck at 128 points took 57 s at slow in
  gmin stepping at every .noise point (32 points: 14 s).
- vco_pn, reading its noise files. Symptom: about 35 s of Python a run. Cause: read_noise compared every device name
  with every other. Fix: each name's own separators are checked; the printouts are identical.
- CI run of commit df31642. Symptom: SIGNOFF PASS on both configurations, every row met, but 313.9 CPU-minutes and
  62.0 minutes in all against 250 and the lock bench's 27.6 minutes plus 12. Cause: the model bench still costs 9 to
  12 CPU-minutes a corner under CI's load and runs six times; the faults phase starts only when the last spec run
  ends (tx10 at fast, 12.0 CPU-minutes, ordered late by its rows) and its three model runs did not start together
  (fast after typical ended): 22.0 minutes of faults; and every bench reads 5 to 30% more CPU under the full load
  than alone (ldo_vco at fast 7.1 against 4.4, tx10 at fast 12.0 against 7.4). Fix: not yet; the next cuts are the
  model's gain run (193 CPU s at typical alone) and the tx10 and ldo_vco runs, and a fault aimed at a row whose bench
  is cheaper than the model's whole fit cannot be had while the specification ties the filter fault to a model row.
- time-outs after the CI run of commit df31642. Symptom: read against a machine 1.7 times slower, the lock (27.6 of
  55 minutes), model (13.0 of 20), tx10 (12.0 of 20), div (9.1 of 20), cp (4.0 of 10) and logic (3.9 of 10) benches
  would keep under a third of their time-outs in hand, and the model bench would run past its own. Cause: the
  time-outs were set at twice each bench's time alone, before CI's full load (5 to 30% more) was measured. Fix: each
  time-out is at least 2.55 times the bench's slowest wall time in that run (lock 75, model and tx10 35, div 25, cp and
  logic 15 minutes); not yet run in CI.
