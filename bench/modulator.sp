*-------------------------------------------------------------------------------
* modulator.sp    Whole modulator on transistors, corrected mean and power
*-------------------------------------------------------------------------------

* 64 counted bits after 32 settling cycles, as in the offset and agreement
* benches. The corrected mean is exact for any window of the loop's
* equation, so the window sets only how much a state reading weighs: on the
* 128-bit records of e467b25 (tt at -0.5 FS, ff_hot at 0 and +0.5 FS) the
* first 64 bits gave the same mean within 6e-6 FS, against a 0.005 FS row.
.param count = 64
.include $ROOT/bench/modulator_run.inc

.end
