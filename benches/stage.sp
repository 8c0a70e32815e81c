charge-pump stage 1 behind the SHA: residue, common mode, memory and calibration input

* SCHEDULE
* the sweep's 32 levels, then the common-mode, memory and calibration-input cycles
.param settle = 9
.param levels = 32
.param stride = 19
.param cycles = 57

.include $ROOT/benches/stage_bench.inc
.end
