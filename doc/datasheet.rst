palpump datasheet
=================

palpump is an 8-bit pipelined ADC core for a receiver's I/Q baseband on IHP SG13G2. It converts at
40 MS/s, or at 10 MS/s with a quarter of the bias current. A front-end sample-and-hold, nine 1.5-bit
charge-pump stages and a 2-bit flash give 21 raw decisions. The back end weights them after a
foreground calibration that forces each stage's DAC with its input shorted.

The stage is drawn, and every stage figure, the noise estimate, the model's stage runs and the whole
converter simulate its extraction (capacitance only) with the other blocks on their schematics
(transistors with estimated wire loads). The model and the back end are SystemVerilog. Each figure
names the run that made it and whether it comes from the extracted stage, the schematic or the model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - VINP, VINN
     - analog in
     - 0.6 V peak-to-peak differential, common mode 0.60 V
   * - CLK
     - in
     - 40 MHz (MODE = 1) or 10 MHz (MODE = 0), 50% duty
   * - MODE
     - in
     - 1 = 40 MS/s, 0 = 10 MS/s
   * - IREF
     - in
     - 10 uA into the pin
   * - VRP, VCMD, VRN
     - reference
     - 0.30, 0.15, 0.00 V
   * - VCMX
     - reference
     - 0.80 V
   * - VSH
     - reference
     - 0.70 V
   * - CAL1 to CAL9, FDP, FDN
     - in
     - stage under calibration (one-hot) and its forced code
   * - DP1 to DP9, DN1 to DN9
     - out
     - decision D = +1, 0, -1 as (DP, DN) = (1, 0), (0, 0), (0, 1)
   * - T0 to T2
     - out
     - flash thermometer code, thresholds -Vref/2, 0, +Vref/2

Timing
------

Phase 1 (P1) follows CLK high and phase 2 (P2) CLK low, each delayed by the clock generator (about
1.2 ns at tt). The SHA samples in P1. Odd stages sample in P2 and amplify in P1, even stages the
reverse, and the flash samples stage 9 in P1. A comparator fires when its stage's sample phase ends
and holds its decision through amplify. The decision latch is transparent during amplify. At MODE = 0
the gap between the phases is 4.6 ns at tt (0.48 ns at MODE = 1), so that the comparators, at a
quarter of their tail current, decide before the block ahead of them leaves hold.

.. list-table::
   :header-rows: 1

   * - Signal
     - Valid at the core's pins
     - Read or changed by the back end
   * - DP, DN of an odd stage
     - from about 1.5 ns into P1 until the next P1 starts
     - read on the falling edge of CLK
   * - DP, DN of an even stage, T0 to T2
     - from about 1.5 ns into P2 until the next P2 starts
     - read on the rising edge of CLK
   * - CAL1 to CAL9, FDP, FDN
     - CAL is taken while the stage samples, the forced code while it amplifies
     - changed on the rising edge of CLK
   * - CODE
     -
     - changes on the rising edge 10.5 cycles after the SHA sample it codes

For SHA sample k (taken at the end of P1 of cycle k), an odd stage j holds its decision in the P1 of
cycle k + 2 + (j - 1)/2, an even stage j in the P2 of cycle k + 1 + j/2, and the flash in the P2 of
cycle k + 6. The back end aligns the 21 decisions of one sample before it weights them.

A change of CAL or the forced code falls inside some stage's sample or amplify phase, so the back end
drops every conversion that a change overlaps (one for an odd stage, two for an even one) and averages
only conversions of samples taken wholly after it.

Calibration and code
--------------------

Stage i is calibrated with its input shorted to VCMX and its code forced to -1, 0 and +1, from stage 9
back to stage 1, in the bank of the present mode. B(d) is the mean back-end value of the later stages
and the flash at setting d, with the weights already found. The weight is w = (B(-1) - B(+1)) / 2 and
the offset B(0). The code is 128 + 128 S / (k w1), rounded and saturated at 0 and 255, where S sums D
times weight over the stages plus the flash value. The scale k is u_nom times the SHA's nominal gain,
2.15 x 0.89 = 1.91, so that 0.6 V peak-to-peak differential at VINP, VINN spans the codes 0 to 255 at
tt. The full scale moves with u and the SHA's gain over corners (see Results).

Each setting is held for 8 + 2^n cycles, of which 2^n conversions are averaged, so a calibration takes
9 (3 (8 + 2^n) + 1) cycles: 252 cycles (6.3 us at 40 MS/s) for n = 0 and 657 for n = 4. The back end
(``rtl/``) keeps a bank of weights for each mode and starts both at the weights of an ideal gain-of-two
pipeline.

The weights hold for the temperature and supply at which they were found. Weights found at 27 C and
1.2 V and kept at 85 C and 1.14 V give less than 44 dB at tt, 40 MS/s, so the calibration is run again
after a change of temperature or supply.

.. list-table::
   :header-rows: 1

   * - Back-end port
     - Direction
     - Function
   * - CLK, RST_N
     - in
     - the core's clock; asynchronous reset, active low, released on the second rising edge
   * - MODE
     - in
     - selects the weight bank, as at the core
   * - DP, DN, T
     - in
     - the core's decisions and flash code
   * - CAL_START
     - in
     - a one-cycle pulse starts the calibration of the present mode's bank; run after power-up and after
       a change of temperature or supply
   * - CAL_AVG_LOG2[3:0]
     - in
     - n, the conversions averaged for each setting are 2^n
   * - CODE_SCALE[11:0]
     - in
     - k, unsigned with 10 fraction bits (1.91 is 1956)
   * - CAL[9:1], FDP, FDN
     - out
     - to the core
   * - CAL_BUSY, CAL_FAILED
     - out
     - a calibration is running; the last one stopped early and left both banks as they were
   * - CODE[7:0], CODE_VALID
     - out
     - the output code; low while calibrating, for 12 cycles after a mode change and 42 cycles after reset
   * - WEIGHT_SEL[3:0], WEIGHT_BANK, WEIGHT[20:0], OFFSET[20:0]
     - in, in, out, out
     - read-back of a stage's weight and offset, registered one edge later; signed, 9 fraction bits,
       in flash steps (Vref/2)

A mode change during calibration stops it on the second rising edge after MODE changes. CAL, FDP and
FDN go low, CAL_FAILED is set and neither bank changes, because a run writes its bank only after
stage 1. A weight that comes out zero, negative or out of range ends a run in the same way. Reset returns
both banks to the ideal weights. The weighted sum is held with 9 fraction bits of a flash step, so one
weight step is about 0.001 LSB of the output at tt.

Results
-------

The tables below give the main figures of the committed design, in which S1 and S2 sit on a boosted
line and C is 275 fF. The stage rows at every corner and mode, the drawn stage's memory, the noise
estimate at ss_hot, the model at the slow corners and the converter at every corner at 40 MS/s and at
tt at 10 MS/s come from `signoff sim` runs of 2026-12-22 on the committed circuit: the stage bench with
stage 1 behind the SHA, a 32-level sweep and the drawn stage extracted. Figures marked "before the
boosted line" come from the same benches on the stage with S1 and S2 as transmission gates and
C = 250 fF: the stage under mismatch (`signoff sim` runs of 2026-12-22 on commit eff521b), and the SHA
on its schematic and noise at tt (`signoff sim` runs of 2026-12-21 on commit 862473e). Figures marked
"before the SHA change" come from the sign-off run of 2026-12-21 on a clean clone of commit a8b4690
(91 minutes of CI wall time), whose SHA follower was 8 um at 30 uA and whose stage bench drove a stage
from a held level. The back end's figures are from that run too, and do not depend on either change.
The generated table after them gives every row of the specification at every corner and mode from
that sign-off run. Calibrated figures carry the uncalibrated figure beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Stage gain, 40 MS/s
     - 1.759 (tt), 1.720 (ss_hot), 1.724 (ss_cold), 1.759 (ff_hot), 1.761 (ff_cold); 1.695 at ss_hot before the boosted line
     - 1.70 to 1.95
     - stage bench, stage 1 behind the SHA, extracted
   * - Stage gain, 10 MS/s
     - 1.809 (tt), 1.820 (ss_hot), 1.823 (ss_cold), 1.784 (ff_hot), 1.789 (ff_cold)
     - 1.70 to 1.95
     - stage bench, stage 1 behind the SHA, extracted
   * - Residue deviation, 40 MS/s
     - 0.089% (tt), 0.446% (ss_hot), 0.474% (ss_cold), 0.046% (ff_hot), 0.019% (ff_cold); 0.575% (ss_hot) and 0.384% (ss_cold) before the boosted line
     - at most 0.2% FS
     - stage bench, stage 1 behind the SHA, extracted
   * - Residue deviation, 10 MS/s
     - 0.090% (tt), 0.082% (ss_hot), 0.071% (ss_cold), 0.024% (ff_hot), 0.050% (ff_cold)
     - at most 0.2% FS
     - stage bench, stage 1 behind the SHA, extracted
   * - Output common-mode shift
     - 17.1% and 18.3% (tt, 40 and 10 MS/s), 15.2% and 17.1% (ss_hot), 15.2% and 17.1% (ss_cold), 18.3% and 18.3% (ff_hot), 18.6% and 18.9% (ff_cold); 20.12% at ff_cold, 10 MS/s, before the boosted line
     - at most 20%
     - stage bench, stage 1 behind the SHA, extracted
   * - Stage under mismatch, tt, 8 samples a mode, before the boosted line
     - gain 1.739 to 1.742 and 1.795 to 1.796; residue deviation 0.117% to 0.140% and 0.033% to 0.074%, with 0.213% in sample 4 at 40 MS/s; common-mode shift 17.3% to 17.7% and 18.5% to 19.0% (40 and 10 MS/s)
     - as above
     - stage bench, stage 1 behind the SHA, extracted
   * - Stage memory, 40 MS/s
     - 0.93 mV (tt), 4.78 mV (ss_hot), 2.82 mV (ss_cold), 0.43 mV (ff_hot), 0.17 mV (ff_cold); 5.33 mV (ss_hot) and 3.06 mV (ss_cold) before the boosted line
     - 0.6 mV (plan)
     - the drawn stage's deck of the stage bench (16 levels, then the memory sequence), stage 1 behind the SHA, extracted
   * - Boosted line of S1 and S2
     - 1.52 V (ss_cold), 1.57 V (ss_hot), 1.64 V (tt) and 1.31 V (ff_hot) at the sampling instant, 40 MS/s; at ff_hot the charging NMOS leaks T into VCMX while the line is high. The booster's discharge NMOS holds 46 to 65 mV above VDD and a junction is forward-biased by 181 to 289 mV at some instant, worst at start-up (68 to 76 mV later), at every corner and mode
     - none above VDD, none forward-biased (project rows)
     - stage bench, stage 1 behind the SHA, extracted
   * - Input-referred noise at 85 C
     - 0.154 LSB rms at ss_hot, 40 MS/s; 0.151 and 0.156 at tt (10 and 40 MS/s) before the boosted line; 0.151 to 0.164 over the corners and modes before the SHA change
     - at most 0.3 LSB rms
     - noise bench, estimate from .noise and kT/C
   * - SHA tracking error, full-scale tone near Nyquist
     - 0.09 mV at tt, at most 0.40 mV (ss_hot, 40 MS/s)
     - 0.6 mV (project row)
     - SHA bench, schematic
   * - SHA hold drift, ff_hot
     - 0.032 mV (40 MS/s), 0.168 mV (10 MS/s)
     - 0.25 mV (project row)
     - SHA bench, schematic
   * - SHA switch stress and junctions
     - 58 to 190 mV above VDD across some device and junctions forward-biased by 183 to 250 mV at every corner, worst in the first four cycles; 37 to 66 mV and 54 to 96 mV after them
     - none above VDD, none forward-biased
     - SHA bench, schematic
   * - Calibrated SNDR, model, 40 MS/s, 4096 points
     - 47.2 dB at ss_cold (SFDR 63.1 dB, 27.4 dB uncalibrated), 45.2 dB at ss_hot (SFDR 59.6 dB, 26.0 dB uncalibrated); 46.4 and 43.7 dB before the boosted line; before the SHA change 47.0 dB at tt (26.4 dB uncalibrated, SFDR 66.8 dB), 46.9 and 47.5 dB at the fast corners and 47.3 to 47.7 dB at 10 MS/s
     - at least 44 dB at the slow corners; SFDR 60 dB (stretch)
     - model bench
   * - Model against transistors, stage gain
     - 2.52% (ss_cold), 2.67% (ss_hot) at 40 MS/s; 2.25% and 3.10% before the boosted line; before the SHA change 0.65% (tt), 0.32% and 0.36% (fast corners) at 40 MS/s and 0.45% to 0.76% at 10 MS/s
     - at most 1%
     - model bench
   * - Back end
     - logic bench 0 failures in 17 cases; 0 unknown outputs after reset; recorded transistor calibration reproduced exactly
     - 0 failures, 0 unknown outputs
     - Icarus, RTL with the model
   * - Back end, OpenROAD flow at 25 ns
     - 0 violations, setup slack +2.70 ns, hold slack +0.111 ns (slow and fast corners, 5% derate)
     - no violation, no negative slack
     - stock flow, routed

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Calibrated SNDR, 40 MS/s, -1 dBFS at 31/64 fs, 64 points
     - 47.4 dB at tt (28.4 dB uncalibrated), 44.3 dB at ss_hot (25.7), 46.6 dB at ff_hot (27.5), 47.9 dB at ff_cold (28.6); 43.75 dB at ss_cold (27.0) misses; before the boosted line 47.8 dB at tt, 44.7 dB at ss_cold and 43.9 dB at ss_hot
     - at least 44 dB
     - converter bench, whole core, drawn stage extracted, in-run calibration with one conversion a setting
   * - Calibrated SNDR, tt, 40 MS/s, mismatch
     - 45.7 dB and 46.8 dB (two samples, before the SHA change; not rerun since)
     - at least 44 dB
     - converter bench
   * - Calibrated SNDR, tt, 10 MS/s
     - 49.7 dB (32.2 dB uncalibrated); 49.7 dB (31.7 dB uncalibrated) before the boosted line, with the clock generator's wider phase gap at 10 MS/s; 16.2 dB before that gap (design failure note on the 10 MS/s converter). At the other corners, before the SHA change and outside the sign-off run (`signoff sim` runs of 2026-12-21): 48.5 dB at ss_hot (31.8), 48.3 dB at ss_cold (31.9), 47.2 dB at ff_hot (31.2), 48.2 dB at ff_cold (31.9), with 0.46 to 0.64 mW
     - at least 44 dB
     - converter bench
   * - Power, tt
     - 2.12 mW at 40 MS/s (VDD times its mean current, plus IREF times VDD) and 0.597 mW at 10 MS/s; 1.86 and 1.82 mW at ss_hot and ss_cold, 2.57 and 2.45 mW at ff_hot and ff_cold at 40 MS/s; 1.94 mW and 0.546 mW at tt before the boosted line
     - at most 2.4 mW and 0.8 mW
     - converter bench
   * - Digital full scale (a -1 dBFS tone)
     - -0.07 dBFS at tt (codes 13 to 242), +0.14 dBFS at ss_cold, +0.18 dBFS at ss_hot, -0.14 dBFS at both fast corners
     - within 0.5 dB at tt
     - converter bench

.. include:: results_table.rst

The stage rows judge stage 1 in its place, driven by the SHA and loaded by stage 2, with the core's
load on every phase line. Its input common mode is the SHA's output level, 0.80 V at tt and 0.82 to
0.86 V at the slow corners in the 40 MS/s mode and 0.62 to 0.77 V at 10 MS/s, where the later stages
sit at about 0.85 to 0.92 V behind a stage follower. Node A averages 0.30 to 0.32 V in amplify. The
follower's current source keeps 97 mV (tt) to 194 mV (ff_hot) of saturation margin at the top of the
swing, and -2 to +8 mV at the slow corners, in the 40 MS/s mode. S1 and S2 are NMOS on a line that a
booster in each half lifts to about a supply above VCMX while the stage samples, beside PMOS on PSEB
that hold X and Y while the line rises. That took the gain at the slow corners from 1.695 and 1.703 to
1.720 and 1.724, and the memory at ss_hot from 5.3 to 4.8 mV (design failure note on S1 and S2 on a boosted line). The
residue deviation at the slow corners still misses its row. S3 and S4 are still transmission gates,
whose resistance depends on the input level. One of the eight mismatch samples at tt, 40 MS/s, before
the boosted line, has a level within about 1 mV of a comparator threshold. Its decision comes 4.7 ns
after sampling, which leaves that residue 1.3 mV short (0.213%). The extracted Cp and Cx read 33 to
35 fF and 17 to 19 fF by charge conservation.

Rows still open, with their best figures, are listed in ``signoff/pending``: the stage's residue
deviation at the slow corners (and in that mismatch sample, not rerun), the converter's SNDR at ss_cold, the SHA switch's and the
stage booster's voltage and junction rules, the model's agreement at the slow corners, and the drawn
stage at one crossed corner (ss_cold_bcs; note on crossed corners).

Power by block
--------------

At tt and 40 MS/s the core draws 2.12 mW with the drawn stage extracted (converter bench, `signoff
sim` run of 2026-12-22). It drew 1.94 mW before the boosted line (2026-12-21, commit 862473e). The two
boosters of each stage lift a 250 fF capacitor by VDD every cycle, and the line and T leak into VCMX
through the charging NMOS at the fast corners. It drew 1.23 mW with the schematic stage and the earlier
SHA on 2026-12-20. Most of that difference is the drawn wiring that the phase and switch-control lines
charge in every stage (about 100 fF a line, about 9 pF switched at 40 MHz in all). The parts measured
on their own, before the boosted line:

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt, 40 MS/s
     - Source
   * - SHA
     - 84 uW
     - SHA bench, schematic, `signoff sim` run of 2026-12-21
   * - clock generator with twelve 0.4 pF lines
     - 391 uW
     - clock generator characterisation deck, schematic
   * - bias generator and IREF
     - 50 uW
     - bias characterisation deck, schematic
   * - nine stages, their comparators, wiring and the flash
     - about 1.41 mW (about 1.6 mW with the boosters)
     - the remainder, drawn stage extracted

Layout
------

.. image:: stage_layout.png

The stage as drawn by ``layout/stage.py`` (the script writes this picture beside the GDS). The four
275 fF capacitors sit in the middle of a 4 x 4 array of cap_cmim units with twelve dummies. Each half's
switches on A, X, Y and B stand beside the array, with A, X, Y and B routed locally, and the
comparators and stage logic run in the row above, with the shared channel between their rows. Each
half's booster stands at the outer end of its lower switch block, its 250 fF capacitor below the
columns. The stage inputs keep empty tracks on both sides. The cell is 195.4 um by 118.4 um
(23,138 um2). It passes the kit's KLayout DRC deck and LVS against the stage's circuit with its
followers (`signoff run signoff/stage.toml --only drc,lvs` of 2026-12-22); the extraction figures
that follow are from the run of 2026-12-20, before the booster. The extraction puts about 10 fF on A, 8 fF on X
and Y and 10 fF on B of each half, 60 fF on each stage input and about 100 fF on each early phase line.
Magic's netlist lists every finger as a device; ``layout/merge_fingers.py`` merges them back into one
instance each, with every capacitor kept, for the simulations.

Plots
-----

.. image:: stage_residue.png

Stage 1's residue and its deviation from the least-squares fit at tt and 40 MS/s (stage bench, stage 1
behind the SHA, drawn stage extracted, S1 and S2 on the boosted line, `signoff sim` run of 2026-12-22).
The lines at +-1.2 mV mark the 0.2% limit.

.. image:: converter_spectrum.png

Calibrated spectrum of the 64-point record at tt and 40 MS/s (converter bench, whole core with the drawn
stage extracted, S1 and S2 on the boosted line, `signoff sim` run of 2026-12-22).

.. image:: sndr_corners.png

Calibrated and uncalibrated SNDR over the corners at 40 MS/s, from the converter bench (transistors,
drawn stage extracted, 64 points) and from the model bench (4096 points), both from the sign-off run
named in its title (commit a8b4690, before the SHA change).

The plots are made by ``doc/plots.py`` from run folders.
