charge-pump stage 1 behind the SHA: gain

* SCHEDULE
* the sweep alone, 16 levels
.param settle = 9
.param levels = 16
.param stride = 9
.param cycles = 26

.include $ROOT/benches/stage_bench.inc
.end
