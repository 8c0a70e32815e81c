Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. A second
reading of the plan added the cases R1 to R3. This table keeps each finding with its failing case,
severity, fix and the run that covers it. Figures come from the schematic (transistors with estimated
wire loads) unless a row says otherwise, and name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - Parasitics on A and X push u up, so gain and common-mode rows fail at the ff (bcs) caps.
     - binding rows
     - C = 200 fF, A and B reset to VDD by SR, follower sized for small-signal settling (8 um / 0.25 um, 30 uA).
     - Stage bench prints Cp, Cx, u and A_sf at every corner. At 40 MS/s on the final netlist (development runs of 2026-12-19): tt gives Cp 22 fF, Cx 15.6 fF, u 2.22, A_sf 0.960 and gain 1.745; ss_cold gives Cp 21 fF, Cx 15.4 fF, u 2.26, A_sf 0.941 and gain 1.688, below the 1.70 limit. Cp and Cx come from charge conservation and include the switches' charge injection; both exceed the plan's 10 fF and 8 fF. The gain row is open.
   * - DR2
     - The off follower keeps the last residue on its gate-source overlap, 4 to 7% of it lands on A.
     - binding rows
     - S7 ties the follower's source and well to its gate during the early sample phase.
     - Stage bench memory sequence (x held against x after +FS and -FS): 1.56 mV at tt and 3.4 mV at ss_cold against 0.6 mV, so the case fails. About 0.3 mV of it is the bench source's own settling after a full-scale step, and the rest splits between node A and the follower. Open.
   * - DR3
     - Node A's common mode is not VCMD, so the follower output rises and the current source loses headroom at ss_cold.
     - binding row at ss_cold
     - References lowered (VRP, VCMD, VRN = 0.30, 0.15, 0.00 V; VCMX = 0.80 V) and the stage bench driven at the fixed-point common mode.
     - Stage bench at ss_cold: A's mean 0.29 V, the follower's top 0.99 V, the current source's headroom 0.14 V and the X, Y minimum 0.15 V (plan: 0.23, 0.93, 0.21 V). The residue deviation there is 0.49% against 0.2%, so the case still holds; see the design failure note on node A. The chain of the SHA and three stages comes with the corner work and is not run yet.
   * - DR4
     - Noiseless calibration quantises the weights, two weights per stage cost 0.5 LSB rms.
     - binding rows
     - One weight per stage, w = (B(-1) - B(+1)) / 2, with B(0) as offset.
     - The converter post script applies the one-weight rule; a test converts with a noiseless behavioural pipeline (gains 1.74 to 1.86): 48.3 dB calibrated against 29.9 dB uncalibrated. The model side comes with the model.
   * - DR5
     - SCAL fought S3 and S4, so a shorted stage sampled most of the live input.
     - function
     - S3 and S4 open while CAL is high, SCAL alone sets A and B.
     - Stage bench with CAL high and +-0.2 V on the input: A differential at the sampling instant 0.022 mV at tt (passes) and 0.25 mV at ss_cold (misses 0.1 mV). The comparison of weights calibrated with the tone running against the input at zero is not run yet.
   * - DR6
     - Converter runs exceed the time-out, CI over its target.
     - binding rows by time-out
     - minutes = 60 on the converter bench, two mismatch samples, a solver set-up chosen for speed.
     - Timed converter runs at tt on the final netlist: about 43 CPU minutes at 40 MS/s and 59 at 10 MS/s, three times the plan's estimate. The bench limit is 90 minutes (design failure note on simulation time). The CI run of 2026-12-19 took 74 minutes on eight cores.
   * - DR7
     - The SHA hold node leaks at ff_hot.
     - function at 10 MS/s
     - Flip-around SHA with the gate held at VCMD while sampling, the outer plate at VSH in hold.
     - SHA characterisation deck at ff_hot, 10 MS/s: hold drift 0.18 mV against 0.25 mV (development run, schematic). Not in CI.
   * - DR8
     - Digital full scale below 0.3 V, so a 0 dBFS peak wrapped to code 6.
     - function over range
     - Code = 128 + 128 S / (u_nom w1), saturated at 0 and 255.
     - A test converts a +2 dBFS tone through the post script's code path: codes reach 0 and 255 and stay monotonic at the peaks (passes). The converter at ff_cold with +2 dBFS is not run yet.
   * - DR9
     - 10 MS/s at hot corners is not converted in CI.
     - coverage
     - make corners converts in both modes at every corner.
     - The target exists; it has not been run yet, so no results are recorded.
   * - R1
     - No timing is defined between the core and the back end, so a register on one CLK edge takes half the decisions from the wrong cycle.
     - function
     - A table of DP/DN/T valid windows and CAL/FDP/FDN change points against CLK (datasheet, Timing). Forced codes go through the decision latch like decisions.
     - The converter bench reads every decision and drives CAL at the table's instants (calibration and conversion at tt, both modes). The back end RTL that must follow it is not built yet.
   * - R2
     - A comparator reset at the start of amplify had 0.7 ns to decide, and a slow decision left a stale code.
     - function
     - Each comparator resets during its own sample phase, fires when that phase ends and holds its decision through amplify. The DAC starts at VCMD and moves once the decision arrives.
     - Comparator characterisation at 5 mV overdrive: at most 0.56 ns at 40 MS/s and 0.77 ns at 10 MS/s over all corners (development run, schematic, firing on the early phase). The stage and converter benches run with the final clocking.
   * - R3
     - A model whose distortion comes from a DC sweep ignores dynamic errors at 19 MHz.
     - binding rows
     - The model is to fit its stage nonlinearity to clocked residue runs at the same corner and mode, and add the SHA's distortion from a clocked run near 19 MHz.
     - The model is not built yet; the rule stands in its pending row.
