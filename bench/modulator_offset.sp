*-------------------------------------------------------------------------------
* modulator_offset.sp    Input-referred offset of the whole modulator
*-------------------------------------------------------------------------------

.param xin   = 0
.param count = 64
.include $ROOT/bench/modulator_run.inc

.end
