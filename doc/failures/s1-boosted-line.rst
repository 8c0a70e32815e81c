S1 and S2 on a boosted line
===========================

S1 and S2 tie X and Y to VCMX while the stage samples. They were transmission gates at VCMX = 0.8 V.
At ss_cold and 1.14 V the NMOS of each gate is off (Vgs 0.34 V), so the 3 um PMOS alone carries the
charge of C1, at about 2.2 kOhm. That resistance is in series with SR's reset of A and with the
settling of the input onto A. It left 5.3 mV of memory at ss_hot and cost gain there, 1.695 against
the 1.70 row (design failure notes on the slow corners and on stage 1's drive). The plan's switch
table, as revised after the second review, puts S1 and S2 on NMOS devices whose gates share a line
boosted to about VCMX + VDD.

Development runs of 2026-12-22. They use the stage bench's decks as `signoff sim` wrote them, with
stage 1 behind the SHA at 40 MS/s, run by hand on copies of the drawn stage's extraction (the
committed circuit before the change). In each copy, S1 and S2 were changed in the netlist. The ideal
line is a behavioural source that follows P2E. The boosters were their schematics with estimated wire
loads. Each cell gives the gain and the residue deviation.

.. list-table::
   :header-rows: 1

   * - S1 and S2
     - ss_hot
     - ss_cold
     - tt
   * - transmission gates (committed before)
     - 1.695, 0.575%
     - 1.703, 0.384%
     - 1.741, 0.133%
   * - 2 um NMOS alone on an ideal line at VCMX + VDD
     - 1.730, 0.231%
     - 1.737, 0.318%
     - 1.758, 0.083%
   * - the same line at 0.88 of that level
     - 1.723, 0.380%
     - 1.732, 0.363%
     - not run
   * - and S3, S4 as NMOS with Vgs held at VDD (ideal bootstrap)
     - 1.748, 0.116%
     - 1.744, 0.104%
     - 1.751, 0.051%
   * - and S3, S4 on a fixed line at VCMX + VDD in place of the bootstrap
     - 1.751, 0.384%
     - 1.748, 0.073%
     - not run

S1 and S2 on a boosted line close the gain row at the slow corners. They do not close the residue
row there. Only bootstrapped input switches (S3, S4) do, as the plan says. A fixed line for S3 and S4
is not enough: at 0.85 of VCMX + VDD the residue deviation rose to 0.79% and 1.38%.

The booster, one for each half, drives that half's S1 and S2 (devices in ``cells/stage.spice``). Cb
charges with its top plate T at VCMX or at VDD less an NMOS threshold, whichever is lower. Its bottom
plate then rises by VDD, and a PMOS passes T to the line. Attempts, in the same development runs:

.. list-table::
   :header-rows: 1

   * - Booster
     - ss_hot
     - ss_cold
     - tt
   * - T charged through an NMOS with its gate at VDD; pass PMOS of 2 um with its gate at VCMX; line
       discharged to VSS (dropped)
     - 1.710, 0.944%
     - 1.711, 0.957%
     - 1.756, 0.132%
   * - T charged through a PMOS with its gate on the line, so that it starts from VCMX, with a well
       selector (dropped)
     - 1.689, 1.51%
     - 0.99
     - 1.753, 0.256%
   * - the first, with a 6 um pass device and the line discharged onto the bottom plate (dropped)
     - 1.720, 0.678%
     - 1.719, 0.708%
     - 1.760, 0.098%
   * - and the 3 um PMOS of S1 and S2 kept on PSEB (dropped)
     - 1.719, 0.284%
     - 1.719, 0.347%
     - 1.750, 0.056%
   * - and X and Y on the shared middle strip of two-finger switches (dropped)
     - 1.724, 0.283%
     - 1.724, 0.364%
     - not run
   * - and C = 300 fF (dropped)
     - 1.728, 0.497%
     - 1.735, 0.472%
     - not run
   * - and C = 275 fF (kept)
     - 1.728, 0.374%
     - 1.731, 0.411%
     - not run

The first booster brings the line up about 0.9 ns after P2E at ss_cold, and only to 1.55 V. Until
then X floats and follows A's lift by SR, up to 1.02 V. It is then pulled back to VCMX through the
S1 NMOS, whose overdrive is small, and A's start after the reset again depends on the last sample.
In the second booster the charging PMOS conducts from T back to VCMX until the line has risen, so T
reaches only 1.41 V. The kept design leaves S1's and S2's PMOS on PSEB. They hold X and Y from the
first edge, while the line rises within the reset pulse.

The larger NMOS and the kept PMOS raise Cx, and the common-mode shift at ff_cold rose from 19.4% to
20.9% at 40 MS/s and to 21.0% at 10 MS/s. Folding the switches puts X and Y on a shared middle strip,
which halves their junction. That brought the shift to 20.35% and 20.55%. C = 275 fF brings it to
18.8% and 19.0% (the same development runs). This is the larger C that was tried before and dropped
because it doubled the memory at 40 MS/s (design review R12). The faster S1 now carries its cost. The
residue deviation at the slow corners stays above the row with each C tried.

Boosted devices in the drawn stage. The stage bench records the line, T, the bottom plate, the
discharge midpoint and the booster's well in both halves of stage 1. It reports the largest
gate-source, gate-drain or drain-source voltage of S1, S2 and the booster, and the largest forward
bias of their junctions, over the whole run from a discharged booster (``palpump/stress.py``, rows
stage_switch_stress and stage_junction_bias). The first drawn runs showed two faults:

- T led the line by 1.21 V at turn-on, across the pass PMOS. With its gate at VCMX, that device stays
  off until T passes VCMX plus a threshold.
- At turn-off the line stood 0.46 V above T. The discharge NMOS with its gate at VDD conducts only
  once the bottom plate has fallen below VDD less a threshold, and T falls with the plate. The pass
  PMOS's drain in its well on T was forward-biased.

A 1 um NMOS (xmq) now lifts the line to VDD less a threshold as soon as the bottom plate rises. The
pass PMOS has a well of its own, taken by a selector pair to T or to the line, whichever is higher.
The remaining figures are in ``signoff/pending``. The discharge NMOS's gate-drain voltage exceeds VDD
by about 45 mV when P2EB's fall kicks the line to -0.04 V through xmd2. The selector's well floats
about 70 mV below T while both selector devices are off. At start-up it sits about 0.24 V below T.
