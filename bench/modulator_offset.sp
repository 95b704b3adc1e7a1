*-------------------------------------------------------------------------------
* modulator_offset.sp    Input-referred offset of the whole modulator
*-------------------------------------------------------------------------------

.param xin   = 0
* 32 counted bits after 32 settling cycles, as the mean bench counts
* (bench/modulator.sp gives the records that chose the window).
.param count = 32
.include $ROOT/bench/modulator_run.inc

.end
