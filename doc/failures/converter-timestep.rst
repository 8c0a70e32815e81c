Converter run stops with "timestep too small" at node vrp
=========================================================

The converter bench under mismatch (tt, 40 MS/s, sample 1, in the CI run of 2026-12-19) stopped at
0.80 us with "Timestep too small ... trouble with node vrp", so conversion_mismatch gave no value
for that sample. The first whole-converter run, with gear integration and looser tolerances, stopped
the same way at 1.36 us. The nominal runs at tt in both modes completed.

Node vrp is the bench's reference behind 10 ohm with 100 pF of decoupling, where nine stages' DAC
switches dump the charge of node B at the start of each amplify phase. We have not found the cause yet.
The next steps are a softer reference network (a larger series resistance with less decoupling, as an
on-chip reference would have), ngspice's minimum breakpoint option, and a look at the mismatch sample's
edges that coincide at that instant. The row stays open until then.
