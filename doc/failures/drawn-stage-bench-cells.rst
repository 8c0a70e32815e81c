Drawn stage's gain row failed on its bench's helper cells
=========================================================

The first sign-off run of the drawn stage (2026-12-20) failed stage_gain_drawn with "bias, clockgen,
follower has no layout yet", although the extracted gain was 1.775 to 1.834. The stage's configuration
listed the bench's bias generator, clock generator and replica follower as cells without a layout, so
the row counted as judged partly on a schematic.

The stage bench now includes those three files itself, and the drawn stage's configuration lists the
stage alone (its follower is appended to the generated circuit that LVS compares). A whole sign-off run
of that configuration then gave SIGNOFF PASS, and the core's stage bench gave unchanged figures.
