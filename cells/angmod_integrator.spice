*-------------------------------------------------------------------------------
* angmod_integrator.spice    Switched-capacitor integrator core
*-------------------------------------------------------------------------------
* The summing nodes (sum_p, sum_n) and the OTA inputs (ota_p, ota_n) are
* separate ports, and so are the CMFB output (cmfb) and the OTA's control
* input (cmc), so that a testbench can break either loop without editing
* the cell. angmod_modulator joins each pair.

.subckt angmod_integrator vdd vss inp inn vcm refp refn ibias outp outn
+ sum_p sum_n ota_p ota_n cmfb cmc d db
+ p1 p1b p1d p1db p2 p2b p2d p2db

xsampler vdd vss inp inn vcm botp botn topp topn sum_p sum_n
+ p1 p1b p1d p1db p2 p2b angmod_sampler

xdac vdd vss refp refn botp botn d db p2d p2db angmod_dac

xcaps topp topn botp botn sum_p sum_n outp outn angmod_caps

xota vdd vss ibias ota_p ota_n outp outn cmc angmod_ota

xcmfb vdd vss vcm ibias outp outn cmfb p1 p1b p2 p2b angmod_cmfb

.ends angmod_integrator
