Stage does not settle at 40 MS/s
================================

The stage bench at 40 MS/s (schematic, runs of 2026-12-19) shows 1.6 mV of memory at tt and 3.4 to
4.8 mV at the slow corners, where a held input and the same input after a full-scale step should give
the same residue within 0.6 mV. At 10 MS/s the same bench gives 0.01 to 0.04 mV at every corner, and the
residue deviation falls from 0.23% to 0.19% at tt and to 0.01 to 0.02% at the fast corners.

The follower (30 uA, gm about 0.3 mS at tt) drives the next stage's two capacitors through its input
switches in roughly 1.7 ns of time constant, and the sampling network adds its own, so 11 ns of phase
leaves a history-dependent error at the slow corners. The gain and common-mode rows at 40 MS/s carry
the same error.

Not fixed yet. More follower current at MODE = 1 (the power rows have room) and a lower-resistance
S3 and S1 path are the next steps, traded against node A's headroom at ss_cold.
