Stage 1 behind the SHA misses its gain row at ss_hot, 40 MS/s
=============================================================

The stage bench used to drive its stage from a held level through 2 kOhm at the later stages' common
mode. In the core, stage 1 is driven by the SHA, whose follower was 8 um at 30 uA against the stage
follower's 14.4 um at 54 uA, and which puts stage 1's input about 60 mV lower. We moved the bench to
stage 1 in its place: the SHA ahead of it, stage 2 behind it and the core's load on every phase line.
On the committed circuit it then read a gain of 1.686 at ss_hot and 1.697 at ss_cold in the 40 MS/s
mode, against 1.70, with 13.2 mV of memory at ss_hot where the held bench gave 4.4 mV.

Cause. The SHA's follower settles stage 1's node A more slowly than a stage follower settles the next
stage, so part of A's start after the reset pulse, which depends on the last sample, is left at the
sampling instant. That costs gain and leaves memory. A second effect showed up once the follower was
made stronger. The follower was switched off with P2, exactly when stage 1's comparators fire, and
its output then sags until P1E ties it to VCMD. A larger follower sags faster, and at ss_cold the
comparators of stage 1 lost a -FS input and decided 0.

Attempts, stage bench with stage 1 behind the SHA (extracted stage, `signoff sim` runs of 2026-12-21,
40 MS/s). Each cell gives gain, residue deviation and common-mode shift.

.. list-table::
   :header-rows: 1

   * - SHA follower
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 8 um at 30 uA, off with P2 (committed before)
     - 1.752, 0.223%, 19.6%
     - 1.686, 0.882%, 16.9%
     - 1.697, 0.577%, 17.2%
     - 1.774, 0.047%, 22.1%
   * - the stage follower's devices, off with P2 (dropped)
     - 1.769, 0.143%, 21.0%
     - 1.710, 0.589%, 17.5%
     - 1.684, 3.96%, 17.8%
     - 1.787, 0.047%, 23.4%
   * - the same with its reset switches at 1.8 um (dropped)
     - 1.769, 0.144%, 20.6%
     - 1.710, 0.585%, 17.5%
     - not run
     - 1.787, 0.057%, 23.4%
   * - 8 um at 54 uA, off with P2 (dropped)
     - not run
     - 1.707, 0.926%, 17.4%
     - stopped, "timestep too small"
     - not run
   * - the stage follower's devices, on from the sampling instant until P1E rises (kept)
     - 1.741, 0.129%, 17.8%
     - 1.693, 0.586%, 15.7%
     - 1.702, 0.375%, 15.7%
     - 1.749, 0.026%, 19.5%

The first attempt reached the gain at ss_hot, but the sag made stage 1 decide 0 on the first -FS level
at ss_cold (a residue of -0.447 V), so it was dropped. Running the follower past the end of P2 keeps
stage 1's input driven while its comparators decide. It also removes the sag's pull on node A between
the sampling edge and the opening of S3, which had raised the apparent gain by about 0.02. The kept
design's gain at tt, 1.741, is the held bench's figure again (1.7415). Memory at ss_hot falls from 13.2
mV to 5.3 mV, and the residue deviation and the common-mode shift fall at every corner run, but the
gain at ss_hot stays 0.007 short. That is about what the stage itself leaves there behind a stiff
source (1.70007 on the held bench), so the row stays in ``signoff/pending`` with the stage's
slow-corner rows (design failure note on the slow corners). The larger follower and its longer on time
raise the SHA's own power from 47 uW to 84 uW at tt, 40 MS/s (SHA bench). The converter bench on the
kept design gives 47.8 dB at tt, 44.7 dB at ss_cold (41.9 dB before) and 43.9 dB at ss_hot (43.5 dB
before), 40 MS/s, with 1.94 mW at tt against 1.90 mW.

The SHA bench's switch stress over the whole run rose from 56 to 97 mV above VDD to 58 to 190 mV,
worst in the first four cycles, which start from a discharged boost capacitor. From the fourth cycle
on it is 37 to 66 mV, a figure the runs before the change did not keep apart. The row was already
open (design failure note on the SHA switch).
