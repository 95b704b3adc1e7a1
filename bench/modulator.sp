*-------------------------------------------------------------------------------
* modulator.sp    Whole modulator on transistors, corrected mean and power
*-------------------------------------------------------------------------------

* 32 counted bits after 32 settling cycles, as in the offset and agreement
* benches. The corrected mean is exact for any window of the loop's
* equation, so the window sets only how much a state reading weighs. On the
* 22 records of e467b25's runs (mean, offset, agreement and whole-top
* benches, 64 or 128 bits, every corner) the first 32 counted bits give the
* mean of the first 64 within 1.7e-5 FS, against a 0.005 FS row; 16
* settling cycles would leave up to 4.5e-5 FS.
.param count = 32
.include $ROOT/bench/modulator_run.inc

.end
