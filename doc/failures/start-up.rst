Benches started before the core had settled
===========================================

The stage bench's operating point failed at ss_cold once the stage logic was rewritten ("gmin stepping
failed", then "timestep too small"). After we switched both benches to start from zero, the first
converter run calibrated stage 9 in cycles 3 to 5, before the flash was deciding (all its bits read 0),
so stage 9 got a weight of 0 and the post script stopped. The stage bench showed the same start-up in
its first sweep levels (errors up to 60 mV at ss_cold) while the bias lines climbed from a preset meant
for tt.

Both benches now preset VBP and VBC from the corner's supply and the mode, the stage bench settles for
nine cycles before its sweep and the converter for ten before calibrating stage 9. The runs of
2026-12-19 at every corner show no start-up outliers and a positive weight for every stage.
