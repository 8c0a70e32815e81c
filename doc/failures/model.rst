Real-number model misses its SNDR and agreement rows at the slow corners
=========================================================================

The model bench (``benches/model.py``) runs a short clocked residue run of the stage, a clocked SHA run
into a real stage 1, an operating point for C, Cp, Cx and A_sf, and the noise decks, then converts with
``palpump_model`` and the back end's RTL in one Icarus run. Three rounds were needed to make it describe
the transistors, and the slow corners are still open. All figures are model bench runs of 2026-12-20 at
40 MS/s on the drawn stage (extracted), against the converter bench's 64-point record on transistors
(47.9 dB at tt, 45.4 dB at ss_hot and 48.3 dB at ss_cold, schematic stage).

.. list-table::
   :header-rows: 1

   * - Round
     - Change
     - SNDR, tt / ss_cold / ss_hot
     - Gain error, tt / ss_cold / ss_hot
   * - 1
     - SHA gain and a cubic fitted to 9 samples of a 19 MHz tone; gain predicted from C, Cp, Cx (admittances at the amplify operating point) and A_sf (DC transfer)
     - 39.1 / 31.7 / not run dB
     - +0.28 / +1.61 / not run %
   * - 2
     - SHA transfer fitted to 17 stepped levels with the previous sample and stage 1's previous decision as terms; A_sf fitted over node A's actual span
     - 34.5 / 33.7 / 30.1 dB
     - +0.46 / +2.20 / +2.94 %
   * - 3
     - the SHA deck's load on stage 1's outputs cut from 0.5 pF to the 60 fF that stage 2 presents while it amplifies
     - 46.6 / 45.1 / 40.7 dB
     - +0.91 / +3.03 / +3.88 %

Round 1 read the SHA's memory as distortion. Round 2 separated the two and showed that the deck's SHA
output was still 12.6 mV (tt) to 26.8 mV (ss_hot) from its final value when stage 1 sampled. The cause,
found in round 3, was the deck itself: it loaded stage 1's outputs with 0.5 pF as a stand-in for stage
2, but stage 1's S7 ties its output to node A while it samples, and stage 2 is then amplifying with its
input switches open. The SHA's follower had to move 0.5 pF still at the previous residue. With 60 fF
the deck's SHA matches a run of the whole core to 0.37 mV rms (memory 0.0067, a decision step of
-0.25 mV, against -0.26 mV in the core).

What remains:

- the gain prediction has no settling factor. The clocked follower is 0.5% (tt) to 1.6% (slow corners)
  below its DC gain at 40 MS/s, with a tail time constant of 2 to 2.5 ns where the output conductance and
  load at 100 MHz give 1.0 ns. The pump's u from admittances is also 1.3% under the clocked u at tt,
  10 MS/s, most likely from the charge of S3, which depends on the input level;
- at ss_hot the stage's own gain and memory at 40 MS/s (the stage rows' open items) bring the record
  SNDR to 41.9 dB against 45.4 dB on transistors.

The next round builds the settling factor from the follower's gm with its full load at low frequency,
and adds the input switch's charge to the pump's u.
