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

The references now come from a buffer's 100 ohm output resistance through about 20 ohm of rppd line
to 11 to 43 pF of MIM decoupling at the core (converter bench). The ripple of VRP - VRN at the sampling
instants is 0.21 mV at tt. Mismatch sample 1 still stops with "timestep too small", now at 1.25 us on
the reference line just after P1 falls, and with gear integration at 1.11 us (development runs of
2026-12-20, ngspice on the bench's own deck with sample 1's seed). The network was therefore not the
cause. The failure moves with the network, which points at a convergence problem inside the core for
this draw, possibly at the DAC switches turning off. The next step is a run near 1.25 us that saves the
stages' DAC and B nodes.

The sign-off run of 2026-12-20 completed both mismatch samples with the new stage and SHA (47.7 dB
and 48.3 dB), but the deck with a maximum step of a tenth of a period then stopped at ss_hot (1.25 us)
and at tt in the 10 MS/s mode (0.15 us), both at vrpbuf, the node between the buffer's resistance and
the kit's rppd line. A 1 pF buffer capacitance on that node moved the 10 MS/s failure to 2.35 us, and
plain 20 ohm lines moved it to 3.15 us, so the cause is the longer step limit and not the line. The
10 MS/s mode now keeps the earlier limit of a fiftieth of the period, with which every earlier run at
10 MS/s completed, and the 40 MS/s mode keeps a tenth. The lines stay plain resistors.

With the drawn stage, the sign-off run of 2026-12-20 stopped again at ss_hot, 40 MS/s, with "timestep too
small" at the reference buffer (0.43 us), under the tenth-of-a-period limit. A run with a fiftieth of the
period completed (41.8 dB, about 30 CPU minutes on a loaded machine), so both modes now keep a fiftieth.
