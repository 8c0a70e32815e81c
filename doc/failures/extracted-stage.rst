Extracted stage showed an offset and memory that the schematic did not
======================================================================

The second drawing of the stage passed DRC and LVS, but run extracted in the stage bench at tt and
40 MS/s it gave a residue offset of -46 mV, a residue deviation of 1.58% and 6.4 mV of memory, where the
schematic gave -0.004 mV, 0.075% and 0.50 mV (development runs of 2026-12-20).

Cause
-----

The input switches S3 and S4 opened after the amplify phase had started. Their NMOS gate (SAMPLE_IN)
came from a NOR3 with a 1 um pull-down, and their PMOS gate (SAMPLE_IN_B) from an inverter behind it.
In the drawing both lines run the width of the cell in the shared channel and carry about 160 fF of
wire each, which the schematic did not have. A 16-cycle run with a zero input showed the sequence
after the sampling edge (P2E falling at t0, tt):

.. list-table::
   :header-rows: 1

   * - Edge, crossing VDD/2
     - Schematic
     - First drawing
     - Fixed drawing
   * - P2 falls, comparators fire
     - t0 + 0.33 ns
     - t0 + 0.32 ns
     - t0 + 0.33 ns
   * - SAMPLE_IN falls
     - t0 + 0.40 ns
     - t0 + 0.65 ns
     - t0 + 0.49 ns
   * - SAMPLE_IN_B rises
     - t0 + 0.48 ns
     - t0 + 1.26 ns
     - t0 + 0.49 ns
   * - P1 rises, amplify starts
     - t0 + 0.69 ns
     - t0 + 0.72 ns
     - t0 + 0.73 ns
   * - A differential at the end of amplify
     - 0.0 mV
     - -46.8 mV
     - -0.85 mV

With the PMOS of S3 and S4 still on when S0 joined X and Y and S5 drove B, the amplify charge leaked to
the inputs. The inputs also coupled unequally to the switch control lines (51.6 fF from SAMPLE_IN_B to
INP against 20.9 fF to INN), so the leak was differential.

Fix
---

- SAMPLE_IN_B now comes from its own NAND3 of PS, RSB and CAL_B (4 um PMOS), in parallel with the NOR3
  that makes SAMPLE_IN, so both rails of S3 and S4 switch one gate delay after P2 ends. The NOR3's
  pull-downs are 2 um. The calibration pair (SCAL) gets the same gates.
- The main channel's tracks are 0.88 um apart instead of 0.44 um, and the switch blocks' 0.5 um.
- The stage inputs keep empty tracks on both sides in the main channel and in the switch blocks, and an
  empty column on either side at the cell's edges.

The inputs now carry about 60 fF each (from 162 fF), with at most 11 fF to any switching line, and the
early phase lines about 100 fF. The cell grew to 189.3 um by 113.8 um.

What the drawing still adds
---------------------------

Run extracted with the wire loads of A, X and Y removed from the netlist (tt, 10 MS/s), the
common-mode shift fell from 20.3% to 13.5% and the gain rose from 1.800 to 1.864. Those wires put about
5 fF more than the old estimate on A and 1.5 to 3 fF more on X and Y, mostly to the VSS dummies around
the core plates, so Cp rises from 31 fF (stage without wire) to 36 fF and Cx from 10 fF to 18 fF. The
stage inputs, now 60 fF of wire each, load the previous follower, which raises the memory at the slow
corners. The figures of every corner are in the datasheet.

Merged fingers
--------------

Magic writes every finger of a drawn device as a MOS of its own (244 instances against 162 devices),
which made the extracted converter at tt take more than 36 CPU minutes. ``layout/merge_fingers.py``
puts the fingers back into one instance each with ng, width and junctions summed by net, and keeps every
capacitor. A merged PMOS and its four fingers give the same current, gm and Cgg at an operating point
to nine digits, and a 16-cycle stage run agrees at the end of amplify to 0.03 mV while taking 98 s
against 128 s.

The stage bench's figures still move between the two netlists by about the solver's default tolerance
(reltol 1e-3, about 1 mV on the outputs): at ss_cold, 40 MS/s, the gain reads 1.692 on the per-finger
netlist (development run) and 1.702 on the merged one (sign-off run), at tt 1.737 and 1.744, and the
common-mode shift at tt, 10 MS/s, 19.5% and 18.9%. The gain rows at the slow corners therefore pass
by less than that scatter.
