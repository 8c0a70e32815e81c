First stage layout loaded the charge-pump nodes with 30 fF each
===============================================================

The first drawing of the stage routed every net on one Metal3 channel between the transistor rows
(75 nets on 29 tracks). It passed DRC and LVS, but the extraction put 32 to 36 fF on node A, 26 to
29 fF on X, 30 to 33 fF on Y and 35 to 38 fF on B of each half, against the schematic's estimates of
1.5 to 3.5 fF. At that load u rises by about 15%, which takes the stage gain well below 1.70.

The stubs from the capacitor array to the channel ran past other nets for their whole length. The
second drawing places each half's switches on A, X, Y and B at the edge of the array and routes those
nodes locally, away from the channel.
