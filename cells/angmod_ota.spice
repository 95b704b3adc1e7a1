*-------------------------------------------------------------------------------
* angmod_ota.spice    Folded-cascode OTA in weak inversion
*-------------------------------------------------------------------------------
* Every current source is built from repeated 0.25 uA units. The kit's narrow-
* width effect makes W-scaled ratios wrong by 30 to 70 % and differently at
* each corner, while the output common mode follows the sink current.
* The CMFB drives the tail and the sinks together, 16 NMOS units against the
* 16 folding units, so they balance at cmc = V(ibias), the level the
* switched-capacitor CMFB restores, and the output common mode depends only
* on the folding sources' bias chain.

.subckt angmod_ota vdd vss ibias ota_p ota_n outp outn cmc

*------------------------------------------------------------- Reference

* Cascoded diode at the ibias pin, 4 units
XMNR1    nref  ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 uA unit, 8 um2 for matching
XMNR2    nref  ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR3    nref  ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR4    nref  ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRC    ibias cn    nref  vss sky130_fd_pr__nfet_01v8     W=4     L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Vds of the units as in the sinks

*------------------------------------------------------------- Input stage

* Tail, 6 units (1.5 uA), on the CMFB with the sinks
XMNT1    tail  cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 uA unit
XMNT2    tail  cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT3    tail  cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT4    tail  cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT5    tail  cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT6    tail  cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair, two halves a side for the common-centroid quad
XMIP1    foldp ota_p tail  vss sky130_fd_pr__nfet_01v8_lvt W=4     L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 um2 a side for flicker, weak inversion
XMIP2    foldp ota_p tail  vss sky130_fd_pr__nfet_01v8_lvt W=4     L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN1    foldn ota_n tail  vss sky130_fd_pr__nfet_01v8_lvt W=4     L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2    foldn ota_n tail  vss sky130_fd_pr__nfet_01v8_lvt W=4     L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------- Folded branches

* Folding sources, 8 units (2.0 uA) a side
* The starved side keeps 0.5 uA while the whole tail slews into it, which
* holds over the sources' mismatch.
XMPFP1   foldp bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.25 uA unit, regular Vt for matching, long for ro at low Vds
XMPFP2   foldp bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFP3   foldp bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFP4   foldp bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFP5   foldp bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFP6   foldp bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFP7   foldp bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFP8   foldp bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFN1   foldn bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.25 uA unit
XMPFN2   foldn bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFN3   foldn bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFN4   foldn bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFN5   foldn bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFN6   foldn bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFN7   foldn bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFN8   foldn bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascodes
XMPCP    outp  cp    foldp vdd sky130_fd_pr__pfet_01v8     W=8     L=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion for a low Vdsat, short for the folding pole
XMPCN    outn  cp    foldn vdd sky130_fd_pr__pfet_01v8     W=8     L=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion for a low Vdsat, short for the folding pole
XMNCP    outp  cn    sinkp vss sky130_fd_pr__nfet_01v8     W=4     L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, moderate inversion
XMNCN    outn  cn    sinkn vss sky130_fd_pr__nfet_01v8     W=4     L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, moderate inversion

* Sinks, 5 units (1.25 uA) a side
XMNSP1   sinkp cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 uA unit
XMNSP2   sinkp cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSP3   sinkp cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSP4   sinkp cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSP5   sinkp cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSN1   sinkn cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 uA unit
XMNSN2   sinkn cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSN3   sinkn cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSN4   sinkn cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSN5   sinkn cmc   vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------- Bias branches

* Folding-source gate (bp), cascoded so that the units copy at the sources' Vds
* This chain alone sets the output common mode under mismatch, so it has four
* units on each side.
XMPB1A   b1x   bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 units, half of one unit's mismatch
XMPB1B   b1x   bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB1C   b1x   bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB1D   b1x   bp    vdd   vdd sky130_fd_pr__pfet_01v8     W=4     L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB1K   bp    cp    b1x   vdd sky130_fd_pr__pfet_01v8     W=8     L=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output cascode at its current density
XMNB1K   bp    cn    b1y   vss sky130_fd_pr__nfet_01v8     W=4     L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output cascode at its current density
XMNB1A   b1y   ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units, 1 uA
XMNB1B   b1y   ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB1C   b1y   ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB1D   b1y   ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode gate (cp), a cascode replica over a triode stack
* The triode pair sets 0.18 to 0.25 V across the folding sources. At 0.3 V the
* PMOS cascode fell into triode at 1.2 V output with a 1.62 V supply.
XMPB2T1  b2w   cp    vdd   vdd sky130_fd_pr__pfet_01v8     W=0.42  L=4.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode, 0.2 V drop
XMPB2T2  b2x   cp    b2w   vdd sky130_fd_pr__pfet_01v8     W=0.42  L=4.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode, 0.2 V drop
XMPB2    cp    cp    b2x   vdd sky130_fd_pr__pfet_01v8     W=2     L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode replica at a quarter
XMNB2    cp    ibias vss   vss sky130_fd_pr__nfet_01v8     W=2     L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 uA unit

* NMOS cascode gate (cn), fed from cp only so that the bias cannot rest at zero
XMPB3T1  b3w   cp    vdd   vdd sky130_fd_pr__pfet_01v8     W=0.42  L=4.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of the cp stack
XMPB3T2  b3x   cp    b3w   vdd sky130_fd_pr__pfet_01v8     W=0.42  L=4.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of the cp stack
XMPB3    cn    cp    b3x   vdd sky130_fd_pr__pfet_01v8     W=2     L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the cp stack
XMNB3    cn    cn    b3y   vss sky130_fd_pr__nfet_01v8     W=1.0   L=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode replica at a quarter
XMNB3B1  b3y   cn    b3z   vss sky130_fd_pr__nfet_01v8     W=0.42  L=7.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode, 0.25 V across the sinks
XMNB3B2  b3z   cn    b3v   vss sky130_fd_pr__nfet_01v8     W=0.42  L=7.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode, 0.25 V across the sinks
XMNB3B3  b3v   cn    vss   vss sky130_fd_pr__nfet_01v8     W=0.42  L=7.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode, 0.25 V across the sinks

.ends angmod_ota
