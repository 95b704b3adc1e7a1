*-------------------------------------------------------------------------------
* modulator_drawn.sp    Whole drawn modulator, corrected mean and power
*-------------------------------------------------------------------------------

.param count = 64
.include $ROOT/bench/modulator_run.inc

.end
