Stage misses its residue row at the slow corners, 40 MS/s
=========================================================

At ss_cold and ss_hot in the 40 MS/s mode the stage bench still gives a residue deviation above 0.2% of
full scale, and the current source keeps less than its planned 50 mV of saturation margin at the top
of the swing. Every other stage row holds there, and tt, the fast corners and the 10 MS/s mode pass the
residue row (schematic runs of 2026-12-20).

Three causes add up, each measured in the stage bench:

- Node A's common mode. The input common mode now comes from a replica of the stage's own follower at
  the converter's fixed point, which is 0.92 V at ss_cold, so A averages 0.32 to 0.35 V in amplify.
  Charge conservation gives A's mean as VCMD / (u - 1) plus (u - 2) / (u - 1) of the input common mode,
  plus about 20 mV of follower turn-on charge. With Vsg at 0.58 V the follower output reaches 1.02 to
  1.05 V on a 1.14 V supply.
- Memory. The reset switch SR did not finish lifting the next stage's A and B within the 0.8 ns reset
  pulse, so the follower's last settling step depends on the previous residue.
- The trapezoidal rule's ringing, which inflated every residue figure (design failure note on the
  trapezoidal ringing).

Attempts, ss_cold and 40 MS/s unless stated (schematic with estimated wire loads, stage bench):

.. list-table::
   :header-rows: 1

   * - Change
     - Gain
     - Residue deviation
     - Memory
     - Current-source margin
   * - First cut (30 uA, 8 um follower, C = 200 fF)
     - 1.688
     - 0.494%
     - 3.38 mV
     - not printed
   * - Follower current and width 1.8 times (54 uA, 14.4 um), fixed-point input
     - 1.690
     - 0.52%
     - 1.39 mV
     - -47 mV
   * - and SR 2 um
     - 1.682
     - 0.57%
     - 0.74 mV
     - -50 mV
   * - and S3, S4 twice as wide
     - 1.667
     - 0.91%
     - 1.05 mV
     - -68 mV
   * - and current source twice as wide (72 um, bias diode 20 um), gear
     - 1.692
     - 0.43%
     - 0.79 mV
     - -36 mV
   * - and C = 250 fF, SR 4 um (kept)
     - 1.713
     - 0.32% (ss_hot 0.22%)
     - 1.80 mV (ss_hot 2.47 mV)
     - -7 mV
   * - and a 28.8 um follower at 54 uA (dropped)
     - 1.646 (C = 200 fF)
     - 0.71%
     - 0.66 mV
     - -64 mV
   * - and 18 um follower at 68 uA (dropped)
     - 1.701
     - 0.32% (ss_hot 0.23%)
     - 1.66 mV
     - -24 mV
   * - and SR 6 um at 0.13 um (dropped)
     - 1.706
     - 0.34% (ss_hot 0.26%)
     - 1.10 mV
     - -13 mV

The kept design gives 1.747, 0.075% and 0.50 mV at tt. What is left at ss_cold is the compression of
the largest residues at the top of the swing (about 2 mV at full scale) and about 1 mV of memory. Both
need more headroom at the follower output, which the reference levels and the 1.14 V supply do not
leave. A lower VCMD or a follower with a lower Vsg would change the plan's voltage table, so the row stays
open.

Drawn stage, current-source width (development runs of 2026-12-20, extracted stage, 40 MS/s, the
sign-off run's decks with the follower's current source changed in copies of the netlists):

.. list-table::
   :header-rows: 1

   * - Change
     - Gain (ss_cold, ss_hot)
     - Residue deviation (ss_cold, ss_hot)
     - Memory (ss_cold, ss_hot)
     - Current-source margin (ss_cold, ss_hot)
   * - none (sign-off run)
     - 1.702, 1.702
     - 0.322%, 0.438%
     - 3.43, 4.39 mV
     - -23, -26 mV
   * - current source and bias diodes twice as wide, same current
     - 1.708, 1.708
     - 0.310%, 0.432%
     - 3.44, 4.43 mV
     - -13, -15 mV
   * - current source and bias diodes at half the length
     - 1.677, 1.679
     - 0.309%, 0.462%
     - 3.39, 4.35 mV
     - -9, -14 mV

A lower saturation voltage buys only 10 mV of margin, because the top of the swing sits on S6 and the
source's own drop as well, and leaves the memory where it was, so the memory at the slow corners does
not come from the current source leaving saturation. The shorter length also lowers the follower's gain
through the source's output conductance and takes the stage gain below 1.70. Neither was kept.

Where the memory comes from (the sign-off run's ss_cold stage run, 40 MS/s, read again). In the memory
sequence the bench's input node itself is sampled 1.8 mV differently after -FS than after +FS, which
the stage's gain of 1.7 makes into most of the 3.4 mV. Node A is lifted towards VDD by SR during the
0.8 ns reset pulse and reaches only 1.05 to 1.12 V, depending on where the previous amplify phase left
it; the input then pulls A down through the source's 2 kOhm, S3 and S1 (the charge of C1 flows through
S1 to VCMX), with a time constant of about 2.2 ns at ss_cold, so about 1% of the start's dependence on
the last sample is left at the sampling instant. A wider reset pulse (the clock generator's reset RC
with twice and three times the capacitance, development runs of the same decks):

.. list-table::
   :header-rows: 1

   * - Reset pulse
     - Gain (ss_cold, ss_hot)
     - Residue deviation (ss_cold, ss_hot)
     - Memory (ss_cold, ss_hot)
   * - 0.8 ns at tt (sign-off run)
     - 1.702, 1.702
     - 0.322%, 0.438%
     - 3.43, 4.39 mV
   * - RC capacitance doubled
     - 1.694, 1.693
     - 0.274%, 0.280%
     - 1.85, 2.43 mV
   * - RC capacitance tripled
     - 1.684, 1.682
     - 0.281%, 0.239%
     - 1.02, 1.50 mV

The memory falls as the lift completes, but the shorter time left for sampling lowers the gain below
1.70 at both slow corners, and the residue deviation stays above 0.2%. Faster sampling (wider S1, S2,
S3 and S4, or a stronger previous follower) would have to come first, and each of those adds parasitic
capacitance on A, X or Y, which costs gain where the margin is 0.002. Not kept.
