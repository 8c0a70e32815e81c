Node A sits 50 to 80 mV above the voltage plan
==============================================

The stage runs at ss_cold (1.14 V, -20 C, 40 MS/s) miss the residue-deviation limit of 0.2% of full
scale. Node A averages 0.27 to 0.30 V in amplify instead of the planned 0.22 V, the follower output
reaches 0.98 to 1.01 V and the current source keeps only 0.12 to 0.16 V, so the follower's gain falls
at the top of the swing.

The cause is the follower's gate charge. S7 ties source to gate while sampling, and when the follower
turns on its source rises by Vsg, so Cgs * Vsg (about 5.5 fC) moves onto the floating node A and lifts
it by about 50 mV. Charge injection of S1, S2 and S0 adds the rest.

Attempts, all at ss_cold and 40 MS/s on the schematic (stage bench, development runs of 2026-12-19):

- First cut: gain 1.712, deviation 0.59%, A at 0.301 V, current-source headroom 0.125 V.
- A 3.6 fF capacitor from A to the falling PAB line, with S0 made smaller: A fell to 0.27 V and the
  headroom rose to 0.156 V, but the added capacitance on A cut the gain to 1.665, below the 1.70 limit,
  and the deviation stayed at 0.47%. The capacitor was taken out again.
- Comparators moved to fire at the end of the sample phase (see the review table, R2): deviation at tt
  fell from 0.237% to 0.211%; ss_cold is limited by the headroom as before.

The row stays open. The next step is a lower follower Vsg at ss_cold, either a wider follower with a
compensating charge on A that does not load it, or a reference set shifted with the corner.
