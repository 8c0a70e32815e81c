Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. A second
reading of the plan added the cases R1 to R3, the first transistor run the cases R4 to R10, and a review
of the revised plan the cases DR10 to DR14. This table keeps each finding with its failing case,
severity, fix and the run that covers it. Figures come from the schematic (transistors with estimated
wire loads) unless a row says otherwise, and name the run that made them. "Stage runs of 2026-12-20"
are `signoff sim` runs of the stage bench over every corner and mode on the committed netlist.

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
     - Stage bench prints Cp, Cx, u and A_sf at every corner. With C raised to 250 fF (stage runs of 2026-12-20) u is 2.20 to 2.24 and the gain 1.713 (ss_cold) to 1.764 (ff_hot) at 40 MS/s and 1.794 to 1.801 at 10 MS/s, so the gain row holds at every corner. Cp and Cx from charge conservation are 29 to 32 fF and 15 to 16 fF; they include the switches' charge injection and the follower's turn-on charge, so they read above the capacitance on the nodes. The first cut at C = 200 fF gave 1.688 at ss_cold.
   * - DR2
     - The off follower keeps the last residue on its gate-source overlap, 4 to 7% of it lands on A.
     - binding rows
     - S7 ties the follower's source and well to its gate during the early sample phase.
     - Stage bench memory sequence (x held against x after +FS and -FS), stage runs of 2026-12-20: 0.50 mV at tt, 0.16 to 0.18 mV at the fast corners and under 0.1 mV at every corner at 10 MS/s, but 1.80 mV at ss_cold and 2.47 mV at ss_hot at 40 MS/s against 0.6 mV. Open at the slow corners (see R4).
   * - DR3
     - Node A's common mode is not VCMD, so the follower output rises and the current source loses headroom at ss_cold.
     - binding row at ss_cold
     - References lowered (VRP, VCMD, VRN = 0.30, 0.15, 0.00 V; VCMX = 0.80 V) and the stage bench driven at the fixed-point common mode.
     - Stage bench at ss_cold, 40 MS/s, with its input at the fixed point (DR13), stage runs of 2026-12-20: A's mean 0.32 V, the follower's top 1.02 V, the current source 7 mV short of saturation at the top (plan: 0.23 V, 0.93 V, 50 mV of margin). The residue deviation there is 0.32% against 0.2%, so the case still holds; see the design failure note on the slow corners. The chain of the SHA and three stages at ss_cold was not run.
   * - DR4
     - Noiseless calibration quantises the weights, two weights per stage cost 0.5 LSB rms.
     - binding rows
     - One weight per stage, w = (B(-1) - B(+1)) / 2, with B(0) as offset.
     - The converter post script applies the one-weight rule; a test converts with a noiseless behavioural pipeline (gains 1.74 to 1.86): 48.3 dB calibrated against 29.9 dB uncalibrated. The model side comes with the model.
   * - DR5
     - SCAL fought S3 and S4, so a shorted stage sampled most of the live input.
     - function
     - S3 and S4 open while CAL is high, SCAL alone sets A and B.
     - Stage bench with CAL high and +-0.2 V on the input, stage runs of 2026-12-20: A differential at the sampling instant 0.033 mV at tt and under 0.002 mV at the fast corners and at 10 MS/s (passes), 0.26 mV at ss_hot and 0.28 mV at ss_cold, 40 MS/s (misses 0.1 mV). The comparison of weights calibrated with the tone running against the input at zero was not run.
   * - DR6
     - Converter runs exceed the time-out, CI over its target.
     - binding rows by time-out
     - minutes = 60 on the converter bench, two mismatch samples, a solver set-up chosen for speed.
     - Converter runs at 40 MS/s now take about 32 CPU minutes on a loaded machine; the bench limit stays at 90 minutes (design failure note on simulation time). The CI run of 2026-12-19 took 74 minutes on eight cores and the sign-off run of 2026-12-20 105 minutes on a shared machine (R10).
   * - DR7
     - The SHA hold node leaks at ff_hot.
     - function at 10 MS/s
     - Flip-around SHA with the gate held at VCMD while sampling, the outer plate at VSH in hold.
     - SHA bench row sha_hold_drift at ff_hot in both modes, in CI: 0.072 mV (40 MS/s) and 0.187 mV (10 MS/s) against 0.25 mV (SHA bench runs of 2026-12-20, with the bootstrapped switch). The drift figure is ill-conditioned at the slow corners, where the output barely moves in hold, so it is judged at ff_hot alone.
   * - DR8
     - Digital full scale below 0.3 V, so a 0 dBFS peak wrapped to code 6.
     - function over range
     - Code = 128 + 128 S / (u_nom w1), saturated at 0 and 255.
     - A test converts a +2 dBFS tone through the post script's code path: codes reach 0 and 255 and stay monotonic at the peaks (passes). The converter at ff_cold with +2 dBFS on the transistors was not run.
   * - DR9
     - 10 MS/s at hot corners is not converted in CI.
     - coverage
     - make corners converts in both modes at every corner.
     - The target exists. It was not run, because it takes about ten converter runs; no results are recorded.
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
   * - R4
     - The follower (30 uA, about 1.7 ns) does not settle its load in the 40 MS/s amplify phase, so 1.6 mV (tt) to 4.8 mV (slow corners) of memory remain.
     - binding rows
     - Follower current and width 1.8 times (54 uA, 14.4 um), the current source 72 um wide, SR 4 um, C = 250 fF.
     - Stage runs of 2026-12-20, 40 MS/s: memory 0.50 mV at tt, 0.16 to 0.18 mV at the fast corners, 1.80 mV at ss_cold and 2.47 mV at ss_hot against 0.6 mV; the settling time constant is 1.5 to 1.8 ns at tt and the fast corners and 2.35 ns at the slow corners against 1.2 ns. Open at the slow corners; attempts in the design failure note on the slow corners.
   * - R5
     - The residue deviation at tt, 10 MS/s, where everything settles, was 0.19% against 0.2%, with no margin for corners and mismatch.
     - binding rows
     - The stage bench integrates with gear: the trapezoidal rule's ringing made up most of the figure.
     - Stage runs of 2026-12-20, 10 MS/s: 0.146% at tt (0.051% with the earlier follower), 0.14% at ss_cold, 0.02 to 0.04% at the fast corners, but 0.36% at ss_hot, so the 0.12% budget at tt is missed on the final netlist. Design failure note on the trapezoidal ringing.
   * - R6
     - The current source keeps only 0.12 to 0.16 V at the top of the swing at ss_cold, node A 50 to 80 mV above the plan.
     - binding row at ss_cold
     - A wider current source with a lower Vdsat (72 um at 54 uA), S6 kept in series, C = 250 fF to lower A's common mode.
     - Stage runs of 2026-12-20, 40 MS/s: saturation margin at the top of the swing 82 mV at tt, 173 to 188 mV at the fast corners, -2 mV at ss_hot and -7 mV at ss_cold against +50 mV. Open; see DR11.
   * - R7
     - The SHA's input transmission gate tracks a 19 MHz full-scale tone to 3.1 mV at ss_cold.
     - binding row (conversion)
     - Bootstrapped NMOS input switch (DR14).
     - SHA bench row sha_tracking at every corner in both modes, in CI: at most 0.50 mV (ss_hot, 40 MS/s) against 0.6 mV (SHA bench runs of 2026-12-20). Passes.
   * - R8
     - A -1 dBFS tone spans codes 27 to 229: the SHA's gain of 0.89 is not in the code scale.
     - function over range
     - The code scale is u_nom times the SHA's nominal gain (2.15 x 0.89).
     - Converter bench at tt, 40 MS/s: the -1 dBFS tone spans codes 15 to 241 and the digital full scale is +0.07 dBFS (within 0.5 dB); over the corners run it spans -0.08 to +0.37 dBFS (datasheet; `signoff sim` runs of 2026-12-20). A test holds the scale to a known answer.
   * - R9
     - A converter mismatch sample stopped with "timestep too small" at the bench's reference node.
     - binding row
     - The references come from a buffer's 100 ohm through rppd lines to 11 to 43 pF of MIM decoupling at the core.
     - The ripple of VRP - VRN at the sampling instants is 0.18 to 0.25 mV. Both mismatch samples now complete (47.6 dB and 47.3 dB on the final deck, `signoff sim` runs of 2026-12-20), so conversion_mismatch is met. A longer step limit then stopped two runs at vrpbuf, which the 10 MS/s mode avoids by keeping the earlier limit (design failure note on the converter timestep).
   * - R10
     - Converter runs take about 26 CPU minutes each and CI 43 minutes on eight cores.
     - CI limit
     - Four start-up cycles instead of ten, no idle cycles between calibrated stages, a longer maximum time step.
     - A converter run at tt took 32 CPU minutes against 40 for the old deck on the same loaded machine (ratio 0.79), about 20.6 minutes scaled to an unloaded core. The sign-off run of 2026-12-20 on a clean clone took 105 minutes on eight cores shared with other runs, against the 60-minute aim: the 26 stage runs, now with gear integration, are queued ahead of the eight converter runs. With the drawn stage, the model and the flow added, the sign-off run of the final design took 87 minutes (merged fingers cut the extracted converter from over 36 to about 30 CPU minutes). Open.
   * - R11
     - Run extracted, the stage gave a -46 mV residue offset, 1.58% deviation and 6.4 mV of memory: S3 and S4 opened 1.26 ns after the sampling edge, after amplify had started, because their gate lines carry about 160 fF of drawn wire.
     - binding rows
     - Each rail of S3, S4 and SCAL from its own gate on the phase lines (a NAND3 added for the PMOS rail, 2 um NOR pull-downs), wider track pitches, and empty tracks and columns beside the stage inputs.
     - 16-cycle runs (tt, 40 MS/s, extracted): both rails switch 0.49 ns after the sampling edge, 0.24 ns before amplify, and the offset is under 1.3 mV; the inputs carry 60 fF (design failure note on the extracted stage).
   * - R12
     - The drawn wiring on A, X and Y raises u, so the common-mode shift rises from 12.2% (stage without wire) to 18.9% at tt, 10 MS/s, and the gain at the slow corners, 40 MS/s, falls to 1.70.
     - binding rows
     - Tried and not kept: C = 300 fF (common-mode shift 17.1% but memory 3.6 mV and deviation 0.254% at tt, 40 MS/s) and C = 300 fF with the follower at 81 uA (Cp rose by 10 fF, no gain at ss_cold). C stays at 250 fF.
     - Sign-off run of 2026-12-20 (extracted): common-mode shift 15.6 to 19.6%, both modes; gain 1.702 at ss_hot and ss_cold, 40 MS/s (1.692 at ss_cold on the per-finger netlist, within the solver's scatter). The margins are thin (signoff/pending).
   * - R13
     - At 10 MS/s stage 1 decided 0 for every sample (16.2 dB): its comparators, at a quarter of their tail current, had not decided when the SHA started tracking 0.5 ns after they fired and pulled its output, their input, down to VCMD.
     - binding row (conversion_typical)
     - The clock generator widens the gap between the phases at MODE = 0 only, through a slow inverter chain gated by MODE (4.6 ns at tt against 0.48 ns at MODE = 1).
     - Converter bench at tt, 10 MS/s: 47.5 dB (31.9 dB uncalibrated), 0.54 mW. Stage bench at 10 MS/s: tt, ss_cold and ff_cold within 0.2% of gain and 0.01% of deviation of the run before. An RC delay first stopped the ss_cold stage run with "timestep too small" and was replaced by the chain (`signoff sim` runs of 2026-12-20; design failure note on the 10 MS/s converter).
   * - R29
     - Stage 1 behind the SHA's smaller follower: gain 1.686 at ss_hot, 40 MS/s.
     - binding row
     - SHA follower sized as the stage's, running until P1E rises.
     - Stage bench, stage 1 behind the SHA: 1.693, pending (failure note on stage 1's drive).
   * - R30
     - Weights found at 27 C, 1.20 V and held at 85 C, 1.14 V: 43.1 dB (tt, 40 MS/s, extracted stage).
     - usage
     - Datasheet: calibrate again after a change of temperature or supply.
     - Rows calibrate at their conversion's corner.
   * - R31
     - S1 and S2 on a boosted line that rises about 0.9 ns into the reset: X follows A's lift to 1.02 V, 0.94% residue deviation at ss_cold.
     - binding rows
     - S1's and S2's PMOS kept on PSEB beside the boosted NMOS; two-finger switches with X and Y on the shared strip; C = 275 fF for the common-mode row.
     - Stage bench rows at every corner, and the new rows stage_switch_stress and stage_junction_bias from a discharged booster; design failure note on S1 and S2 on a boosted line. The stress rows are open. The two boosters add 18 MOS and two capacitors to a stage, against the plan's budget of 12 devices; no cut that pays for them is named yet (CPU minutes in the design failure note on simulation time).
   * - DR10
     - Raising the follower's gm by current alone costs headroom, by width alone costs gain.
     - binding rows, power
     - Current and width scaled together, 1.8 times each.
     - Stage runs of 2026-12-20: Vsg stayed at 0.58 V (ss_cold) and the gain held (R4, DR1). A width of 28.8 um at 54 uA was tried and cost 0.046 of gain at ss_cold (design failure note on the slow corners). Power at 40 MS/s is in the datasheet.
   * - DR11
     - Headroom routes that add Cp on A or kick VBP.
     - binding rows
     - S6 stays in series; the current source is widened; no capacitor on A.
     - The margin is printed at every corner (R6): -7 mV at ss_cold against +50 mV. Open.
   * - DR12
     - CI's CPU budget fails by arithmetic.
     - CI limit
     - Converter runs shortened, the circuit fault aimed at the SHA bench, the CI budget kept from measured run times.
     - CPU minutes of each bench are in the design failure note on simulation time. The budget is not kept yet: 105 minutes on a shared machine (R10).
   * - DR13
     - The stage bench's input common mode is not the converter's fixed point.
     - headroom judged wrongly
     - The stage bench drives stage 1 from the SHA, as in the core, so its input sits at the converter's own level.
     - The stage bench prints input_cm_v: 0.80 V at tt and 0.86 V at ss_cold, 40 MS/s (`signoff sim` runs of 2026-12-21). The later stages' higher level, about 0.85 to 0.92 V, is not judged by a row.
   * - DR14
     - A bootstrapped switch against a terminal-voltage rule it cannot meet.
     - reliability rule
     - The rule for thin oxide with a channel present: no gate-source, gate-drain or drain-source voltage above VDD and no forward-biased junction.
     - SHA bench rows sha_switch_stress and sha_junction_bias at every corner, in CI: 56 to 97 mV above VDD and junctions forward-biased by 71 to 259 mV (SHA bench runs of 2026-12-20). Start-up from a discharged boost capacitor works in one cycle at every corner except ss_cold at 40 MS/s, where the operating point fails and the run starts from a charged capacitor. Open; design failure note on the SHA switch.
