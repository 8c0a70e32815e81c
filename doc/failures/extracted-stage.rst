Extracted stage shows an offset and memory that the schematic does not
======================================================================

The second drawing of the stage passes DRC and LVS, and its extraction puts 9.7 fF on A, 8.4 fF on X,
8.1 fF on Y and 10.1 fF on B of each half, with the two halves equal to 0.01 fF. Run in the stage bench
at tt and 40 MS/s (development run of 2026-12-20, extracted), it gives a gain of 1.834 but a residue
offset of -46 mV, a residue deviation of 1.58%, 6.4 mV of memory and 1.3 mV on the DR5 calibration-input
check, where the schematic gives 1.747, -0.004 mV, 0.075%, 0.50 mV and 0.03 mV. At ss_cold the extracted
stage gives 1.775 and 2.14%.

With a zero differential input the extracted run ends the sample phase with both halves equal (A at
0.8956 and 0.8955 V, X at 0.7992 V in both), but in amplify A of the two halves sits 47 mV apart and
X 22 mV apart. At the sampling edge the stage's inputs take a 50 mV differential kick that the
schematic run does not show (inp 0.863 V against inn 0.912 V, where the schematic keeps both at
0.823 V), and the DAC node B moves about a nanosecond later than in the schematic.

The likely cause is the order of the clock edges inside the drawn stage: the comparators' kickback
appears to reach the capacitors before S1 and S2 have opened. The extraction supports it. The early
phase PSE and PSEB carry 163 and 166 fF of wire, against 15 fF on PS and 42 fF on PSB, which clock the
comparators, and the internal S3/S4 enable (the NOR3 output SAMPLE_IN, with a 1 um NMOS pull-down)
carries 165 fF. The stage inputs carry 162 fF each, a third of the previous follower's planned load.
All of them run the full 184 um width of the cell in the shared channel. This is not confirmed by a
run with those loads removed. Until it is found and fixed, the core's stage rows and
the converter keep simulating the schematic with its estimated wire loads, and the drawn stage is judged
on its own in `signoff/stage.toml` (DRC, LVS and the extracted gain).
