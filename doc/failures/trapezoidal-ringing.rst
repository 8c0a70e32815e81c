Residue deviation read the solver's trapezoidal ringing
=======================================================

At tt and 10 MS/s, where every node settles, the stage bench gave a residue deviation of 0.256% against
0.2% (schematic, development run of 2026-12-20). Most of the 64 levels lay within 0.3 mV of the fitted
line, but single levels stood 0.5 to 1.5 mV off it in no smooth pattern, and node A showed the same
points, so the follower was not the cause.

The waveforms showed a point-to-point oscillation of about 0.5 mV on the stage output and 5 mV on the
logic lines through the whole amplify phase, which is the trapezoidal rule ringing on the stiff clock and
switch edges. The residue is read at one instant, so each level picked up a different part of it.

The stage bench now integrates with the gear method. The same netlist then gives 0.051% at tt and
10 MS/s and 0.064% at tt and 40 MS/s (against 0.256% and 0.142% with the trapezoidal rule), at about
40% more CPU time a run.
