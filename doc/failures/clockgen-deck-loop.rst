Clock generator deck stopped in its edge loop
=============================================

Every run of the clock generator's characterisation deck ended in an ngspice error at the crossed
corners and at tt ("lineb: no such variable"), so sign-off counted it as failed, although the phase
timings printed before the loop were valid.

ngspice does not expand {$line}b inside a foreach word list. The deck now sets the complement's names in
variables before the loop; a run at fs_hot then completed (edge time at most 163 ps, skew at most 9.5 ps).
