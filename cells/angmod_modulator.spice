*-------------------------------------------------------------------------------
* angmod_modulator.spice    First-order delta-sigma modulator, top level
*-------------------------------------------------------------------------------
* The comparator fires on the rising edge of p1 and its SR latch holds the
* decision (bit, with complement db) for the DAC through phase 2. The dither
* joins the summing nodes outside the drawn integrator.

.subckt angmod_modulator vdd vss clk inp inn refp refn vcm ibias bit

xclockgen vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db angmod_clockgen

xintegrator vdd vss inp inn vcm refp refn ibias outp outn
+ sum_p sum_n sum_p sum_n cmc cmc bit db
+ p1 p1b p1d p1db p2 p2b p2d p2db angmod_integrator

xcomparator vdd vss outp outn p1 bit db angmod_comparator

xdither vdd vss p1 p2 refp refn sum_p sum_n angmod_dither

.ends angmod_modulator
