Whole converter at 10 MS/s converts to 16 dB
============================================

The sign-off run of 2026-12-20 was the first to complete the whole converter at 10 MS/s on the present
deck, and the first with the drawn stage. At tt it gives 16.2 dB calibrated and 15.7 dB uncalibrated,
where the same deck at 40 MS/s gives 47.2 dB. The calibration itself looks sound (weights 190, 104, 57,
31, 17, 9.3, 5, 3 and 1.5 flash steps, in the ratios of stage gains near 1.80, which the stage bench
measures at 10 MS/s), but the -1 dBFS tone spans only the codes 47 to 209 and the uncalibrated SNDR is
as low as the calibrated one, so the error is in the record itself rather than in the weights. Stage 1's
input common mode reads 0.69 V against 0.79 V at 40 MS/s. The power, 0.68 mW, meets its row.

Not yet known: whether the SHA, a stage or the decision read-out at 100 ns per cycle is at fault. The
next step is to fit the SHA's held samples and each stage's residue in that run's table against their
inputs, as the model bench does at 40 MS/s, and to compare the 10 MS/s stage bench (which meets its
rows at every corner) with stage 1 in the core.
