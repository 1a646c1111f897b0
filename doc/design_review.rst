Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below is a failing case
that was worked through by hand; the plan was changed where the case held. Severity is *high* where the case stops
the loop from locking or a binding row from being met, *medium* where a row is met only without margin.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The feedback count synchronised into clk80 reads only the beat of 77 to 86 MHz against 80 MHz, so every search
       step reads "too slow" and the search ends at code 0.
     - high
     - Counter in the fb_div4 domain, gated from clk80 through a synchroniser, frozen count returned with a
       synchronised done flag, time-out reads a dead VCO as 0.
     - cocotb search bench (`logic`)
   * - R2
     - One count of fvco/256 against a band reach of about 50 MHz leaves about 35% of targets railing the loop.
     - high
     - Count both edges (fvco/512), count the neighbour and keep the nearer band, bands span step + 2 counts + 10 MHz.
     - vco bench span and step per band; cocotb target sweep (`logic`)
   * - R3
     - 32-cycle frequency windows cannot see an in-band error, so lock is flagged whatever the phase.
     - high
     - Lock detector cell sampling up and dn on a delayed reference edge.
     - lockdet bench; cocotb lock and loss-of-lock cases (`logic`)
   * - R4
     - C1/(C2 + C3) = 10 holds phase margin near 54 degrees, under the row.
     - high
     - C1/(C2 + C3 + varactor) at least 20.
     - linear loop check in the tests
   * - R5
     - Icp x KVCO spread of the bank alone is 1.4 before the varactor ripple and the corners.
     - medium
     - Icp steps about 12% per count of (b3 b2); spread within 1.8:1.
     - vco bench KVCO per band, pump bench currents per count
   * - R6
     - 1.3-step bands lose overlap at slow, where cap_cmim is 1.1x.
     - medium
     - Bands span at least 1.6 steps at every corner.
     - vco bench overlap at every corner
   * - R7
     - The pump's up side has 240 mV of headroom at vdd 1.14 V and vcp 0.9 V.
     - high
     - Switches at the sources and a replica branch held at vcp.
     - pump bench at every corner
   * - R8
     - Benches that use bias outputs without the bias block need ideal sources.
     - medium
     - Bandgap and bias in every bench that uses their outputs.
     - instance lists of the vco, div and lock decks
   * - R9
     - A 2.5 mA output pair cannot make 300 mV into 100 fF at 9.97 GHz.
     - medium
     - 3 mA and at least 200 mV per side.
     - output buffer bench
   * - R10
     - The cold-start sum left out the final count.
     - low
     - Five counts in the budget, 22.8 us.
     - model cold start with the RTL in cocotb (`model`)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The lock detector samples up and dn on the delayed reference edge only. When the feedback edge leads by
       1 ns, dn rises first and the reset clears both before the sample, so a lead reads as no error and lock can be
       flagged during pull-in.
     - high
     - The lock detector takes fb as well, samples up on the delayed reference edge and dn on an equally delayed
       feedback edge, and sets its sticky bit from either.
     - lockdet bench at both signs of phase error
   * - S2
     - A divider that meets 9.97 GHz but not the VCO's top frequency misreads the count when the search tries a high
       band, and the search and the loop run away to code 0.
     - high
     - The divider chain must divide correctly up to the VCO's highest frequency (code 0, control at the pump's
       upper limit) at every corner.
     - div bench against the vco bench's top frequency
   * - S3
     - A band calibrated at one temperature leaves about 5 MHz for drift; 145 K of die warming can move the VCO by
       about 14 MHz and push vctrl out of 0.3 to 0.9 V.
     - medium
     - The VCO's drift at a fixed code over -40 to 105 C is added to the minimum band span, with a row that keeps the
       code chosen at one extreme and checks vctrl at the other.
     - drift bench, row vco_temp_hold
   * - S4
     - No bench measures the analog start-up time that the cold-start budget assumes, and a bandgap resting in its
       zero state would pass every row.
     - medium
     - Step the enables on transistors from a discharged state at each corner, and take the measured frequency
       settling into the model and the sequencer's waits.
     - supply start-up bench; model bench (supply start and tap settling from a discharged state) and the sequencer
