palpump datasheet
=================

palpump is an 8-bit pipelined ADC core for a receiver's I/Q baseband on IHP SG13G2. It converts at
40 MS/s, or at 10 MS/s with a quarter of the bias current. A front-end sample-and-hold, nine 1.5-bit
charge-pump stages and a 2-bit flash give 21 raw decisions. The back end weights them after a
foreground calibration that forces each stage's DAC with its input shorted.

Every figure below comes from the schematic (transistors with estimated wire loads). The stage is not
drawn yet. Each figure names the run that made it.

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
The weight is w = (B(-1) - B(+1)) / 2, and the code is 128 + 128 S / (2.15 w1), saturated at 0 and 255,
where S sums D times weight over the stages plus the flash value.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Calibrated SNDR, tt, 40 MS/s
     - 46.5 dB (30.1 dB uncalibrated)
     - at least 44 dB
   * - Calibrated SNDR, tt, 10 MS/s
     - 46.7 dB (33.7 dB uncalibrated)
     - at least 44 dB
   * - Calibrated SNDR, other corners, 40 MS/s
     - 39.9 dB (ss_cold), 41.6 dB (ss_hot), 45.8 dB (ff_hot), 48.2 dB (ff_cold)
     - at least 44 dB
   * - Power, tt, 40 MS/s
     - 0.85 mW
     - at most 2.4 mW
   * - Power, tt, 10 MS/s
     - 0.24 mW
     - at most 0.8 mW
   * - Stage gain, every corner
     - 1.688 to 1.769 at 40 MS/s, 1.782 to 1.815 at 10 MS/s
     - 1.70 to 1.95
   * - Residue deviation, every corner
     - 0.109% to 0.691% at 40 MS/s, 0.014% to 0.617% at 10 MS/s
     - at most 0.2% FS
   * - Output common-mode shift
     - 12.7% to 15.8%
     - at most 20%
   * - Input-referred noise at 85 C
     - 0.167 to 0.180 LSB rms
     - at most 0.3 LSB rms

The converter figures at tt come from converter bench runs on the schematic, those at the other
corners from the CI run of 2026-12-19, the stage figures from a `signoff sim` of
the stage bench over every corner, and the noise from the noise bench (an estimate from .noise plus
kT/C), all on the schematic on 2026-12-19. At 40 MS/s the reference inputs sink 4.3 uA (VRP),
12.5 uA (VCMD) and 7.1 uA (VRN) on average, because the reset lifts node B to VDD before the DAC
switch closes. The code spans 27 to 229 for the -1 dBFS tone, so the digital full scale is about
2 dB above the tone's peak with u_nom = 2.15 and a SHA gain of 0.89.

Plots
-----

.. image:: stage_residue.png

Stage residue and its deviation from the least-squares fit at tt and 40 MS/s (stage bench, schematic,
development run of 2026-12-19). The lines at +-1.2 mV mark the 0.2% limit.

.. image:: converter_spectrum.png

Calibrated spectrum of the 64-point record at tt and 40 MS/s (converter bench, schematic, development
run of 2026-12-19). The plots are made by ``doc/plots.py`` from a stage run folder and a converter run
folder.
