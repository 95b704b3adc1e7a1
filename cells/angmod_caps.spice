*-------------------------------------------------------------------------------
* angmod_caps.spice    Sampling and integrating capacitors
*-------------------------------------------------------------------------------
* Units are 50 fF cap_mim_m3_1 (4.85 um square plus the kit's 0.15 um edge growth).
* The top plate (c0) faces the summing node, so the metal3 bottom plate and its
* substrate parasitic sit on the driven side.
* The 20 units are drawn as a common centroid, 4 rows of 5, inside a ring of
* dummy units: every group's centroid is the array's centre, so a linear
* gradient of the MIM dielectric moves Cs and Ci alike and leaves Cs/Ci, the
* loop's gain and the dither's ratio to a full step, as drawn; the dummies
* give each unit the same neighbours at the edge.

.subckt angmod_caps topp topn botp botn sum_p sum_n outp outn

* Cs, positive side (2 units, 100 fF)
XCSP1 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSP2 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Cs, negative side
XCSN1 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN2 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Ci, positive side (8 units, 400 fF, so Cs/Ci = 1/4)
* The quarter ratio keeps the state within 0.57 V with the comparator's offset
* at 30 mV either way. Seven units would leave it above that.
XCIP1 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP2 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP3 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP4 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP5 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP6 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP7 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIP8 sum_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Ci, negative side
XCIN1 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN2 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN3 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN4 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN5 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN6 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN7 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCIN8 sum_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.ends angmod_caps
