Crossed corners
===============

The five locked corners pair slow devices with a low supply and fast devices with a high one. The
specification's ranges also allow the crossings below, so we ran each block's shortest testbench
once at each of them, in the 40 MS/s mode (MODE = 1), on 2026-12-20. Every figure comes from the
schematic (transistors with estimated wire loads) with no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 20

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives (res, cap)
   * - ff_hot_lowvdd
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -20 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.26 V
     - 85 C
     - wcs
   * - ff_cold_wcs
     - ff
     - 1.26 V
     - -20 C
     - wcs
   * - sf_cold, sf_hot
     - sf
     - 1.14 V
     - -20 C, 85 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.14 V
     - -20 C, 85 C
     - typical

The crossings and the testbenches are listed in ``benches/crossings.toml``. The testbenches are
``stage`` (the charge-pump stage with its followers, decision latch, bias and clock generator, loaded
by a second stage), ``sha`` (the sample-and-hold with its bootstrapped input switch) and the
characterisation decks ``char_bias``, ``char_clockgen``, ``char_comparator`` and ``char_flash2``. Each
run was one ``signoff sim`` call with its own output folder, for example::

   signoff sim benches/crossings.toml stage --corner sf_cold --at mode=1 --out build/crossings/stage_sf_cold

For a reference we ran the SHA testbench at tt from ``signoff/palpump.toml``, and the four
characterisation decks at tt from a copy of the crossing file that holds the tt corner alone. These
tt values appear in brackets in the table. The 53 runs took about 144 CPU-minutes, two at a time.
The stage runs took 10 to 12 CPU-minutes each and the SHA runs about 1.5.

Limits
------

The stage's gain, residue deviation and common-mode shift are judged against the specification's
stage rows, and the SHA's tracking error and hold drift against the project's rows. Hold drift is
judged at the four hot crossings only, since the figure is ill-conditioned where the held output
barely moves. The bootstrapped switch misses its stress and junction rows at tt as well, so those
figures are reported without a new verdict.

Every row marked "plan" is judged against a number of the palpump architecture (its sections on
timing, the voltage plan and the revision after the first transistor run) and not against a
specification limit. The plan gives the clock timings as approximate values and gives no tolerance
for the bias currents, so the bands of 25 % and 20 % around them are our choice. The follower
reference current of 15 uA is the stage follower's 54 uA (1.8 times the plan's first 30 uA) scaled
to the 20 um reference device. The comparator's 20 uA is the cell's own design value (three units,
60 uA of tail current), and rows marked "bench" use the testbench's own criterion.

Results
-------

Stage and SHA rows are given at every crossing. The characterisation figures are given as their
spread over the eight crossings, with the worst crossing named where it matters. The comparator deck
searches the positive thresholds at input common modes of 0.59, 0.69 and 0.78 V, and the negative
thresholds mirror them exactly because their input widths are swapped.

.. list-table::
   :header-rows: 1
   :widths: 10 20 26 22 16 10

   * - Block
     - Crossing
     - Figure
     - Value
     - Limit
     - Pass or fail
   * - stage
     - ff_hot_lowvdd
     - gain
     - 1.748
     - 1.70 to 1.95
     - pass
   * - stage
     - ff_hot_lowvdd
     - residue deviation
     - 0.140 %
     - at most 0.2 %
     - pass
   * - stage
     - ff_hot_lowvdd
     - common-mode shift
     - 14.9 %
     - at most 20 %
     - pass
   * - stage
     - ff_hot_lowvdd
     - memory
     - 0.21 mV
     - at most 0.6 mV (plan)
     - pass
   * - stage
     - ff_hot_lowvdd
     - current-source margin
     - 78 mV
     - at least 50 mV (plan)
     - pass
   * - stage
     - ss_cold_bcs
     - gain
     - 1.693
     - 1.70 to 1.95
     - fail
   * - stage
     - ss_cold_bcs
     - residue deviation
     - 0.407 %
     - at most 0.2 %
     - fail
   * - stage
     - ss_cold_bcs
     - common-mode shift
     - 15.1 %
     - at most 20 %
     - pass
   * - stage
     - ss_cold_bcs
     - memory
     - 0.81 mV
     - at most 0.6 mV (plan)
     - fail
   * - stage
     - ss_cold_bcs
     - current-source margin
     - -33 mV
     - at least 50 mV (plan)
     - fail
   * - stage
     - ff_hot_wcs
     - gain
     - 1.782
     - 1.70 to 1.95
     - pass
   * - stage
     - ff_hot_wcs
     - residue deviation
     - 0.084 %
     - at most 0.2 %
     - pass
   * - stage
     - ff_hot_wcs
     - common-mode shift
     - 12.9 %
     - at most 20 %
     - pass
   * - stage
     - ff_hot_wcs
     - memory
     - 0.53 mV
     - at most 0.6 mV (plan)
     - pass
   * - stage
     - ff_hot_wcs
     - current-source margin
     - 215 mV
     - at least 50 mV (plan)
     - pass
   * - stage
     - ff_cold_wcs
     - gain
     - 1.776
     - 1.70 to 1.95
     - pass
   * - stage
     - ff_cold_wcs
     - residue deviation
     - 0.057 %
     - at most 0.2 %
     - pass
   * - stage
     - ff_cold_wcs
     - common-mode shift
     - 12.7 %
     - at most 20 %
     - pass
   * - stage
     - ff_cold_wcs
     - memory
     - 0.46 mV
     - at most 0.6 mV (plan)
     - pass
   * - stage
     - ff_cold_wcs
     - current-source margin
     - 202 mV
     - at least 50 mV (plan)
     - pass
   * - stage
     - sf_cold
     - gain
     - 1.744
     - 1.70 to 1.95
     - pass
   * - stage
     - sf_cold
     - residue deviation
     - 0.179 %
     - at most 0.2 %
     - pass
   * - stage
     - sf_cold
     - common-mode shift
     - 13.8 %
     - at most 20 %
     - pass
   * - stage
     - sf_cold
     - memory
     - 0.42 mV
     - at most 0.6 mV (plan)
     - pass
   * - stage
     - sf_cold
     - current-source margin
     - 57 mV
     - at least 50 mV (plan)
     - pass
   * - stage
     - sf_hot
     - gain
     - 1.751
     - 1.70 to 1.95
     - pass
   * - stage
     - sf_hot
     - residue deviation
     - 0.063 %
     - at most 0.2 %
     - pass
   * - stage
     - sf_hot
     - common-mode shift
     - 13.8 %
     - at most 20 %
     - pass
   * - stage
     - sf_hot
     - memory
     - 0.58 mV
     - at most 0.6 mV (plan)
     - pass
   * - stage
     - sf_hot
     - current-source margin
     - 67 mV
     - at least 50 mV (plan)
     - pass
   * - stage
     - fs_cold
     - gain
     - 1.717
     - 1.70 to 1.95
     - pass
   * - stage
     - fs_cold
     - residue deviation
     - 0.157 %
     - at most 0.2 %
     - pass
   * - stage
     - fs_cold
     - common-mode shift
     - 13.7 %
     - at most 20 %
     - pass
   * - stage
     - fs_cold
     - memory
     - 0.69 mV
     - at most 0.6 mV (plan)
     - fail
   * - stage
     - fs_cold
     - current-source margin
     - 2 mV
     - at least 50 mV (plan)
     - fail
   * - stage
     - fs_hot
     - gain
     - 1.730
     - 1.70 to 1.95
     - pass
   * - stage
     - fs_hot
     - residue deviation
     - 0.152 %
     - at most 0.2 %
     - pass
   * - stage
     - fs_hot
     - common-mode shift
     - 13.8 %
     - at most 20 %
     - pass
   * - stage
     - fs_hot
     - memory
     - 1.04 mV
     - at most 0.6 mV (plan)
     - fail
   * - stage
     - fs_hot
     - current-source margin
     - 7 mV
     - at least 50 mV (plan)
     - fail
   * - sha
     - ff_hot_lowvdd
     - tracking error
     - 0.031 mV
     - at most 0.6 mV
     - pass
   * - sha
     - ss_cold_bcs
     - tracking error
     - 0.359 mV
     - at most 0.6 mV
     - pass
   * - sha
     - ff_hot_wcs
     - tracking error
     - 0.005 mV
     - at most 0.6 mV
     - pass
   * - sha
     - ff_cold_wcs
     - tracking error
     - 0.030 mV
     - at most 0.6 mV
     - pass
   * - sha
     - sf_cold
     - tracking error
     - 0.220 mV
     - at most 0.6 mV
     - pass
   * - sha
     - sf_hot
     - tracking error
     - 0.201 mV
     - at most 0.6 mV
     - pass
   * - sha
     - fs_cold
     - tracking error
     - 0.301 mV
     - at most 0.6 mV
     - pass
   * - sha
     - fs_hot
     - tracking error
     - 0.231 mV
     - at most 0.6 mV
     - pass
   * - sha
     - ff_hot_lowvdd
     - hold drift
     - 0.038 mV
     - at most 0.25 mV
     - pass
   * - sha
     - ff_hot_wcs
     - hold drift
     - 0.084 mV
     - at most 0.25 mV
     - pass
   * - sha
     - sf_hot
     - hold drift
     - 0.144 mV
     - at most 0.25 mV
     - pass
   * - sha
     - fs_hot
     - hold drift
     - 0.090 mV
     - at most 0.25 mV
     - pass
   * - sha
     - all eight, worst ss_cold_bcs
     - switch stress margin
     - -79.1 to -47.7 mV (tt -61.9)
     - at least 0 mV
     - fail, as at tt
   * - sha
     - all eight, worst ff_hot_wcs
     - junction margin, whole run
     - -267 to -173 mV (tt -213)
     - at least 0 mV
     - fail, as at tt
   * - sha
     - all eight, worst ff_hot_wcs
     - junction forward bias after start-up
     - 48.5 to 101 mV (tt 60.2)
     - reported
     - reported
   * - sha
     - all eight
     - start-up cycles
     - 1 (tt 1)
     - at most 3 (bench)
     - pass
   * - bias
     - all eight
     - follower reference current (VBP, 0.9 V drain)
     - 13.7 to 16.2 uA (tt 15.0)
     - 15 uA +-20 % (plan)
     - pass
   * - bias
     - all eight
     - comparator reference current (VBC, 0.3 V drain)
     - 18.7 to 22.0 uA (tt 20.4)
     - 20 uA +-20 % (cell)
     - pass
   * - clockgen
     - all eight
     - run
     - exit 1, deck error (tt too)
     - exit 0
     - fail
   * - clockgen
     - ss_cold_bcs
     - non-overlap
     - 0.61 ns (tt 0.45)
     - 0.4 ns +-25 % (plan)
     - fail
   * - clockgen
     - fs_cold
     - non-overlap
     - 0.52 ns (tt 0.45)
     - 0.4 ns +-25 % (plan)
     - fail
   * - clockgen
     - fs_hot
     - non-overlap
     - 0.53 ns (tt 0.45)
     - 0.4 ns +-25 % (plan)
     - fail
   * - clockgen
     - the other five
     - non-overlap
     - 0.34 to 0.49 ns
     - 0.4 ns +-25 % (plan)
     - pass
   * - clockgen
     - all eight
     - early-copy lead
     - 0.27 to 0.35 ns (tt 0.31)
     - 0.3 ns +-25 % (plan)
     - pass
   * - clockgen
     - all eight
     - reset pulse
     - 0.67 to 0.91 ns (tt 0.82)
     - 0.8 ns +-25 % (plan)
     - pass
   * - comparator
     - all eight, CM 0.59 to 0.78 V
     - threshold +75 mV
     - 67 to 96 mV (tt 77 to 89)
     - 75 +-70 mV (plan)
     - pass
   * - comparator
     - all eight, CM 0.59 to 0.78 V
     - threshold +150 mV
     - 131 to 197 mV (tt 154 to 183)
     - 150 +-70 mV (plan)
     - pass
   * - comparator
     - all eight, CM 0.59 to 0.78 V
     - threshold 0 mV
     - within +-0.05 mV (tt too)
     - 0 +-70 mV (plan)
     - pass
   * - comparator
     - all eight, worst ss_cold_bcs
     - decision time at 5 mV overdrive, worst of the three threshold versions
     - 0.56 ns (tt 0.39)
     - at most 0.6 ns (plan)
     - pass
   * - comparator
     - all eight
     - decision held with inputs at a rail
     - held, full swing
     - held (bench)
     - pass
   * - flash2
     - all eight
     - outer thresholds
     - +-161 to +-190 mV (tt +-177)
     - +-150 +-70 mV (plan)
     - pass
   * - flash2
     - all eight
     - middle threshold
     - within +-0.02 mV (tt too)
     - 0 +-70 mV (plan)
     - pass
   * - flash2
     - all eight
     - outputs that flip in hold
     - 0
     - 0 (bench)
     - pass

Failures and likely causes
--------------------------

Only the stage at ss_cold_bcs misses a specification row. Every other miss is against a plan number
or is a testbench fault.

- **Stage at ss_cold_bcs.** The gain is 1.693 and the residue deviation 0.41 %. The pump factor u is
  2.26, the highest of the eight (2.19 to 2.25 elsewhere), most likely because the bcs capacitors
  are 10 % smaller while the parasitics on A and on the inner plates are not, so the gain drops. At
  1.14 V and -20 C node A averages 0.35 V and the follower output reaches 1.05 V, which leaves the
  current source 33 mV out of saturation at the top of the swing. The follower's gain falls there
  (A_sf = 0.945), which bends the residue. The settling time constant of 1.89 ns also gives 0.81 mV
  of memory. This is the headroom problem of the locked slow corners, made worse by the smaller
  capacitors.
- **Stage at fs_cold and fs_hot.** The specification rows pass, but the current-source margin is
  only 2 and 7 mV and the memory is 0.69 and 1.04 mV. The follower and its current source are PMOS,
  so a slow PMOS raises Vsg and the output (1.01 and 0.97 V at the top) and lowers the follower's gm
  (settling time constant 1.88 and 2.00 ns). The residue deviation of 0.15 to 0.16 % leaves little
  room for mismatch.
- **char_clockgen fails to run at every crossing and at tt.** In the edge loop of the deck, ngspice
  does not expand ``{$line}b`` in the word list of the inner ``foreach edge``. It looks for a
  variable named ``lineb``, prints "lineb: no such variable" and leaves those two entries empty, and
  signoff counts the error as a failed run. The phase timings are printed before that loop and are
  the values in the table. The edge maximum leaves out the complement lines, although their edges
  are measured and printed. The deck now sets the complement names in variables before the loop. A
  run at fs_hot after the fix completes with an edge time of at most 163 ps and a complement skew of
  at most 9.5 ps; the other crossings were not run again.
- **Non-overlap at ss_cold_bcs, fs_cold and fs_hot.** The gap between the phases is 0.52 to 0.61 ns,
  against about 0.4 ns in the plan and 0.45 ns at tt. It is largest at the crossings with a slow
  PMOS (ss and fs), most likely through the series PMOS pull-up of the non-overlap NOR gates. It
  costs about 0.2 ns of a 12.5 ns phase, and it is a miss only against our 25 % band.
- **SHA switch stress and junctions.** The stress margin is -48 to -79 mV and junctions are forward
  biased by up to 267 mV over the whole run (49 to 101 mV after start-up). At tt the same figures
  are -62 mV and 213 mV (60 mV after start-up). These rows are known misses and get no new verdict
  here.

The comparator passes, although its decision time reaches 0.56 ns at ss_cold_bcs against 0.6 ns. The
flash and the bias pass at every crossing, and so do the SHA's tracking and hold rows wherever they
are judged. The SHA's hold drift at ss_cold_bcs reads 35 mV, the ill-conditioned case mentioned
above, and was not judged.

Drawn stage at the crossings
----------------------------

The stage bench ran again at the eight crossings on 2026-12-20, now on the drawn stage's extraction
(Magic, capacitance only, fingers merged) and the clock generator's three-input non-overlap gates (its
MODE = 0 delay, then an RC, is held off at this mode), at 40 MS/s with no mismatch: one ``signoff sim benches/crossings.toml stage`` call for the eight, four
at a time. The limits are the specification's stage rows; memory and the current-source margin are
printed beside them against the plan's 0.6 mV and 50 mV. The bench then drove the stage from a held
level through 2 kOhm at the later stages' common mode, as a later stage is driven. The runs of stage 1
behind the SHA follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 14 12 14 10

   * - Crossing
     - Gain
     - Residue deviation
     - Common-mode shift
     - Memory
     - Current-source margin
     - Rows
   * - ff_hot_lowvdd
     - 1.740
     - 0.060 %
     - 19.3 %
     - 0.69 mV
     - 60 mV
     - pass
   * - ss_cold_bcs
     - 1.657
     - 0.679 %
     - 18.2 %
     - 1.61 mV
     - -52 mV
     - fail
   * - ff_hot_wcs
     - 1.775
     - 0.078 %
     - 16.3 %
     - 1.50 mV
     - 202 mV
     - pass
   * - ff_cold_wcs
     - 1.771
     - 0.055 %
     - 16.4 %
     - 0.88 mV
     - 189 mV
     - pass
   * - sf_cold
     - 1.742
     - 0.138 %
     - 17.9 %
     - 1.07 mV
     - 38 mV
     - pass
   * - sf_hot
     - 1.745
     - 0.130 %
     - 17.9 %
     - 1.53 mV
     - 42 mV
     - pass
   * - fs_cold
     - 1.707
     - 0.229 %
     - 16.5 %
     - 1.67 mV
     - -18 mV
     - fail
   * - fs_hot
     - 1.713
     - 0.222 %
     - 16.8 %
     - 2.32 mV
     - -18 mV
     - fail

The drawn stage misses at three crossings. At ss_cold_bcs the gain is 1.657 and the residue deviation
0.68 %: the output reaches 1.07 V at 1.14 V, 52 mV out of saturation, the follower's gain falls to
0.934, and the bcs capacitors raise u to 2.28. At fs_cold and fs_hot the residue deviation is 0.229
and 0.222 %, with the current source 18 mV out of saturation at the top of the swing and 1.7 to 2.3
mV of memory. These are the headroom and memory misses of the locked slow corners, made worse by the
drawn wiring; they stand in the pending list. The other crossings pass every stage row, with memory
of 0.69 to 1.5 mV against the plan's 0.6 mV.

Stage 1 behind the SHA at the crossings
---------------------------------------

The stage bench now drives stage 1 from the SHA as in the core, with stage 2 as its load, the core's
load on every phase line and a 32-level sweep. We ran it again at the eight crossings on 2026-12-22
(commit eff521b, drawn stage extracted, 40 MS/s, no mismatch), eight at a time, at 7.8 to 8.4
CPU-minutes a run. The input common mode is the SHA's output level, 0.73 to 0.86 V.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 14 12 14 10

   * - Crossing
     - Gain
     - Residue deviation
     - Common-mode shift
     - Memory
     - Current-source margin
     - Rows
   * - ff_hot_lowvdd
     - 1.738
     - 0.066 %
     - 19.1 %
     - 0.67 mV
     - 77 mV
     - pass
   * - ss_cold_bcs
     - 1.683
     - 0.286 %
     - 18.4 %
     - 1.52 mV
     - -23 mV
     - fail
   * - ff_hot_wcs
     - 1.771
     - 0.079 %
     - 16.0 %
     - 0.86 mV
     - 220 mV
     - pass
   * - ff_cold_wcs
     - 1.771
     - 0.037 %
     - 16.2 %
     - 0.35 mV
     - 207 mV
     - pass
   * - sf_cold
     - 1.737
     - 0.093 %
     - 17.7 %
     - 0.69 mV
     - 62 mV
     - pass
   * - sf_hot
     - 1.737
     - 0.163 %
     - 17.5 %
     - 1.71 mV
     - 61 mV
     - pass
   * - fs_cold
     - 1.717
     - 0.174 %
     - 17.4 %
     - 1.24 mV
     - 11 mV
     - pass
   * - fs_hot
     - 1.717
     - 0.265 %
     - 17.3 %
     - 2.61 mV
     - 5 mV
     - fail

Stage 1 misses at two crossings. At ss_cold_bcs the gain is 1.683 and the residue deviation 0.286 %,
with the current source 23 mV out of saturation at the top of the swing and the bcs capacitors raising
u. At fs_hot the residue deviation is 0.265 %, with 2.6 mV of memory and 5 mV of saturation margin.
Both stand in the pending list. fs_cold now passes, with a lower input common mode than the held-level
bench gave and 11 mV of margin.

S1 and S2 on the boosted line, at the crossings
-----------------------------------------------

With S1 and S2 on the boosted line and C = 275 fF (design failure note on S1 and S2 on a boosted line),
we ran the stage bench again at the eight crossings on 2026-12-22: stage 1 behind the SHA, drawn stage
extracted, 40 MS/s, no mismatch, five to nine runs at a time at about 4.2 CPU-minutes a run. The
memory sequence is not in this deck. The last two columns give the booster's stress and junction
margins, whose rows fail at every locked corner too.

.. list-table::
   :header-rows: 1
   :widths: 16 9 12 12 12 13 13 13

   * - Crossing
     - Gain
     - Residue deviation
     - Common-mode shift
     - Current-source margin
     - Stress margin
     - Junction margin
     - Stage rows
   * - ff_hot_lowvdd
     - 1.751
     - 0.060 %
     - 18.8 %
     - 85 mV
     - -44 mV
     - -191 mV
     - pass
   * - ss_cold_bcs
     - 1.706
     - 0.239 %
     - 18.2 %
     - -15 mV
     - -63 mV
     - -288 mV
     - fail
   * - ff_hot_wcs
     - 1.779
     - 0.056 %
     - 15.2 %
     - 225 mV
     - -42 mV
     - -193 mV
     - pass
   * - ff_cold_wcs
     - 1.782
     - 0.028 %
     - 15.7 %
     - 214 mV
     - -48 mV
     - -227 mV
     - pass
   * - sf_cold
     - 1.749
     - 0.087 %
     - 16.8 %
     - 69 mV
     - -49 mV
     - -244 mV
     - pass
   * - sf_hot
     - 1.749
     - 0.260 %
     - 16.6 %
     - 80 mV
     - -40 mV
     - -192 mV
     - fail
   * - fs_cold
     - 1.740
     - 0.261 %
     - 17.0 %
     - 19 mV
     - -59 mV
     - -268 mV
     - fail
   * - fs_hot
     - 1.741
     - 0.186 %
     - 17.0 %
     - 12 mV
     - -49 mV
     - -216 mV
     - pass

The gain now holds at every crossing, ss_cold_bcs included (1.683 before), and fs_hot passes (0.265 %
before). The residue deviation misses at three crossings: ss_cold_bcs (0.239 %), sf_hot (0.260 %,
0.163 % before) and fs_cold (0.261 %, 0.174 % before). The last two passed before the change. All three
stand in the pending list. They share the cause of the slow corners' residue row: S3 and S4 are still
transmission gates, whose resistance depends on the input level (design failure note on S1 and S2 on a
boosted line).

Not run
-------

- The 10 MS/s mode (MODE = 0) at any crossing.
- Mismatch samples, the extracted stage (before its second run below), the converter, the noise bench and the model at the
  crossings. The zero thresholds of the comparator and the flash are exact here only because no
  mismatch was drawn.
- The four locked corners other than tt, for reference.
- A second run of any bench. Each value comes from one run.
