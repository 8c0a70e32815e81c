Clock generation above its power budget
=======================================

The clock generator with twelve 0.4 pF line loads draws 391 uW at tt and 40 MHz (98 uW at 10 MHz)
against the plan's 0.30 mW (0.08 mW), from its characterisation deck (development run of 2026-12-19,
schematic). The line loads alone take 276 uW, so the plan's budget only covered the loads.

The converter's power rows still have margin (see the results table), so we accept it for now and
record the higher figure in the budget.
