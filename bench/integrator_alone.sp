integrator_alone.sp
*-------------------------------------------------------------------------------
* integrator_alone.sp    Loop margins of the integrator on its own
*-------------------------------------------------------------------------------
* The loop bench with the comparator replaced by its input stage, written
* as kit devices. In phase 2 the comparator is in reset: its tail is off and
* the input-pair drains are precharged to vdd.

.include $ROOT/bench/integrator_fixture.inc

*------------------------------------------------------------- Comparator input stage

* Tail, input pair and kickback cancellers as angmod_comparator draws them,
* each device as its two halves; its clk is p1 in the modulator.
xlta ltail p1   0     0 sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xltb ltail p1   0     0 sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa ldp   outp ltail 0 sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpb ldp   outp ltail 0 sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xlna ldn   outn ltail 0 sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnb ldn   outn ltail 0 sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkpa p1    outp p1    0 sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkpb p1    outp p1    0 sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkna p1    outn p1    0 sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xknb p1    outn p1    0 sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcp ldp   p1   vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlcn ldn   p1   vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(outp) v(outn) v(sum_p) v(sum_n) v(ota_p) v(ota_n) v(cmfb) v(cmc) v(vcm)
+ i(vprp) i(vprn) i(vprc)

.include $ROOT/bench/integrator_analysis.inc

.end
