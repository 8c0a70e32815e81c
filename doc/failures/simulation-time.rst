Converter runs take three times the planned time
================================================

The plan budgeted 15 us per device and time point, 20 minutes for a converter run and 60 minutes as
the bench's limit. The first whole-converter run at tt (1719 MOS, gear integration, default
tolerances) advanced about 1 ns of simulated time per second, would have needed close to an hour, and
stopped at 1.36 us with "timestep too small" at node vrp.

The cost is in Newton iterations: about four per time point, at about 25 us per MOS each. We cut the
core to 1515 MOS (stage logic rewritten around transmission-gate selection and series DAC switches),
start from zero with the bias lines preset instead of solving an operating point, and use the
trapezoidal rule. Looser charge and voltage tolerances halved the run time again, but in a comparison
with a tight-tolerance run they moved stage outputs by about 2 mV, which the converter cannot afford,
so both benches keep the default tolerances.

A converter run now takes about 50 minutes at 40 MS/s on an unloaded core and somewhat more at
10 MS/s. The bench's limit is set to 90 minutes from these runs. CI's wall time follows from eight such
runs sharing eight cores with the 26 stage runs and 10 noise runs, so a whole CI run takes well over an
hour, against the plan's aim of 45 minutes.

Second round (2026-12-20). The converter bench now starts from four cycles instead of ten, calibrates
the stages 2.5 cycles apart with no idle cycles, and allows a longer maximum time step, which cut a run
at tt from 40.0 to 31.7 CPU minutes on the same loaded machine (about 20.6 minutes scaled to an
unloaded core, against the 20-minute aim). The stage bench moved to gear integration for accuracy
(design failure note on the trapezoidal ringing), which costs about 40% more.

CPU minutes a run, measured on a machine shared with other runs (so on the high side):

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes a run
     - Runs in a whole sign-off
   * - stage (schematic, gear)
     - 10 to 11
     - 26 in palpump, 5 extracted in stage
   * - converter (40 MS/s, tt)
     - 32
     - 8
   * - sha
     - 1.3 to 1.8
     - 10, and 10 more for the planted fault
   * - noise
     - about 1
     - 10

The CI wall time of the sign-off run of 2026-12-20 (a clean clone, both configurations) was 6294 s
(105 minutes) on eight cores that also carried the crossed-corner runs and development runs. The 26
stage runs are queued ahead of the eight converter runs, so the converter runs start about 50 minutes
in. The 60-minute aim is not met.

Third round (2026-12-20). The core now simulates the drawn stage. Magic writes each finger of a
multi-finger device as a MOS of its own (244 instances in the stage against 162 devices drawn), and the
extracted converter at tt had passed 36 CPU minutes when it was stopped, against 19.1 for the
schematic on the same day. ``layout/merge_fingers.py`` puts the fingers of each device back into one
instance with its ng, widths and junctions summed, keeping every capacitor; a 16-cycle stage run
takes 98 s against 128 s and agrees at the end of amplify to 0.03 mV. The back end's flow and the model
bench are new.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes a run (machine shared with other runs)
     - Runs in a whole sign-off
   * - stage (extracted, fingers apart)
     - 9.6 at tt, 40 MS/s
     - 26 in palpump, 5 in stage
   * - converter (schematic stage)
     - 19.1 at tt, 40 MS/s
     - 8
   * - model
     - 2.7 to 3.2
     - 10, and 2 more for the planted fault
   * - flow
     - 51 (28.5 minutes on two threads)
     - 1
   * - logic, reset
     - under 0.1
     - 1 each, and 1 more for the planted fault

The sign-off run of 2026-12-20 on a clean clone of the committed design (both configurations, eight
cores, nothing else at normal priority) took 5218 s (87 minutes) of CI wall time. The 26 stage runs
and the drawn stage's 5 took about 8.5 CPU minutes each and filled the first 40 minutes; each converter
run then took about 30 CPU minutes at 40 MS/s on the merged netlist, and the flow ran beside them. This
misses the 60 and 75-minute aims; the stage bench (about 260 CPU minutes in all) and the converter
(about 240) are where the next cut must come from.


Fourth round (2026-12-20, evening). The landed sign-off run of commit 39db0fe took 5690 s (95 minutes)
of CI wall time. The file times of the run before show where the time goes: about 5 minutes of tests
and layout, then 38 minutes in which the 31 stage runs fill the cores, then about 40 minutes in which
the eight converter runs (32 to 39 minutes each, the 10 MS/s run the longest) run beside the flow (36
minutes on two threads), the SHA, noise and model benches. The total is about 700 CPU minutes, so eight
cores cannot finish in under about 85 minutes; the 60-minute aim needs the stage or converter runs
themselves to be shorter. Two cuts were measured and not kept: KLU in place of the sparse solver saved
about 15% on a short converter run (about 180 s against 210 s), and stopped with "out of memory" until
the deck's initial conditions on the supply nodes were taken out, and fewer residue levels in the stage bench would coarsen the
deviation row's measurement.

Runs of this round, each alone on a core beside up to six others: converter at tt, 10 MS/s, 43 minutes;
converter at ss_cold and ss_hot, 40 MS/s, about 44 minutes; stage at ss_cold, 10 MS/s, 12.1 CPU
minutes; stage at the eight crossings, 40 MS/s, about 10 minutes each; model at tt, 10 MS/s, about 12
minutes.

The sign-off run of 2026-12-21 on a clean clone of commit a8b4690 (both configurations, eight cores,
nothing else running) took 5471 s (91 minutes) of CI wall time: tests and layout until about 5
minutes, the stage runs until 37 minutes, the eight converter runs from then until 82 minutes (43 to
45 minutes each), and the flow, the last row in order, from 64 to 91 minutes, which puts it on the critical path. The 60- and 75-minute aims are
not met; the 120-minute limit is.

Fifth round (2026-12-21). The stage bench now drives stage 1 from the SHA and loads the phase lines
as the core does. A 20-cycle run at tt took 219 s against 174 s for the held-level bench on the same
loaded machine (7272 time points against 6298), so a stage run costs about 26% more: about 17 to 18
minutes at 40 MS/s and 24 minutes at 10 MS/s with eight to ten runs sharing eight cores, against 14
minutes for the held-level bench in the same conditions. Over the 31 stage runs of a sign-off run that
adds roughly 60 to 70 CPU minutes, about 8 minutes of wall time on eight cores. A converter run took
47 minutes at 40 MS/s and over 51 minutes at 10 MS/s with nine runs on eight cores.

Sixth round (2026-12-22). The sign-off run of commit ab2396c on a clean clone did not finish within the
session, and its stage runs took 19 to 25 minutes of wall time at 40 MS/s and 26 to 31 minutes at
10 MS/s, with eleven runs on eight cores. Development runs on the same machine at the time make those
figures high. In one set of conditions (eight to twelve runs on eight cores), a 64-level run of the
SHA-driven bench took 14.3 CPU minutes at tt, 40 MS/s, and 20.5 at tt, 10 MS/s, and the landed
held-level bench of commit bd1aaab took 12.1. ngspice spends 82% of such a run evaluating devices, at
3.9 Newton iterations a time point, and 26% of the time points are rejected. 75% of the accepted points
lie in the first tenth of each half cycle, after the clock edges. Neither the SHA nor the phase-line
loads set the cost: with the SHA replaced by a held source a 20-cycle run took as long, and without the
loads it took 8% less. Stage 2 as the load costs about a quarter.

The stage bench now sweeps 32 levels in place of 64 (57 cycles against 89), and the drawn stage's
configuration, which judges only the gain, runs a 16-level deck of the same bench (26 cycles). On the
ten corners and modes the 32-level figures stay within 0.0016 of the 64-level gains and within 0.011
points of their residue deviations, but the common-mode shift at ff_cold, 10 MS/s, reads 20.03%
against 19.88%, and one mismatch sample at tt, 40 MS/s, puts a level within 1 mV of a comparator
threshold and reads 0.213%. The common-mode row is listed as pending again, and the residue deviation
row already was.

A sign-off run of commit 5745ec6 on a clean clone, with nothing else running, had its 26 stage runs
take 10 to 12 minutes each at 40 MS/s and 15 at 10 MS/s, so the last of them ended at about 50
minutes. The model runs come next in the queue and the converter runs after them, which put the end
near 100 minutes, so the run was stopped at 41 minutes. The memory and calibration-input cycles, which
no row of the core judges, then moved to the drawn stage's deck. The core's stage runs are 48 cycles
long, and the drawn stage's five runs 35. The sweep and the common-mode cycles run as before, so the
gain and the residue deviation stay the same. The common-mode shift stays at 17.469% at tt, 40 MS/s,
but reads 20.12% against 20.03% at ff_cold, 10 MS/s, because the cycle after the common-mode cycles
now carries 0 V in place of the memory sequence's first level.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes a run (eight to twelve runs on eight cores)
     - Runs in a whole sign-off
   * - stage, 32 levels, with the memory and calibration-input cycles (57 cycles)
     - 9.5 to 10.2 at 40 MS/s, 11.9 to 13.9 at 10 MS/s
     - 26 in palpump, until it moved to 48 cycles
   * - stage, 16-level gain deck (26 cycles)
     - 4.4 to 4.8
     - 5 in stage, until it moved to 35 cycles
   * - converter, tt, 40 MS/s
     - 42
     - 8
   * - model
     - about 6 (3.5 of them the clocked stage, 2.3 the SHA)
     - 10, and 2 more for the planted fault

Three cuts were measured and not kept. KLU took the converter at tt from 42 to 33.5 CPU minutes, but
its stage-8 calibration weight came out 1.5 in place of 3, and the calibrated SNDR fell from 47.8 to
45.3 dB with the uncalibrated figure unchanged. In the stage bench KLU saved 6%. Five settling cycles
in place of nine left the first sweep level 2 mV off at ss_cold, 10 MS/s (residue deviation 0.339%
against 0.106%).

Seventh round (2026-12-22). The sign-off run of commit d84826d on a clean clone (both configurations,
eight cores, nothing else running) took 8220 s (137 minutes) of CI wall time, over the 120-minute limit.
Its file times give the chain that sets it. Runs start in the order of the specification's rows, so the
26 stage runs and the drawn stage's five fill the cores until 44 minutes, the model runs until about 52,
and the eight converter runs then take 44 to 55 minutes each (the 10 MS/s run the longest). The flow
is queued behind them, started at 88 minutes on two threads with six cores idle after 95 minutes, and
ended at 128. The planted faults take another 9 minutes after the last row.

The flow now runs on eight threads. A run beside four stage runs took 20.2 minutes and 78 CPU minutes,
with the same routed result as on two threads (no violation, setup slack +2.699 ns, hold slack
+0.111 ns, 15,418 cells). A list-scheduling estimate of the sign-off run with the CPU minutes above puts
this cut at about 18 minutes, which leaves the run near 120 minutes. The stage, model and converter
runs lie in series on the critical path, so the next cut must shorten them, and the back end of the
plan (about 5,000 cells) would take the flow off the tail entirely.

One cut was measured and not kept. The trapezoidal rule with a damping factor (xmu = 0.3) in place of
gear took a stage run at tt from 8.5 to 6.0 CPU minutes at 40 MS/s and from 11.2 to 8.2 at 10 MS/s, but
moved the gain at 40 MS/s from 1.7405 to 1.7361 and the residue deviation from 0.133% to 0.166%, with
no reference run to show which figure is nearer the converged answer.

The landed sign-off run of commit 37133fe, with the flow on eight threads and no other change to the
benches, took 6145 s (102 minutes) of CI wall time, 18 minutes under the limit and well below the
estimate above. No file times of that run were kept, so where the estimate went wrong is not known.

Eighth round (2026-12-22). The sign-off run of commit f33e599 on a clean clone took 3315 s (55 minutes)
of CI wall time. The landing of the same commit took 3397 s. The bench decks were the same as for
37133fe.

S1 and S2 now sit on a boosted line. Each half gains a booster of nine devices and a capacitor. S1
and S2 keep two devices each, now of two fingers. The stage bench also writes twelve more vectors for
the stress figures. CPU
minutes of the `signoff sim` runs of 2026-12-22 on the committed circuit, four to nine runs at a time
on eight cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes a run
   * - stage, 32 levels (48 cycles)
     - 4.1 to 4.2 at 40 MS/s, 5.5 to 6.0 at 10 MS/s
   * - stage, the drawn stage's 16-level deck (35 cycles)
     - 3.2 to 3.4
   * - stage at a crossed corner
     - 4.2
   * - model
     - 2.7 to 3.0
   * - noise
     - 0.1
   * - converter
     - 23.7 to 26.5 at 40 MS/s, 33.1 at 10 MS/s (tt)

The stage figures are half those of the sixth and seventh rounds for the same decks, 9.5 to 10.2 and
11.9 to 13.9 CPU minutes, measured with eight to twelve runs on eight cores. The converter at tt, 40 MS/s,
took 42 CPU minutes then. No run was made to tell how much of
the difference is the load of those rounds and how much is the machine.
