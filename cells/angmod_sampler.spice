*-------------------------------------------------------------------------------
* angmod_sampler.spice    Bottom-plate sampling transmission gates
*-------------------------------------------------------------------------------
* The NMOS of every gate is low-threshold at L = 0.5, where the kit's LVT
* device has its lowest threshold (shorter channels roll it up). At ss_cold
* the PMOS is off near 0.9 V, so the NMOS alone must carry the top-plate and
* summing-node switches there.

.subckt angmod_sampler vdd vss inp inn vcm botp botn topp topn sum_p sum_n
+ p1 p1b p1d p1db p2 p2b

* Input to bottom plates (p1d)
XMINP  inp  p1d  botp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 90 kOhm TG at 1.0 V, ss_cold
XMIPP  inp  p1db botp vdd sky130_fd_pr__pfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries above 1.0 V
XMINN  inn  p1d  botn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as positive side
XMIPN  inn  p1db botn vdd sky130_fd_pr__pfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as positive side

* Top plates to vcm (p1)
XMTNP  vcm  p1   topp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 35 kOhm at 0.9 V, ss_cold
XMTPP  vcm  p1b  topp vdd sky130_fd_pr__pfet_01v8     W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps at tt and ff only
XMTNN  vcm  p1   topn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as positive side
XMTPN  vcm  p1b  topn vdd sky130_fd_pr__pfet_01v8     W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as positive side

* Top plates to summing nodes (p2)
XMSNP  sum_p p2  topp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 35 kOhm, small beside OTA tau
XMSPP  sum_p p2b topp vdd sky130_fd_pr__pfet_01v8     W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps at tt and ff only
XMSNN  sum_n p2  topn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as positive side
XMSPN  sum_n p2b topn vdd sky130_fd_pr__pfet_01v8     W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as positive side

* Summing-node dummies (p2b)
* The summing nodes float in phase 1, so the half of the NMOS channel charge
* that lands on them when p2 opens would move their common mode by about
* 40 mV at ff_hot. A half-area dummy on p2b takes that charge back.
XMDMP  sum_p p2b  sum_p vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the area of XMSNP
XMDMN  sum_n p2b  sum_n vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the area of XMSNN

.ends angmod_sampler
