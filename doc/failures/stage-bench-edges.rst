Stage bench read the wrong clock edges
======================================

The first stage bench looked for each sampling edge inside the first half of its CLK cycle. The
clock generator delays every phase by about 1.2 ns at tt, so the P2E edge fell after that window and
the post script stopped with "a cycle lacks its sampling or amplify edge".

We now label each sampling edge with the bench's own cycle counter and pair it with the next P2 and
P1E falling edges, so the reading follows the phases at any corner. The same delay put the input and
CAL changes 0.2 ns after CLK fell, still inside the DUT's amplify phase. They now change 1.5 ns after
CLK falls, after P1 has fallen and inside the reset pulse, at every corner.

With the core's phase-line loads on the clock generator, the first runs at 10 MS/s stopped with "cycle
0 has two sampling edges": P2E falls twice in the first cycle while the bias lines start up. The post
script now reads only the cycles from the first sweep level on, so the settling cycles may carry such
a glitch. The sweep starts after nine settling cycles, and no run has shown a second edge there.
