SHA input switch tracks poorly at ss_cold
=========================================

The SHA characterisation deck (development run of 2026-12-19, schematic) tracks a full-scale 19 MHz
tone at 40 MS/s to 0.24 mV at tt, but to 3.1 mV at ss_cold and 0.8 mV at ss_hot once the fitted
sampling delay is removed, against a 0.1% (0.6 mV) target.

At 0.60 V common mode on a 1.14 V supply both devices of the input transmission gate sit close to
threshold, so its resistance peaks at mid-scale and the sampling delay moves with the signal.
Doubling the gate (now 32 um NMOS, 64 um PMOS) cut the ss_cold error from 5.3 to 3.1 mV.

Not fixed yet. A clock-boosted or bootstrapped input switch is the likely fix, and the converter's
ss_cold conversion row shows the cost.
