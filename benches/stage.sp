charge-pump stage 1 behind the SHA: residue, common mode, memory and calibration input

* SCHEDULE
* the sweep's 32 levels, then the common-mode cycles; memory and the calibration input are read by the
* drawn stage's deck
.param settle = 9
.param levels = 32
.param stride = 19
.param with_cm = 1
.param with_memory = 0
.param with_cal = 0
.param cycles = 48

.include $ROOT/benches/stage_bench.inc
.end
