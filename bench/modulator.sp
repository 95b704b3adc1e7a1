*-------------------------------------------------------------------------------
* modulator.sp    Whole modulator on transistors, corrected mean and power
*-------------------------------------------------------------------------------

.param count = 128
.include $ROOT/bench/modulator_run.inc

.end
