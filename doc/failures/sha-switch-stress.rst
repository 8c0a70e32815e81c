Bootstrapped SHA switch exceeds VDD across its devices
======================================================

The bootstrapped input switch tracks the 19 MHz tone to 0.40 to 0.50 mV at the slow corners (the
transmission gate it replaced gave 3.1 mV at ss_cold), but the SHA bench finds 40 to 70 mV more than VDD
between two terminals of some device at every corner, and source or drain junctions forward-biased by
60 to 100 mV in steady state and up to 260 mV in the first cycle after start-up (schematic, SHA bench
runs of 2026-12-20). The rule allows no gate-source, gate-drain or drain-source voltage above VDD and no
forward-biased junction.

Almost all of it happens at the turn-on edge. The boost capacitor floats while the gate charges, the
clamp pulls the sampling plate down, and charge from the pass-gate control lifts the capacitor's plates
above the well, which is tied to the top plate only through a switch.

What was tried: a delayed release of the bottom plate (an always-on transmission gate with a small MIM,
since an inverter's kick put the delayed line outside the rails), dummies on the bottom plate and on
the gate discharge node, a small capacitor from P1 to the switch gate against its dip, a stronger well
selector and a MIM on the switched well. Together they halved the steady-state excess from about
160 mV. The next step is a well selector that cannot follow the top plate below VDD at start-up and an
earlier, stronger hold of the bottom plate at turn-on. The two rows stay open until then.

Third round (2026-12-20). A per-device scan of the SHA bench's waveforms (every MOS's worst gate-source,
gate-drain and drain-source voltage and junction bias, with its instant) places the excess as follows,
on the design above:

- every cycle at turn-on, the discharge node between xmgd and xmgs and the bottom plate go 40 to 58 mV
  below VSS while P1 is high, which stresses xmmd, xmbd and xmxk; at ff_cold the top plate is kicked
  28 mV above VDD while the gate is near 0 V, which stresses xmct and xmtg by 43 mV;
- at start-up the empty boost capacitor lets xmw2 tie the well to a top plate at 0.95 to 1.01 V, below
  VDD, which forward-biases the VDD sources of xmct and xmw1 by 185 to 259 mV;
- in steady state the well follows the top plate's dip at turn-on (47 to 96 mV forward);
- the clock lines themselves overshoot the rails by 6 to 16 mV at ff_cold through the bench's 100 ohm
  drivers, so any device with a clock on its gate and a rail on a diffusion fails by a few mV.

Two candidates were simulated at ss_hot and ff_cold (40 MS/s) and neither was kept:

.. list-table::
   :header-rows: 1

   * - Candidate
     - ss_hot, stress / junction margin (all cycles; from cycle 4)
     - ff_cold, stress / junction margin
     - Why it failed
   * - Well on a 100 fF MIM refreshed to VDD in hold, no well-to-top-plate switch, bottom plate held at
       VCMD, input isolated from the bottom plate at turn-off
     - -579 / -410 mV; -12 / -76 mV
     - -571 / -292 mV; -22 / -51 mV
     - charging the empty capacitor drags the bottom plate to 0.88 V at start-up and the well to 2.03 V
   * - Bottom plate released to VCMD only, without the dummies on it
     - -63 / -81 mV; -14 / -61 mV; tracking 0.566 mV
     - -69 / -210 mV; -16 / -69 mV
     - the delay line becomes the worst device and the boost falls by 0.12 V

The next design must keep the top plate from dipping at turn-on (xmct switched off by its own small
boosted node before the gate charges), keep nodes next to clock-gated devices off the rails (a cascode
with a VCMD or VSH gate), and delay with poly resistors instead of transmission gates. The SHA bench
lists the switch's devices by hand, so a new topology must update that list and its initial conditions.

The same scan found that the SHA bench at ss_cold, 10 MS/s, starts with the boost capacitor charged
(1.14 V) instead of discharged, so that run's junction figure leaves out the start-up edge; and that
the hold-drift figure is unsound at the slow corners, where the follower is still settling in the first
half of the hold phase (it is judged at ff_hot only, where it is steady).
