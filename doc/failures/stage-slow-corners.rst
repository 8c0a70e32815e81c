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
