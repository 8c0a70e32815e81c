Whole converter at 10 MS/s converts to 16 dB
============================================

The sign-off run of 2026-12-20 was the first to complete the whole converter at 10 MS/s on the present
deck, and the first with the drawn stage. At tt it gives 16.2 dB calibrated and 15.7 dB uncalibrated,
where the same deck at 40 MS/s gives 47.2 dB. The calibration itself looks sound (weights 190, 104, 57,
31, 17, 9.3, 5, 3 and 1.5 flash steps, in the ratios of stage gains near 1.80, which the stage bench
measures at 10 MS/s), but the -1 dBFS tone spans only the codes 47 to 209 and the uncalibrated SNDR is
as low as the calibrated one, so the error is in the record itself rather than in the weights. Stage 1's
input common mode reads 0.69 V against 0.79 V at 40 MS/s. The power, 0.68 mW, meets its row.

A look at that run's table narrows it down. The SHA is sound: its held output at stage 1's sampling
instants is a clean sine of 0.241 V amplitude, 0.01 mV rms from the fit. Stage 1 is not: its decision
lines stay low (DP1 is high in 1.4% of the record and DN1 never), so it decides 0 for every sample,
where stages 2 to 9 decide +1 and -1 about a third of the time each. Stage 1 is the only stage fed by
the SHA, whose output common mode is 0.69 V at 10 MS/s (its follower runs at 7.5 uA) against 0.79 V at
40 MS/s and 0.72 to 0.93 V from a stage follower, so the comparators' input common-mode range at the
quarter tail current is the likely cause. Not yet checked: the comparators of stage 1 at 0.69 V and
MODE = 0 on their own, and which fix is cheaper (the SHA's output level at 10 MS/s, or the comparators'
range).

Cause and fix
-------------

A twelve-cycle run of the same deck at tt, 10 MS/s, saving stage 1's comparator nodes, found the cause
(development run of 2026-12-20). Stage 1's comparators fire when P2 ends, and P1 begins about 0.5 ns
later. With P1E the SHA clamps its follower's gate to VCMD and ties the output to it, so both SHA
outputs fall from 0.69 V to 0.15 V within 0.4 ns and turn the comparators' NMOS input pair off. At a
quarter of the tail current, the comparators' drain nodes had fallen only from 1.2 V to 1.25 V (after
the clock's kick) by then, so the hold devices kept both outputs low: every sample read 0. The later
stages are not hit, because a stage's output is lifted towards VDD by its reset when its next phase
starts, which keeps the next comparator's pair on. At 40 MS/s the drain node reaches 0.5 V just before
P1E rises (tt, 16-cycle run of the same deck); the comparator deck, with the input held, gives 0.53 ns
at a quarter of the current and 5 mV beyond the threshold.

The clock generator now widens the gap between the phases at MODE = 0 only: each phase also waits for
a delayed copy of the other, gated off by MODE = 1. In an eight-cycle run with a first delay (an RC of
rppd and MIM, a 2.8 ns gap), stage 1's comparators decided 2.2 ns after they fired, 0.5 ns before P1E
rose, and stage 1's decisions followed the tone. The delay was then lengthened for margin at the slow
corners, where the comparators are slower. The stage bench at tt, 10 MS/s, did not change with the
wider gap: gain 1.796 against 1.798, residue deviation 0.086% against 0.087%, common-mode shift 18.8%
against 18.9%.

The stage bench at ss_cold, 10 MS/s, then stopped with "timestep too small" 5 ns after the first CLK
edge, and again at 0.71 us with two inverters behind the RC: the solver had grown its step to 1.2 to
1.4 ns along the slow RC ramp and stepped into the gate's sudden edge. The delay is now a chain of seven
inverters with 1.1 um channels, whose edges overlap, so something moves all through the delay. The gap
at 10 MS/s is 4.58 ns at tt, 4.59 ns at ff_hot and 4.83 ns at ss_cold, and 0.48 ns at 40 MS/s, where it
was 0.45 ns (clock generator deck; the three-input NOR of the non-overlap latch adds 28 ps).
