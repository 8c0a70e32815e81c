charge-pump stage 1 behind the SHA: gain, memory and calibration input

* SCHEDULE
* 16 levels, then the memory and calibration-input cycles
.param settle = 9
.param levels = 16
.param stride = 9
.param with_cm = 0
.param with_memory = 1
.param with_cal = 1
.param cycles = 35

.include $ROOT/benches/stage_bench.inc
.end
