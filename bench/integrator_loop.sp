integrator_loop.sp
*-------------------------------------------------------------------------------
* integrator_loop.sp    DC gain and loop margins of the integrator
*-------------------------------------------------------------------------------
* The switches are frozen by static clock levels, phase 2 (integrating) first
* and phase 1 (hold) second. Both feedback loops are broken at the
* integrator's split ports, where Tian's probes sit. The summing nodes and
* cmfb have no DC path inside the cell in either state, so the bench alone
* gives them one.

.include $ROOT/bench/integrator_fixture.inc

*------------------------------------------------------------- Load

* The comparator loads the outputs. Its decision goes to nodes of its own, so
* that it cannot fight the static d of the DAC.
xcmp vdd 0 outp outn p1 dq dqb angmod_comparator

* The dither's capacitors load the summing nodes, its clock held with p1
xdither vdd 0 p1 p2 refp refn sum_p sum_n angmod_dither

.save v(outp) v(outn) v(sum_p) v(sum_n) v(ota_p) v(ota_n) v(cmfb) v(cmc) v(vcm)
+ i(vprp) i(vprn) i(vprc)

.include $ROOT/bench/integrator_analysis.inc

.end
