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
