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
