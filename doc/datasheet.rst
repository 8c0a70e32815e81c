palpump datasheet
=================

palpump is an 8-bit pipelined ADC core for a receiver's I/Q baseband on IHP SG13G2. It converts at
40 MS/s, or at 10 MS/s with a quarter of the bias current. A front-end sample-and-hold, nine 1.5-bit
charge-pump stages and a 2-bit flash give 21 raw decisions. The back end weights them after a
foreground calibration that forces each stage's DAC with its input shorted.

Every converter, noise and SHA figure below comes from the schematic (transistors with estimated wire
loads). The stage is drawn, and its layout is judged on its own (DRC, LVS and the extracted gain); the
core still simulates the stage's schematic, for the reason given under Layout. Each figure names the
run that made it and its netlist.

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
and holds its decision through amplify. The decision latch is transparent during amplify.

.. list-table::
   :header-rows: 1

   * - Signal
     - Valid or changed
     - Read or changed at
   * - DP, DN of an odd stage
     - from about 1.5 ns into P1 until the next P1 starts
     - CLK falling edge plus T/4
   * - DP, DN of an even stage, T0 to T2
     - from about 1.5 ns into P2 until the next P2 starts
     - CLK rising edge plus T/4
   * - CAL and forced code of an odd stage
     - held from its sample phase (P2) through its amplify phase (P1)
     - changed 1.5 ns after CLK falls
   * - CAL and forced code of an even stage
     - held from its sample phase (P1) through its amplify phase (P2)
     - changed 1.5 ns after CLK rises

The 1.5 ns change point lies after the previous amplify phase has ended and inside the reset pulse of
the stage's own sample phase at every corner. For SHA sample k (taken at the end of P1 of cycle k), an
odd stage j holds its decision at (k + 2 + (j - 1)/2) T + T/4, an even stage j at (k + 1 + j/2) T + 3T/4,
and the flash at (k + 6) T + 3T/4.

Calibration and code
--------------------

Stage i is calibrated with its input shorted to VCMX and its code forced to -1, 0 and +1, one cycle
each, from stage 9 back to stage 1. B(d) is the back end's value from the later stages at setting d.
The weight is w = (B(-1) - B(+1)) / 2, and the code is 128 + 128 S / (k w1), saturated at 0 and 255,
where S sums D times weight over the stages plus the flash value. The scale k is u_nom times the
SHA's nominal gain, 2.15 x 0.89 = 1.91, so that 0.6 V peak-to-peak differential at VINP, VINN spans the
codes 0 to 255 at tt. The full scale moves with u and the SHA's gain over corners (see Results).

Results
-------

Stage figures come from `signoff sim` runs of the stage bench on 2026-12-20 (schematic), the SHA figures
from runs of the SHA bench the same day (schematic), and the converter and noise figures from the
sign-off run of 2026-12-20 (schematic), except the converter figures, which come from `signoff sim`
runs of the final converter deck the same day (schematic). The mismatch figures are eight samples a mode at tt (stage) and
two at tt (converter). Calibrated figures carry the uncalibrated figure beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Calibrated SNDR, 40 MS/s, -1 dBFS near 19 MHz
     - 47.9 dB at tt (30.1 dB uncalibrated), 45.4 dB (ss_hot, 28.9), 48.3 dB (ss_cold, 29.3), 48.3 dB (ff_cold, 31.1), 48.1 dB (ff_hot, 30.4)
     - at least 44 dB
   * - Calibrated SNDR, tt, 10 MS/s
     - not measured on the final deck (its run was still going when this was written)
     - at least 44 dB
   * - Calibrated SNDR, tt, 40 MS/s, mismatch
     - 47.6 dB and 47.3 dB (two samples)
     - at least 44 dB
   * - Power, tt
     - 1.23 mW at 40 MS/s; 10 MS/s not measured on the final deck
     - at most 2.4 mW and 0.8 mW
   * - Digital full scale (a -1 dBFS tone)
     - +0.07 dBFS at tt (codes 15 to 241), +0.37 dBFS at ss_hot, +0.31 dBFS at ss_cold, -0.06 dBFS at ff_cold, -0.08 dBFS at ff_hot
     - within 0.5 dB at tt
   * - Stage gain, 40 MS/s
     - 1.713 (ss_cold), 1.718 (ss_hot), 1.747 (tt), 1.757 (ff_cold), 1.764 (ff_hot)
     - 1.70 to 1.95
   * - Stage gain, 10 MS/s
     - 1.794 to 1.801 at every corner
     - 1.70 to 1.95
   * - Stage gain, tt, mismatch
     - 1.736 to 1.755 (40 MS/s) and 1.791 to 1.808 (10 MS/s), 8 samples a mode
     - 1.70 to 1.95
   * - Stage gain, drawn stage (extracted), 40 MS/s
     - 1.834 (tt), 1.784 (ss_hot), 1.775 (ss_cold), 1.809 (ff_hot), 1.821 (ff_cold), from the sign-off run of the drawn stage
     - 1.70 to 1.95
   * - Residue deviation, 40 MS/s
     - 0.075% (tt), 0.049% (ff_hot), 0.051% (ff_cold), 0.221% (ss_hot), 0.322% (ss_cold)
     - at most 0.2% FS
   * - Residue deviation, 10 MS/s
     - 0.146% (tt), 0.019% (ff_hot), 0.042% (ff_cold), 0.364% (ss_hot), 0.137% (ss_cold)
     - at most 0.2% FS
   * - Residue deviation, tt, mismatch
     - 0.058% to 0.161% (40 MS/s) and 0.068% to 0.163% (10 MS/s)
     - at most 0.2% FS
   * - Output common-mode shift
     - 12.8% to 15.4%, both modes, every corner (13.7% to 14.3% under mismatch)
     - at most 20%
   * - Stage memory, 40 MS/s
     - 0.50 mV (tt), 0.16 to 0.18 mV (fast corners), 1.80 mV (ss_cold), 2.47 mV (ss_hot)
     - 0.6 mV (plan)
   * - SHA tracking error, full-scale tone near Nyquist
     - at most 0.50 mV (ss_hot, 40 MS/s), 0.13 mV at tt
     - 0.6 mV (project row)
   * - SHA hold drift, ff_hot
     - 0.072 mV (40 MS/s), 0.187 mV (10 MS/s)
     - 0.25 mV (project row)
   * - Input-referred noise at 85 C (estimate from .noise plus kT/C)
     - 0.152 to 0.166 LSB rms, both modes, every corner
     - at most 0.3 LSB rms

The stage's input common mode follows the converter's fixed point (0.85 V at tt and 0.90 V at
ss_cold in the 40 MS/s mode), and node A averages 0.28 to 0.33 V in amplify. The current source of the
follower keeps 82 mV (tt) to 188 mV (ff_hot) of saturation margin at the top of the swing, but none at
the slow corners (-2 mV at ss_hot, -7 mV at ss_cold).

At 40 MS/s and tt the reference inputs sink 6.1 uA (VRP), 13.6 uA (VCMD) and 9.5 uA (VRN) on average. With
the bench's reference network (100 ohm buffers, 20 ohm lines, 43 pF of MIM on VRP, VCMD and VRN) VRP - VRN
moves by at most 3.8 mV at the DAC edges and by 0.19 to 0.24 mV at the sampling instants. Stage 1's
input common mode, set by the SHA, is 0.79 V at tt and 0.72 to 0.85 V over the corners run, where the
stage bench's fixed point of the later stages gives 0.85 V at tt and 0.90 V at ss_cold.

Rows still open, with their best figures, are listed in ``signoff/pending``: the residue deviation at
the slow corners, the converter under mismatch, the SHA switch's voltage and junction rules, the
extracted stage in the core, and the model, back end and their rows, which are not built yet.

Power by block
--------------

At tt and 40 MS/s the core draws 1.23 mW (converter bench). The parts measured on their own:

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt, 40 MS/s
     - Source
   * - SHA
     - 47 uW
     - SHA bench, schematic
   * - clock generator with twelve 0.4 pF lines
     - 391 uW
     - clock generator characterisation deck, schematic
   * - bias generator and IREF
     - 50 uW
     - bias characterisation deck, schematic
   * - nine stages, their comparators and the flash
     - about 740 uW
     - the remainder

Layout
------

.. image:: stage_layout.png

The stage as drawn by ``layout/stage.py`` (the script writes this picture beside the GDS). The four
250 fF capacitors sit in the middle of a 4 x 4 array of cap_cmim units with twelve dummies. Each half's
switches on A, X, Y and B stand beside the array, with A, X, Y and B routed locally, and the
comparators and stage logic run in the row above. The cell is 184.5 um by 99.3 um (18,321 um2). It
passes the kit's KLayout DRC deck and LVS against the stage's circuit less its estimated wire loads
(sign-off run of 2026-12-20). The extraction puts 9.7 fF on A, 8.4 fF on X, 8.1 fF on Y and 10.1 fF on
B of each half. The extracted stage shows a residue offset and memory that the schematic does not
(about 160 fF of wire on the early phase lines and the stage inputs is the suspected cause), so the
core's rows still run the schematic.

Plots
-----

.. image:: stage_residue.png

Stage residue and its deviation from the least-squares fit at tt and 40 MS/s (stage bench, schematic,
stage run of the sign-off run of 2026-12-20). The lines at +-1.2 mV mark the 0.2% limit.

.. image:: converter_spectrum.png

Calibrated spectrum of the 64-point record at tt and 40 MS/s (converter bench, schematic, converter run at tt of 2026-12-20 on the final deck).
The two plots are made by ``doc/plots.py`` from a stage run folder and a converter run folder.
